about = """Trim law curving upwards (0.1 ps per code squared). Interpolation between codes 8 and 24 picks
code 19, leaving 7.2 ps; the capture at code 20 has none."""
phase_a_deg = 140.0
a_parity = 1
skew_mid_ps = -27.6
step_ps = 6.5
curvature_ps = 0.1

[starts]
a = 5
low = 70
high = 139
both = 300
steps = [451]

[expect]
skew_low_ps = -73.2
skew_high_ps = 30.8
step_ps = 6.5
crossing = 19.2615
code = 19
residual_skew_ps = -7.2
final_code = 20

[[expect.step]]
code = 20
residual_skew_ps = 0.0
