about = "32-sample record of the function bench, fin in bin 15, alias in bin 1, HD2 in bin 2, HD3 in bin 13"
count = 32
fin_bin = 15
amplitude_v = 0.5
phase_deg = 40.0

[[tone]]
bin = 1
dbc = -50.0
phase_deg = -70.0

[[tone]]
bin = 2
dbc = -66.0
phase_deg = 10.0

[[tone]]
bin = 13
dbc = -58.0
phase_deg = 135.0

[expect]
alias_bin = 1
alias_spur_dbc = -50.0
sfdr_db = 58.0
sndr_db = 49.2677
worst_spur_bin = 13
