about = "HD2 above HD3, with the alias spur and the fs/2 tone between them"
count = 64
fin_bin = 29
amplitude_v = 0.5
phase_deg = 80.0

[[tone]]
bin = 3
dbc = -75.0
phase_deg = -60.0

[[tone]]
bin = 6
dbc = -63.0
phase_deg = 30.0

[[tone]]
bin = 23
dbc = -70.0
phase_deg = 45.0

[[tone]]
bin = 32
dbc = -58.0
phase_deg = 180.0

[expect]
alias_spur_dbc = -75.0
sfdr_db = 63.0
sndr_db = 56.5410
worst_spur_bin = 6
