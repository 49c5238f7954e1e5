* demod: transmission-gate chopper demodulator with break-before-make phases, hold short
* and clock watch.
* ph = 0: outp = inp, outn = inn (straight gates s); ph = 1: outp = inn, outn = inp
* (crossed gates x). Each phase enable is a NOR of its own ph polarity and the other
* phase's delayed NMOS-gate drive, so one set of gates is off, and has been through an
* rppd-cmim delay, before the other turns on (non-overlap about 0.69 RC plus gate delays;
* RC does not track the MOS corner).
* hold = 1 (ph held at 0 by the sequencer): straight gates stay on and a fifth gate shorts
* outp to outn, so the AAF sees a defined CM and (to about 2.5%) zero differential.
* Clock watch (D8): w charges from vdd through Rw into Cw; every edge of ck fires a short
* two-NMOS discharge of Cw. stopped = w above the inverter threshold, i.e. no ck edge for
* about 0.5 RwCw (0.6-1.2 us over the corners). With ck static (power-down: ck low) w
* sits at vdd, nothing switches and
* no static path exists (each discharge stack has one gate low, inverters at their rails).
.subckt demod vdd vss inp inn outp outn ph hold ck stopped
* --- phase generation (logic devices small: each drives at most a few fF of gates) ---
XMq1n phb ph vss vss sg13_hv_nmos w=0.5u l=0.45u
XMq1p phb ph vdd vdd sg13_hv_pmos w=1u l=0.4u
XMq2n phbb phb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMq2p phbb phb vdd vdd sg13_hv_pmos w=1u l=0.4u
* NOR A = not(phbb or xd): straight enable (phbb mirrors phb's inverter delay)
XMa1n ea phbb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMa2n ea xd vss vss sg13_hv_nmos w=0.5u l=0.45u
XMa1p ea1 phbb vdd vdd sg13_hv_pmos w=2u l=0.4u
XMa2p ea xd ea1 vdd sg13_hv_pmos w=2u l=0.4u
* NOR B = not(phb or sd): crossed enable
XMb1n eb phb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMb2n eb sd vss vss sg13_hv_nmos w=0.5u l=0.45u
XMb1p eb1 phb vdd vdd sg13_hv_pmos w=2u l=0.4u
XMb2p eb sd eb1 vdd sg13_hv_pmos w=2u l=0.4u
* gate drivers: sb/xb to the PMOS gates, s/x to the NMOS gates of the switches
XMs1n sb ea vss vss sg13_hv_nmos w=0.5u l=0.45u
XMs1p sb ea vdd vdd sg13_hv_pmos w=1u l=0.4u
XMs2n s sb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMs2p s sb vdd vdd sg13_hv_pmos w=1u l=0.4u
XMx1n xb eb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMx1p xb eb vdd vdd sg13_hv_pmos w=1u l=0.4u
XMx2n x xb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMx2p x xb vdd vdd sg13_hv_pmos w=1u l=0.4u
* break-before-make delays: 15 kOhm (w=0.5u l=28.8u, 57.7 sq) into 200 fF (11.5u square),
* RC 3 ns
XRds s sd vss rppd w=0.5u l=28.8u
XCds sd vss cap_cmim w=11.5u l=11.5u
XRdx x xd vss rppd w=0.5u l=28.8u
XCdx xd vss cap_cmim w=11.5u l=11.5u
* --- switches: minimum-size transmission gates, all four identical (injection is then
* common mode); Ron about 1-2 kOhm against the 560 kOhm AAF input resistor ---
XMsp_n outp s  inp vss sg13_hv_nmos w=0.6u l=0.45u
XMsp_p outp sb inp vdd sg13_hv_pmos w=1.5u l=0.4u
XMsn_n outn s  inn vss sg13_hv_nmos w=0.6u l=0.45u
XMsn_p outn sb inn vdd sg13_hv_pmos w=1.5u l=0.4u
XMxp_n outp x  inn vss sg13_hv_nmos w=0.6u l=0.45u
XMxp_p outp xb inn vdd sg13_hv_pmos w=1.5u l=0.4u
XMxn_n outn x  inp vss sg13_hv_nmos w=0.6u l=0.45u
XMxn_p outn xb inp vdd sg13_hv_pmos w=1.5u l=0.4u
* --- hold: short outp to outn. Wide (about 150 Ohm against the 2 x (3 kOhm + switch)
* loop through the PGA outputs) so the residual differential is about 2.5% of the PGA's;
* it switches only at wake, so its injection does not matter ---
XMh1n holdb hold vss vss sg13_hv_nmos w=1u l=0.45u
XMh1p holdb hold vdd vdd sg13_hv_pmos w=2u l=0.4u
XMhs_n outp hold  outn vss sg13_hv_nmos w=8u l=0.45u
XMhs_p outp holdb outn vdd sg13_hv_pmos w=20u l=0.4u
* --- clock watch ---
* edge detector: ckb, then a 2 ns delay (c2 loaded by 100 fF), ckdb, ckd
XMc1n ckb ck vss vss sg13_hv_nmos w=0.5u l=0.45u
XMc1p ckb ck vdd vdd sg13_hv_pmos w=1u l=0.4u
XMc2n c2 ckb vss vss sg13_hv_nmos w=0.3u l=1u
XMc2p c2 ckb vdd vdd sg13_hv_pmos w=0.6u l=1u
XCc2 c2 vss cap_cmim w=8u l=8u
XMc3n ckdb c2 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMc3p ckdb c2 vdd vdd sg13_hv_pmos w=1u l=0.4u
XMc4n ckd ckdb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMc4p ckd ckdb vdd vdd sg13_hv_pmos w=1u l=0.4u
* rising edge: ck and ckdb both high for the delay; falling edge: ckb and ckd
XMr1a w  ck   r1 vss sg13_hv_nmos w=2u l=0.45u
XMr1b r1 ckdb vss vss sg13_hv_nmos w=2u l=0.45u
XMr2a w  ckb  r2 vss sg13_hv_nmos w=2u l=0.45u
XMr2b r2 ckd  vss vss sg13_hv_nmos w=2u l=0.45u
* timing: Rw 720 kOhm (w=0.5u l=1385u, 2770 sq) into Cw 2.6 pF (41.6u square): RC 1.87 us,
* stopped after about 0.5 RC (inverter threshold near vdd/2): 1 us at typ
XRw vdd w vss rppd w=0.5u l=1385u
XCw w vss cap_cmim w=41.6u l=41.6u
* threshold and buffer: long-L first inverter limits the crossbar current while w ramps
XMw1n wb w vss vss sg13_hv_nmos w=0.5u l=2u
XMw1p wb w vdd vdd sg13_hv_pmos w=1u l=2u
XMw2n stopped wb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMw2p stopped wb vdd vdd sg13_hv_pmos w=1u l=0.4u
.ends demod
