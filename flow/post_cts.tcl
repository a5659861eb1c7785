# port budgets move to the built tree
set ::clock_tree_built 1
source $::env(CTRL_SDC)

# The SDC's set_load is timed wrongly until the parasitics are estimated again.
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
