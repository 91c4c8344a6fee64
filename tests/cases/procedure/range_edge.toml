about = "Zero crossing at code -0.4, which rounds to code 0 and stays in range"
phase_a_deg = -75.0
a_parity = 1
skew_mid_ps = 106.6
step_ps = 6.5

[starts]
a = 33
low = 88
high = 145
both = 222

[expect]
skew_low_ps = 54.6
skew_high_ps = 158.6
step_ps = 6.5
crossing = -0.4
code = 0
residual_skew_ps = 2.6
final_code = 0
