read_liberty $::env(POWER_LIBERTY)
read_db $::env(POWER_RESULTS)/6_final.odb
read_sdc $::env(POWER_SDC)
read_spef $::env(POWER_SPEF)
set_propagated_clock [all_clocks]

# ACTIVITY
set_power_activity -input -activity 0
foreach {ports activity} $::env(POWER_ACTIVITY) {
    set_power_activity -input_ports [get_ports $ports] -activity $activity
}
report_power

# FIGURES
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller]} continue
    set cells [expr {$cells + [$master getWidth] * [$master getHeight]}]
}
set micron [expr {double([$block getDbUnitsPerMicron])}]
set core [$block getCoreArea]
puts "result area_um2 [expr {$cells / $micron / $micron}]"
puts "result core_um2 [expr {[$core dx] * [$core dy] / $micron / $micron}]"
puts "result power_w [lindex [sta::design_power [sta::cmd_corner]] 3]"
puts "result period_ns [sta::time_sta_ui [get_property [get_clocks clk] period]]"
