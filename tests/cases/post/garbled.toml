design = "bp1k"
step_v = 0.4
[corner.tt
loop_gain = 3000.0
