about = "HD3 above HD2, with the alias spur and the fs/2 tone between them"
count = 64
fin_bin = 29
amplitude_v = 0.5
phase_deg = -35.0

[[tone]]
bin = 3
dbc = -62.0
phase_deg = 15.0

[[tone]]
bin = 6
dbc = -71.0
phase_deg = 120.0

[[tone]]
bin = 23
dbc = -64.0
phase_deg = -150.0

[[tone]]
bin = 32
dbc = -55.0
phase_deg = 0.0

[expect]
alias_spur_dbc = -62.0
sfdr_db = 64.0
sndr_db = 53.6949
worst_spur_bin = 23
