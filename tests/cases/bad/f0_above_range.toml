# a deliberately bad specification, whose one error line must contain ': f0_hz: '
response = "bandpass"
f0_hz = 200000
q = 5
gain_db = 0
clock_hz = 1000000
unit_side_um = 5
