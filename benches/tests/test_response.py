import cmath
import math
import sys

import numpy as np
from scipy import signal

from benches.tests.synthetic import CASES, ROOT, PostScript, figures, write_table
from model.tests.ratios_text import BANDPASS
from model.zdomain import biquad

sys.path.insert(0, str(ROOT / "benches"))
import post  # noqa: E402
import response  # noqa: E402

CLOCK_HZ = 100e3
BP1K = biquad({"c2": 80, "c3": 35, "c4": 35, "c6": 11, "c7": 1, "c8": 1}, CLOCK_HZ)
BANDPASS_POINT = cmath.exp(2j * math.pi * 1e3 / CLOCK_HZ)

# poles at 0.9 +- 0.3j
HAND_POLES = (1.8, -0.9)
HAND_ZEROS = (0.05, 0.02, -0.01)

# first sample of the burst, so the fit window starts at sample 17
BURST_START = 20

# a record with a window of 108 samples, as long as the bench's
BENCH_LENGTH = BURST_START - 3 + 108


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
        self.assertEqual(found["samples"], 200 - BURST_START + 3)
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
        self.write(*bp1k(BURST_START - 3 + 99))
        self.assertRefused("too short (99 samples")
        self.write(*bp1k(BURST_START - 3 + 100))
        self.assertEqual(self.measure()["samples"], 100)

    # fit
    def test_fit_error_just_either_side_of_its_limit(self):
        vout, vin = bp1k()
        disturbance = np.random.default_rng(7).standard_normal(len(vout)) * np.sqrt(np.mean(vout ** 2))
        self.write(vout + 0.0127 * disturbance, vin)
        self.assertRefused("fit_error is 0.02006, above 0.02")
        # just inside, the fit_error gate lets the record through, and noise of 2 % moves f0 past the drift limit
        self.write(vout + 0.0126 * disturbance, vin)
        self.assertRefused("f0_hz is 1043.7 on 183 samples and 1046.88 on 146, a drift of +0.304 %")

    def assertNear(self, found, f0, q, gain):
        """f0 within 0.2 % and Q within 1 %, the drift limits, and the gain within 0.02 dB."""
        self.assertAlmostEqual(found["f0_hz"], f0, delta=2e-3 * f0)
        self.assertAlmostEqual(found["q"], q, delta=1e-2 * q)
        self.assertAlmostEqual(found["gain_db"], 20 * math.log10(gain), delta=0.02)

    def test_a_fast_third_pole_is_taken_up(self):
        # a real pole at z = 0.3 carries 2 % of the response, as an OTA's error carried into the next phase
        vout, vin = bp1k(BENCH_LENGTH)
        extra = 0.02 * signal.lfilter([0.7], [1, -0.3], vout)
        self.write(0.98 * vout + extra, vin)
        found = self.measure()
        gain = abs(BP1K.gain(BANDPASS_POINT)) * abs(0.98 + 0.02 * 0.7 / (1 - 0.3 / BANDPASS_POINT))
        self.assertNear(found, BP1K.f0, BP1K.q, gain)
        self.assertAlmostEqual(found["real_pole"], 0.3, delta=1e-6)
        self.assertLess(found["fit_error"], 1e-6)

    def test_a_slow_drift_is_taken_up(self):
        # the output creeps by 0.5 % of the ringing's peak over the record, as an unsettled common mode
        # leaking into the difference would, or climbs on a straight ramp of 5 %. With the constant
        # term, a real pole near 1 takes up either
        vout, vin = bp1k(BENCH_LENGTH)
        peak = np.max(np.abs(vout))
        count = np.arange(len(vout))
        for name, drift in (("creep", 5e-3 * peak * (1 - np.exp(-count / 300))), ("ramp", 5e-2 * peak * count / len(vout))):
            with self.subTest(drift=name):
                self.write(vout + drift, vin)
                found = self.measure()
                self.assertNear(found, BP1K.f0, BP1K.q, abs(BP1K.gain(BANDPASS_POINT)))
                self.assertGreater(found["real_pole"], 0.99)
                self.assertLess(abs(found["fit_drift_gain_db"]), 1e-4)

    def test_drift_is_judged_just_either_side_of_each_limit_and_in_both_senses(self):
        whole = {"f0_hz": 1000.0, "q": 5.0, "gain_db": -0.1}
        steps = {"f0_hz": lambda value, share: value * (1 + share / 100),
                 "q": lambda value, share: value * (1 + share / 100),
                 "gain_db": lambda value, step: value + step}
        for name, limit in response.DRIFT_LIMITS.items():
            for sense in (1, -1):
                with self.subTest(figure=name, sense=sense):
                    inside = dict(whole, **{name: steps[name](whole[name], sense * 0.99 * limit)})
                    moved = response.held(whole, inside, (108, 86))
                    self.assertAlmostEqual(moved[name], sense * 0.99 * limit, delta=1e-9 * limit)
                    past = dict(whole, **{name: steps[name](whole[name], sense * 1.01 * limit)})
                    with self.assertRaisesRegex(post.Failure, f"^{name} is .* on 108 samples and .* on 86, a drift"):
                        response.held(whole, past, (108, 86))
                    # the figures in the other order: the drift has the other sense and is judged alike
                    further = dict(whole, **{name: steps[name](whole[name], sense * 1.05 * limit)})
                    with self.assertRaisesRegex(post.Failure, f"^{name} is "):
                        response.held(further, whole, (108, 86))
                    response.held(inside, whole, (108, 86))

    def test_a_record_whose_tail_departs_fails_the_drift_rule_just_past_it(self):
        # the last fifth of the window moves towards a design with C6 of 11.5 units, and the second
        # fit leaves that tail out, so the drift grows with the departure
        vout, vin = bp1k(BENCH_LENGTH)
        other = biquad({"c2": 80, "c3": 35, "c4": 35, "c6": 11.5, "c7": 1, "c8": 1}, CLOCK_HZ)
        _, departed, _ = signal.dlsim(other.system, vin)
        tail = np.arange(len(vout)) >= len(vout) - round(0.2 * 108)
        # a departure of 4.44 % of the difference moves the gain by 0.02 dB
        for share, refused in ((0.0435, False), (0.0455, True)):
            with self.subTest(share=share):
                self.write(np.where(tail, vout + share * (departed[:, 0] - vout), vout), vin)
                if refused:
                    self.assertRefused("gain_db is ")
                else:
                    self.assertLess(abs(self.measure()["fit_drift_gain_db"]), response.DRIFT_LIMITS["gain_db"])

    def test_poles_outside_the_unit_circle_or_real_are_refused(self):
        growing = (2 * 1.02 * math.cos(0.3), -1.02 ** 2)
        for poles in (growing, (1.4, -0.45)):
            with self.subTest(poles=poles):
                self.write(*equation(200, poles))
                self.assertRefused("hold no complex pair inside the unit circle")

    def test_an_input_that_never_moves_is_refused(self):
        vout, vin = bp1k()
        self.write(vout, np.zeros_like(vin))
        self.assertRefused("vin never moves")

    def test_an_input_that_moves_before_three_settled_samples_is_refused(self):
        vout, vin = bp1k()
        self.write(vout[BURST_START - 2:], vin[BURST_START - 2:])
        self.assertRefused("vin moves at sample 2, before 3 settled samples")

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
