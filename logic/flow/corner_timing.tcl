read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)

set ::clock_tree_built 1
source $::env(FLOW_SDC)

# the SDC's port loads count only once the parasitics are read again
read_spef $::env(FLOW_SPEF)

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
