import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

# adjacent points of a sweep at 50 per decade never turn the phase this far in a real loop
UNWRAP_LIMIT_DEG = 45.0

# the loop must be within this of flat at the lowest frequency for its gain there to count as DC
FLAT_LIMIT_DEG = 10.0

# two runs whose responses are parallel to this precision cannot be told apart
SEPARATION_LIMIT = 1e-9


class Failure(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise Failure(f"{name} is not set")
    return value


def run_folder():
    return Path(environment("SIGNOFF_DIR"))


def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def load(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise Failure(f"{path} cannot be read ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise Failure(f"{path} is not TOML ({error})")
    except UnicodeDecodeError:
        raise Failure(f"{path} is not text")


def predictions(path, keys, top_keys=()):
    """The corner's figures of a predictions file, and those of its top level, all finite and positive."""
    corner = environment("SIGNOFF_CORNER")
    data = load(path)
    table = data.get("corner", {}).get(corner) if isinstance(data.get("corner"), dict) else None
    if not isinstance(table, dict):
        raise Failure(f"{path} has no [corner.{corner}]")
    found = {}
    wanted = [(table, key, f"corner.{corner}.{key}") for key in keys] + [(data, key, key) for key in top_keys]
    for source, key, where in wanted:
        if key not in source:
            raise Failure(f"{path} has no {where}")
        if not positive(source[key]):
            raise Failure(f"{path}: {where} is not a finite positive number")
        found[key] = float(source[key])
    return found


def table(path, names):
    """The scale and the named columns of a file that ngspice's wrdata wrote with wr_vecnames and wr_singlescale.

    A complex vector has two columns of its name, the real and the imaginary part.
    """
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise Failure(f"{path} cannot be read ({error.strerror})")
    except UnicodeDecodeError:
        raise Failure(f"{path} is not text")
    if len(lines) < 3:
        raise Failure(f"{path} holds no data")
    header, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows if len(row) == len(header)])
    except ValueError:
        raise Failure(f"{path} is garbled: a row holds a word that is not a number")
    if len(data) != len(rows):
        raise Failure(f"{path} is garbled: a row does not have the {len(header)} columns of the header")
    if not np.all(np.isfinite(data)):
        raise Failure(f"{path} holds a value that is not finite")
    scale = data[:, 0]
    if not np.all(np.diff(scale) >= 0) or scale[-1] <= scale[0]:
        raise Failure(f"{path} is garbled: its {header[0]} does not rise")
    columns = {}
    for name in names:
        places = [index for index, word in enumerate(header) if word == name]
        if len(places) == 1:
            columns[name] = data[:, places[0]]
        elif len(places) == 2 and places[1] == places[0] + 1:
            columns[name] = data[:, places[0]] + 1j * data[:, places[1]]
        else:
            raise Failure(f"{path} has no column {name}")
    return scale, columns


def solve(first, second, result):
    """The pair (a, b) with a*first[k] + b*second[k] = result[k] for both runs k, at every frequency."""
    determinant = first[0] * second[1] - first[1] * second[0]
    size = np.maximum(np.abs(first[0] * second[1]), np.abs(first[1] * second[0]))
    if np.any(np.abs(determinant) <= SEPARATION_LIMIT * size):
        raise Failure("the voltage and the current run gave parallel responses, so the loop cannot be separated")
    return ((result[0] * second[1] - result[1] * second[0]) / determinant,
            (first[0] * result[1] - first[1] * result[0]) / determinant)


def loop_gain(voltage, current, suffix=""):
    """The return ratio of the ota's gain and the feedback factor, from the voltage and the current run.

    In both runs the probe drove 1 V or 1 A. The driver side is written as the ota's gain on its
    input plus an output impedance, and the input and the current into the load side as
    functions of both sides of the probe. Where the ota couples nothing from its output back to
    its input outside the probe, this is Middlebrook's double injection.
    """
    driver, load, into_driver, gain_input = (
        (voltage[f"{name}{suffix}"], current[f"{name}{suffix}"]) for name in ("driver", "load", "current", "input"))
    into_load = (-into_driver[0], 1 - into_driver[1])
    gain, impedance = solve(gain_input, into_driver, driver)
    from_load, from_driver = solve(load, driver, gain_input)
    load_admittance, coupling = solve(load, driver, into_load)
    feedback = from_load + from_driver
    ratio = -gain * feedback / (1 + impedance * (load_admittance + coupling))
    if not np.all(np.isfinite(ratio)):
        raise Failure("the loop gain is not finite at every frequency")
    return ratio, feedback


def margins(frequency, ratio, name):
    """(unity-gain frequency in Hz, lowest phase margin in degrees) of a loop gain over frequency.

    The frequency is the first at which the gain falls through unity, and the margin the lowest
    over every crossing, with the phase unwrapped from the lowest frequency.
    """
    magnitude = np.abs(ratio)
    if magnitude[0] <= 1:
        raise Failure(f"the {name} loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, not above unity")
    if magnitude[-1] >= 1:
        raise Failure(f"the {name} loop gain is still {magnitude[-1]:.3g} at {frequency[-1]:g} Hz")
    above = magnitude >= 1
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if not len(crossings):
        raise Failure(f"the {name} loop gain never crosses unity")
    phase = np.degrees(np.unwrap(np.angle(ratio[: crossings[-1] + 2])))
    if abs(phase[0]) >= 90:
        raise Failure(f"the {name} loop is not negative feedback at {frequency[0]:g} Hz (phase {phase[0]:.1f} deg)")
    if np.any(np.abs(np.diff(phase)) > UNWRAP_LIMIT_DEG):
        raise Failure(f"the {name} loop phase cannot be unwrapped up to its unity-gain frequency")
    found = []
    for index in crossings:
        fraction = math.log(magnitude[index]) / math.log(magnitude[index] / magnitude[index + 1])
        at = frequency[index] * (frequency[index + 1] / frequency[index]) ** fraction
        found.append((at, 180 + phase[index] + fraction * (phase[index + 1] - phase[index])))
    return found[0][0], min(margin for _, margin in found)


def at(frequency, values, hz):
    """values at hz, interpolated over the logarithm of frequency."""
    place, scale = math.log(hz), np.log(frequency)
    return np.interp(place, scale, values.real) + 1j * np.interp(place, scale, np.imag(values))


def dc_gain(frequency, ratio, feedback, unity_hz, name):
    """The loop gain at the lowest frequency, taken with the feedback factor of the unity-gain frequency.

    Off switches leak at the virtual grounds and turn the feedback factor below a few hertz,
    though they have no time to act within a clock phase.
    """
    gain = ratio[0] * at(frequency, feedback, unity_hz) / feedback[0]
    if abs(math.degrees(np.angle(gain))) > FLAT_LIMIT_DEG:
        raise Failure(f"the {name} loop gain is not flat at {frequency[0]:g} Hz, so its DC value is not known")
    return abs(gain)


def loop_runs(folder, names):
    """Frequency and the named columns of the voltage and the current run in a run folder."""
    frequency, voltage = table(folder / "voltage.dat", names)
    other, current = table(folder / "current.dat", names)
    if not np.array_equal(frequency, other):
        raise Failure("the voltage and the current run have different frequencies")
    return frequency, voltage, current


def report(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise Failure(f"{name} is not finite")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def main(program, measure, argument="PREDICTIONS"):
    """Run measure(path), which returns [(name, value)], and print its figures or the failure."""
    if len(sys.argv) != 2:
        print(f"usage: {program} {argument}", file=sys.stderr)
        return 2
    try:
        report(measure(sys.argv[1]))
    except Failure as failure:
        print(f"{program}: {failure}", file=sys.stderr)
        return 1
    return 0
