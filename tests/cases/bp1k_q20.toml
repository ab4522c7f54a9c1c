# V1 passes the swing at 400 mVpp with equal C7 and C8, so C4 and C8 are scaled
response = "bandpass"
f0_hz = 1000
q = 20
gain_db = 0
clock_hz = 100000
unit_side_um = 5
v1_scaling = true
