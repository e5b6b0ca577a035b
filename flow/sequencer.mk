# ----------------------------------------------------------------------------
# sequencer.mk  --  sequencer through the stock flow, sky130hd
# ----------------------------------------------------------------------------

# Design
export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(PROJECT)/rtl/sequencer.sv
export SDC_FILE        = $(PROJECT)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners
LIB_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan: about 85 cells, 900 um2, at 20%; room for 11 pins and straps
export DIE_AREA  = 0 0 90 90
export CORE_AREA = 10.12 10.88 79.58 78.88
export PLACE_DENSITY = 0.4

# Hold repaired with margin at the fast corner
export HOLD_SLACK_MARGIN = 0.1

# Worst slack by corner
export POST_FINAL_REPORT_TCL = $(PROJECT)/flow/report.tcl
