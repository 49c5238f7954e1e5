* demod: transmission-gate chopper demodulator, break-before-make, hold and clock watch
.subckt demod vdd vss inp inn outp outn ph hold ck stopped
* ph = 0: straight gates (outp = inp); ph = 1: crossed gates (outp = inn). Each phase enable is a
* NOR of its own ph polarity and the other phase's delayed NMOS-gate drive, so one set is off,
* and has been through an rppd-cmim delay, before the other turns on.

* phase inverters (each drives a few fF)
XMq1n phb ph vss vss sg13_hv_nmos w=0.5u l=0.45u
XMq1p phb ph vdd vdd sg13_hv_pmos w=1u l=0.4u
XMq2n phbb phb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMq2p phbb phb vdd vdd sg13_hv_pmos w=1u l=0.4u

* straight enable: NOR(phbb, xd), phbb matching phb's inverter delay
XMa1n ea phbb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMa2n ea xd vss vss sg13_hv_nmos w=0.5u l=0.45u
* series PMOS with the delayed input on the vdd side (the other way round the node between them
* floated near vss, and the turn-off's charge took it to -1.7 V). With both inputs high that node
* was held by leakage alone, 7 mV above vdd at fast_cold, and the operating point needed the
* transient fallback, so an NMOS on the delayed input ties it to vss then.
XMa1p ea1 xd vdd vdd sg13_hv_pmos w=2u l=0.4u     ; series PMOS twice as wide
XMa2p ea phbb ea1 vdd sg13_hv_pmos w=2u l=0.4u
XMa3n ea1 xd vss vss sg13_hv_nmos w=0.5u l=0.45u   ; inner-node tie

* crossed enable: NOR(phb, sd)
XMb1n eb phb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMb2n eb sd vss vss sg13_hv_nmos w=0.5u l=0.45u
XMb1p eb1 sd vdd vdd sg13_hv_pmos w=2u l=0.4u
XMb2p eb phb eb1 vdd sg13_hv_pmos w=2u l=0.4u
XMb3n eb1 sd vss vss sg13_hv_nmos w=0.5u l=0.45u   ; inner-node tie

* gate drivers: sb, xb to the PMOS gates, s, x to the NMOS gates
XMs1n sb ea vss vss sg13_hv_nmos w=0.5u l=0.45u
XMs1p sb ea vdd vdd sg13_hv_pmos w=1u l=0.4u
XMs2n s sb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMs2p s sb vdd vdd sg13_hv_pmos w=1u l=0.4u
XMx1n xb eb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMx1p xb eb vdd vdd sg13_hv_pmos w=1u l=0.4u
XMx2n x xb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMx2p x xb vdd vdd sg13_hv_pmos w=1u l=0.4u

* break-before-make delays, RC 3 ns; RC does not track the MOS corner
XRds s sd vss rppd w=0.5u l=28.8u                  ; 15 kOhm
XCds sd vss cap_cmim w=11.5u l=11.5u               ; 200 fF
XRdx x xd vss rppd w=0.5u l=28.8u
XCdx xd vss cap_cmim w=11.5u l=11.5u

* switches: four identical minimum gates, so injection is common mode; Ron 1-2 kOhm against
* the AAF's 557 kOhm input resistor
XMsp_n outp s  inp vss sg13_hv_nmos w=0.6u l=0.45u
XMsp_p outp sb inp vdd sg13_hv_pmos w=1.5u l=0.4u
XMsn_n outn s  inn vss sg13_hv_nmos w=0.6u l=0.45u
XMsn_p outn sb inn vdd sg13_hv_pmos w=1.5u l=0.4u
XMxp_n outp x  inn vss sg13_hv_nmos w=0.6u l=0.45u
XMxp_p outp xb inn vdd sg13_hv_pmos w=1.5u l=0.4u
XMxn_n outn x  inp vss sg13_hv_nmos w=0.6u l=0.45u
XMxn_p outn xb inp vdd sg13_hv_pmos w=1.5u l=0.4u

* hold: shorts outp to outn (ph is held low, so the straight gates stay on). About 150 Ohm
* against the 2 x (3 kOhm + switch) loop through the PGA outputs: 2.5% of the PGA's differential
* is left. It switches only at wake, so its injection does not matter.
XMh1n holdb hold vss vss sg13_hv_nmos w=1u l=0.45u
XMh1p holdb hold vdd vdd sg13_hv_pmos w=2u l=0.4u
XMhs_n outp hold  outn vss sg13_hv_nmos w=8u l=0.45u
XMhs_p outp holdb outn vdd sg13_hv_pmos w=20u l=0.4u

* clock watch: Cw charges through Rw; every edge of ck fires a discharge through a two-NMOS
* stack for the slow inverter's delay. stopped = w above the inverter's threshold: no ck edge
* for about 0.5 RwCw. ck static (power-down: low) leaves w at vdd and no static path.
* A 2 ns pulse through 2u stacks took only 0.6 V an edge at slow_cold: w settled on the
* inverter's threshold and stopped hovered mid-rail.
XMc1n ckb ck vss vss sg13_hv_nmos w=0.5u l=0.45u
XMc1p ckb ck vdd vdd sg13_hv_pmos w=1u l=0.4u
XMc2n c2 ckb vss vss sg13_hv_nmos w=0.3u l=1u      ; slow inverter into 300 fF: pulse 5-15 ns
XMc2p c2 ckb vdd vdd sg13_hv_pmos w=0.6u l=1u
XCc2 c2 vss cap_cmim w=14u l=14u                   ; 300 fF
XMc3n ckdb c2 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMc3p ckdb c2 vdd vdd sg13_hv_pmos w=1u l=0.4u
XMc4n ckd ckdb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMc4p ckd ckdb vdd vdd sg13_hv_pmos w=1u l=0.4u
* rising edge: ck and ckdb both high for the delay; falling edge: ckb and ckd
* In each stack the gate that is high while ck is low sits at the bottom, so r1 and r2 are at
* vss while the clock is low (power-down too). With ckd at the bottom, r2 was held by leakage
* alone and the operating point needed the transient fallback.
XMr1a w  ck   r1 vss sg13_hv_nmos w=4u l=0.45u     ; stack empties Cw within the pulse at slow_cold
XMr1b r1 ckdb vss vss sg13_hv_nmos w=4u l=0.45u
XMr2a w  ckd  r2 vss sg13_hv_nmos w=4u l=0.45u
XMr2b r2 ckb  vss vss sg13_hv_nmos w=4u l=0.45u
XRw vdd w vss rppd w=0.5u l=1385u                  ; 720 kOhm
XCw w vss cap_cmim w=41.6u l=41.6u                 ; 2.6 pF: RC 1.87 us
* long-L first inverter: little crossbar current while w ramps
XMw1n wb w vss vss sg13_hv_nmos w=0.5u l=2u
XMw1p wb w vdd vdd sg13_hv_pmos w=1u l=2u
XMw2n stopped wb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMw2p stopped wb vdd vdd sg13_hv_pmos w=1u l=0.4u

* wire loads, estimated routes
Cw_s   s   vss 6f    ; wire load, 60 um: NMOS gates of the straight switches and the delay
Cw_sb  sb  vss 6f    ; wire load, 60 um
Cw_x   x   vss 6f    ; wire load, 60 um
Cw_xb  xb  vss 6f    ; wire load, 60 um
Cw_inp inp vss 4f    ; wire load, 40 um across the switch array
Cw_inn inn vss 4f    ; wire load, 40 um
Cw_op  outp vss 4f   ; wire load, 40 um
Cw_on  outn vss 4f   ; wire load, 40 um
Cw_w   w   vss 3f    ; wire load, 30 um
.ends demod
