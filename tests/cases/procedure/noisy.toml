about = "150 uV rms of white noise on every sample, captures of 64 path samples"
phase_a_deg = 70.0
a_parity = 1
gain_b = 1.0005
skew_mid_ps = 32.5
step_ps = 6.5
noise_v = 150e-6
seed = 7
length = 128
both_length = 128

[starts]
a = 31
low = 200
high = 401
both = 600

[expect]
tolerance_ps = 3.0
gain_tolerance = 5e-4
skew_low_ps = -19.5
skew_high_ps = 84.5
step_ps = 6.5
crossing = 11.0
code = 11
residual_skew_ps = 0.0
final_code = 11
gain_error = 0.0005
