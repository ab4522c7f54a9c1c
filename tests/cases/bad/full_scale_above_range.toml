# a deliberately bad specification, whose one error line must contain 'full_scale_mvpp: 2300 mVpp is outside the supported 1 mVpp to 2200 mVpp'
response = "bandpass"
f0_hz = 1000
q = 5
gain_db = 0
clock_hz = 100000
unit_side_um = 5
full_scale_mvpp = 2300
