response = "lowpass"
f0_hz = 2000
q = 1
gain_db = 6
clock_hz = 100000
unit_side_um = 5
