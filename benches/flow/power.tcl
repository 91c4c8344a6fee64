read_liberty $::env(POWER_LIBERTY)
read_db $::env(POWER_RESULTS)/6_final.odb
read_sdc $::env(POWER_SDC)
read_spef $::env(POWER_SPEF)
set_propagated_clock [all_clocks]

# ACTIVITY
read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
report_activity_annotation
report_power

# AREA
# Standard cells of the logic, clock tree and repair, without well taps and fill.
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] ne "CORE"} continue
    set cells [expr {$cells + [$master getWidth] * [$master getHeight]}]
}
set micron [expr {double([$block getDbUnitsPerMicron])}]
set core [$block getCoreArea]
puts "result area_um2 [expr {$cells / $micron / $micron}]"
puts "result core_um2 [expr {[$core dx] * [$core dy] / $micron / $micron}]"
puts "result period_ns [get_property [get_clocks clk] period]"
