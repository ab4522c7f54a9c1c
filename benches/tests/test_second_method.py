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

ROOT = Path(__file__).resolve().parents[2]

# the post scripts import their shared module by its plain name, as signoff runs them
sys.path.insert(0, str(ROOT / "benches"))
import post  # noqa: E402
import settling  # noqa: E402
CELLS = ("ota", "cmfb", "bias", "mimunit", "tgate", "clkgen", "caparray1", "caparray2", "biquad")
TT = ("tt", 1.8, 27)


def run_bench(name, folder, edit=lambda text: text):
    """One bench of benches/ at tt on the committed netlists, in its own folder, with one thread."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise AssertionError("ngspice is not on PATH")
    if "PDK_ROOT" not in os.environ:
        raise AssertionError("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    process, vdd, temp = TT
    text = edit((ROOT / "benches" / f"{name}.sp").read_text()).replace("{vdd}", str(vdd))
    title, body = text.split("\n", 1)
    setup = [f".lib {library} {process}", f".temp {temp}", f".param vdd={vdd}"]
    setup += [f".include {ROOT / 'spice' / f'{cell}.spice'}" for cell in CELLS]
    body = body.replace(".control\n", ".control\nset num_threads=1\n")
    Path(folder, "run.sp").write_text("\n".join([title, *setup, body]))
    Path(folder, ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise AssertionError(f"benches/{name}.sp failed at tt:\n{log[-3000:]}")
    return log


def figure(log, name):
    found = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if found is None:
        raise AssertionError(f"the log has no {name}:\n{log[-2000:]}")
    return float(found.group(1))


def units():
    with open(ROOT / "build/bp1k/ratios.toml", "rb") as stream:
        return tomllib.load(stream)["units"]


class SecondMethodAtTypical(unittest.TestCase):
    """The loop and settling benches against figures that come another way, at tt."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        loop = Path(cls.folder.name, "loopgain")
        loop.mkdir()
        run_bench("loopgain", loop)
        frequency, voltage, current = post.loop_runs(loop, [f"{q}2" for q in ("driver", "load", "current", "input")])
        ratio, feedback = post.loop_gain(voltage, current, 2)
        cls.unity_hz, _ = post.margins(frequency, ratio, "phase 2")
        cls.loop_gain = post.dc_gain(frequency, ratio, feedback, cls.unity_hz, "phase 2")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_loop_gain_is_the_ota_gain_times_the_capacitive_feedback(self):
        folder = Path(self.folder.name, "ota")
        folder.mkdir()
        log = run_bench("ota", folder)
        found = re.search(r"^dc_gain_db\s*=\s*(\S+)", log, re.MULTILINE)
        self.assertIsNotNone(found, log[-2000:])
        gain = 10 ** (float(found.group(1)) / 20)
        c = units()
        feedback = c["c2"] / (c["c1"] + c["c2"] + c["c7"] + c["c8"])
        self.assertAlmostEqual(self.loop_gain / (gain * feedback), 1, delta=0.1)

    def test_a_small_step_settles_as_the_measured_crossover_says(self):
        # a hundredth of the full step stays linear, where one pole at the unity-gain frequency
        # takes ln(1000) time constants to 0.1 %
        folder = Path(self.folder.name, "settling")
        folder.mkdir()
        run_bench("settling", folder, lambda text: re.sub(r"^\.param swing=(\S+)$",
                                                          lambda m: f".param swing={float(m.group(1)) / 100}",
                                                          text, flags=re.MULTILINE))
        time, columns = post.table(folder / "settling.dat", ("vout", "drive"))
        vout, drive = columns["vout"], columns["drive"]
        starts = settling.step_starts(time, drive)
        self.assertEqual(len(starts), 2)
        initial = vout[(time > starts[1] - 2e-6) & (time < starts[1])].mean()
        final = vout[time > time[-1] - 5e-6].mean()
        band = 1e-3 * abs(final - initial)
        self.assertAlmostEqual(abs(final - initial), 0.004, delta=0.0004)
        found = settling.settling_time(time, vout, starts[1], final, band)
        single_pole = math.log(1000) / (2 * math.pi * self.unity_hz)
        self.assertAlmostEqual(found / single_pole, 1, delta=0.3)


class BlockSupplyAtTypical(unittest.TestCase):
    """The supply bench on the biquad against the sum of its cells' currents from the sizing, at tt."""

    def test_the_block_draws_what_its_otas_and_bias_are_sized_for(self):
        with tempfile.TemporaryDirectory() as folder:
            log = run_bench("supply", folder)
        with open(ROOT / "build/bp1k/ota.toml", "rb") as stream:
            sized = tomllib.load(stream)["corner"]["tt"]["analog_supply_ua"]
        self.assertAlmostEqual(figure(log, "idd_ua") / sized, 1, delta=0.1)


if __name__ == "__main__":
    unittest.main()
