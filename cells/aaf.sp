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
XC2p  n2p vss cap_cmim w=54.2u l=54.2u                    ; 4.4 pF: the pair's 0.6 pF of gate makes the 5 pF

* filter, leg n
XR1n  inn n1n vss rppd w=0.5u l=1096u                     ; as leg p
XR2n  n1n n2n vss rppd w=0.5u l=1096u
XC1n  n1n outn cap_cmim w=81.6u l=81.6u
XC2n  n2n vss cap_cmim w=54.2u l=54.2u

* buffer, leg p: NMOS pair (window 1.3-2.5 V at vdd 3.0 V), PMOS common-source output
XM1p  d1p n2p tp vss sg13_hv_nmos w=50u l=10u             ; 500 um2: 0.31 mV sigma; weak-moderate inversion at 5 uA
XM2p  d2p outp tp vss sg13_hv_nmos w=50u l=10u            ; matched to XM1p
XM3p  d2p d2p vdd vdd sg13_hv_pmos w=30u l=15u            ; mirror in strong inversion: gm a quarter of the pair's, little offset
XM4p  d1p d2p vdd vdd sg13_hv_pmos w=30u l=15u            ; matched to XM3p
XM5p  tp nb vss vss sg13_hv_nmos w=4u l=2u                ; tail 10 uA, 1:1 with XMn0
XM6p  op d1p vdd vdd sg13_hv_pmos w=40u l=0.8u            ; W/L 25x the mirror's: about 130 uA, gm 0.8 mS
XM7p  op nb vss vss sg13_hv_nmos w=4u l=2u m=12           ; sink 120 uA: drives 10 pF and 100 kOhm
XCcp  d1p zp cap_cmim w=51.6u l=51.6u                     ; Miller 4 pF
XRzp  zp op vss rppd w=2u l=23.1u                         ; 3 kOhm nulling, above 1/gm of XM6p: LHP zero near 20 MHz
XRop  op outp vss rppd w=4u l=0.8u                        ; 50 Ohm: the loop bench's break point, ahead of C1, feedback and load
XMpdp d1p en vdd vdd sg13_hv_pmos w=1u l=0.4u             ; pd: output PMOS gate to vdd

* buffer, leg n
XM1n  d1n n2n tn vss sg13_hv_nmos w=50u l=10u             ; as leg p
XM2n  d2n outn tn vss sg13_hv_nmos w=50u l=10u
XM3n  d2n d2n vdd vdd sg13_hv_pmos w=30u l=15u
XM4n  d1n d2n vdd vdd sg13_hv_pmos w=30u l=15u
XM5n  tn nb vss vss sg13_hv_nmos w=4u l=2u
XM6n  on d1n vdd vdd sg13_hv_pmos w=40u l=0.8u
XM7n  on nb vss vss sg13_hv_nmos w=4u l=2u m=12
XCcn  d1n zn cap_cmim w=51.6u l=51.6u
XRzn  zn on vss rppd w=2u l=23.1u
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
