* aaf: anti-aliasing filter, one unity-gain Sallen-Key low-pass a leg, second-order
* Butterworth at 40 kHz.
* Per leg: in -R1- n1 -R2- n2 -> buffer(+), buffer output = out = buffer(-);
* C1 from n1 to out, C2 from n2 to vss. Equal R: f0 = 1/(2 pi R sqrt(C1 C2)),
* Q = sqrt(C1/C2)/2 = 0.707 for C1 = 2 C2. R = 557 kOhm, C2 = 5 pF, C1 = 10 pF: 40.4 kHz.
* Buffer: two-stage Miller op-amp, NMOS pair (input window 1.3-2.5 V at vdd = 3.0 V) with a
* PMOS mirror load, PMOS common-source output with an NMOS sink (drives 10 pF and
* 100 kOhm to vss, up to 25 uA), Miller cap with an rppd nulling resistor.
* Bias: ib is the gate-drain of a PMOS diode; hall_bias sinks 10 uA from it. A 1:1 PMOS copy
* feeds an NMOS diode (nb) that sets each tail (10 uA) and each output sink (120 uA).
* en = 0: ib pulled to vdd, nb to vss, the output PMOS gates to vdd: no path from vdd.
* short = 1: n1p-n1n, n2p-n2n and outp-outn tied by transmission gates.
.subckt aaf vdd vss en inp inn outp outn short ib
* --- control inverters ---
XMe1n enb en vss vss sg13_hv_nmos w=0.5u l=0.45u
XMe1p enb en vdd vdd sg13_hv_pmos w=1u l=0.4u
XMs1n shortb short vss vss sg13_hv_nmos w=0.5u l=0.45u
XMs1p shortb short vdd vdd sg13_hv_pmos w=1u l=0.4u
* --- bias ---
* PMOS diode receiving the 10 uA sink; L=2u for mirror accuracy
XMb0 ib ib vdd vdd sg13_hv_pmos w=10u l=2u
* 1:1 copy into the NMOS diode
XMb1 nb ib vdd vdd sg13_hv_pmos w=10u l=2u
XMn0 nb nb vss vss sg13_hv_nmos w=4u l=2u
* power-down: ib to vdd, nb to vss
XMpdi ib en vdd vdd sg13_hv_pmos w=1u l=0.4u
XMpdn nb enb vss vss sg13_hv_nmos w=1u l=0.45u
* --- filter, leg p ---
* R1, R2: 557 kOhm (simulated at typ), rppd w=0.5u l=1096u
XR1p inp n1p vss rppd w=0.5u l=1096u
XR2p n1p n2p vss rppd w=0.5u l=1096u
* C1 = 10 pF (81.6u square); C2 = 4.4 pF (54.2u square), plus about 0.6 pF of pair gate
* (gate-bulk, not bootstrapped) at n2 makes the 5 pF
XC1p n1p outp cap_cmim w=81.6u l=81.6u
XC2p n2p vss cap_cmim w=54.2u l=54.2u
* --- filter, leg n ---
XR1n inn n1n vss rppd w=0.5u l=1096u
XR2n n1n n2n vss rppd w=0.5u l=1096u
XC1n n1n outn cap_cmim w=81.6u l=81.6u
XC2n n2n vss cap_cmim w=54.2u l=54.2u
* --- buffer, leg p ---
* pair: 500 um2 a device (7 mV um / 22.4 um = 0.31 mV sigma each), weak-moderate
* inversion at 5 uA
XM1p d1p n2p tp vss sg13_hv_nmos w=50u l=10u
XM2p d2p outp tp vss sg13_hv_nmos w=50u l=10u
* mirror: 450 um2, W/L = 2: strong inversion, so its gm is about 1/4 of the pair's and its
* mismatch adds little; Vsg still leaves the pair saturated at 2.5 V in, vdd 3.0 V
XM3p d2p d2p vdd vdd sg13_hv_pmos w=30u l=15u
XM4p d1p d2p vdd vdd sg13_hv_pmos w=30u l=15u
* tail 10 uA, 1:1 with XMn0
XM5p tp nb vss vss sg13_hv_nmos w=4u l=2u
* output PMOS: W/L 25x the mirror's for about 130 uA at the mirror's Vsg; gm about 0.8 mS
XM6p outp d1p vdd vdd sg13_hv_pmos w=40u l=0.8u
* output sink 120 uA, 12 x XMn0
XM7p outp nb vss vss sg13_hv_nmos w=4u l=2u m=12
* Miller compensation 4 pF (51.6u square); nulling resistor 3 kOhm (w=2u l=23.1u), above
* 1/gm of the output PMOS, puts the zero in the left half plane near 20 MHz
XCcp d1p zp cap_cmim w=51.6u l=51.6u
XRzp zp outp vss rppd w=2u l=23.1u
* power-down: output PMOS gate to vdd
XMpdp d1p en vdd vdd sg13_hv_pmos w=1u l=0.4u
* --- buffer, leg n (same) ---
XM1n d1n n2n tn vss sg13_hv_nmos w=50u l=10u
XM2n d2n outn tn vss sg13_hv_nmos w=50u l=10u
XM3n d2n d2n vdd vdd sg13_hv_pmos w=30u l=15u
XM4n d1n d2n vdd vdd sg13_hv_pmos w=30u l=15u
XM5n tn nb vss vss sg13_hv_nmos w=4u l=2u
XM6n outn d1n vdd vdd sg13_hv_pmos w=40u l=0.8u
XM7n outn nb vss vss sg13_hv_nmos w=4u l=2u m=12
XCcn d1n zn cap_cmim w=51.6u l=51.6u
XRzn zn outn vss rppd w=2u l=23.1u
XMpdnn d1n en vdd vdd sg13_hv_pmos w=1u l=0.4u
* --- short: transmission gates, Ron a few kOhm at 1.3-2.5 V, << 563 kOhm ---
XMt1n n1p short n1n vss sg13_hv_nmos w=1u l=0.45u
XMt1p n1p shortb n1n vdd sg13_hv_pmos w=2u l=0.4u
XMt2n n2p short n2n vss sg13_hv_nmos w=1u l=0.45u
XMt2p n2p shortb n2n vdd sg13_hv_pmos w=2u l=0.4u
XMt3n outp short outn vss sg13_hv_nmos w=2u l=0.45u
XMt3p outp shortb outn vdd sg13_hv_pmos w=4u l=0.4u
.ends aaf
