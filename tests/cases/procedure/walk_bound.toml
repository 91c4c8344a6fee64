about = """The capture in mode both sees path B 25.5 ps later than predicted. Codes 13, 12, 11 and 10
leave 26, 19.5, 13 and 6.5 ps, so the residual still exceeds half a step after three more
captures, the most the procedure takes."""
phase_a_deg = -35.0
a_parity = 1
skew_mid_ps = 20.0
step_ps = 6.5
both_offset_ps = 25.5

[starts]
a = 3
low = 66
high = 131
both = 200
steps = [333, 466, 599, 732]

[expect]
code = 13
error = "ProcedureError"
error_match = "6.50 ps at code 10 still exceeds half a step after 3 captures past code 13"
both_codes = [13, 12, 11, 10]
