# one library corner a session, on the routed database with extracted parasitics

# Time paths through the asynchronous set and clear arcs too: ready falls from fc_load through the
# pending flag's asynchronous set, a path that is not timed otherwise.
set sta_preset_clear_arcs_enabled 1
read_db $::env(FROMB_DB)
read_liberty $::env(FROMB_LIB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FROMB_RCX_RULES)
adjust_rc -res_factor $::env(FROMB_RC_FACTOR) -cc_factor $::env(FROMB_RC_FACTOR) \
    -gndc_factor $::env(FROMB_RC_FACTOR)
write_spef $::env(FROMB_SPEF)
read_spef $::env(FROMB_SPEF)

set ::clock_tree_built 1
read_sdc $::env(FROMB_SDC)

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "fromb corner $::env(FROMB_CORNER)"
puts "fromb setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "fromb hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "fromb endpoints [llength [sta::endpoints]]"
puts "fromb electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
    + [sta::max_fanout_violation_count]}]"

# unrouted: signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] eq "POWER" || [$net getSigType] eq "GROUND"} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts "fromb unrouted_nets $unrouted"
check_antennas -report_file $::env(FROMB_ANTENNA_REPORT)
puts "fromb done"
