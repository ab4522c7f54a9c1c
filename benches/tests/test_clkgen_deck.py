import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from benches import clkgen_deck
from benches.tests.synthetic import ROOT

CASE = ROOT / "tests/cases/clkgen"


class Loads(unittest.TestCase):
    def test_tgates_are_counted_through_the_hierarchy(self):
        loads = clkgen_deck.tgate_loads(clkgen_deck.subcircuits(CASE))
        # one tgate on p1 and two more inside inner, one on p1d, one and two on p2, two on p2d
        self.assertEqual(loads, {("p1", "p1b"): 3, ("p1d", "p1db"): 1, ("p2", "p2b"): 3, ("p2d", "p2db"): 2})

    def test_the_committed_block_loads_its_early_lines_with_fourteen_tgates(self):
        # 6 switches of the block and 4 of each cmfb on p1 and on p2, 6 switches on each delayed line
        loads = clkgen_deck.tgate_loads(clkgen_deck.subcircuits(ROOT / "spice"))
        self.assertEqual(loads, {("p1", "p1b"): 14, ("p1d", "p1db"): 6, ("p2", "p2b"): 14, ("p2d", "p2db"): 6})

    def test_a_tgate_whose_lines_are_crossed_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            text = (CASE / "block.spice").read_text().replace("XA n1 n2 p1 p1b", "XA n1 n2 p1b p1")
            Path(folder, "block.spice").write_text(text)
            with self.assertRaisesRegex(clkgen_deck.DeckError, "out of their pairs"):
                clkgen_deck.tgate_loads(clkgen_deck.subcircuits(folder))

    def test_a_line_without_tgates_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            text = (CASE / "block.spice").read_text().replace("XB n1 n2 p1d p1db vdd vss tgate\n", "")
            Path(folder, "block.spice").write_text(text)
            with self.assertRaisesRegex(clkgen_deck.DeckError, "no tgate on p1d and p1db"):
                clkgen_deck.tgate_loads(clkgen_deck.subcircuits(folder))

    def test_a_missing_block_or_folder_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(clkgen_deck.DeckError, "holds no .spice files"):
                clkgen_deck.subcircuits(folder)
            Path(folder, "other.spice").write_text(".subckt other a b\n.ends other\n")
            with self.assertRaisesRegex(clkgen_deck.DeckError, "no subcircuit biquad"):
                clkgen_deck.tgate_loads(clkgen_deck.subcircuits(folder))

    def test_the_wiring_is_that_of_the_driver_sizing(self):
        source = (ROOT / "src/cells/clkgen.rs").read_text()
        value = re.search(r"pub const LINE_WIRING_F: f64 = ([0-9.e-]+);", source).group(1)
        self.assertEqual(float(value), clkgen_deck.LINE_WIRING_F)


class Deck(unittest.TestCase):
    def test_the_deck_loads_each_line_and_measures_every_edge(self):
        deck = clkgen_deck.deck({("p1", "p1b"): 3, ("p1d", "p1db"): 1, ("p2", "p2b"): 2, ("p2d", "p2db"): 1}, "x")
        lines = deck.splitlines()
        self.assertEqual(len([line for line in lines if line.startswith("xlp1_")]), 3)
        self.assertEqual(len([line for line in lines if line.startswith("xlp2_")]), 2)
        self.assertEqual(len([line for line in lines if line.startswith(".meas tran rise_")]), 8)
        self.assertEqual(len([line for line in lines if line.startswith(".meas tran fall_")]), 8)
        self.assertEqual(lines[-1], ".end")
        worst = next(line for line in lines if line.startswith(".meas tran edge_ns"))
        self.assertEqual(worst.count("max("), 15)

    def test_the_script_writes_the_committed_deck(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder, "clkgen.sp")
            done = subprocess.run([sys.executable, "benches/clkgen_deck.py", "spice", "--out", str(out)], cwd=ROOT,
                                  capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertEqual(out.read_text(), (ROOT / "benches/clkgen.sp").read_text())

    def test_the_script_refuses_in_one_line(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, "benches/clkgen_deck.py", folder, "--out", str(Path(folder, "x.sp"))],
                                  cwd=ROOT, capture_output=True, text=True)
            self.assertEqual(done.returncode, 1)
            self.assertEqual(len(done.stderr.splitlines()), 1, done.stderr)
            self.assertFalse(Path(folder, "x.sp").exists())


if __name__ == "__main__":
    unittest.main()
