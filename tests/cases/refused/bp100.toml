# valid, but no design within the unit limit meets it, and the one error line must contain 'no whole-unit design'
response = "bandpass"
f0_hz = 100
q = 5
gain_db = 0
clock_hz = 100000
unit_side_um = 5
