# Worst slack of the routed register at one Liberty corner, from its own session
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(REGISTER_SDC)
read_spef $::env(RESULTS)/6_final.spef

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay min -format full_clock_expanded
report_design_area
