* hall_bias: Hall-plate bias (2 mA source, CM-regulated sink) and the bias currents of the channel.
* ports: vdd vss en enb iref hp_ip hp_in ib_pre ib_pga ib_aaf
* iref: 10 uA from the bench's own source into an NMOS diode. Plate: PMOS source of 2 mA (200 x iref) into hp_ip;
* NMOS sink at hp_in whose gate is the output of a PMOS-input OTA holding (hp_ip+hp_in)/2 at
* vref = iref x 100 kOhm (rppd, so vref moves with the resistor corner like the spec allows).
* ib_pre, ib_pga: beta multiplier (rppd Rb, K = 4) with start-up, 10 uA each at typ, so gm x R of the
* preamp and PGA holds over corners. ib_aaf: plain NMOS mirror of iref, 10 uA.
* Power-down (en=0, enb=1): every PMOS gate line pulled to vdd, every NMOS gate line to vss, the
* plate (hp_in) to vss.
.subckt hall_bias vdd vss en enb iref hp_ip hp_in ib_pre ib_pga ib_aaf

* ---- reference from iref ----
XMi   iref iref vss vss sg13_hv_nmos w=5u l=2u           ; iref diode, about 0.85 V at 10 uA; L=2u for mirror accuracy
XMgp  nr en iref vss sg13_hv_nmos w=2u l=0.45u            ; pass switch: mirror gate line nr follows iref only when en=1
XMgd  nr enb vss vss sg13_hv_nmos w=1u l=0.45u            ; pd: mirror gate line to vss
XMn1  pg nr vss vss sg13_hv_nmos w=5u l=2u                ; 10 uA (1:1 with XMi) into the PMOS reference diode
XMaaf ib_aaf nr vss vss sg13_hv_nmos w=5u l=2u            ; ib_aaf: plain 10 uA mirror of iref

* ---- PMOS reference and 2 mA plate source ----
XMpd  pg pg vdd vdd sg13_hv_pmos w=2u l=1u                ; PMOS unit diode, 10 uA (5 uA/sq, Vsg about 1.1 V)
XMpu  pg en vdd vdd sg13_hv_pmos w=1u l=0.4u              ; pd: PMOS gate line to vdd
* 2 mA source: 2u fingers like the diode; 194 units, not 200, because XMn1 (Vds about 2 V against the
* 0.85 V of XMi) already gives 3% more than iref
XMsrc hp_ip pg vdd vdd sg13_hv_pmos w=388u l=1u ng=194    ; 2.0 mA into the plate; Vsd >= 1.1 V at 3.0 V
XMpr  vref pg vdd vdd sg13_hv_pmos w=2u l=1u              ; 1 unit = 10 uA into the 100 kOhm reference
XRref vref vss vss rppd w=1u l=384u                       ; 100 kOhm: vref = 1.0 V at typ (+-11% with the res corner)

* ---- CM sense and OTA driving the sink ----
XRs1  hp_ip vs vss rppd w=0.5u l=384u                     ; 200 kOhm sense leg: bypasses only 3.5 uA of the plate's 2 mA
XRs2  hp_in vs vss rppd w=0.5u l=384u                     ; equal leg: vs = (hp_ip+hp_in)/2
XMot  ot pg vdd vdd sg13_hv_pmos w=4u l=1u                ; OTA tail, 2 units = 20 uA
XMoa  da vs ot vdd sg13_hv_pmos w=10u l=1u                ; input on the sense side (drives the mirror diode)
XMob  sg vref ot vdd sg13_hv_pmos w=10u l=1u              ; input on the reference side; output sg rises with vs
XMla  da da vss vss sg13_hv_nmos w=4u l=2u                ; NMOS mirror load, diode
XMlb  sg da vss vss sg13_hv_nmos w=4u l=2u                ; NMOS mirror load, output
XMld  da enb vss vss sg13_hv_nmos w=1u l=0.45u            ; pd: mirror gate to vss
XMsd  sg enb vss vss sg13_hv_nmos w=1u l=0.45u            ; pd: sink gate to vss
XCc   sg vss cap_cmim w=52u l=52u                         ; 4 pF dominant pole at the OTA output (sink gate): 1 pF oscillated at slow_cold (4-5 us period); settles in 1.6 us at every corner
XMsk  hp_in sg vss vss sg13_hv_nmos w=120u l=0.45u ng=12  ; sink: 2 mA with Vds down to 0.15 V (triode) at Vgs about 1.5 V
XMpz  hp_in enb vss vss sg13_hv_nmos w=1u l=0.45u           ; pd: ties the plate to vss (minimum size: it carries only the off source's leakage); with source and sink off it floated on their leakage, and the pd operating point of some mismatch samples did not converge
* start-up: for about 0.25 us after en the sink is diode-connected (hp_in to sg), so it takes the
* source's 2 mA at once and sg starts the OTA's loop near its final value. Without it the plate
* rose to vdd while the OTA slewed the 4 pF of sg (0.3 us), the preamplifier's PMOS pair was cut
* off, and the plate's fall then slammed the preamplifier's outputs to vdd: the transient there
* stopped with 'timestep too small' in 17 of 60 offset runs at typ (reltol 2e-4)
XRsu  en yc vss rppd w=0.5u l=385u                        ; 200 kOhm
XCsu  yc vss cap_cmim w=36.5u l=36.5u                     ; 2 pF: RC 0.4 us, the inverter trips at about 0.6 RC
XMyp  ys yc vdd vdd sg13_hv_pmos w=1u l=0.4u              ; ys high in pd and while en is young; minimum inverter, it drives only XMsw's gate
XMyn  ys yc vss vss sg13_hv_nmos w=0.5u l=0.45u           ; weaker than XMyp, which puts the trip point near vdd/2 as in the PGA's start-up
XMsw  hp_in ys sg vss sg13_hv_nmos w=4u l=0.45u           ; diode-connects the sink; a few kOhm against the OTA's 20 uA

* ---- beta multiplier, 10 uA, gm of XMb1 = 2(1-1/sqrt(K))/Rb in strong inversion ----
XMb1  n1 n1 vss vss sg13_hv_nmos w=10u l=2u               ; diode; L=2u against supply sensitivity
XMb2  p1 n1 nb vss sg13_hv_nmos w=40u l=2u                ; K = 4 x XMb1
XRb   nb vss vss rppd w=2u l=80u                           ; Rb about 10.4 kOhm: 10 uA at typ
XMb3  n1 p1 vdd vdd sg13_hv_pmos w=10u l=2u               ; 1:1 PMOS mirror
XMb4  p1 p1 vdd vdd sg13_hv_pmos w=10u l=2u               ; PMOS diode
XMbu  p1 en vdd vdd sg13_hv_pmos w=1u l=0.4u              ; pd: PMOS gate line to vdd
XMbd  n1 enb vss vss sg13_hv_nmos w=1u l=0.45u            ; pd: NMOS gate line to vss
* start-up: x is high while the core is at zero current and pulls p1 down
XMs1  x enb vdd vdd sg13_hv_pmos w=0.5u l=40u             ; weak pull-up, on only when en=1 (about 1 uA)
XMs2  x n1 vss vss sg13_hv_nmos w=4u l=0.45u              ; core running (n1 about 0.8 V): x low
XMs3  p1 x vss vss sg13_hv_nmos w=1u l=2u                 ; kick: draws current through XMb4 into the core
XMs4  x enb vss vss sg13_hv_nmos w=1u l=0.45u             ; pd: x to vss
XMo1  ib_pre n1 vss vss sg13_hv_nmos w=10u l=2u           ; ib_pre, copy of XMb1: 10 uA
XMo2  ib_pga n1 vss vss sg13_hv_nmos w=10u l=2u           ; ib_pga, copy of XMb1: 10 uA
.ends hall_bias
