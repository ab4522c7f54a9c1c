# predictions of the post-script tests; the tests shape their data to these figures
design = "bp1k"
step_v = 0.4
settle_fraction = 0.001
leaves_out = ["everything, being a test input"]

[corner.tt]
loop_gain = 3000.0
loop_gain_db = 69.54
loop_ugf_khz = 250.0
feedback_phase1 = 0.98
load_phase1_ff = 3000.0
pm_phase1_deg = 85.0
feedback_phase2 = 0.96
load_phase2_ff = 2600.0
pm_phase2_deg = 89.0
pm_deg = 85.0
cm_ugf_khz = 90.0
cm_pm_deg = 120.0
settling_us = 10.0

[corner.ss]
loop_gain = 2700.0
loop_gain_db = 68.63
loop_ugf_khz = 450.0
feedback_phase1 = 0.98
load_phase1_ff = 3000.0
pm_phase1_deg = 70.0
feedback_phase2 = 0.96
load_phase2_ff = 2600.0
pm_phase2_deg = 70.0
pm_deg = 70.0
cm_ugf_khz = 150.0
cm_pm_deg = 120.0
settling_us = 12.0
