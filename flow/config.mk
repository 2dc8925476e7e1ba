# ORFS design configuration for the SAR logic (stock ihp-sg13g2 platform)
export DESIGN_NAME     = kaudet_sar
export DESIGN_NICKNAME = kaudet_sar
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(KAUDET_ROOT)/rtl/kaudet_sar.sv
export SDC_FILE           = $(KAUDET_ROOT)/flow/kaudet_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# the stock flow repairs one corner unless given both
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# small block, rings need the margin
export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.6

# hold repaired with some margin, both corners
export HOLD_SLACK_MARGIN = 0.05

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS   = $(KAUDET_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(KAUDET_ROOT)/flow/fastroute.tcl

# no decap cells in fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
