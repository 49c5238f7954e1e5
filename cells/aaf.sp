* aaf: unity-gain Sallen-Key low-pass a leg, second-order Butterworth at 40 kHz
.subckt aaf vdd vss en inp inn outp outn short ib

* control inverters
XMe1n enb en vss vss sg13_hv_nmos w=0.5u l=0.45u          ; minimum: drives two gates
XMe1p enb en vdd vdd sg13_hv_pmos w=1u l=0.4u
XMs1n shortb short vss vss sg13_hv_nmos w=0.5u l=0.45u    ; minimum: drives three TG gates
XMs1p shortb short vdd vdd sg13_hv_pmos w=1u l=0.4u

* bias: 10 uA sunk by hall_bias
XMb0  ib ib vdd vdd sg13_hv_pmos w=10u l=2u               ; diode at the pin; L=2u for mirror accuracy
XMb1  nb ib vdd vdd sg13_hv_pmos w=10u l=2u               ; 1:1 into the NMOS diode
XMn0  nb nb vss vss sg13_hv_nmos w=4u l=2u                ; reference for tails and sinks
XMpdi ib en vdd vdd sg13_hv_pmos w=1u l=0.4u              ; pd: ib to vdd
XMpdn nb enb vss vss sg13_hv_nmos w=1u l=0.45u            ; pd: nb to vss

* filter, leg p. Equal R: f0 = 1/(2 pi R sqrt(C1 C2)), Q = sqrt(C1/C2)/2
XR1p  inp n1p vss rppd w=0.5u l=1096u                     ; 557 kOhm: 40.4 kHz with 10 and 5 pF
XR2p  n1p n2p vss rppd w=0.5u l=1096u                     ; 557 kOhm
XC1p  n1p outp cap_cmim w=81.6u l=81.6u                   ; 10 pF: C1 = 2 C2 for Q = 0.707
XC2p  n2p vss cap_cmim w=44.6u l=44.6u                    ; 3.0 pF: the pair's 2.0 pF of gate makes the 5 pF

* filter, leg n
XR1n  inn n1n vss rppd w=0.5u l=1096u                     ; as leg p
XR2n  n1n n2n vss rppd w=0.5u l=1096u
XC1n  n1n outn cap_cmim w=81.6u l=81.6u
XC2n  n2n vss cap_cmim w=44.6u l=44.6u

* buffer, leg p: NMOS pair (window 1.3-2.5 V at vdd 3.0 V), PMOS common-source output
* Offset, 3 sigma at the output, both legs (kit: delvto 7 and 4.5 mV um, factuo 0.5 and 0.4 % um,
* w and l 3 nm an instance; Id/gm1 91 mV): pair Vt 0.89 mV, pair beta and w/l 0.10, mirror Vt x
* gm3/gm1 0.27, mirror beta and w/l 0.09, output stage and bias 0.02: buffers 0.94 (1.0 over 200
* samples, cell alone); with the demodulated mean's 0.24-0.69, at most 1.2 mV about the mean
* against 2.
XM1p  d1p n2p tp vss sg13_hv_nmos w=105u l=21u ng=4       ; 2205 um2 for the stretch offset; W/L 5: moderate inversion, gm 55 uS
XM2p  d2p outp tp vss sg13_hv_nmos w=105u l=21u ng=4      ; matched to XM1p
XM3p  d2p d2p vdd vdd sg13_hv_pmos w=56u l=28u            ; 1568 um2, strong inversion: gm 0.40 of the pair's; W/L 2 for the window
XM4p  d1p d2p vdd vdd sg13_hv_pmos w=56u l=28u            ; matched to XM3p
XM5p  tp nb vss vss sg13_hv_nmos w=4u l=2u                ; tail 10 uA, 1:1 with XMn0
XM6p  op d1p vdd vdd sg13_hv_pmos w=40u l=0.8u            ; W/L 25x the mirror's: about 140 uA, gm 0.64 mS
XM7p  op nb vss vss sg13_hv_nmos w=4u l=2u m=12           ; sink 120 uA: drives 10 pF and 100 kOhm
XCcp  d1p zp cap_cmim w=51.6u l=51.6u                     ; Miller 4 pF
XRzp  zp op vss rppd w=2u l=61.6u                         ; 8 kOhm nulling, 5x 1/gm of XM6p: LHP zero near 6 MHz
XRop  op outp vss rppd w=4u l=0.8u                        ; 50 Ohm: the loop bench's break point, ahead of C1, feedback and load
XMpdp d1p en vdd vdd sg13_hv_pmos w=1u l=0.4u             ; pd: output PMOS gate to vdd

* buffer, leg n
XM1n  d1n n2n tn vss sg13_hv_nmos w=105u l=21u ng=4       ; as leg p
XM2n  d2n outn tn vss sg13_hv_nmos w=105u l=21u ng=4
XM3n  d2n d2n vdd vdd sg13_hv_pmos w=56u l=28u
XM4n  d1n d2n vdd vdd sg13_hv_pmos w=56u l=28u
XM5n  tn nb vss vss sg13_hv_nmos w=4u l=2u
XM6n  on d1n vdd vdd sg13_hv_pmos w=40u l=0.8u
XM7n  on nb vss vss sg13_hv_nmos w=4u l=2u m=12
XCcn  d1n zn cap_cmim w=51.6u l=51.6u
XRzn  zn on vss rppd w=2u l=61.6u
XRon  on outn vss rppd w=4u l=0.8u
XMpdq d1n en vdd vdd sg13_hv_pmos w=1u l=0.4u

* short: transmission gates, a few kOhm at 1.3-2.5 V against 557 kOhm
XMt1n n1p short n1n vss sg13_hv_nmos w=1u l=0.45u
XMt1p n1p shortb n1n vdd sg13_hv_pmos w=2u l=0.4u
XMt2n n2p short n2n vss sg13_hv_nmos w=1u l=0.45u
XMt2p n2p shortb n2n vdd sg13_hv_pmos w=2u l=0.4u
XMt3n outp short outn vss sg13_hv_nmos w=2u l=0.45u       ; twice the others: it ties the low-impedance outputs
XMt3p outp shortb outn vdd sg13_hv_pmos w=4u l=0.4u
* wire loads
Cw_inp    inp    vss 5f    ; wire load, 50 um
Cw_inn    inn    vss 5f    ; wire load, 50 um
Cw_n1p    n1p    vss 10f   ; wire load, 100 um
Cw_n1n    n1n    vss 10f   ; wire load, 100 um
Cw_n2p    n2p    vss 5f    ; wire load, 50 um
Cw_n2n    n2n    vss 5f    ; wire load, 50 um
Cw_outp   outp   vss 20f   ; wire load, 200 um
Cw_outn   outn   vss 20f   ; wire load, 200 um
Cw_op     op     vss 2f    ; wire load, 20 um
Cw_on     on     vss 2f    ; wire load, 20 um
Cw_d1p    d1p    vss 4f    ; wire load, 40 um
Cw_d1n    d1n    vss 4f    ; wire load, 40 um
Cw_d2p    d2p    vss 4f    ; wire load, 40 um
Cw_d2n    d2n    vss 4f    ; wire load, 40 um
Cw_tp     tp     vss 2f    ; wire load, 20 um
Cw_tn     tn     vss 2f    ; wire load, 20 um
Cw_zp     zp     vss 1f    ; wire load, 10 um
Cw_zn     zn     vss 1f    ; wire load, 10 um
Cw_ib     ib     vss 5f    ; wire load, 50 um
Cw_nb     nb     vss 15f   ; wire load, 150 um
Cw_en     en     vss 10f   ; wire load, 100 um
Cw_enb    enb    vss 10f   ; wire load, 100 um
Cw_short  short  vss 15f   ; wire load, 150 um
Cw_shortb shortb vss 15f   ; wire load, 150 um
.ends aaf
