about = """Path B early. In mode both the code moves the skew by 13 ps a step. Code 19 leaves -5 ps and
code 20 leaves 8 ps. The residual changed sign and grew, so code 19 stays final."""
phase_a_deg = 160.0
a_parity = 0
skew_mid_ps = -20.0
step_ps = 6.5
both_offset_ps = -24.0
both_step_ps = 13.0

[starts]
a = 12
low = 81
high = 150
both = 333
steps = [470]

[expect]
skew_low_ps = -72.0
skew_high_ps = 32.0
step_ps = 6.5
crossing = 19.0769
code = 19
residual_skew_ps = -5.0
final_code = 19

[[expect.step]]
code = 20
residual_skew_ps = 8.0
