# port budgets again, now from the built tree, then the repair that the stock step skipped
set ::clock_tree_built 1
source $::env(TRAM_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
