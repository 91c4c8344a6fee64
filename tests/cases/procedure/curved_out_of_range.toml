about = """Curved trim law whose interpolated code 0 leaves 17 ps of B late, so the neighbour needed is
code -1"""
phase_a_deg = 95.0
a_parity = 0
skew_mid_ps = 95.65
step_ps = 6.5
curvature_ps = 0.1

[starts]
a = 20
low = 61
high = 100
both = 141

[expect]
code = 0
error = "SkewRangeError"
