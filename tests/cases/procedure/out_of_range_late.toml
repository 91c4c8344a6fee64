about = "Path B 120 ps late at code 16, which needs code -2.5"
phase_a_deg = 60.0
a_parity = 0
skew_mid_ps = 120.0
step_ps = 6.5

[starts]
a = 10
low = 50
high = 90
both = 130

[expect]
error = "SkewRangeError"
