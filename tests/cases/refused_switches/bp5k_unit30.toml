# valid, but a 30 um unit makes C6 too large for 16 unit tgates to charge in a phase, and the one error line must contain 'switches: C6 of 92 units settles in'
response = "bandpass"
f0_hz = 5000
q = 5
gain_db = 0
clock_hz = 100000
unit_side_um = 30
