# Maytrip sequencer on the stock OpenROAD flow
# Read by the flow's Makefile; flow/seq_flow.sh sets MAYTRIP_ROOT.

export DESIGN_NAME = maytrip_seq
export DESIGN_NICKNAME = maytrip_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(MAYTRIP_ROOT)/rtl/maytrip_seq.sv
export SDC_FILE = $(MAYTRIP_ROOT)/flow/maytrip_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners, not the typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Keep the EVAL clock gate as drawn in the RTL
# A dont-touch cell gets no supply connection, so the grid step lifts it.
export PRE_FLOORPLAN_TCL = $(MAYTRIP_ROOT)/flow/keep_clock_gate.tcl
export PRE_PDN_TCL = $(MAYTRIP_ROOT)/flow/release_clock_gate.tcl
export POST_PDN_TCL = $(MAYTRIP_ROOT)/flow/keep_clock_gate.tcl
# The tree builder rewires its clock pin: lifted for the tree, then set
# again before the timing repair that the tree step would run itself
export PRE_CTS_TCL = $(MAYTRIP_ROOT)/flow/release_clock_gate.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MAYTRIP_ROOT)/flow/post_cts.tcl

# About 30 cells; the grid's TopMetal2 stripe needs a core over 54 um wide
export CORE_UTILIZATION = 12
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100

# Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid; lighter global-route adjustment
export MAKE_TRACKS = $(MAYTRIP_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(MAYTRIP_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Two threads: the machine is shared
export NUM_CORES = 2
