about = "Path B 110 ps early at code 16, which needs code 32.9"
phase_a_deg = -120.0
a_parity = 1
skew_mid_ps = -110.0
step_ps = 6.5

[starts]
a = 11
low = 52
high = 93
both = 134

[expect]
error = "SkewRangeError"
