* nashrx core: the analog channel, level shifters, decoupling and wire loads
.subckt nashrx_core vdd vss vddl hp_ip hp_in hp_sp hp_sn iref outp outn
+ ph_d ck_d en_d hold_n_d short_n_d g2_d g1_d g0_d su3_d su2_d su1_d stopped_l

* ---- analog chain
xbias vdd vss en enb su2 su2b iref hp_ip hp_in ib_pre ib_pga ib_aaf hall_bias
xpre  vdd vss en hp_sp hp_sn pre_p pre_n ib_pre preamp
xhpf  pre_p pre_n hpf_p hpf_n vcm hpf
xpga  vdd vss en su1b su3 su3b hpf_p hpf_n pga_p pga_n g2 g1 g0 g2b g1b g0b ib_pga vcm pga
xdem  vdd vss pga_p pga_n dem_p dem_n ph hold ck stopped demod
xaaf  vdd vss en dem_p dem_n outp outn short ib_aaf aaf

* ---- 1.2 V to 3.3 V. hold and short must default high when vddl is absent (design review D7):
* the sequencer drives their complements, whose shifter output the vddl-absent pull-down takes
* low, so the shifter's outb (hold, short) goes high.
xls_ph  vddl vdd vss ph_l      ph      phb_nc    lvlshift
xls_ck  vddl vdd vss ck_l      ck      ckb_nc    lvlshift
xls_en  vddl vdd vss en_l      en      enb       lvlshift
xls_ho  vddl vdd vss hold_n_l  hold_n  hold      lvlshift
xls_sh  vddl vdd vss short_n_l short_n short     lvlshift
xls_g2  vddl vdd vss g2_l      g2      g2b       lvlshift
xls_g1  vddl vdd vss g1_l      g1      g1b       lvlshift
xls_g0  vddl vdd vss g0_l      g0      g0b       lvlshift
* start-up phases: with vddl absent their outputs sit low, the start-up state
xls_s1  vddl vdd vss su1_l     su1_nc  su1b      lvlshift
xls_s2  vddl vdd vss su2_l     su2     su2b      lvlshift
xls_s3  vddl vdd vss su3_l     su3     su3b      lvlshift

* ---- 3.3 V to 1.2 V: the clock watch's stopped
xld_st  vddl vss stopped stopped_l lvldown

* The output cells' drive (a size-1 buffer, about 2 kOhm) into its route to the shifter: the edge
* is this RC's, not the bridge's. The bridge's 0.3 ns ramp straight into a shifter's gate
* stopped transients 3 ns after clock edges, where a time step passed the ramp's end, and left
* the power-down operating point at typ to ngspice's transient fallback
Rdrv_ph      ph_d      ph_l      2k
Rdrv_ck      ck_d      ck_l      2k
Rdrv_en      en_d      en_l      2k
Rdrv_hold_n  hold_n_d  hold_n_l  2k
Rdrv_short_n short_n_d short_n_l 2k
Rdrv_g2      g2_d      g2_l      2k
Rdrv_g1      g1_d      g1_l      2k
Rdrv_g0      g0_d      g0_l      2k
Rdrv_su3     su3_d     su3_l     2k
Rdrv_su2     su2_d     su2_l     2k
Rdrv_su1     su1_d     su1_l     2k
Cw_ph_l      ph_l      vss 10f  ; wire load, 100 um from the sequencer
Cw_ck_l      ck_l      vss 10f  ; wire load, 100 um from the sequencer
Cw_en_l      en_l      vss 10f  ; wire load, 100 um from the sequencer
Cw_hold_n_l  hold_n_l  vss 10f  ; wire load, 100 um from the sequencer
Cw_short_n_l short_n_l vss 10f  ; wire load, 100 um from the sequencer
Cw_g2_l      g2_l      vss 10f  ; wire load, 100 um from the sequencer
Cw_g1_l      g1_l      vss 10f  ; wire load, 100 um from the sequencer
Cw_g0_l      g0_l      vss 10f  ; wire load, 100 um from the sequencer
Cw_su3_l     su3_l     vss 10f  ; wire load, 100 um from the sequencer
Cw_su2_l     su2_l     vss 10f  ; wire load, 100 um from the sequencer
Cw_su1_l     su1_l     vss 10f  ; wire load, 100 um from the sequencer

* ---- supply decoupling. Without it the rails rang at about 1 GHz on the package's bond wires
* at every clock edge and at en. The series rppd damps the decap against the bond wires'
* 4 nH loop (Q about 1).
XCdv1 vdd vdx cap_cmim w=100u l=100u m=12  ; 180 pF: 4.7 Ohm against 4 nH
XRdv  vdx vss vss rppd w=80u l=0.8u        ; about 2 Ohm
XCdl  vddl vlx cap_cmim w=80u l=80u m=3    ; 29 pF: 12 Ohm against 4 nH
XRdl  vlx vss vss rppd w=40u l=0.8u        ; about 4 Ohm

* ---- wire loads between the blocks, estimated routes on a 600 x 400 um macro
Cw_sp   hp_sp   vss 20f  ; wire load, 200 um from the plate pads to the preamp
Cw_sn   hp_sn   vss 20f  ; wire load, 200 um
Cw_ip   hp_ip   vss 20f  ; wire load, 200 um
Cw_in   hp_in   vss 20f  ; wire load, 200 um
Cw_prp  pre_p   vss 8f   ; wire load, 80 um, preamp to hpf
Cw_prn  pre_n   vss 8f   ; wire load, 80 um
Cw_hpp  hpf_p   vss 5f   ; wire load, 50 um, hpf to PGA
Cw_hpn  hpf_n   vss 5f   ; wire load, 50 um
Cw_vcm  vcm     vss 10f  ; wire load, 100 um
Cw_pgp  pga_p   vss 10f  ; wire load, 100 um, PGA to demodulator
Cw_pgn  pga_n   vss 10f  ; wire load, 100 um
Cw_dmp  dem_p   vss 10f  ; wire load, 100 um, demodulator to AAF
Cw_dmn  dem_n   vss 10f  ; wire load, 100 um
Cw_op   outp    vss 20f  ; wire load, 200 um to the pad
Cw_on   outn    vss 20f  ; wire load, 200 um
Cw_ibp  ib_pre  vss 15f  ; wire load, 150 um of bias line
Cw_ibg  ib_pga  vss 30f  ; wire load, 300 um
Cw_iba  ib_aaf  vss 40f  ; wire load, 400 um
Cw_en   en      vss 80f  ; wire load, 800 um to every block
Cw_enb  enb     vss 10f  ; wire load, 100 um
Cw_ph   ph      vss 20f  ; wire load, 200 um, shifter to demodulator
Cw_ck   ck      vss 20f  ; wire load, 200 um
Cw_hold hold    vss 20f  ; wire load, 200 um
Cw_shrt short   vss 30f  ; wire load, 300 um to the AAF
Cw_g2   g2      vss 20f  ; wire load, 200 um to the PGA
Cw_g1   g1      vss 20f  ; wire load, 200 um
Cw_g0   g0      vss 20f  ; wire load, 200 um
Cw_g2b  g2b     vss 20f  ; wire load, 200 um
Cw_g1b  g1b     vss 20f  ; wire load, 200 um
Cw_g0b  g0b     vss 20f  ; wire load, 200 um
Cw_stp  stopped vss 10f  ; wire load, 100 um
Cw_s1b  su1b    vss 20f  ; wire load, 200 um to the PGA
Cw_s2   su2     vss 10f  ; wire load, 100 um to the plate bias
Cw_s2b  su2b    vss 10f  ; wire load, 100 um
Cw_s3   su3     vss 20f  ; wire load, 200 um to the PGA
Cw_s3b  su3b    vss 20f  ; wire load, 200 um

.ends nashrx_core
