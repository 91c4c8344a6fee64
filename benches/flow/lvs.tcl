set layout [readnet spice $::env(LVS_LAYOUT)]
set source [readnet spice $::env(LVS_CELLS)]
readnet verilog $::env(LVS_NETLIST) $source
lvs "$layout $::env(LVS_TOP)" "$source $::env(LVS_TOP)" $::env(LVS_SETUP) $::env(LVS_REPORT) -json
