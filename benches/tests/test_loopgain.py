import numpy as np

from benches.tests.synthetic import CASES, PostScript, SharedFailures, frequencies, predicted, two_poles, write_loops


class LoopGain(SharedFailures, PostScript):
    script = "benches/loopgain.py"
    data_files = ("voltage.dat", "current.dat")

    def write_valid(self):
        self.write()

    def write(self, dc_ratio=1.0, ugf_ratio=1.0, margins=(85.0, 89.0), phase1=None):
        tt = predicted()
        unity_hz = tt["loop_ugf_khz"] * 1e3 * ugf_ratio
        frequency = frequencies(unity_hz, tt["loop_ugf_khz"] * 1e3)
        gains = {1: phase1 or two_poles(tt["loop_gain"], tt["loop_ugf_khz"] * 1e3, margins[0]),
                 2: two_poles(tt["loop_gain"] * dc_ratio, unity_hz, margins[1])}
        write_loops(self.run_folder, frequency, {phase: gain(frequency) for phase, gain in gains.items()})

    def test_figures_on_the_predictions(self):
        self.write()
        tt = predicted()
        self.assertFigures({"loop_gain": tt["loop_gain"], "loop_ugf_khz": tt["loop_ugf_khz"], "dc_ratio": 1.0,
                            "ugf_ratio": 1.0, "pm_phase1_deg": 85.0, "pm_phase2_deg": 89.0, "pm_deg": 85.0,
                            "feedback_phase1": 0.95, "feedback_phase2": 0.95})

    def test_dc_ratio_just_past_each_limit(self):
        for ratio in (0.79, 1.21):
            with self.subTest(ratio=ratio):
                self.write(dc_ratio=ratio)
                self.assertFigures({"dc_ratio": ratio, "ugf_ratio": 1.0})

    def test_ugf_ratio_just_past_each_limit(self):
        for ratio in (0.79, 1.21):
            with self.subTest(ratio=ratio):
                self.write(ugf_ratio=ratio)
                self.assertFigures({"ugf_ratio": ratio, "dc_ratio": 1.0})

    def test_the_lower_margin_is_taken_in_either_phase(self):
        for margins in ((59.9, 75.0), (75.0, 59.9), (70.0, 65.0), (65.0, 70.0)):
            with self.subTest(margins=margins):
                self.write(margins=margins)
                self.assertFigures({"pm_phase1_deg": margins[0], "pm_phase2_deg": margins[1], "pm_deg": min(margins)})

    def test_missing_key_fails(self):
        self.write()
        self.assertFails("has no corner.tt.loop_ugf_khz", predictions=CASES / "tt_without_keys.toml")

    def test_a_loop_below_unity_fails(self):
        self.write(phase1=lambda f: 0.5 / (1 + 1j * f / 1e3))
        self.assertFails("phase 1 loop gain is 0.5 at 1 Hz, not above unity")

    def test_a_loop_that_never_falls_below_unity_fails(self):
        self.write(phase1=lambda f: 1e4 / (1 + 1j * f / 1e3) + 2)
        self.assertFails("phase 1 loop gain is still")

    def test_a_phase_that_cannot_be_unwrapped_fails(self):
        tt = predicted()
        smooth = two_poles(tt["loop_gain"], tt["loop_ugf_khz"] * 1e3, 85.0)
        self.write(phase1=lambda f: smooth(f) * np.where(f > 1e3, 1j, 1))
        self.assertFails("phase 1 loop phase cannot be unwrapped")
