import cmath
import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import coherent  # noqa: E402
import post  # noqa: E402


def band_pass_gain(f, f0, q, gain):
    return gain / math.sqrt(1 + q ** 2 * (f / f0 - f0 / f) ** 2)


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


if __name__ == "__main__":
    unittest.main()
