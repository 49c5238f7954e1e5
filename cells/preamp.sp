* preamp: PMOS-input preamplifier, 39.7 dB at 2 MHz in circuit at typ, gain set by resistor ratios.
* The ratio resistors (Rk, RL, Rx, Rcg, Rc) are all rppd 1 um wide, so that their ratios track once
* drawn; figures in the comments are those of the design deck preamp_op at typ (make design).
* Drawn in layout/preamp.tcl: the chip's benches simulate its extraction, which carries the wiring.
.subckt preamp vdd vss en inp inn outp outn ib
XMe1  enb en vss vss sg13_hv_nmos w=1u l=0.45u            ; enable inverter, minimum
XMe2  enb en vdd vdd sg13_hv_pmos w=2u l=0.4u             ; enable inverter

* start-up from ib
XMb   ib ib vdd vdd sg13_hv_pmos w=8u l=2u                ; takes the 10 uA of ib
XMbu  ib en vdd vdd sg13_hv_pmos w=1u l=0.4u              ; pd: ib line to vdd
XMsp  x ib vdd vdd sg13_hv_pmos w=2u l=8u                 ; 1/16 of XMb: 0.6 uA pull-up
XMsn  x pb vss vss sg13_hv_nmos w=4u l=4u                 ; 10 uA once the core runs: x low
XMsk  pa x vss vss sg13_hv_nmos w=1u l=2u                 ; kick into the core at zero current
XMzx  x enb vss vss sg13_hv_nmos w=1u l=0.45u             ; pd: x to vss

* Constant-gm core made of PMOS at the pair's current density and L, so the pair's gm tracks 1/Rk
* at every corner. The bias from hall_bias is an NMOS one, and the pair's gm drifted 1.4 dB from it.
XMa   pa pa vdd vdd sg13_hv_pmos w=27.2u l=0.8u ng=2      ; 19.9 uA at the pair's 0.58 uA/sq
XMk   pb pa sk sk sg13_hv_pmos w=108.8u l=0.8u ng=8       ; K = 4, own well
XRk   vdd sk vss rppd w=1u l=24.31u                       ; Rk 6.32 kOhm: 19.9 uA; gm Rk of XMa 1.13
XMna  pa pb vss vss sg13_hv_nmos w=8u l=4u                ; NMOS mirror; L=4u against vdd
XMnb  pb pb vss vss sg13_hv_nmos w=8u l=4u                ; NMOS mirror diode
XMpu  pa en vdd vdd sg13_hv_pmos w=1u l=0.4u              ; pd: PMOS gate line to vdd
XMzn  pb enb vss vss sg13_hv_nmos w=1u l=0.45u            ; pd: NMOS gate line to vss

* tail
XMnt  pt pb vss vss sg13_hv_nmos w=8u l=4u                ; 19.8 uA copy of the core
XMpt  pt pt vdd vdd sg13_hv_pmos w=16u l=2u ng=2          ; tail reference, 2 units
XMpz  pt en vdd vdd sg13_hv_pmos w=1u l=0.4u              ; pd: tail gate line to vdd
XMt   tail pt vdd vdd sg13_hv_pmos w=1440u l=2u ng=40     ; 90 x 19.8 uA: 1.77 mA (noise); L=2u against vdd
* pd: tail and pair drains to vss; off, they sat on leakage and the pd operating point failed at fast_cold
XMzt  tail enb vss vss sg13_hv_nmos w=1u l=0.45u          ; minimum: carries only the off tail's leakage
XMzd1 dn enb vss vss sg13_hv_nmos w=1u l=0.45u            ; minimum
XMzd2 dp enb vss vss sg13_hv_nmos w=1u l=0.45u            ; matched

* Cascode gate: tail less a replica cascode Vsg less I x Rcg, so the pair keeps 0.45 V of Vsd at typ
* and 0.2 V of drain margin at slow_cold, where I x Rcg is least.
XMns  cg pb vss vss sg13_hv_nmos w=4u l=4u                ; 9.4 uA through the replica
XMzc  cg enb vss vss sg13_hv_nmos w=1u l=0.45u            ; pd: cascode gate to vss
XMr   rr rr tail vdd sg13_hv_pmos w=6u l=0.5u             ; replica of the cascodes: 0.79 uA/sq against their 0.83
XRcg  rr cg vss rppd w=1u l=250.8u                        ; 64.5 kOhm: pair Vsd; cascode margin 0.12 V left at ss_bcs_hot

* input pair, bulk on vdd (lifts the tail for the cascodes' headroom)
* Each side is 4 drawn units (ABBA over BAAB), an instance each: the kit draws dl and dw once an
* instance, unscaled by its area, so one 60-finger instance would carry a whole unit's dl error.
XM1a  dn inp tail vdd sg13_hv_pmos w=300u l=0.8u ng=15    ; 4 x: 1200 um, gm 7.8 mS at 0.88 mA (noise); 20 um fingers for gate resistance
XM1b  dn inp tail vdd sg13_hv_pmos w=300u l=0.8u ng=15    ; unit
XM1c  dn inp tail vdd sg13_hv_pmos w=300u l=0.8u ng=15    ; unit
XM1d  dn inp tail vdd sg13_hv_pmos w=300u l=0.8u ng=15    ; unit
XM2a  dp inn tail vdd sg13_hv_pmos w=300u l=0.8u ng=15    ; matched
XM2b  dp inn tail vdd sg13_hv_pmos w=300u l=0.8u ng=15    ; unit
XM2c  dp inn tail vdd sg13_hv_pmos w=300u l=0.8u ng=15    ; unit
XM2d  dp inn tail vdd sg13_hv_pmos w=300u l=0.8u ng=15    ; unit
XMc1a outn cg dn vdd sg13_hv_pmos w=264u l=0.5u ng=12     ; 2 x: cascode, pair gds out of the load, no Miller on the plate
XMc1b outn cg dn vdd sg13_hv_pmos w=264u l=0.5u ng=12     ; unit
XMc2a outp cg dp vdd sg13_hv_pmos w=264u l=0.5u ng=12     ; matched
XMc2b outp cg dp vdd sg13_hv_pmos w=264u l=0.5u ng=12     ; unit

* loads
XRL1  outp vss vss rppd w=1u l=52.68u                     ; 13.6 kOhm: gain with the cross-coupled pair
XRL2  outn vss vss rppd w=1u l=52.68u                     ; matched
XRc1  outp cmb vss rppd w=1u l=190.6u                     ; 49 kOhm CM sense: tau 0.17 us into the bleeders' 6.7 pF of gate
XRc2  outn cmb vss rppd w=1u l=190.6u                     ; matched
XMcd  cmb enb vss vss sg13_hv_nmos w=1u l=0.45u           ; pd: bleeder gates to vss

* Bleeders: current sources in DM and diodes in CM, so the output CM is their Vgs with no CMFB loop.
XMbl1a outp cmb vss vss sg13_hv_nmos w=70u l=4u ng=7     ; 4 x: 0.79 mA; W/L 70 for the cascodes' headroom; L=4u: gds 9% of the output's 117 uS
XMbl1b outp cmb vss vss sg13_hv_nmos w=70u l=4u ng=7     ; unit
XMbl1c outp cmb vss vss sg13_hv_nmos w=70u l=4u ng=7     ; unit
XMbl1d outp cmb vss vss sg13_hv_nmos w=70u l=4u ng=7     ; unit
XMbl2a outn cmb vss vss sg13_hv_nmos w=70u l=4u ng=7     ; matched
XMbl2b outn cmb vss vss sg13_hv_nmos w=70u l=4u ng=7     ; unit
XMbl2c outn cmb vss vss sg13_hv_nmos w=70u l=4u ng=7     ; unit
XMbl2d outn cmb vss vss sg13_hv_nmos w=70u l=4u ng=7     ; unit

* cross-coupled pair degenerated by rppd: loop gain 0.32, a resistor ratio
XMx1a outp outn sx1 vss sg13_hv_nmos w=5u l=1u            ; 2 x: 11 uA
XMx1b outp outn sx1 vss sg13_hv_nmos w=5u l=1u            ; unit
XMx2a outn outp sx2 vss sg13_hv_nmos w=5u l=1u            ; matched
XMx2b outn outp sx2 vss sg13_hv_nmos w=5u l=1u            ; unit
XRx1  sx1 vss vss rppd w=1u l=75.7u                       ; Rs 19.5 kOhm: sets the gain at typ
XRx2  sx2 vss vss rppd w=1u l=75.7u                       ; matched

.ends preamp
