about = "Path B gain 0.3% below path A, offsets of opposite sign"
phase_a_deg = -150.0
a_parity = 0
gain_a = 1.001
gain_b = 0.998
offset_a_v = -1.5e-3
offset_b_v = 4e-3
skew_mid_ps = -15.0
step_ps = 6.5

[starts]
a = 2
low = 40
high = 77
both = 120

[expect]
skew_low_ps = -67.0
skew_high_ps = 37.0
step_ps = 6.5
crossing = 18.3077
code = 18
residual_skew_ps = -2.0
final_code = 18
gain_error = -0.0029970
offset_a_mv = -1.5
offset_b_mv = 4.0
