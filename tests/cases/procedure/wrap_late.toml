about = "Path B late; at code 24 its fitted phase crosses +180 degrees while path A sits at 179.99"
phase_a_deg = 179.99
a_parity = 1
skew_mid_ps = 44.0
step_ps = 6.5

[starts]
a = 101
low = 412
high = 733
both = 1000

[expect]
skew_low_ps = -8.0
skew_high_ps = 96.0
step_ps = 6.5
crossing = 9.2308
code = 9
residual_skew_ps = -1.5
final_code = 9
