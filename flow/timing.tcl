# one Liberty corner for each OpenROAD run, as the sign-off times it
set results $::env(FLOW_RESULTS)
set report $::env(TIMING_REPORT)

read_db $results/6_final.odb
read_liberty $::env(TIMING_LIBERTY)
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# the flow's own extraction, scaled to the corner's RC extreme
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $::env(TIMING_RES_FACTOR) -cc_factor $::env(TIMING_CC_FACTOR) \
    -gndc_factor $::env(TIMING_GNDC_FACTOR)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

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
