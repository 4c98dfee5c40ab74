read_db $::env(FINAL_ODB)

# One Liberty a session, so that a clock's latency never mixes two corners.
read_liberty $::env(LIBERTY)

# SDC AND PARASITICS
# The SPEF is read again after the SDC because set_load there drops the annotated loads.
read_spef $::env(FINAL_SPEF)
set ::clock_tree_built 1
source $::env(SDC_PATH)
read_spef $::env(FINAL_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REPORTS
set reports $::env(REPORTS)
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4 > $reports/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical.rpt
report_worst_slack -max -digits 4 > $reports/slack.rpt
report_worst_slack -min -digits 4 >> $reports/slack.rpt
