about = """Path A at 30 degrees. The B captures start one CLK period after a multiple of 64 periods, so a fit
on each capture's own first sample puts B near 193 degrees (-167 degrees from atan2)."""
phase_a_deg = 30.0
a_parity = 0
skew_mid_ps = 20.0
step_ps = 6.5

[starts]
a = 64
low = 65
high = 129
both = 256

[expect]
skew_low_ps = -32.0
skew_high_ps = 72.0
step_ps = 6.5
crossing = 12.9231
code = 13
residual_skew_ps = 0.5
final_code = 13
