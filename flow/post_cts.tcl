# Port budgets on the built tree, then the flow's own setup and hold repair
set ::clock_tree_built 1
source $::env(BUKCAL_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
