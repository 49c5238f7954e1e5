* hall_bias: plate bias (2 mA, sense CM held at iref x 100 kOhm) and the channel's 10 uA currents
.subckt hall_bias vdd vss en enb su2 su2b iref hp_ip hp_in ib_pre ib_pga ib_aaf

* reference from iref
XMi   iref iref vss vss sg13_hv_nmos w=5u l=2u            ; diode, about 0.85 V at 10 uA; L=2u for mirror accuracy
XMgp  nr en iref vss sg13_hv_nmos w=2u l=0.45u            ; pass switch: nr follows iref only when en=1
XMgd  nr enb vss vss sg13_hv_nmos w=1u l=0.45u            ; pd: nr to vss
XMn1  pg nr vss vss sg13_hv_nmos w=5u l=2u                ; 10 uA into the PMOS diode
XMaaf ib_aaf nr vss vss sg13_hv_nmos w=5u l=2u            ; ib_aaf: plain mirror of iref

* PMOS reference and the 2 mA source
XMpd  pg pg vdd vdd sg13_hv_pmos w=2u l=1u                ; unit diode, 10 uA at 5 uA/sq, Vsg about 1.1 V
XMpu  pg en vdd vdd sg13_hv_pmos w=1u l=0.4u              ; pd: pg to vdd
* 194 units, not 200: XMn1 at Vds 2 V already gives 3% more than iref
XMsrc hp_ip pgs vdd vdd sg13_hv_pmos w=388u l=1u ng=194   ; 2.0 mA; 2u fingers like the diode; Vsd >= 1.1 V at 3.0 V
XRf   pg pgs vss rppd w=0.5u l=192u                       ; 100 kOhm: ramps the plate current, tau about 0.4 us
XCf   pgs vdd cap_cmim w=36.5u l=36.5u                    ; 2 pF to vdd: the gate follows a rising vdd
XMpr  vref pg vdd vdd sg13_hv_pmos w=2u l=1u              ; one unit into the reference resistor
XRref vref vss vss rppd w=1u l=384u                       ; 100 kOhm: vref 1.0 V at typ, +-11% with the res corner

* CM sense and OTA
XRs1  hp_ip vs vss rppd w=0.5u l=384u                     ; 200 kOhm: takes 3.5 uA of the 2 mA
XRs2  hp_in vs vss rppd w=0.5u l=384u                     ; matched: vs = (hp_ip+hp_in)/2
XCs1  hp_ip vs cap_cmim w=8u l=8u                         ; 96 fF speed-up: without it the sense pole cost 35 deg at slow_cold
XCs2  hp_in vs cap_cmim w=8u l=8u                         ; matched
XMot  ot pg vdd vdd sg13_hv_pmos w=4u l=1u                ; tail, 2 units = 20 uA
XMoa  da vs ot vdd sg13_hv_pmos w=10u l=1u                ; sense input
XMob  so vref ot vdd sg13_hv_pmos w=10u l=1u              ; reference input; so rises with vs
XMla  da da vss vss sg13_hv_nmos w=4u l=2u                ; mirror diode
XMlb  so da vss vss sg13_hv_nmos w=4u l=2u                ; mirror output
XMld  da enb vss vss sg13_hv_nmos w=1u l=0.45u            ; pd: mirror gate to vss
XMzo  ot enb vss vss sg13_hv_nmos w=1u l=0.45u            ; pd: OTA tail to vss, else held by leakage alone
XCc   so vss cap_cmim w=63.2u l=63.2u                     ; 6 pF dominant pole: 4 pF left 49 deg at slow_cold, 1 pF oscillated
XRbk  so sg vss rsil w=0.5u l=65u                          ; 1 kOhm rsil: the loop bench's break (a 2u x 7.7u rppd here failed the operating point at fast_cold)

* sink
XMsk  hp_in sg vss vss sg13_hv_nmos w=120u l=0.45u ng=12  ; 2 mA with hp_in down to 0.15 V (triode), Vgs 0.95-1.1 V
XMsd  so enb vss vss sg13_hv_nmos w=1u l=0.45u            ; pd: OTA output and sink gate to vss
* pd: with source and sink off the plate floated on leakage and the pd operating point failed
XMpz  hp_in enb vss vss sg13_hv_nmos w=1u l=0.45u         ; pd: plate to vss; minimum, it carries only leakage

* Start-up: a replica presets the sink's gate (so, with Cc) while the source ramps, so the plate's
* CM rises to about its final value instead of to vdd. su2 (from the sequencer, 2 us after en)
* opens the tie and stops the feed at once: the replica is a diode of its own, so neither order
* of the two edges moves so.
XMrp  rp pg vdd vdd sg13_hv_pmos w=40u l=1u ng=20         ; 20 units, 200 uA: x12 is 2.4 mA, above the 2 mA even with the OTA pulling 20 uA
XMzr  rp enb vss vss sg13_hv_nmos w=1u l=0.45u            ; pd: feed node to vss, else held by leakage alone
XMrs  rp su2 rd vdd sg13_hv_pmos w=4u l=0.4u              ; feed switch
XMrd  rd rd vss vss sg13_hv_nmos w=10u l=0.45u            ; one finger of XMsk (a 3u finger ran 26:1, not 40:1)
XMrc  rd su2b so vss sg13_hv_nmos w=2u l=0.45u            ; ties the replica to so, and through XRbk to sg
XMrz  rd su2 vss vss sg13_hv_nmos w=1u l=0.45u            ; after the release: rd to vss, not left on the diode's leakage

* beta multiplier, 10 uA: gm of XMb1 = 2(1-1/sqrt(K))/Rb
XMb1  n1 n1 vss vss sg13_hv_nmos w=10u l=2u               ; diode; L=2u against supply sensitivity
XMb2  p1 n1 nb vss sg13_hv_nmos w=40u l=2u                ; K = 4
XRb   nb vss vss rppd w=2u l=80u                          ; 10.4 kOhm: 10 uA at typ
XMb3  n1 p1 vdd vdd sg13_hv_pmos w=10u l=2u               ; 1:1 mirror
XMb4  p1 p1 vdd vdd sg13_hv_pmos w=10u l=2u               ; diode
XMbu  p1 en vdd vdd sg13_hv_pmos w=1u l=0.4u              ; pd: p1 to vdd
XMbd  n1 enb vss vss sg13_hv_nmos w=1u l=0.45u            ; pd: n1 to vss
XMs1  x enb vdd vdd sg13_hv_pmos w=0.5u l=40u             ; start-up: weak pull-up, about 1 uA when en=1
XMs2  x n1 vss vss sg13_hv_nmos w=4u l=0.45u              ; core running: x low
XMs3  p1 x vss vss sg13_hv_nmos w=1u l=2u                 ; kick current through XMb4
XMs4  x enb vss vss sg13_hv_nmos w=1u l=0.45u             ; pd: x to vss
XMo1  ib_pre n1 vss vss sg13_hv_nmos w=10u l=2u           ; ib_pre, copy of XMb1
XMo2  ib_pga n1 vss vss sg13_hv_nmos w=10u l=2u           ; ib_pga, copy of XMb1

* wire loads
Cw_iref   iref   vss 10f   ; wire load, 100 um
Cw_nr     nr     vss 10f   ; wire load, 100 um
Cw_pg     pg     vss 30f   ; wire load, 300 um
Cw_pgs    pgs    vss 25f   ; wire load, 250 um
Cw_vref   vref   vss 5f    ; wire load, 50 um
Cw_hp_ip  hp_ip  vss 20f   ; wire load, 200 um
Cw_hp_in  hp_in  vss 15f   ; wire load, 150 um
Cw_vs     vs     vss 6f    ; wire load, 60 um
Cw_ot     ot     vss 3f    ; wire load, 30 um
Cw_da     da     vss 3f    ; wire load, 30 um
Cw_so     so     vss 5f    ; wire load, 50 um
Cw_sg     sg     vss 15f   ; wire load, 150 um
Cw_rp     rp     vss 3f    ; wire load, 30 um
Cw_rd     rd     vss 3f    ; wire load, 30 um
Cw_n1     n1     vss 8f    ; wire load, 80 um
Cw_p1     p1     vss 5f    ; wire load, 50 um
Cw_nb     nb     vss 2f    ; wire load, 20 um
Cw_x      x      vss 3f    ; wire load, 30 um
Cw_ib_pre ib_pre vss 5f    ; wire load, 50 um
Cw_ib_pga ib_pga vss 5f    ; wire load, 50 um
Cw_ib_aaf ib_aaf vss 5f    ; wire load, 50 um
Cw_en     en     vss 30f   ; wire load, 300 um
Cw_su2    su2    vss 10f   ; wire load, 100 um
Cw_su2b   su2b   vss 10f   ; wire load, 100 um
Cw_enb    enb    vss 30f   ; wire load, 300 um
.ends hall_bias
