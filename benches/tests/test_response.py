import cmath
import math

import numpy as np
from scipy import signal

from benches.tests.synthetic import CASES, PostScript, figures, write_table
from model.tests.ratios_text import BANDPASS
from model.zdomain import biquad

CLOCK_HZ = 100e3
BP1K = biquad({"c2": 80, "c3": 35, "c4": 35, "c6": 11, "c7": 1, "c8": 1}, CLOCK_HZ)
BANDPASS_POINT = cmath.exp(2j * math.pi * 1e3 / CLOCK_HZ)

# poles at 0.9 +- 0.3j
HAND_POLES = (1.8, -0.9)
HAND_ZEROS = (0.05, 0.02, -0.01)

# first sample of the burst, so the fit window starts at sample 18
BURST_START = 20


def burst(count):
    vin = np.zeros(count)
    vin[BURST_START:BURST_START + 3] = 0.1
    return vin


def equation(count, poles=HAND_POLES, zeros=HAND_ZEROS):
    vin = burst(count)
    return signal.lfilter(zeros, (1, -poles[0], -poles[1]), vin), vin


def bp1k(count=200):
    vin = burst(count)
    _, vout, _ = signal.dlsim(BP1K.system, vin)
    return vout[:, 0], vin


class Response(PostScript):
    script = "benches/response.py"

    def setUp(self):
        super().setUp()
        self.ratios = self.run_folder / "ratios.toml"
        self.ratios.write_text(BANDPASS)
        self.record = self.run_folder / "response.dat"

    def write(self, vout, vin, time=None):
        time = np.arange(len(vout)) / CLOCK_HZ if time is None else time
        write_table(self.record, "time", time, {"vout": vout, "vin": vin})

    def edit(self, row, column, word):
        lines = self.record.read_text().splitlines()
        words = lines[row].split()
        words[column] = word
        lines[row] = " ".join(words)
        self.record.write_text("\n".join(lines) + "\n")

    def measure(self, ratios=None):
        result = self.run_script(ratios or self.ratios)
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures(result.stdout)

    def assertRefused(self, reason, ratios=None):
        result = self.run_script(ratios or self.ratios)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertEqual(len(result.stderr.splitlines()), 1, result.stderr)
        self.assertIn(reason, result.stderr)

    def assertModel(self, found):
        self.assertAlmostEqual(found["f0_hz"], BP1K.f0, delta=1e-3 * BP1K.f0)
        self.assertAlmostEqual(found["q"], BP1K.q, delta=1e-3 * BP1K.q)
        gain = abs(BP1K.gain(BANDPASS_POINT))
        self.assertAlmostEqual(10 ** (found["gain_db"] / 20), gain, delta=1e-3 * gain)

    # figures
    def test_the_bp1k_figures_come_back(self):
        self.write(*bp1k())
        found = self.measure()
        self.assertModel(found)
        self.assertEqual(found["samples"], 200 - BURST_START + 2)
        self.assertLess(found["fit_error"], 1e-6)

    def test_an_output_offset_is_fitted(self):
        vout, vin = bp1k()
        self.write(vout + 0.05, vin)
        self.assertModel(self.measure())

    def test_each_gain_point(self):
        (c1, c2), (b0, b1, b2) = HAND_POLES, HAND_ZEROS
        z = BANDPASS_POINT

        # H(1) = (b0 + b1 + b2) / (1 - c1 - c2) and H(-1) = (b0 - b1 + b2) / (1 + c1 - c2)
        expected = {
            "bandpass": abs((b0 + b1 / z + b2 / z ** 2) / (1 - c1 / z - c2 / z ** 2)),
            "lowpass": 0.06 / 0.1,
            "highpass": 0.02 / 3.7,
        }
        self.write(*equation(200))
        for response, gain in expected.items():
            with self.subTest(response=response):
                self.ratios.write_text(BANDPASS.replace('"bandpass"', f'"{response}"'))
                self.assertAlmostEqual(self.measure()["gain_db"], 20 * math.log10(gain), delta=1e-4)

    # spacing and length
    def test_samples_not_one_period_apart_are_refused(self):
        vout, vin = bp1k(400)
        time = np.arange(400) / CLOCK_HZ
        for name, record in (("dropped", (vout[::2], vin[::2], time[::2])), ("scaled", (vout, vin, time * 0.99))):
            with self.subTest(record=name):
                self.write(*record)
                self.assertRefused("the samples are not one clock period apart")

    def test_the_shortest_window(self):
        self.write(*bp1k(BURST_START - 2 + 99))
        self.assertRefused("too short (99 samples")
        self.write(*bp1k(BURST_START - 2 + 100))
        self.assertEqual(self.measure()["samples"], 100)

    # fit
    def test_fit_error_just_either_side_of_its_limit(self):
        vout, vin = bp1k()
        disturbance = np.random.default_rng(7).standard_normal(len(vout)) * np.sqrt(np.mean(vout ** 2))
        self.write(vout + 0.00947 * disturbance, vin)
        self.assertAlmostEqual(self.measure()["fit_error"], 0.0199, delta=1e-5)
        self.write(vout + 0.00957 * disturbance, vin)
        self.assertRefused("fit_error is 0.02011, above 0.02")

    def test_poles_outside_the_unit_circle_or_real_are_refused(self):
        growing = (2 * 1.02 * math.cos(0.3), -1.02 ** 2)
        for poles in (growing, (1.4, -0.45)):
            with self.subTest(poles=poles):
                self.write(*equation(200, poles))
                self.assertRefused("are not a complex pair inside the unit circle")

    def test_an_input_that_never_moves_is_refused(self):
        vout, vin = bp1k()
        self.write(vout, np.zeros_like(vin))
        self.assertRefused("vin never moves")

    def test_an_input_that_moves_before_two_settled_samples_is_refused(self):
        vout, vin = bp1k()
        self.write(vout[BURST_START - 1:], vin[BURST_START - 1:])
        self.assertRefused("vin moves at sample 1")

    def test_a_dead_output_is_refused(self):
        _, vin = bp1k()
        self.write(np.zeros_like(vin), vin)
        self.assertRefused("rank deficient")

    # files
    def test_missing_record(self):
        self.assertRefused("response.dat cannot be read")

    def test_garbled_line(self):
        self.write(*bp1k())
        self.edit(50, 1, "1.2x-03")
        self.assertRefused("response.dat is garbled")

    def test_value_not_finite(self):
        self.write(*bp1k())
        self.edit(50, 1, "nan")
        self.assertRefused("holds a value that is not finite")

    def test_missing_column(self):
        vout, _ = bp1k()
        write_table(self.record, "time", np.arange(len(vout)) / CLOCK_HZ, {"vout": vout})
        self.assertRefused("has no column vin")

    def test_bad_ratios(self):
        self.write(*bp1k())
        without_clock = self.run_folder / "without_clock.toml"
        without_clock.write_text(BANDPASS.replace("clock_hz = 100000.0\n", ""))
        for ratios, reason in ((self.run_folder / "absent.toml", "cannot be read"),
                               (CASES / "garbled.toml", "is not TOML"),
                               (without_clock, "has no specification.clock_hz")):
            with self.subTest(ratios=ratios.name):
                self.assertRefused(reason, ratios)
