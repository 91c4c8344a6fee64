about = "Path B early; at code 8 its fitted phase crosses -180 degrees while path A sits at -179.99"
phase_a_deg = -179.99
a_parity = 0
skew_mid_ps = -60.0
step_ps = 6.5

[starts]
a = 64
low = 97
high = 130
both = 301

[expect]
skew_low_ps = -112.0
skew_high_ps = -8.0
step_ps = 6.5
crossing = 25.2308
code = 25
residual_skew_ps = -1.5
final_code = 25
