about = """The capture in mode both sees path B 12 ps later than the single-path captures predict. Code 13
leaves 12.5 ps and code 12 still 6.0 ps, so the procedure steps twice and ends at code 11 with
-0.5 ps."""
phase_a_deg = 55.0
a_parity = 0
skew_mid_ps = 20.0
step_ps = 6.5
both_offset_ps = 12.0

[starts]
a = 40
low = 103
high = 166
both = 400
steps = [530, 661]

[expect]
skew_low_ps = -32.0
skew_high_ps = 72.0
step_ps = 6.5
crossing = 12.9231
code = 13
residual_skew_ps = 12.5
final_code = 11

[[expect.step]]
code = 12
residual_skew_ps = 6.0

[[expect.step]]
code = 11
residual_skew_ps = -0.5
