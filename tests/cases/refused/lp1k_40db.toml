# valid, but with C5 = C8 no design within the unit limit meets it, and the one error line must contain 'no whole-unit design'
response = "lowpass"
f0_hz = 1000
q = 5
gain_db = 40
clock_hz = 100000
unit_side_um = 5
