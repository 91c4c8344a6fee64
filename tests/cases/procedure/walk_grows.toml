about = """In mode both the code moves the skew the wrong way, -1 ps a step. Code 13 leaves 6 ps and code
12 leaves 7 ps of the same sign, so the procedure stops with an error."""
phase_a_deg = 10.0
a_parity = 0
skew_mid_ps = 20.0
step_ps = 6.5
both_offset_ps = -17.0
both_step_ps = -1.0

[starts]
a = 90
low = 151
high = 220
both = 300
steps = [431, 560]

[expect]
code = 13
error = "ProcedureError"
error_match = "from 6.00 ps at code 13 to 7.00 ps at code 12, so it grows"
both_codes = [13, 12]
