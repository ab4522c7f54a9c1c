import tempfile
import unittest
from pathlib import Path

from model.check import F0_LIMIT, GAIN_LIMIT_DB, NOTCH_LIMIT, Q_LIMIT, check_file, compare
from model.tests.ratios_text import BANDPASS

MARGIN = 1e-4


class Tolerances(unittest.TestCase):
    def check(self, figure, reference, step):
        for sign in (1, -1):
            for against in ("tool", "specification"):
                with self.subTest(figure=figure, sign=sign, against=against):
                    for factor, expected in ((1 - MARGIN, True), (1 + MARGIN, False)):
                        model = reference + sign * factor * step
                        tool, specification = (reference, model) if against == "tool" else (model, reference)
                        passed, line = compare("bp1k", figure, model, tool, specification)
                        self.assertEqual(passed, expected, line)
                        self.assertTrue(line.startswith("pass " if expected else "FAIL "), line)

    def test_f0(self):
        self.check("f0_hz", 1000.0, 1000.0 * F0_LIMIT)

    def test_q(self):
        self.check("q", 5.0, 5.0 * Q_LIMIT)

    def test_gain(self):
        self.check("gain_db", -3.0, GAIN_LIMIT_DB)

    def test_notch(self):
        self.check("notch_hz", 2000.0, 2000.0 * NOTCH_LIMIT)


class RatiosFile(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "bp1k" / "ratios.toml"
        self.path.parent.mkdir()

    def tearDown(self):
        self.folder.cleanup()

    def result(self, text):
        self.path.write_text(text)
        return check_file(self.path)

    def assertFails(self, text, reason):
        passed, lines = self.result(text)
        self.assertFalse(passed)
        self.assertEqual(len(lines), 1)
        self.assertTrue(lines[0].startswith(f"FAIL {self.path}: "), lines[0])
        self.assertIn(reason, lines[0])

    def test_valid(self):
        passed, lines = self.result(BANDPASS)
        self.assertTrue(passed, lines)
        self.assertEqual([line.split(":")[0] for line in lines], ["pass bp1k f0_hz", "pass bp1k q", "pass bp1k gain_db"])

    def test_missing(self):
        passed, lines = check_file(Path(self.folder.name) / "none" / "ratios.toml")
        self.assertFalse(passed)
        self.assertIn("no such file", lines[0])

    def test_garbled(self):
        self.assertFails(BANDPASS.replace("c3 = 35", "c3 = = 35"), "not valid TOML")

    def test_missing_key(self):
        self.assertFails(BANDPASS.replace("c6 = 11\n", ""), "[units] has no c6")

    def test_missing_section(self):
        self.assertFails(BANDPASS.split("[response]")[0], "no [response] section")

    def test_negative_unit(self):
        text = BANDPASS.replace("c5 = 0\n", "c5 = -1\n").replace("total = 163", "total = 162")
        self.assertFails(text, "[units] c5 = -1 is negative")

    def test_fractional_unit(self):
        self.assertFails(BANDPASS.replace("c6 = 11\n", "c6 = 11.0\n"), "is not a whole number")

    def test_total(self):
        self.assertFails(BANDPASS.replace("total = 163", "total = 164"), "c1 to c8 add up to 163")

    def test_unknown_response(self):
        self.assertFails(BANDPASS.replace('"bandpass"', '"allpass"'), "unknown response 'allpass'")

    def test_notch_needs_notch_hz(self):
        self.assertFails(BANDPASS.replace('"bandpass"', '"notch"'), "[response] has no notch_hz")

    def test_model_disagrees(self):
        passed, lines = self.result(BANDPASS.replace("q = 4.99936", "q = 5.2"))
        self.assertFalse(passed)
        self.assertTrue(lines[1].startswith("FAIL bp1k q: model 4.99936, tool 5.2, specification 5"), lines[1])


if __name__ == "__main__":
    unittest.main()
