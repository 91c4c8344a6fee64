about = """In mode both the code moves the skew by 13 ps a step, twice the single-path step. Code 13 leaves
8 ps and code 12 leaves -5 ps. The residual changed sign, so code 12, the smaller, is final."""
phase_a_deg = -100.0
a_parity = 1
skew_mid_ps = 20.0
step_ps = 6.5
both_offset_ps = 27.0
both_step_ps = 13.0

[starts]
a = 7
low = 76
high = 141
both = 250
steps = [377]

[expect]
skew_low_ps = -32.0
skew_high_ps = 72.0
step_ps = 6.5
crossing = 12.9231
code = 13
residual_skew_ps = 8.0
final_code = 12

[[expect.step]]
code = 12
residual_skew_ps = -5.0
