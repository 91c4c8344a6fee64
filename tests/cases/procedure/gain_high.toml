about = "Path B gain 0.2% above path A, offsets of opposite sign"
phase_a_deg = 12.0
a_parity = 1
gain_b = 1.002
offset_a_v = 3e-3
offset_b_v = -2e-3
skew_mid_ps = 10.0
step_ps = 6.5

[starts]
a = 301
low = 364
high = 427
both = 500

[expect]
skew_low_ps = -42.0
skew_high_ps = 62.0
step_ps = 6.5
crossing = 14.4615
code = 14
residual_skew_ps = -3.0
final_code = 14
gain_error = 0.002
offset_a_mv = 3.0
offset_b_mv = -2.0
