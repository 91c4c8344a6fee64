about = "Alias spur and fs/2 tone far above the harmonics, left out of SFDR and counted in SNDR"
count = 64
fin_bin = 29
amplitude_v = 0.5
phase_deg = 0.0

[[tone]]
bin = 3
dbc = -45.0
phase_deg = 90.0

[[tone]]
bin = 32
dbc = -40.0
phase_deg = 0.0

[[tone]]
bin = 6
dbc = -66.0
phase_deg = -10.0

[[tone]]
bin = 23
dbc = -68.0
phase_deg = 60.0

[expect]
alias_spur_dbc = -45.0
sfdr_db = 66.0
sndr_db = 38.7932
worst_spur_bin = 6
