# valid, but V1 passes the swing at 400 mVpp without v1_scaling, and the one error line must contain 'V1 peaks at ±1.011 V for each half at 400 mVpp'
response = "bandpass"
f0_hz = 1000
q = 10
gain_db = 0
clock_hz = 100000
unit_side_um = 5
