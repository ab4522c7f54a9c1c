design = "bp1k"
settle_fraction = 0.001

[corner.tt]
loop_gain = 3000.0
loop_gain_db = 69.54
pm_deg = 85.0
cm_pm_deg = -120.0
