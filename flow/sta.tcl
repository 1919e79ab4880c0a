# one corner a session, on the routed block and its extracted parasitics
set corner $::env(STA_CORNER)
set reports $::env(REPORTS_DIR)

read_liberty $::env([string toupper $corner]_LIB_FILES)
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)

check_setup -verbose
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 4 > $reports/7_${corner}_setup.rpt
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 4 > $reports/7_${corner}_hold.rpt
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
