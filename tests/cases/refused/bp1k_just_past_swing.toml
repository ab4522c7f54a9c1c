# valid, but V1 passes the swing 2 mVpp above the largest full scale that fits, and the one error line must contain 'the largest full scale that fits is 427 mVpp'
response = "bandpass"
f0_hz = 1000
q = 5
gain_db = 0
clock_hz = 100000
unit_side_um = 5
full_scale_mvpp = 429
