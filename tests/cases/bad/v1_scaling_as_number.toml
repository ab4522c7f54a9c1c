# a deliberately bad specification, whose one error line must contain 'v1_scaling: '
response = "bandpass"
f0_hz = 1000
q = 5
gain_db = 0
clock_hz = 100000
unit_side_um = 5
v1_scaling = 1
