export DESIGN_NAME = sar_cal
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sar_cal.sv
export SDC_FILE      = $(DESIGN_DIR)/sar_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# every path is a few ns against budgets of 10 ns and more, so synthesis
# maps for area
export ABC_AREA = 1

# corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# the die is fixed rather than sized from utilisation, so the core always
# holds at least one strap of the stock met4 and met5 grid (27 um pitch)
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# one thread keeps the run within its share of the CI machine
export NUM_CORES = 1

# hooks
export SAR_CAL_SDC = $(SDC_FILE)
export POST_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/restore_clock.tcl
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
