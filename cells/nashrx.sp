* nashrx: the low-voltage receiver channel, top level.
* Wires the six blocks, the level shifters and the sequencer. The sequencer is the
* SystemVerilog of rtl/nashrx_seq.sv, compiled by `make rtl` and simulated here by d_cosim in
* Icarus until its gate netlist exists; XSPICE bridges stand for the 1.2 V cells' pins.
*
* pins: vdd vss (3.0-3.6 V), vddl (1.08-1.32 V), hp_ip hp_in (plate current), hp_sp hp_sn
* (plate sense), iref (10 uA in), clk pd code2 code1 code0 (vddl logic in), rdy (vddl logic
* out), outp outn (differential output, CM about 1.9 V, +-1 V full scale).
.subckt nashrx vdd vss vddl hp_ip hp_in hp_sp hp_sn iref clk pd code2 code1 code0 rdy outp outn

* ---- analog chain
xbias vdd vss en enb iref hp_ip hp_in ib_pre ib_pga ib_aaf hall_bias
xpre  vdd vss en hp_sp hp_sn pre_p pre_n ib_pre preamp
xhpf  pre_p pre_n hpf_p hpf_n vcm hpf
xpga  vdd vss en hpf_p hpf_n pga_p pga_n g2 g1 g0 g2b g1b g0b ib_pga vcm pga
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

* ---- 3.3 V to 1.2 V: the clock watch's stopped
xld_st  vddl vss stopped stopped_l lvldown

* ---- sequencer (1.2 V). Inputs and outputs in the module's port order, vectors MSB first.
aseq_in  [clk pd stopped_l code2 code1 code0] [d_clk d_pd d_st d_c2 d_c1 d_c0] seq_adc
aseq [d_clk d_pd d_st d_c2 d_c1 d_c0]
+    [d_ph d_ck d_en d_hold_n d_short_n d_g2 d_g1 d_g0 d_rdy] nashrx_seq_rtl
aseq_out [d_ph d_ck d_en d_hold_n d_short_n d_g2 d_g1 d_g0 d_rdy]
+        [ph_l ck_l en_l hold_n_l short_n_l g2_l g1_l g0_l rdy] seq_dac
* one threshold, no unknown band: a clock passing through an X band would clock the flip-flops
* twice (0 to x and x to 1 are both rising edges)
.model seq_adc adc_bridge in_low={0.5*vddl} in_high={0.5*vddl}
* 0.3 ns edges: a 1.2 V cell driving one level shifter's input
.model seq_dac dac_bridge out_low=0 out_high={vddl} t_rise=0.3n t_fall=0.3n
.model nashrx_seq_rtl d_cosim simulation="ivlng" sim_args=["nashrx_seq.vvp"]
.ends nashrx
