read_liberty $::env(CHECK_LIBERTY)
read_db $::env(CHECK_RESULTS)/6_final.odb
read_sdc $::env(CHECK_SDC)

# EXTRACTION
# Every corner extracts with its own RC rules, because the flow's 6_final.spef
# is the platform's typical extraction.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CHECK_RCX)
write_spef $::env(CHECK_SPEF)
read_spef $::env(CHECK_SPEF)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# SLACK
# OpenSTA gives 1e30 for a slack with no constrained path, printed here as inf.
proc slack_text {min_max} {
    set slack [sta::worst_slack_cmd $min_max]
    if {abs($slack) >= 1e20} {
        return inf
    }
    return [sta::time_sta_ui $slack]
}
puts "result setup_ns [slack_text max]"
puts "result hold_ns [slack_text min]"
report_checks -path_delay min_max -format end -group_path_count 3

# ENDPOINTS
set unconstrained 0
foreach warning [sta::check_timing_cmd 0 0 0 0 1 0 0] {
    puts [lindex $warning 0]
    foreach pin [lrange $warning 1 end] {
        puts "unconstrained endpoint $pin"
        incr unconstrained
    }
}
set timed 0
foreach pin [sta::endpoints] {
    if {[get_property $pin slack_max] ne "INF" || [get_property $pin slack_min] ne "INF"} {
        incr timed
    }
}
puts "result unconstrained $unconstrained"
puts "result timed $timed"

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
