import cmath
import math
import unittest

import numpy as np

from model.zdomain import biquad

CLOCK = 100e3


def ideal_bandpass():
    """Band-pass at f0 = 1 kHz, Q = 5, 0 dB, fc = 100 kHz, C4 = 35, C7 = C8 = 1.

    Charge at the virtual grounds, with a = C6/C4, b = C8/C2, c = C3/C4,
    d = C7/C2, v1' the value of v1 at the end of phase 1 and x the input held
    in phase 1:

        phase 1, vg1:  C4 v1' = C4 v1 - C6 vo         (C5 absent)
        phase 1, vg2:  C2 vo is unchanged, so vo is held
        phase 2, vg2:  C2 vo+ = C2 vo + C8 v1' + C7 x
        phase 2, vg1:  C4 v1+ = C4 v1' - C3 (vo+ - vo)

    so v1+ = (1 - bc) v1 - a (1 - bc) vo - cd x and vo+ = b v1 + (1 - ab) vo + d x.
    The loop matrix [[1 - bc, -a (1 - bc)], [b, 1 - ab]] has trace 2 - ab - bc
    and determinant 1 - bc, which gives the characteristic polynomial

        z^2 - (2 - ab - bc) z + (1 - bc)

    Poles at exp(sT) for s = -w0/2Q +- j w0 sqrt(1 - 1/4Q^2), with w0 T = 0.0628319:

        1 - bc = exp(-w0 T / Q)                              = 0.9875123
        2 - ab - bc = 2 exp(-w0 T / 2Q) cos(w0 T sqrt(0.99)) = 1.9835904

    so bc = 0.0124877 and ab = 0.0039218. The transfer function is
    d (z - 1) / (z^2 - 1.9835904 z + 0.9875123), and with z0 = exp(j w0 T) and
    d = b = 1/C2 its magnitude at f0 is 1 for

        C2 = |z0 - 1| / |z0^2 - 1.9835904 z0 + 0.9875123| = 0.0628215 / 0.000784112 = 80.118
        C3 = bc C2 C4 = 35.017
        C6 = ab C2 C4 = 10.997
    """
    w0t = 2 * math.pi * 1e3 / CLOCK
    product = math.exp(-w0t / 5)
    total = 2 * math.exp(-w0t / 10) * math.cos(w0t * math.sqrt(1 - 1 / 100))
    bc, ab = 1 - product, 2 - total - (1 - product)
    z0 = cmath.exp(1j * w0t)
    c2 = abs(z0 - 1) / abs(z0 * z0 - total * z0 + product)
    return {"c2": c2, "c3": bc * c2 * 35, "c4": 35.0, "c6": ab * c2 * 35, "c7": 1.0, "c8": 1.0}


class IdealBandpass(unittest.TestCase):
    def setUp(self):
        self.caps = ideal_bandpass()
        self.model = biquad(self.caps, CLOCK)

    def test_hand_calculation(self):
        c = self.caps
        self.assertAlmostEqual(c["c2"], 80.118, places=3)
        self.assertAlmostEqual(c["c3"], 35.017, places=3)
        self.assertAlmostEqual(c["c6"], 10.997, places=3)

    def test_poles_match_hand_polynomial(self):
        c = self.caps
        bc = c["c8"] * c["c3"] / (c["c2"] * c["c4"])
        ab = c["c8"] * c["c6"] / (c["c2"] * c["c4"])
        roots = np.roots([1.0, -(2 - ab - bc), 1 - bc])
        expected = sorted(roots, key=lambda z: z.imag)
        model = sorted(self.model.poles, key=lambda z: z.imag)
        for hand, found in zip(expected, model):
            self.assertLess(abs(hand - found), 1e-9)

    def test_f0_q_gain_exact(self):
        self.assertAlmostEqual(self.model.f0, 1000.0, delta=1e-6)
        self.assertAlmostEqual(self.model.q, 5.0, delta=1e-9)
        self.assertAlmostEqual(self.model.gain_db(cmath.exp(2j * math.pi * 1e3 / CLOCK)), 0.0, delta=1e-9)


class AcceptanceDesign(unittest.TestCase):
    def test_sanity_point(self):
        model = biquad({"c2": 80, "c3": 35, "c4": 35, "c6": 11, "c7": 1, "c8": 1}, CLOCK)
        self.assertAlmostEqual(model.f0, 1000.86, delta=0.01)
        self.assertAlmostEqual(model.q, 4.9994, delta=1e-4)
        self.assertAlmostEqual(model.gain_db(cmath.exp(2j * math.pi * 1e3 / CLOCK)), 0.004, delta=0.001)


class OneC3UnitRemoved(unittest.TestCase):
    def test_q_and_gain_stay_inside_their_rows(self):
        # 34 C3 units in place of 35: Q 5.15 and +0.26 dB, inside 4.5 to 5.5 and 0.5 dB
        model = biquad({"c2": 80, "c3": 34, "c4": 35, "c6": 11, "c7": 1, "c8": 1}, CLOCK)
        self.assertAlmostEqual(model.q, 5.147, delta=0.001)
        self.assertAlmostEqual(model.gain_db(cmath.exp(2j * math.pi * 1e3 / CLOCK)), 0.256, delta=0.001)


class OtherResponses(unittest.TestCase):
    loop = {"c2": 20, "c3": 10, "c4": 10, "c6": 2, "c8": 1}

    def test_lowpass_dc_gain(self):
        model = biquad({**self.loop, "c5": 3}, CLOCK)
        self.assertAlmostEqual(abs(model.gain(1.0)), 3 / 2, delta=1e-12)
        self.assertAlmostEqual(model.gain(1.0).real, -1.5, delta=1e-12)

    def test_highpass_double_zero_at_dc(self):
        model = biquad({**self.loop, "c1": 4}, CLOCK)
        self.assertLess(abs(model.gain(1.0)), 1e-12)
        near_dc = [zero for zero in model.zeros() if abs(zero - 1) < 1e-6]
        self.assertEqual(len(near_dc), 2)
        self.assertGreater(abs(model.gain(-1.0)), 0.1)

    def test_notch_zeros_on_unit_circle(self):
        # zeros of -C1 z^2 + (2 C1 - C8 C5 / C4) z - C1 with C7 absent
        model = biquad({**self.loop, "c1": 4, "c5": 1}, CLOCK)
        pair = [zero for zero in model.zeros() if abs(zero) > 0.5]
        self.assertEqual(len(pair), 2)
        for zero in pair:
            self.assertAlmostEqual(abs(zero), 1.0, delta=1e-9)
        expected = CLOCK * math.acos(1 - 1 * 1 / (2 * 4 * 10)) / (2 * math.pi)
        self.assertAlmostEqual(model.notch_hz(), expected, delta=1e-6)


if __name__ == "__main__":
    unittest.main()
