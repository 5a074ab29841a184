# timing repair once the tree is built

set ::clock_tree_built 1
read_sdc $::env(DIVIDER_SDC)

# The SDC's set_load is timed only once parasitics are estimated again.
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
