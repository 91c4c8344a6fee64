set layout [readnet spice $::env(LVS_LAYOUT)]
set source [readnet spice $::env(LVS_CELLS)]
readnet verilog $::env(LVS_NETLIST) $source
lvs "$layout sequencer" "$source sequencer" $::env(LVS_SETUP) $::env(LVS_REPORT) -json
