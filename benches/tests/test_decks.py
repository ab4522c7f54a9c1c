import re
import tempfile
import unittest
from pathlib import Path

from benches import decks
from model.tests.ratios_text import BANDPASS as RATIOS


class Decks(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.ratios = Path(self.folder.name) / "ratios.toml"
        self.predictions = Path(self.folder.name) / "predictions.toml"
        self.ratios.write_text(RATIOS)
        self.predictions.write_text("step_v = 0.4\n")

    def tearDown(self):
        self.folder.cleanup()

    def half(self, deck):
        return re.search(r"(?ms)^\.subckt oa2half.*?^\.ends", deck)[0]

    def test_each_half_holds_the_design_units(self):
        for name, deck in decks.decks(self.ratios, self.predictions).items():
            with self.subTest(deck=name):
                half = self.half(deck)
                self.assertEqual(len(re.findall(r"(?m) mimunit$", half)), 80 + 35 + 11 + 1 + 1)
                switches = 4 + 2 * (2 if name == "settling" else 4)
                self.assertEqual(len(re.findall(r"(?m) tgate$", half)), switches)
                self.assertNotIn(" m=", deck)

    def test_the_step_moves_the_plates_by_c2_over_c7_and_c8(self):
        settling = decks.decks(self.ratios, self.predictions)["settling"]
        self.assertIn(".param swing=8\n", settling)

    def test_a_design_without_c2_is_refused(self):
        self.ratios.write_text(RATIOS.replace("c2 = 80", "c2 = 0"))
        with self.assertRaisesRegex(decks.DeckError, "needs C2"):
            decks.decks(self.ratios, self.predictions)

    def test_a_missing_step_is_refused(self):
        self.predictions.write_text("settle_fraction = 0.001\n")
        with self.assertRaisesRegex(decks.DeckError, "step_v is not an output step"):
            decks.decks(self.ratios, self.predictions)
