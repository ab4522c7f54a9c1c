BANDPASS = """\
# bp1k: written by kabquadsizer ratios from designs/bp1k.toml, do not edit

[specification]
source = "designs/bp1k.toml"
response = "bandpass"
f0_hz = 1000.0
q = 5.0
gain_db = 0.0
clock_hz = 100000.0
unit_side_um = 5.0

[units]
c1 = 0
c2 = 80
c3 = 35
c4 = 35
c5 = 0
c6 = 11
c7 = 1
c8 = 1
total = 163

[capacitance_ff]
unit = 53.045
c1 = 0.0
c2 = 4243.6
c3 = 1856.6
c4 = 1856.6
c5 = 0.0
c6 = 583.5
c7 = 53.0
c8 = 53.0
total = 8646.3

[response]
f0_hz = 1000.86
q = 4.99936
gain_db = 0.00397
"""


def with_q(q):
    return BANDPASS.replace("q = 4.99936", f"q = {q}")
