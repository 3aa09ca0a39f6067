# one Liberty corner for each OpenROAD run, as the sign-off times it
set results $::env(FLOW_RESULTS)
set report $::env(TIMING_REPORT)

read_db $results/6_final.odb
read_liberty $::env(TIMING_LIBERTY)
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
read_spef $results/6_final.spef

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

report_checks -path_delay max -format end -group_path_count 1000 -digits 3 > $report
report_checks -path_delay min -format end -group_path_count 1000 -digits 3 >> $report
report_checks -path_delay min_max -fields {slew cap} -digits 3 > $report.paths

# anything written here voids the slack
check_setup -verbose > $report.checks
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report.checks
