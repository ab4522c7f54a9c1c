import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "post"
PREDICTIONS = CASES / "predictions.toml"
QUANTITIES = ("driver", "load", "current", "input")

# the driver's output impedance over the load's, and the feedback factor, of every synthetic loop
IMPEDANCE_RATIO = 0.5
FEEDBACK = -0.95


def predicted(corner="tt"):
    with open(PREDICTIONS, "rb") as stream:
        data = tomllib.load(stream)
    return data | data["corner"][corner]


def frequencies(*extra):
    """The benches' sweep, 50 points a decade from 1 Hz to 100 MHz, with extra points."""
    grid = 10 ** (np.arange(401) / 50)
    return np.unique(np.concatenate((grid, extra)))


def two_poles(dc, unity_hz, margin_deg, lowest=1.0):
    """T(f) of two real poles with |T(lowest)| = dc, |T(unity_hz)| = 1 and the given phase margin."""
    first, second, scale = unity_hz / dc, unity_hz, dc
    for _ in range(200):
        second = unity_hz / math.tan(math.radians(180 - margin_deg) - math.atan(unity_hz / first))
        first = unity_hz / math.sqrt((scale / math.hypot(1, unity_hz / second)) ** 2 - 1)
        scale = dc * abs((1 + 1j * lowest / first) * (1 + 1j * lowest / second))
    return lambda f: scale / ((1 + 1j * f / first) * (1 + 1j * f / second))


def runs(gain, suffix=""):
    """The columns of the voltage and the current run of a probe on a loop of the given gain.

    The driver is a gain with an output impedance IMPEDANCE_RATIO times the load's, and the
    ota's input is FEEDBACK times the load side.
    """
    ratio = IMPEDANCE_RATIO
    load = 1 / ((1 + ratio) * (1 + gain))
    both = ratio * load
    voltage = {"driver": load - 1, "load": load, "current": -load, "input": FEEDBACK * load}
    current = {"driver": both, "load": both, "current": 1 - both, "input": FEEDBACK * both}
    return ({f"{name}{suffix}": value for name, value in voltage.items()},
            {f"{name}{suffix}": value for name, value in current.items()})


def write_table(path, scale_name, scale, columns):
    """A file as ngspice's wrdata writes it with wr_vecnames and wr_singlescale."""
    header, data = [scale_name], [scale]
    for name, values in columns.items():
        if np.iscomplexobj(values):
            header += [name, name]
            data += [values.real, values.imag]
        else:
            header.append(name)
            data.append(values)
    lines = [" ".join(f"{word:<17}" for word in header)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in np.column_stack(data)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_loops(folder, frequency, loops):
    """voltage.dat and current.dat of probes on the loops, {suffix: gain over frequency}."""
    voltage, current = {}, {}
    for suffix, gain in loops.items():
        one, other = runs(gain, suffix)
        voltage |= one
        current |= other
    write_table(Path(folder) / "voltage.dat", "frequency", frequency, voltage)
    write_table(Path(folder) / "current.dat", "frequency", frequency, current)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


class PostScript(unittest.TestCase):
    """A post script run as signoff runs it, in a run folder of its own."""

    script = ""
    data_files = ()

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.run_folder = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, predictions=PREDICTIONS, corner="tt"):
        environment = os.environ | {"SIGNOFF_DIR": str(self.run_folder), "SIGNOFF_CORNER": corner}
        return subprocess.run([sys.executable, self.script, str(predictions)], cwd=ROOT, env=environment,
                              capture_output=True, text=True)

    def place(self, case, name):
        shutil.copy(CASES / case, self.run_folder / name)

    def assertFigures(self, expected):
        result = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        found = figures(result.stdout)
        for name, value in expected.items():
            self.assertAlmostEqual(found[name], value, delta=abs(value) * 1e-4, msg=name)
        return found

    def assertFails(self, reason, predictions=PREDICTIONS, corner="tt"):
        result = self.run_script(predictions, corner)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(reason, result.stderr)


class SharedFailures:
    """The failures of every post script; write_valid writes data that it accepts."""

    def test_missing_data_fails(self):
        self.write_valid()
        (self.run_folder / self.data_files[-1]).unlink()
        self.assertFails(f"{self.data_files[-1]} cannot be read")

    def test_garbled_data_fails(self):
        self.write_valid()
        self.place("garbled.dat", self.data_files[0])
        self.assertFails(f"{self.data_files[0]} is garbled")

    def test_missing_predictions_fail(self):
        self.write_valid()
        self.assertFails("cannot be read", predictions=CASES / "absent.toml")

    def test_garbled_predictions_fail(self):
        self.write_valid()
        self.assertFails("is not TOML", predictions=CASES / "garbled.toml")

    def test_missing_corner_fails(self):
        self.write_valid()
        self.assertFails("has no [corner.ff]", corner="ff")
