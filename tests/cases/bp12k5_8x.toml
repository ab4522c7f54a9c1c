response = "bandpass"
f0_hz = 12500
q = 2
gain_db = -6
clock_hz = 100000
unit_side_um = 5
