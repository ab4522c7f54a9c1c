from benches.tests.synthetic import CASES, PostScript, SharedFailures, frequencies, predicted, two_poles, write_loops


class CommonModeLoop(SharedFailures, PostScript):
    script = "benches/cmloop.py"
    data_files = ("current.dat", "voltage.dat")

    def write_valid(self):
        self.write(120.0)

    def write(self, margin, unity_hz=90e3):
        frequency = frequencies(unity_hz)
        write_loops(self.run_folder, frequency, {"": two_poles(60.0, unity_hz, margin)(frequency)})

    def test_figures(self):
        self.write(120.0)
        self.assertFigures({"cm_ugf_khz": 90.0, "pm_deg": 120.0, "pm_ratio": 1.0})

    def test_margin_just_below_its_limit(self):
        self.write(44.9)
        self.assertFigures({"pm_deg": 44.9})

    def test_pm_ratio_just_past_each_limit(self):
        for ratio in (0.79, 1.21):
            with self.subTest(ratio=ratio):
                self.write(predicted()["cm_pm_deg"] * ratio)
                self.assertFigures({"pm_ratio": ratio})

    def test_a_negative_prediction_fails(self):
        self.write(120.0)
        self.assertFails("corner.tt.cm_pm_deg is not a finite positive number", predictions=CASES / "tt_without_keys.toml")

    def test_a_loop_that_never_crosses_unity_fails(self):
        frequency = frequencies()
        write_loops(self.run_folder, frequency, {"": 0.9 / (1 + 1j * frequency / 1e3)})
        self.assertFails("common-mode loop gain is 0.9 at 1 Hz, not above unity")
