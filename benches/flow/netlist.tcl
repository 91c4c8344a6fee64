read_db $::env(LVS_RESULTS)/6_final.odb
write_verilog -include_pwr_gnd $::env(LVS_NETLIST)
