import math

import numpy as np

from benches.tests.synthetic import CASES, PostScript, SharedFailures, predicted, write_table

FIRST_US, SECOND_US, END_US, RAMP_US = 1.0, 31.0, 71.0, 0.01


class Settling(SharedFailures, PostScript):
    script = "benches/settling.py"
    data_files = ("settling.dat",)

    def write_valid(self):
        self.write(10.0)

    def write(self, settling_us, step_v=0.4, first_us=None):
        """A first-order output that settles to 0.1 % of step_v in settling_us after the second step.

        It settles in first_us after the first, by default in settling_us too.
        """
        time = np.arange(0, END_US + 0.0025, 0.005)
        drive = np.interp(time, [0, FIRST_US, FIRST_US + RAMP_US, SECOND_US, SECOND_US + RAMP_US, END_US],
                          [0, 0, 8, 8, -8, -8])
        first_tau, tau = (first_us or settling_us) / math.log(1000), settling_us / math.log(1000)
        first = np.where(time > FIRST_US, -step_v / 2 * (1 - np.exp(-(time - FIRST_US) / first_tau)), 0)
        second = np.where(time > SECOND_US, step_v * (1 - np.exp(-(time - SECOND_US) / tau)), 0)
        write_table(self.run_folder / "settling.dat", "time", time * 1e-6, {"vout": first + second, "drive": drive})

    def test_figures(self):
        self.write(predicted()["settling_us"])
        self.assertFigures({"settling_us": predicted()["settling_us"], "ratio": 1.0, "output_step_v": 0.4})

    def test_ratio_just_past_each_limit(self):
        for ratio in (0.79, 1.21):
            with self.subTest(ratio=ratio):
                self.write(predicted()["settling_us"] * ratio)
                self.assertFigures({"ratio": ratio})

    def test_missing_key_fails(self):
        self.write(10.0)
        self.assertFails("has no corner.tt.settling_us", predictions=CASES / "tt_without_keys.toml")

    def test_a_record_that_ends_before_the_output_settles_fails(self):
        self.write(45.0, first_us=10.0)
        self.assertFails("the output has not settled by the end of the record")

    def test_a_first_step_that_has_not_settled_fails(self):
        self.write(10.0, first_us=45.0)
        self.assertFails("the output has not settled before the step")

    def test_a_step_of_the_wrong_size_fails(self):
        self.write(10.0, step_v=0.3)
        self.assertFails("the output stepped by 0.3 V, not by step_v")
