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
c1 = 0.000
c2 = 4243.600
c3 = 1856.575
c4 = 1856.575
c5 = 0.000
c6 = 583.495
c7 = 53.045
c8 = 53.045
total = 8646.335

[response]
f0_hz = 1000.8599580736111
q = 4.99936200475981
gain_db = 0.003971116020448865
