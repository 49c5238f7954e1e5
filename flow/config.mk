# nashrx sequencer through the kit's stock OpenROAD flow ($FLOW_HOME), from the project's Makefile
# (make flow); work and outputs go to build/flow.
export DESIGN_NAME     = nashrx_seq
export DESIGN_NICKNAME = nashrx_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_ROOT)/rtl/nashrx_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_ROOT)/flow/constraint.sdc

# repair and report at both ends, not the typical corner alone
export CORNERS         = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# 59 cells from synthesis, 20 of them flip-flops, 1340 um2 (1620 um2 routed, with port, tree and
# hold buffers): a 60 um square core holds them at about half, room for the repairs; the 17.5 um
# margin is the platform's, for its supply ring
export DIE_AREA  = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.6

# the cells' fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the cells' own grid (the platform's miss it)
export MAKE_TRACKS = $(FLOW_ROOT)/flow/tracks.tcl

# fill without decap cells, which break the kit's M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
