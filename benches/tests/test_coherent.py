import cmath
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/biquad.limits.toml"
KIT = Path("/pdk")
MODELS = KIT / "sky130A/libs.tech/combined"
sys.path.insert(0, str(ROOT / "benches"))
import coherent  # noqa: E402
import post  # noqa: E402


def band_pass_gain(f, f0, q, gain):
    return gain / math.sqrt(1 + q ** 2 * (f / f0 - f0 / f) ** 2)


def corner_deck(name):
    return coherent.deck(1000.0, 100e3, coherent.setup(KIT, coherent.corner(LIMITS, name)))


def run_script(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches/coherent.py"), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


class Coherent(unittest.TestCase):
    def test_three_gains_give_back_the_band_pass(self):
        f0, q, gain = 1003.0, 5.2, 1.05
        frequencies = [900.0, 1000.0, 1100.0]
        found = coherent.band_pass(frequencies, [band_pass_gain(f, f0, q, gain) for f in frequencies])
        self.assertAlmostEqual(found[0], f0, delta=1e-6 * f0)
        self.assertAlmostEqual(found[1], q, delta=1e-6 * q)
        self.assertAlmostEqual(found[2], 20 * math.log10(gain), delta=1e-9)

    def test_a_flat_response_is_no_band_pass(self):
        with self.assertRaisesRegex(post.Failure, "do not belong to a band-pass"):
            coherent.band_pass([900.0, 1000.0, 1100.0], [1.0, 1.0, 1.0])

    def test_the_phasor_of_a_sine_without_whole_cycles(self):
        # 900 Hz has 1.8 cycles in the window, and a gain of 0.7 at -40 degrees with an offset
        time = np.arange(400) * 1e-5
        vin = 0.1 * np.sin(2 * math.pi * 900 * time)
        vout = 0.07 * np.sin(2 * math.pi * 900 * time - math.radians(40)) + 0.003
        found = coherent.phasor_gain(time, vout, vin, 900.0)
        self.assertAlmostEqual(abs(found), 0.7, delta=1e-9)
        self.assertAlmostEqual(math.degrees(cmath.phase(found)), -40, delta=1e-7)

    def test_a_record_shorter_than_the_window_fails(self):
        time = np.arange(coherent.WINDOW - 1) * 1e-5
        with self.assertRaisesRegex(post.Failure, "fewer than"):
            coherent.phasor_gain(time, time, time + 1, 1000.0)


    def test_the_lead_in_holds_six_time_constants(self):
        # 2 Q / w0 is 1.59 ms at Q = 5 and 1 kHz, so six take 955 periods of 10 us, under the floor of 1000
        self.assertEqual(coherent.lead_in(1000.0, 5.0, 100e3), 1000)
        # at Q = 10 six take 1909.9 periods, and at Q = 20 at 2 kHz 1909.9 again
        self.assertEqual(coherent.lead_in(1000.0, 10.0, 100e3), 1910)
        self.assertEqual(coherent.lead_in(2000.0, 20.0, 100e3), 1910)
        deck = coherent.deck(1000.0, 100e3, [], coherent.lead_in(1000.0, 10.0, 100e3))
        self.assertIn("tran 1e-05 0.0211 0 250n", deck)

    def test_the_fit_and_the_sines_agree_just_inside_each_bar_and_not_past_it(self):
        sines = {"f0_hz": 1000.0, "q": 5.0, "gain_db": -0.1}
        steps = {"f0_hz": lambda share: 1000.0 * (1 + share / 100), "q": lambda share: 5.0 * (1 + share / 100),
                 "gain_db": lambda step: -0.1 + step}
        for name, bar in coherent.AGREEMENT.items():
            for sense in (1, -1):
                with self.subTest(figure=name, sense=sense):
                    differences, misses = coherent.compare(dict(sines, **{name: steps[name](sense * 0.99 * bar)}), sines)
                    self.assertEqual(misses, [])
                    self.assertAlmostEqual(differences[name], sense * 0.99 * bar, delta=1e-9)
                    _, misses = coherent.compare(dict(sines, **{name: steps[name](sense * 1.01 * bar)}), sines)
                    self.assertEqual(misses, [name])

    def test_a_miss_of_two_figures_names_both(self):
        _, misses = coherent.compare({"f0_hz": 1010.0, "q": 5.0, "gain_db": 0.0}, {"f0_hz": 1000.0, "q": 5.0, "gain_db": -0.1})
        self.assertEqual(misses, ["f0_hz", "gain_db"])


class Corners(unittest.TestCase):
    def test_the_deck_takes_models_temperature_and_supply_from_the_corner(self):
        expected = {"tt": ("tt", "typical", "nom", "27", "1.8"),
                    "ss": ("ss", "high", "high", "85", "1.62"),
                    "ff": ("ff", "low", "low", "-40", "1.98")}
        for name, (process, spread, parameters, temp, vdd) in expected.items():
            with self.subTest(corner=name):
                lines = corner_deck(name).splitlines()
                for line in (f".include {MODELS}/continuous/parameters_fet_{process}.spice",
                             f".include {MODELS}/continuous/parameters_res_{parameters}.spice",
                             f".include {MODELS}/continuous/parameters_cap_{parameters}.spice",
                             f".include {MODELS}/corners/{process}.spice",
                             f".include {MODELS}/corners/{process}/specialized_cells.spice",
                             f".include {MODELS}/rescap/res_{spread}__cap_{spread}.spice",
                             f".include {MODELS}/rescap/res_{spread}__cap_{spread}__lin.spice",
                             ".param MC_MM_SWITCH=0",
                             f".temp {temp}",
                             f".param vdd={vdd}"):
                    self.assertIn(line, lines)
                self.assertEqual(len([line for line in lines if line.startswith(".temp")]), 1)
                self.assertEqual(len([line for line in lines if line.startswith(".param vdd")]), 1)
                self.assertFalse([line for line in lines if line.lower().startswith(".lib")])

    def test_a_seed_draws_a_mismatch_sample_as_signoff_does(self):
        typical = coherent.setup(KIT, coherent.corner(LIMITS, "tt"))
        sample = coherent.setup(KIT, coherent.corner(LIMITS, "tt"), 13)
        self.assertEqual(typical[0], ".param MC_MM_SWITCH=0")
        self.assertEqual(sample[0], ".param MC_MM_SWITCH=1")
        self.assertNotIn(".option seed=13", typical)
        # the seed stands after the models and before the temperature, where signoff puts it
        self.assertEqual(sample[sample.index(".option seed=13") + 1], ".temp 27")
        self.assertEqual(sample[1:sample.index(".option seed=13")], typical[1:typical.index(".temp 27")])

    def test_a_bad_seed_fails(self):
        for word in ("0", "-3", "x", "1.5", ""):
            with self.subTest(seed=word):
                with self.assertRaisesRegex(post.Failure, "is not a whole number of 1 or more"):
                    coherent.seed_number(word)
        self.assertEqual(coherent.seed_number("40"), 40)

    def test_every_control_block_runs_one_thread(self):
        lines = corner_deck("ss").splitlines()
        starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
        self.assertTrue(starts)
        for index in starts:
            self.assertEqual(lines[index + 1], "set num_threads=1")

    def test_an_unknown_corner_fails(self):
        with self.assertRaisesRegex(post.Failure, "has no corner xx"):
            coherent.corner(LIMITS, "xx")

    def test_a_missing_limits_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(post.Failure, "cannot be read"):
                coherent.corner(Path(folder, "missing.toml"), "ss")

    def test_a_garbled_corner_table_fails(self):
        slow = '[[corner]]\nname = "ss"\n'
        cases = {"[[corner]\nname = ": "is not TOML",
                 'kind = "analog"\n': r"has no \[\[corner\]\] tables",
                 slow + 'process = "xx"\nvdd = 1.62\ntemp = 85\n': "process is not one of",
                 slow + 'process = "ss"\nvdd = "1.62"\ntemp = 85\n': "vdd is not",
                 slow + 'process = "ss"\nvdd = 1.62\n': "temp is not",
                 slow + 'process = "ss"\nvdd = 1.62\ntemp = 85\nres = "high"\n': "res and cap must be given together",
                 slow + 'process = "ss"\nvdd = 1.62\ntemp = 85\nparams = {vddio = 3.3}\n': "sets params",
                 slow * 2 + 'process = "ss"\nvdd = 1.62\ntemp = 85\n': "corner ss more than once"}
        with tempfile.TemporaryDirectory() as folder:
            limits = Path(folder, "limits.toml")
            for text, message in cases.items():
                with self.subTest(message=message):
                    limits.write_text(text)
                    with self.assertRaisesRegex(post.Failure, message):
                        coherent.corner(limits, "ss")

    def test_a_record_of_another_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            record = Path(folder, "response.dat")
            typical = coherent.setup(KIT, coherent.corner(LIMITS, "tt"))
            Path(folder, "run.sp").write_text("\n".join(["response", *typical, ".end"]))
            coherent.same_corner(record, "tt", typical)
            with self.assertRaisesRegex(post.Failure, "is not of corner ss"):
                coherent.same_corner(record, "ss", coherent.setup(KIT, coherent.corner(LIMITS, "ss")))

    def test_a_record_without_its_deck_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(post.Failure, "corner of .* is not known"):
                coherent.same_corner(Path(folder, "response.dat"), "ss", [".temp 85"])

    def test_the_script_refuses_in_one_line(self):
        with tempfile.TemporaryDirectory() as folder:
            cases = [((Path(folder, "missing.toml"), "ss"), "missing.toml cannot be read"),
                     ((LIMITS, "xx"), "has no corner xx"),
                     ((LIMITS, "ss"), "response.dat cannot be read"),
                     ((LIMITS, "tt", "0"), "the seed '0' is not a whole number")]
            for (limits, name, *seed), message in cases:
                with self.subTest(message=message):
                    done = run_script(limits, name, ROOT / "build/bp1k/ratios.toml", Path(folder, "response.dat"),
                                      Path(folder, "out"), *seed)
                    self.assertEqual(done.returncode, 1, done.stderr)
                    self.assertEqual(len(done.stderr.splitlines()), 1, done.stderr)
                    self.assertIn(message, done.stderr)
            self.assertFalse(Path(folder, "out").exists())


if __name__ == "__main__":
    unittest.main()
