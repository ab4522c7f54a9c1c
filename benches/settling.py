import sys

import numpy as np

import post


def step_starts(time, drive):
    """The times at which the step source leaves each of its levels."""
    moving = np.abs(np.diff(drive)) > 1e-6 * np.ptp(drive)
    starts = np.flatnonzero(moving & ~np.concatenate(([False], moving[:-1])))
    return time[starts]


def held(time, vout, start, end, band, what):
    """The mean of the last quarter of a window, which must stay within half the band."""
    last = vout[(time >= end - (end - start) / 4) & (time <= end)]
    if len(last) < 2 or np.ptp(last) > band / 2:
        raise post.Failure(f"the output has not settled {what}")
    return last.mean()


def settling_time(time, vout, start, final, band):
    """From start to the last time the output is outside final +- band, interpolated."""
    error = np.abs(vout - final) - band
    outside = np.flatnonzero((error > 0) & (time >= start))
    if not len(outside) or outside[-1] + 1 >= len(time):
        raise post.Failure("the output never left its settling band, or never came back into it")
    last = outside[-1]
    fraction = error[last] / (error[last] - error[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last]) - start


def measure(path):
    predicted = post.predictions(path, ("settling_us",), ("step_v", "settle_fraction"))
    time, columns = post.table(post.run_folder() / "settling.dat", ("vout", "drive"))
    vout, drive = columns["vout"], columns["drive"]
    starts = step_starts(time, drive)
    if len(starts) != 2:
        raise post.Failure(f"the step source moves {len(starts)} times, not twice")
    band = predicted["settle_fraction"] * predicted["step_v"]
    initial = held(time, vout, starts[0], starts[1], band, "before the step")
    final = held(time, vout, starts[1], time[-1], band, "by the end of the record")
    step = final - initial
    if abs(step - predicted["step_v"]) > 0.1 * predicted["step_v"]:
        raise post.Failure(f"the output stepped by {step:.4g} V, not by step_v")
    settling_us = settling_time(time, vout, starts[1], final, band) * 1e6
    return [
        ("output_step_v", step),
        ("settling_us", settling_us),
        ("ratio", settling_us / predicted["settling_us"]),
    ]


if __name__ == "__main__":
    sys.exit(post.main("benches/settling.py", measure))
