# sequencer on sky130hd

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# sources and constraints
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 20000

# The flow unsets SDC_FILE before CTS, so the repair after the tree reads the
# constraints under this name.
export SEQUENCER_SDC = $(SDC_FILE)

# corners
# The kit's nearest Liberty corners to the macro's slow (ss, 1.62 V, -20 C)
# and fast (ff, 1.98 V, -20 C) corners, each on the cold and pessimistic side.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.55

# Buffer the inputs only. RA, CA, D and WRITE leave their registers
# unbuffered, because a port buffer's 0.27 ns at the slow corner does not fit
# the 1.0 ns decode budget beside the register's clock to Q.
export BUFFER_PORTS_ARGS = -inputs

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl

# Pad the tie cell before every legalisation, because conb_1 beside some
# cells breaks the kit's npc.2 rule.
export PRE_DETAIL_PLACE_TCL = $(PROJECT_DIR)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PROJECT_DIR)/flow/padding.tcl
export PRE_CTS_TCL = $(PROJECT_DIR)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_DIR)/flow/padding.tcl

# final slack report
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/final_slack.tcl

export NUM_CORES = 1
