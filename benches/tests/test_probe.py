import math
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

from benches import decks, post

# a first stage with one pole, a second stage with an output resistance like the load's, and a
# resistive divider back to the input, so that the probe at the output sees loading on both sides
A1, A2 = 200.0, 10.0
R1, C1 = 1e6, 159.15e-12
RO, CL = 100e3, 2.4e-12
RF, RG = 100e3, 100e3

DIFFERENTIAL = f"""\
e1p a1p 0 inp inn {A1 / 2}
e1n a1n 0 inn inp {A1 / 2}
r1p a1p bp {R1}
r1n a1n bn {R1}
c1p bp 0 {C1}
c1n bn 0 {C1}
e2p dp 0 bp bn {A2 / 2}
e2n dn 0 bn bp {A2 / 2}
rop dp op {RO}
ron dn on {RO}
clp outp 0 {CL}
cln outn 0 {CL}
rfp outp inn {RF}
rfn outn inp {RF}
rgp inn 0 {RG}
rgn inp 0 {RG}
"""

SINGLE = f"""\
e1 a1 0 0 in {A1}
r1 a1 b {R1}
c1 b 0 {C1}
e2 d 0 b 0 {A2}
ro d o {RO}
cl out 0 {CL}
rf out in {RF}
rg in 0 {RG}
"""


def closed_form(frequency):
    """The return ratio of the second stage."""
    s = 2j * math.pi * np.asarray(frequency)
    load = (RF + RG) / (1 + s * CL * (RF + RG))
    return A1 * A2 / (1 + s * R1 * C1) * RG / (RF + RG) * load / (RO + load)


def closed_form_unity():
    low, high = 1.0, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(closed_form(middle)) > 1 else (low, middle)
    return low


def deck(differential):
    if differential:
        body, nodes = DIFFERENTIAL, ({"p": "op", "n": "on"}, {"p": "outp", "n": "outn"}, {"p": "inp", "n": "inn"})
    else:
        body, nodes = SINGLE, ("o", "out", "in")
    driver, load, gain_input = nodes
    lines = ["behavioural loop of known gain", body, *decks.probe("", driver, load, differential)]
    lines += decks.injection_runs([("", driver, load, differential, gain_input)])
    return "\n".join(lines + [".end", ""])


class ProbeOnAKnownLoop(unittest.TestCase):
    def measure(self, differential):
        ngspice = shutil.which("ngspice")
        self.assertIsNotNone(ngspice, "ngspice is not on PATH")
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "loop.sp").write_text(deck(differential))
            done = subprocess.run([ngspice, "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
            return post.loop_runs(Path(folder), decks.QUANTITIES)

    def test_figures_agree_with_the_closed_form(self):
        unity_hz = closed_form_unity()
        margin_deg = 180 + math.degrees(np.angle(closed_form(unity_hz)))
        for differential in (True, False):
            with self.subTest(differential=differential):
                frequency, voltage, current = self.measure(differential)
                ratio, feedback = post.loop_gain(voltage, current)
                unity, margin = post.margins(frequency, ratio, "test")
                gain = post.dc_gain(frequency, ratio, feedback, unity, "test")
                self.assertAlmostEqual(gain / abs(closed_form(frequency[0])), 1, delta=0.02)
                self.assertAlmostEqual(unity / unity_hz, 1, delta=0.02)
                self.assertAlmostEqual(margin / margin_deg, 1, delta=0.02)

    def test_voltage_injection_alone_is_wrong_here(self):
        frequency, voltage, current = self.measure(True)
        alone = -voltage["driver"] / voltage["load"]
        self.assertGreater(abs(alone[0]) / abs(closed_form(frequency[0])), 1.1)

    def test_the_combination_is_double_injection_where_nothing_couples_back(self):
        frequency, voltage, current = self.measure(True)
        by_voltage = -voltage["driver"] / voltage["load"]
        by_current = current["current"] / (1 - current["current"])
        double = (by_voltage * by_current - 1) / (by_voltage + by_current + 2)
        ratio, _ = post.loop_gain(voltage, current)
        self.assertLess(np.max(np.abs(ratio / double - 1)), 1e-4)
