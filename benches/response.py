import cmath
import math
import sys

import numpy as np

import post

RESPONSES = ("bandpass", "lowpass", "highpass", "notch")

# every step of the time axis must be one clock period to this share
SPACING_LIMIT = 1e-6

# a vin closer than this share of its largest excursion to its first value has not moved
MOVE_LIMIT = 1e-6

SHORTEST_WINDOW = 100

# the output no longer follows a second-order difference equation above this
FIT_LIMIT = 0.02


def specification(path):
    table = post.load(path).get("specification")
    if not isinstance(table, dict):
        raise post.Failure(f"{path} has no [specification]")
    for key in ("clock_hz", "f0_hz"):
        if key not in table:
            raise post.Failure(f"{path} has no specification.{key}")
        if not post.positive(table[key]):
            raise post.Failure(f"{path}: specification.{key} is not a finite positive number")
    if table.get("response") not in RESPONSES:
        raise post.Failure(f"{path}: specification.response is not one of {', '.join(RESPONSES)}")
    return float(table["clock_hz"]), float(table["f0_hz"]), table["response"]


def window(time, vout, vin, clock_hz):
    """The output and the input from two samples before the input first moves."""
    step = np.diff(time) * clock_hz
    worst = step[np.argmax(np.abs(step - 1))]
    if abs(worst - 1) > SPACING_LIMIT:
        raise post.Failure(f"the samples are not one clock period apart (a step of {worst:.6g} periods)")

    excursion = np.abs(vin - vin[0])
    moving = np.flatnonzero(excursion > MOVE_LIMIT * excursion.max())
    if not len(moving):
        raise post.Failure("vin never moves")
    start = moving[0] - 2
    if start < 0:
        raise post.Failure(f"vin moves at sample {moving[0]}, before two settled samples")
    if len(time) - start < SHORTEST_WINDOW:
        raise post.Failure(f"the record is too short ({len(time) - start} samples in the fit window, "
                           f"fewer than {SHORTEST_WINDOW})")
    return vout[start:], vin[start:]


def fit(y, x):
    """(c1, c2, b0, b1, b2, d) and the residual of the least-squares fit of

    y[n] = c1 y[n-1] + c2 y[n-2] + b0 x[n] + b1 x[n-1] + b2 x[n-2] + d
    """
    rows = np.column_stack((y[1:-1], y[:-2], x[2:], x[1:-1], x[:-2], np.ones(len(y) - 2)))
    coefficients, _, rank, _ = np.linalg.lstsq(rows, y[2:])
    if rank < rows.shape[1]:
        raise post.Failure(f"the fit is rank deficient (rank {rank} of {rows.shape[1]})")
    error = rows @ coefficients - y[2:]
    return coefficients, math.sqrt(np.mean(error ** 2) / np.mean(y ** 2))


def pole_figures(c1, c2, clock_hz):
    poles = np.roots([1, -c1, -c2]).astype(complex)
    if not np.all(poles.imag) or np.any(np.abs(poles) >= 1):
        named = " and ".join(f"{pole:.6g}" for pole in poles)
        raise post.Failure(f"the poles {named} are not a complex pair inside the unit circle")
    s = clock_hz * np.log(poles)
    w0 = math.sqrt((s[0] * s[1]).real)
    return w0 / (2 * math.pi), w0 / -(s[0] + s[1]).real


def gain_point(response, f0_hz, clock_hz):
    if response == "bandpass":
        return cmath.exp(2j * math.pi * f0_hz / clock_hz)
    return -1.0 if response == "highpass" else 1.0


def transfer(coefficients, z):
    """H(z) of the fitted difference equation."""
    c1, c2, b0, b1, b2 = coefficients
    return (b0 + b1 / z + b2 / z ** 2) / (1 - c1 / z - c2 / z ** 2)


def measure(path):
    clock_hz, f0_spec, response = specification(path)
    time, columns = post.table(post.run_folder() / "response.dat", ("vout", "vin"))
    y, x = window(time, columns["vout"], columns["vin"], clock_hz)

    (c1, c2, b0, b1, b2, _), fit_error = fit(y, x)
    if fit_error > FIT_LIMIT:
        raise post.Failure(f"fit_error is {fit_error:.4g}, above {FIT_LIMIT}, so vout does not follow "
                           f"a second-order difference equation")
    f0_hz, q = pole_figures(c1, c2, clock_hz)

    z = gain_point(response, f0_spec, clock_hz)
    gain = abs(transfer((c1, c2, b0, b1, b2), z))
    if not gain:
        raise post.Failure(f"the fitted gain is zero at z = {z:.6g}")
    return [
        ("f0_hz", f0_hz),
        ("q", q),
        ("gain_db", 20 * math.log10(gain)),
        ("fit_error", fit_error),
        ("samples", len(y)),
    ]


if __name__ == "__main__":
    sys.exit(post.main("benches/response.py", measure, "RATIOS"))
