# ----------------------------------------------------------------------
# config.mk  ORFS configuration of the control logic
# ----------------------------------------------------------------------
FLOW_CONFIG_DIR               := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT                  := $(patsubst %/,%,$(dir $(FLOW_CONFIG_DIR)))
KIT_LIB_DIR                   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Design
export DESIGN_NAME            = kaiden_ctrl
export DESIGN_NICKNAME        = kaiden_ctrl
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(FLOW_CONFIG_DIR)/constraint.sdc

# The cts step unsets SDC_FILE, so the hook finds the SDC under this name.
export KAIDEN_SDC             = $(SDC_FILE)

# Liberty of the kit. The platform holds an older revision of the same
# files with other footprint names, so every step reads the kit's.
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES          = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan
export CORE_UTILIZATION       = 50
export CORE_ASPECT_RATIO      = 1
export PLACE_DENSITY          = 0.65
export MAKE_TRACKS            = $(FLOW_CONFIG_DIR)/tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on clock nets too. At 100 um between
# buffers the pclk root drove 16 buffers, so the tree is buffered every
# 50 um. Without a list the tool drives each cluster of 8 registers with
# buf_16, which cost 0.76 mW at typical for no slack.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 50
export CTS_BUF_LIST           = sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8

# Timing repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_CONFIG_DIR)/post_cts.tcl
export SETUP_SLACK_MARGIN     = 0.05
export HOLD_SLACK_MARGIN      = 0.10
export TNS_END_PERCENT        = 100

# Routing
export FASTROUTE_TCL          = $(FLOW_CONFIG_DIR)/fastroute.tcl
export OR_SEED                = 1

# Decap cells placed after detailed routing would short to its wires.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
