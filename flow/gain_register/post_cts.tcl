# gain_register after the clock tree

# Read the SDC again so that the port budgets count from the clock's arrival
# at the registers, then repair timing at both corners
set ::clock_tree_built 1
source $::env(GAINSTEP_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
