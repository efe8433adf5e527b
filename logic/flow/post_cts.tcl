set ::clock_tree_built 1
source $::env(SAR_CTRL_SDC)

# the SDC's loads count only once parasitics are estimated again
estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
