* nashrx: the channel core with its sequencer (RTL in d_cosim)
.subckt nashrx vdd vss vddl hp_ip hp_in hp_sp hp_sn iref clk pd code2 code1 code0 rdy outp outn
xc vdd vss vddl hp_ip hp_in hp_sp hp_sn iref outp outn
+ ph_d ck_d en_d hold_n_d short_n_d g2_d g1_d g0_d su3_d su2_d su1_d stopped_l nashrx_core

* ---- sequencer (1.2 V). Inputs and outputs in the module's port order, vectors MSB first.
aseq_in  [clk pd stopped_l code2 code1 code0] [d_clk d_pd d_st d_c2 d_c1 d_c0] seq_adc
aseq [d_clk d_pd d_st d_c2 d_c1 d_c0]
+    [d_ph d_ck d_en d_hold_n d_short_n d_g2 d_g1 d_g0 d_su3 d_su2 d_su1 d_rdy] nashrx_seq_rtl
aseq_out [d_ph d_ck d_en d_hold_n d_short_n d_g2 d_g1 d_g0 d_su3 d_su2 d_su1 d_rdy]
+        [ph_d ck_d en_d hold_n_d short_n_d g2_d g1_d g0_d su3_d su2_d su1_d rdy] seq_dac
* one threshold, no unknown band: a clock passing through an X band would clock the flip-flops
* twice (0 to x and x to 1 are both rising edges)
.model seq_adc adc_bridge in_low={0.5*vddl} in_high={0.5*vddl}
* 10 ps edges: the output cells' drive RC in the core shapes them
.model seq_dac dac_bridge out_low=0 out_high={vddl} t_rise=10p t_fall=10p
.model nashrx_seq_rtl d_cosim simulation="ivlng" sim_args=["nashrx_seq.vvp"]

.ends nashrx
