import math
import sys

import post

NAMES = [f"{quantity}{phase}" for phase in (1, 2) for quantity in ("driver", "load", "current", "input")]


def measure(path):
    predicted = post.predictions(path, ("loop_gain", "loop_ugf_khz"))
    frequency, voltage, current = post.loop_runs(post.run_folder(), NAMES)
    figures = {}
    for phase in (1, 2):
        ratio, feedback = post.loop_gain(voltage, current, phase)
        unity_hz, margin = post.margins(frequency, ratio, f"phase {phase}")
        figures[phase] = ratio, feedback, unity_hz, margin, abs(post.at(frequency, feedback, unity_hz))
    ratio, feedback, unity_hz, _, _ = figures[2]
    gain = post.dc_gain(frequency, ratio, feedback, unity_hz, "phase 2")
    return [
        ("loop_gain", gain),
        ("loop_gain_db", 20 * math.log10(gain)),
        ("loop_ugf_khz", unity_hz / 1e3),
        ("loop_ugf_phase1_khz", figures[1][2] / 1e3),
        ("feedback_phase1", figures[1][4]),
        ("feedback_phase2", figures[2][4]),
        ("pm_phase1_deg", figures[1][3]),
        ("pm_phase2_deg", figures[2][3]),
        ("pm_deg", min(figures[1][3], figures[2][3])),
        ("dc_ratio", gain / predicted["loop_gain"]),
        ("ugf_ratio", unity_hz / 1e3 / predicted["loop_ugf_khz"]),
    ]


if __name__ == "__main__":
    sys.exit(post.main("benches/loopgain.py", measure))
