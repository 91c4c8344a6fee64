read_liberty $::env(CHECK_LIBERTY)
read_db $::env(CHECK_RESULTS)/6_final.odb
read_sdc $::env(CHECK_SDC)
read_spef $::env(CHECK_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# SLACK
puts "result setup_ns [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "result hold_ns [sta::time_sta_ui [sta::worst_slack_cmd min]]"
report_checks -path_delay min_max -format end -group_path_count 3

# ELECTRICAL
puts "result slew [sta::max_slew_violation_count]"
puts "result capacitance [sta::max_capacitance_violation_count]"

# WIRING
puts "result antenna [check_antennas]"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ne "SIGNAL"} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}
puts "result unrouted $unrouted"
