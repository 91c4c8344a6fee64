about = """Trim law curving downwards (-0.1 ps per code squared). Interpolation picks code 13, leaving
7.2 ps; the capture at code 12 has none."""
phase_a_deg = -20.0
a_parity = 0
skew_mid_ps = 27.6
step_ps = 6.5
curvature_ps = -0.1

[starts]
a = 1000
low = 1101
high = 1200
both = 1333
steps = [1500]

[expect]
skew_low_ps = -30.8
skew_high_ps = 73.2
step_ps = 6.5
crossing = 12.7385
code = 13
residual_skew_ps = 7.2
final_code = 12

[[expect.step]]
code = 12
residual_skew_ps = 0.0
