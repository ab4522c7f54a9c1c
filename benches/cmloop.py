import sys

import post

NAMES = ["driver", "load", "current", "input"]


def measure(path):
    predicted = post.predictions(path, ("cm_pm_deg",))
    frequency, voltage, current = post.loop_runs(post.run_folder(), NAMES)
    ratio, _ = post.loop_gain(voltage, current)
    unity_hz, margin = post.margins(frequency, ratio, "common-mode")
    return [
        ("cm_ugf_khz", unity_hz / 1e3),
        ("pm_deg", margin),
        ("pm_ratio", margin / predicted["cm_pm_deg"]),
    ]


if __name__ == "__main__":
    sys.exit(post.main("benches/cmloop.py", measure))
