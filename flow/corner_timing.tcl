# one library corner alone on the final database, with the flow's parasitics
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
source $::env(CTRL_SDC)

# The SDC's set_load is timed wrongly until the parasitics are read again.
read_spef $::env(RESULTS_DIR)/6_final.spef

check_setup -verbose
report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap} > $::env(CORNER_REPORT)_paths.rpt
report_worst_slack -max -digits 4 > $::env(CORNER_REPORT).rpt
report_worst_slack -min -digits 4 >> $::env(CORNER_REPORT).rpt
