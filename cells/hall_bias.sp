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
XMsrc hp_ip pgs vdd vdd sg13_hv_pmos w=388u l=1u ng=194   ; 2.0 mA into the plate; Vsd >= 1.1 V at 3.0 V
XRf   pg pgs vss rppd w=0.5u l=192u                       ; 100 kOhm: with Cf and the source's gate, ramps the plate current (tau about 0.4 us)
XCf   pgs vdd cap_cmim w=36.5u l=36.5u                    ; 2 pF to vdd: the gate follows a rising vdd, so the source stays off while vdd ramps
XMpr  vref pg vdd vdd sg13_hv_pmos w=2u l=1u              ; 1 unit = 10 uA into the 100 kOhm reference
XRref vref vss vss rppd w=1u l=384u                       ; 100 kOhm: vref = 1.0 V at typ (+-11% with the res corner)

* ---- CM sense and OTA driving the sink ----
XRs1  hp_ip vs vss rppd w=0.5u l=384u                     ; 200 kOhm sense leg: bypasses only 3.5 uA of the plate's 2 mA
XRs2  hp_in vs vss rppd w=0.5u l=384u                     ; equal leg: vs = (hp_ip+hp_in)/2
XCs1  hp_ip vs cap_cmim w=8u l=8u                         ; 96 fF across each leg: cancels the pole of 100 kOhm against the OTA's gate
XCs2  hp_in vs cap_cmim w=8u l=8u
XMot  ot pg vdd vdd sg13_hv_pmos w=4u l=1u                ; OTA tail, 2 units = 20 uA
XMoa  da vs ot vdd sg13_hv_pmos w=10u l=1u                ; input on the sense side (drives the mirror diode)
XMob  so vref ot vdd sg13_hv_pmos w=10u l=1u              ; input on the reference side; output sg rises with vs
XMla  da da vss vss sg13_hv_nmos w=4u l=2u                ; NMOS mirror load, diode
XMlb  so da vss vss sg13_hv_nmos w=4u l=2u                ; NMOS mirror load, output
XMld  da enb vss vss sg13_hv_nmos w=1u l=0.45u            ; pd: mirror gate to vss
XMsd  sg enb vss vss sg13_hv_nmos w=1u l=0.45u            ; pd: sink gate to vss
XCc   so vss cap_cmim w=52u l=52u                         ; 4 pF dominant pole at the OTA output (sink gate): 1 pF oscillated at slow_cold (4-5 us period); settles in 1.6 us at every corner
XRbk  so sg vss rppd w=2u l=7.7u                          ; 1 kOhm: the loop bench's break point; with the sink's 0.2 pF gate a pole near 800 MHz
XMsk  hp_in sg vss vss sg13_hv_nmos w=120u l=0.45u ng=12  ; sink: 2 mA with Vds down to 0.15 V (triode) at Vgs about 1.5 V
XMpz  hp_in enb vss vss sg13_hv_nmos w=1u l=0.45u           ; pd: ties the plate to vss (minimum size: it carries only the off source's leakage); with source and sink off it floated on their leakage, and the pd operating point of some mismatch samples did not converge
* start-up: preset of the sink's gate. For the timer's pulse after en, a replica diode (1/20 of
* the sink) carrying 100 uA holds sg at the sink's Vgs for 2 mA in saturation, while the source's
* gate ramps; the plate then comes up with its CM near its final value and the OTA takes over.
XRsu  en yc vss rppd w=0.5u l=1920u                       ; 1 MOhm
XCsu  yc vss cap_cmim w=44.7u l=44.7u                     ; 3 pF: RC 3 us, ys falls about 2 us after en
XMya  ya yc vdd vdd sg13_hv_pmos w=1u l=0.4u              ; slow input: trip near vdd/2 against XMyb
XMyb  ya yc vss vss sg13_hv_nmos w=0.5u l=0.45u
XMyc  yd ya vdd vdd sg13_hv_pmos w=1u l=0.4u              ; three more stages give sharp edges in order: ys falls, then yt rises
XMyd  yd ya vss vss sg13_hv_nmos w=0.5u l=0.45u
XMye  ys yd vdd vdd sg13_hv_pmos w=1u l=0.4u              ; ys high in pd and during the pulse
XMyf  ys yd vss vss sg13_hv_nmos w=0.5u l=0.45u
XMyg  yt ys vdd vdd sg13_hv_pmos w=1u l=0.4u              ; yt low in pd and during the pulse
XMyh  yt ys vss vss sg13_hv_nmos w=0.5u l=0.45u
XMrp  rp pg vdd vdd sg13_hv_pmos w=40u l=1u ng=20         ; 20 units, 200 uA: the replica's 2.4 mA less the OTA's 20 uA pull, and sg preset in about 20 ns
XMrs  rp yt rd vdd sg13_hv_pmos w=4u l=0.4u               ; feeds the replica; opens after XMrc, so the replica never pulls sg down
XMrd  rd sg vss vss sg13_hv_nmos w=10u l=0.45u            ; replica: one finger of XMsk (a 3u finger ran 26:1 for 40:1): a diode through XMrc; after the pulse it holds rd at vss
XMrc  rd ys sg vss sg13_hv_nmos w=2u l=0.45u              ; ties the replica to sg during the pulse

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
