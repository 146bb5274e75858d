# one corner per session, so no corner's clock latency leaks into another
set corner $::env(FLOW_CORNER)
set rc_scale $::env(FLOW_RC_SCALE)

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
adjust_rc -res_factor $rc_scale -cc_factor $rc_scale -gndc_factor $rc_scale
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

check_setup -verbose
puts "corner $corner liberty [file tail $::env(FLOW_LIBERTY)] rc_scale $rc_scale"
report_checks -path_delay max -group_path_count 4 -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -group_path_count 4 -format full_clock_expanded -fields {slew cap} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
