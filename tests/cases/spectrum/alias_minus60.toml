about = "Alias spur of exactly -60 dBc with small HD2 and HD3"
count = 64
fin_bin = 29
amplitude_v = 0.5
phase_deg = 10.0

[[tone]]
bin = 3
dbc = -60.0
phase_deg = 40.0

[[tone]]
bin = 6
dbc = -80.0
phase_deg = -70.0

[[tone]]
bin = 23
dbc = -78.0
phase_deg = 100.0

[expect]
alias_spur_dbc = -60.0
sfdr_db = 78.0
sndr_db = 59.8892
worst_spur_bin = 23
