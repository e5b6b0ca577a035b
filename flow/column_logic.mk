# ----------------------------------------------------------------------------
# column_logic.mk  --  column logic through the stock flow, sky130hd
# ----------------------------------------------------------------------------

# Design
export DESIGN_NAME     = column_logic
export DESIGN_NICKNAME = column_logic
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(PROJECT)/rtl/column_logic.sv
export SDC_FILE        = $(PROJECT)/flow/column_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners
LIB_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan: 46 cells at 20%, room for 22 pins and the met4 and met5 straps
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 10.12 10.88 59.8 59.84
export PLACE_DENSITY = 0.4

# Delay cells kept
export PRE_FLOORPLAN_TCL = $(PROJECT)/flow/keep.tcl

# Hold repaired with margin at the fast corner
export HOLD_SLACK_MARGIN = 0.1

# Worst slack by corner
export POST_FINAL_REPORT_TCL = $(PROJECT)/flow/report.tcl
