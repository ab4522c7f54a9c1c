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

# the order of the fitted difference equation, and the settled samples that the window starts with
ORDER = 3

# the output no longer follows the difference equation above this
FIT_LIMIT = 0.02

# the share of the window that the second fit leaves out at its end
DRIFT_SHARE = 0.2

# the most that each figure may move between the two fits: f0 and Q in percent, the gain in dB
DRIFT_LIMITS = {"f0_hz": 0.2, "q": 1.0, "gain_db": 0.02}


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
    """The output and the input from ORDER samples before the input first moves."""
    step = np.diff(time) * clock_hz
    worst = step[np.argmax(np.abs(step - 1))]
    if abs(worst - 1) > SPACING_LIMIT:
        raise post.Failure(f"the samples are not one clock period apart (a step of {worst:.6g} periods)")

    excursion = np.abs(vin - vin[0])
    moving = np.flatnonzero(excursion > MOVE_LIMIT * excursion.max())
    if not len(moving):
        raise post.Failure("vin never moves")
    start = moving[0] - ORDER
    if start < 0:
        raise post.Failure(f"vin moves at sample {moving[0]}, before {ORDER} settled samples")
    if len(time) - start < SHORTEST_WINDOW:
        raise post.Failure(f"the record is too short ({len(time) - start} samples in the fit window, "
                           f"fewer than {SHORTEST_WINDOW})")
    return vout[start:], vin[start:]


class Fit:
    """The least-squares fit of

    y[n] = a1 y[n-1] + ... + ak y[n-k] + b0 x[n] + ... + bk x[n-k] + d

    with k = ORDER, and its residual relative to the rms of y.
    """

    def __init__(self, y, x, clock_hz):
        count = len(y) - ORDER
        past = [y[ORDER - lag:ORDER - lag + count] for lag in range(1, ORDER + 1)]
        inputs = [x[ORDER - lag:ORDER - lag + count] for lag in range(ORDER + 1)]
        rows = np.column_stack((*past, *inputs, np.ones(count)))
        # a record that is second order to its last digit leaves one direction free, a real pole
        # with a zero on it, and the least-squares solution of least norm takes one such pair
        coefficients, _, rank, _ = np.linalg.lstsq(rows, y[ORDER:])
        if rank < rows.shape[1] - 1:
            raise post.Failure(f"the fit is rank deficient (rank {rank} of {rows.shape[1]})")
        error = rows @ coefficients - y[ORDER:]
        self.error = math.sqrt(np.mean(error ** 2) / np.mean(y ** 2))
        self.a = coefficients[:ORDER]
        self.b = coefficients[ORDER:2 * ORDER + 1]
        self.clock_hz = clock_hz

    def poles(self):
        """The upper pole of the complex pair, which must lie inside the unit circle, and the real pole.

        Where the record is second order to its last digit, any real pole fits with a zero on
        it, so that pole is printed and not judged.
        """
        poles = np.roots(np.concatenate(([1.0], -self.a))).astype(complex)
        pair = poles[poles.imag > 0]
        if len(pair) != 1 or abs(pair[0]) >= 1:
            named = ", ".join(f"{pole:.6g}" for pole in poles)
            raise post.Failure(f"the poles {named} hold no complex pair inside the unit circle")
        return pair[0], poles[poles.imag == 0][0].real

    def figures(self):
        """(f0 in Hz, Q) of the complex pair."""
        pole, _ = self.poles()
        s = self.clock_hz * cmath.log(pole)
        return abs(s) / (2 * math.pi), abs(s) / (-2 * s.real)

    def transfer(self, z):
        """H(z) of the fitted difference equation."""
        numerator = sum(b * z ** -lag for lag, b in enumerate(self.b))
        denominator = 1 - sum(a * z ** -lag for lag, a in enumerate(self.a, start=1))
        return numerator / denominator


def gain_point(response, f0_hz, clock_hz):
    if response == "bandpass":
        return cmath.exp(2j * math.pi * f0_hz / clock_hz)
    return -1.0 if response == "highpass" else 1.0


def figures(fit, z):
    """f0_hz, q and gain_db of one fit, the gain taken at z."""
    f0_hz, q = fit.figures()
    gain = abs(fit.transfer(z))
    if not gain:
        raise post.Failure(f"the fitted gain is zero at z = {z:.6g}")
    return {"f0_hz": f0_hz, "q": q, "gain_db": 20 * math.log10(gain)}


def drift(whole, shorter):
    """How far each figure moves from the whole window to the shorter: f0 and Q in percent, the gain in dB."""
    return {"f0_hz": 100 * (shorter["f0_hz"] / whole["f0_hz"] - 1),
            "q": 100 * (shorter["q"] / whole["q"] - 1),
            "gain_db": shorter["gain_db"] - whole["gain_db"]}


def held(whole, shorter, lengths):
    """Fails where a figure moves by more than its drift limit, naming both values."""
    moved = drift(whole, shorter)
    units = {"f0_hz": " %", "q": " %", "gain_db": " dB"}
    for name, limit in DRIFT_LIMITS.items():
        if not abs(moved[name]) <= limit:
            raise post.Failure(f"{name} is {whole[name]:.6g} on {lengths[0]} samples and {shorter[name]:.6g} on "
                               f"{lengths[1]}, a drift of {moved[name]:+.3g}{units[name]}, more than {limit:g}{units[name]}")
    return moved


def measure_window(y, x, clock_hz, z):
    """The figures of the whole window, its fit, and the drift to the window without its last fifth."""
    whole = Fit(y, x, clock_hz)
    if whole.error > FIT_LIMIT:
        raise post.Failure(f"fit_error is {whole.error:.4g}, above {FIT_LIMIT}, so vout does not follow "
                           f"a difference equation of order {ORDER}")
    kept = len(y) - round(DRIFT_SHARE * len(y))
    first = figures(whole, z)
    second = figures(Fit(y[:kept], x[:kept], clock_hz), z)
    return first, whole, held(first, second, (len(y), kept))


def measure(path):
    clock_hz, f0_spec, response = specification(path)
    time, columns = post.table(post.run_folder() / "response.dat", ("vout", "vin"))
    y, x = window(time, columns["vout"], columns["vin"], clock_hz)
    found, fit, moved = measure_window(y, x, clock_hz, gain_point(response, f0_spec, clock_hz))
    _, real = fit.poles()
    return [
        ("f0_hz", found["f0_hz"]),
        ("q", found["q"]),
        ("gain_db", found["gain_db"]),
        ("fit_error", fit.error),
        ("fit_drift_f0_pct", moved["f0_hz"]),
        ("fit_drift_q_pct", moved["q"]),
        ("fit_drift_gain_db", moved["gain_db"]),
        ("real_pole", real),
        ("samples", len(y)),
    ]


if __name__ == "__main__":
    sys.exit(post.main("benches/response.py", measure, "RATIOS"))
