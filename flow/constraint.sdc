# nashrx sequencer: the link's 2 MHz clock; every other input is asynchronous to it
current_design nashrx_seq

create_clock -name clk -period 500.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs from the clock watch's and vddl detector's shifters and the pads; outputs into the
# sg13_hv level shifters' gates and their route
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# pd, por and stopped clear the flip-flops at once and are released through the two-flop
# synchronisers; code is static between writes. Each keeps a bound of half a period (the falling
# edge that takes code) and no hold check
set async_in [get_ports {pd por stopped code[*]}]
set_input_delay 0.0 -clock clk $async_in
set_max_delay 250.0 -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in

# registered outputs, a fifth of the period for the level shifters (ph and ck are the clock
# itself, gated)
set reg_out [get_ports {en hold_n short_n g[*] su[*] rdy}]
set_output_delay -max 100.0 -clock clk $reg_out
set_output_delay -min 0.0 -clock clk $reg_out
