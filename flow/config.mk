# ORFS design configuration of the sinc3 decimator on ihp-sg13g2 at 12.8 MHz
# (flow/run.sh; make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk).
LAVRIN_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = sinc3
export DESIGN_NICKNAME = sinc3
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(LAVRIN_FLOW)/../rtl/sinc3.sv
export SDC_FILE           = $(LAVRIN_FLOW)/sinc3.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both ends of the kit's Liberty: slow (1.08 V, 125 C) and fast (1.32 V, -40 C),
# which enclose the IP's 1.08..1.32 V, 0..70 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# About 150 flip-flops and three 20-bit adder chains: a small core.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Area-mapped synthesis: the clock leaves more than 50 ns of slack, and fewer cells route
# in less CPU time (about 190 s of CPU against 265 with the speed script).
export ABC_AREA = 1

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid (0.48 x 0.42 um) and a lighter layer adjustment.
export MAKE_TRACKS   = $(LAVRIN_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(LAVRIN_FLOW)/fastroute.tcl

# Filler only: decap cells placed before detailed routing are not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
