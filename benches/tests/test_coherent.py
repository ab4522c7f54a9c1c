import cmath
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/biquad.limits.toml"
KIT = Path("/pdk")
MODELS = KIT / "sky130A/libs.tech/combined"
sys.path.insert(0, str(ROOT / "benches"))
import coherent  # noqa: E402
import post  # noqa: E402
from benches.tests.synthetic import write_table  # noqa: E402

CLOCK_HZ = 100e3
F0_HZ, Q = 1000.0, 5.0


def band_pass_gain(f, f0, q, gain):
    return gain / math.sqrt(1 + q ** 2 * (f / f0 - f0 / f) ** 2)


def corner_deck(name):
    return coherent.deck(1000.0, 100e3, coherent.setup(KIT, coherent.corner(LIMITS, name)))


def run_script(*arguments, env=None):
    return subprocess.run([sys.executable, str(ROOT / "benches/coherent.py"), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, env=env, timeout=300)


def held_run(path, frequency, vout_gain, v1_gain, v1=True):
    """A held-sine run's response.dat: 300 samples of vin, and of vout and V1 at the given gains."""
    time = np.arange(300) / CLOCK_HZ
    phase = 2 * math.pi * frequency * time
    columns = {"vout": vout_gain * 0.1 * np.sin(phase - 0.3) + 0.002, "vin": 0.1 * np.sin(phase)}
    if v1:
        columns["v1"] = v1_gain * 0.1 * np.sin(phase - 1.9) - 0.004
    write_table(path, "time", time, columns)


def band_pass_record(path, gain):
    """A response record of the band-pass with poles of F0_HZ and Q, and `gain` at F0_HZ.

    Its complex pair is exp(s / clock) with s = w0 (-1/(2 Q) + j sqrt(1 - 1/(4 Q^2))), so that the
    fit's f0 and Q are those of G / sqrt(1 + Q^2 (f/f0 - f0/f)^2) that the sines are made with.
    """
    w0 = 2 * math.pi * F0_HZ
    pole = cmath.exp(w0 * complex(-0.5 / Q, math.sqrt(1 - 0.25 / Q ** 2)) / CLOCK_HZ)
    a1, a2 = 2 * pole.real, -abs(pole) ** 2
    z = cmath.exp(2j * math.pi * F0_HZ / CLOCK_HZ)
    b = gain / abs((z ** -1 - z ** -2) / (1 - a1 * z ** -1 - a2 * z ** -2))
    vin = np.zeros(200)
    vin[20:23] = 0.1
    vout = np.zeros(200)
    for n in range(2, 200):
        vout[n] = a1 * vout[n - 1] + a2 * vout[n - 2] + b * (vin[n - 1] - vin[n - 2])
    write_table(path, "time", np.arange(200) / CLOCK_HZ, {"vout": vout, "vin": vin})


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

    def test_v1_peak_at_full_scale_against_a_hand_calculation(self):
        # 500 mVpp is 0.25 V of output peak, which takes 0.25 / 0.8 = 0.3125 V of input peak. V1 is
        # 3.7 times that, 1.15625 V differential, and each half carries 0.578125 V
        self.assertAlmostEqual(coherent.v1_peak(500.0, 0.8, 3.7), 0.578125, delta=1e-12)
        # at the default 400 mVpp with a gain of 1.25 and |V1/Vin| of 2.2: 0.2 / 1.25 * 2.2 / 2
        self.assertAlmostEqual(coherent.v1_peak(400.0, 1.25, 2.2), 0.176, delta=1e-12)
        with self.assertRaisesRegex(post.Failure, "does not move at f0"):
            coherent.v1_peak(400.0, 0.0, 2.2)

    def test_the_full_scale_is_read_or_400(self):
        head = '[specification]\nresponse = "bandpass"\nf0_hz = 1000.0\nq = 5.0\nclock_hz = 100000.0\n'
        with tempfile.TemporaryDirectory() as folder:
            ratios = Path(folder, "ratios.toml")
            ratios.write_text(head)
            self.assertEqual(coherent.full_scale(ratios), 400.0)
            ratios.write_text(head + "full_scale_mvpp = 650\n")
            self.assertEqual(coherent.full_scale(ratios), 650.0)
            ratios.write_text(head + "full_scale_mvpp = 312.5\n")
            self.assertEqual(coherent.full_scale(ratios), 312.5)

    def test_a_garbled_full_scale_fails(self):
        head = '[specification]\nresponse = "bandpass"\nf0_hz = 1000.0\nq = 5.0\nclock_hz = 100000.0\n'
        with tempfile.TemporaryDirectory() as folder:
            ratios = Path(folder, "ratios.toml")
            for value in ('"400"', "0", "-400", "0.0", "inf", "nan", "true", "[400]", "{mv = 400}"):
                with self.subTest(value=value):
                    ratios.write_text(head + f"full_scale_mvpp = {value}\n")
                    with self.assertRaisesRegex(post.Failure, "specification.full_scale_mvpp is not a finite positive"):
                        coherent.full_scale(ratios)
            ratios.write_text("full_scale_mvpp = 400\n")
            with self.assertRaisesRegex(post.Failure, r"has no \[specification\]"):
                coherent.full_scale(ratios)

    def test_a_miss_of_two_figures_names_both(self):
        _, misses = coherent.compare({"f0_hz": 1010.0, "q": 5.0, "gain_db": 0.0}, {"f0_hz": 1000.0, "q": 5.0, "gain_db": -0.1})
        self.assertEqual(misses, ["f0_hz", "gain_db"])


class HeldRuns(unittest.TestCase):
    def test_the_deck_saves_and_writes_v1(self):
        lines = corner_deck("tt").splitlines()
        control = lines.index(".control")
        self.assertEqual(lines[control + 2], "save outp outn inp inn xdut.v1p xdut.v1n")
        made = lines.index("let v1 = v(xdut.v1p) - v(xdut.v1n)")
        self.assertLess(lines.index("let vin = v(inp) - v(inn)"), made)
        self.assertEqual(lines[made + 1], "linearize vout vin v1")
        self.assertEqual(lines[made + 2], "wrdata response.dat vout vin v1")
        self.assertLess(control, [index for index, line in enumerate(lines) if line.startswith("tran ")][0])
        for line in ("linearize vout vin", "wrdata response.dat vout vin"):
            self.assertNotIn(line, lines)

    def test_a_cached_run_without_v1_fails(self):
        text = coherent.deck(1000.0, CLOCK_HZ, [])
        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder, "1000")
            run.mkdir()
            (run / "run.sp").write_text(text)
            (run / "finished").write_text("")
            held_run(run / "response.dat", 1000.0, 0.8, 3.7, v1=False)
            with self.assertRaisesRegex(post.Failure, "has no column v1"):
                coherent.simulate(run, text)
            held_run(run / "response.dat", 1000.0, 0.8, 3.7)
            time, vout, vin, v1 = coherent.simulate(run, text)
            self.assertAlmostEqual(abs(coherent.phasor_gain(time, v1, vin, 1000.0)), 3.7, delta=1e-9)

    def test_a_run_of_an_older_deck_is_run_again(self):
        # a run from before V1 was written holds another deck, so ngspice runs once more in its folder
        text = coherent.deck(1000.0, CLOCK_HZ, [])
        older = text.replace(" v1", "").replace(" xdut.v1p xdut.v1n", "")
        self.assertNotEqual(older, text)
        calls = []

        def ngspice(command, cwd, **_):
            calls.append(cwd)
            held_run(Path(cwd, "response.dat"), 1000.0, 0.8, 3.7)
            return subprocess.CompletedProcess(command, 0, "", "")

        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder, "1000")
            run.mkdir()
            (run / "run.sp").write_text(older)
            (run / "finished").write_text("")
            held_run(run / "response.dat", 1000.0, 0.8, 3.7, v1=False)
            with mock.patch.object(coherent.subprocess, "run", ngspice):
                time, vout, vin, v1 = coherent.simulate(run, text)
            self.assertEqual(calls, [run])
            self.assertEqual((run / "run.sp").read_text(), text)
            self.assertAlmostEqual(abs(coherent.phasor_gain(time, vout, vin, 1000.0)), 0.8, delta=1e-9)


class Script(unittest.TestCase):
    """The script on a synthetic record and held-sine runs already in OUT, with no ngspice on its path."""

    V1_GAINS = (2.9, 3.7, 3.1)

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        kit = os.environ.get("PDK_ROOT", "")
        lines = coherent.setup(kit, coherent.corner(LIMITS, "tt"))
        record = self.folder / "record"
        record.mkdir()
        Path(record, "run.sp").write_text("\n".join(["response", *lines, ".end"]))
        self.record = record / "response.dat"
        band_pass_record(self.record, 0.8)
        self.head = (f'[specification]\nresponse = "bandpass"\nf0_hz = {F0_HZ!r}\nq = {Q!r}\n'
                     f"clock_hz = {CLOCK_HZ!r}\n")
        self.ratios = self.folder / "ratios.toml"
        self.ratios.write_text(self.head + "full_scale_mvpp = 500\n")
        self.out = self.folder / "out"
        settle = coherent.lead_in(F0_HZ, Q, CLOCK_HZ)
        self.runs = []
        for frequency, v1_gain in zip(coherent.held_frequencies(F0_HZ, Q), self.V1_GAINS):
            run = self.out / "tt" / f"{frequency:g}"
            run.mkdir(parents=True)
            (run / "run.sp").write_text(coherent.deck(frequency, CLOCK_HZ, lines, settle))
            (run / "finished").write_text("")
            vout_gain = 0.8 / math.sqrt(1 + Q ** 2 * (frequency / F0_HZ - F0_HZ / frequency) ** 2)
            held_run(run / "response.dat", frequency, vout_gain, v1_gain)
            self.runs.append((run, frequency, vout_gain, v1_gain))
        # ngspice is not on the path, so a run that is not in OUT fails at once and does not start
        self.env = {**os.environ, "PATH": str(Path(sys.executable).parent)}

    def run_here(self, ratios=None):
        return run_script(LIMITS, "tt", ratios or self.ratios, self.record, self.out, env=self.env)

    def test_the_table_gives_v1_at_each_frequency_and_its_peak_at_full_scale(self):
        done = self.run_here()
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.splitlines()
        header = lines.index("frequency_hz  sine_gain_db  sine_phase_deg  fit_gain_db  fit_phase_deg  v1_over_vin")
        for row, (_, frequency, vout_gain, v1_gain) in zip(lines[header + 1:header + 4], self.runs):
            words = row.split()
            self.assertAlmostEqual(float(words[0]), frequency, delta=0.01)
            self.assertAlmostEqual(float(words[1]), 20 * math.log10(vout_gain), delta=1e-4)
            self.assertAlmostEqual(float(words[5]), v1_gain, delta=1e-4)
        # 0.25 V of output peak over a gain of 0.8 is 0.3125 V of input, and 3.7 times that over 2 is 0.578 V
        self.assertEqual(lines[header + 4], "v1 at f0: |V1/Vin| = 3.700, peak for each half at 500 mVpp = 0.578 V")

    def test_without_a_full_scale_the_peak_is_at_400_mvpp(self):
        self.ratios.write_text(self.head)
        done = self.run_here()
        self.assertEqual(done.returncode, 0, done.stderr)
        # 0.2 / 0.8 * 3.7 / 2 = 0.4625
        self.assertIn("v1 at f0: |V1/Vin| = 3.700, peak for each half at 400 mVpp = 0.463 V", done.stdout.splitlines())

    def test_a_held_run_without_v1_fails_in_one_line(self):
        run, frequency, vout_gain, v1_gain = self.runs[2]
        held_run(run / "response.dat", frequency, vout_gain, v1_gain, v1=False)
        done = self.run_here()
        self.assertEqual(done.returncode, 1, done.stderr)
        self.assertEqual(len(done.stderr.splitlines()), 1, done.stderr)
        self.assertIn(f"{run / 'response.dat'} has no column v1", done.stderr)

    def test_a_garbled_full_scale_fails_in_one_line_before_any_run(self):
        for run, *_ in self.runs:
            (run / "finished").unlink()
        self.ratios.write_text(self.head + "full_scale_mvpp = -400\n")
        done = self.run_here()
        self.assertEqual(done.returncode, 1, done.stderr)
        self.assertEqual(len(done.stderr.splitlines()), 1, done.stderr)
        self.assertIn("specification.full_scale_mvpp is not a finite positive number", done.stderr)
        self.assertEqual(done.stdout, "")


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
