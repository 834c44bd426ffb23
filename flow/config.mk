# Calibration controller on sky130hd
export DESIGN_NAME     = drato_cal
export DESIGN_NICKNAME = drato_cal
export PLATFORM        = sky130hd

# Locate sources from this folder
export DRATO_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export DRATO_RTL  ?= $(abspath $(DRATO_FLOW)/../rtl/drato_cal.sv)
export DRATO_SDC  := $(DRATO_FLOW)/constraint.sdc

# Read SystemVerilog through slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(DRATO_RTL)
export SDC_FILE           = $(DRATO_SDC)
# Give ABC the tester period in ps.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Repair at the slow and the fast corner
# Slow: ss at 1.60 V, under the 1.62 V supply floor, at -40 C: at this supply
# the cold view is the slower one (temperature inversion; the routed controller
# had about 1.9 ns less setup slack with it than with ss_100C_1v60). Fast: ff at
# 1.95 V, the kit's highest ff supply, at -40 C, which left 5 to 20 ps less hold
# slack than ff_100C_1v95.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Overfix by the gap between placement estimates and the final extraction
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Repair after the tree against the port budgets
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DRATO_FLOW)/post_cts.tcl

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
