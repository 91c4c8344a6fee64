about = """Interpolation picks code 1. In mode both path B is 8 ps later, so code 1 leaves 10.5 ps and
code 0 leaves 4.0 ps, which asks for code -1."""
phase_a_deg = 75.0
a_parity = 0
skew_mid_ps = 100.0
step_ps = 6.5
both_offset_ps = 8.0

[starts]
a = 22
low = 85
high = 150
both = 277
steps = [404, 531]

[expect]
code = 1
error = "SkewRangeError"
error_match = "residual skew of 4.0 ps at code 0 needs code -1, outside 0..31"
both_codes = [1, 0]
