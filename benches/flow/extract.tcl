gds read $::env(LVS_GDS)
load $::env(LVS_TOP)
select top cell
extract no capacitance
extract no coupling
extract no resistance
extract all
ext2spice lvs
ext2spice -o $::env(LVS_LAYOUT)
quit -noprompt
