# Timing repair after the clock tree

# Reread the constraints against the built tree.
# SDC_FILE is unset by this step, so the flow passes the path as DRATO_SDC.
set ::clock_tree_built 1
source $::env(DRATO_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
