import unittest
from pathlib import Path

from checks.layout_ratios import read_array, read_arrays, read_ratios_table

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"
RATIOS = ROOT / "build" / "bp1k" / "ratios.toml"
BLOCK = ROOT / "build" / "spice" / "biquad.spice"
PENDING = ROOT / "signoff" / "pending"

# the key under which signoff/pending lists C2's total against the kit's unit as a miss
TOTAL_MISS = "layout:c2-total-hand"

# 80 units of 2 fF/um2 over (5 + 0.15) um squared, from the kit's nominal sw_cap_mim_ca and _dw
C2_BY_HAND = 80 * 2.0 * 5.15 * 5.15


class ExtractedArrays(unittest.TestCase):
    """The check's reading of the arrays that signoff extract wrote, against two other methods."""

    @classmethod
    def setUpClass(cls):
        _, cls.units, _ = read_ratios_table(str(RATIOS))
        paths = [(name, str(EXTRACTED / f"{name}.spice")) for name in ("caparray1", "caparray2")]
        _, cls.result = read_arrays(str(BLOCK), paths, cls.units)

    def test_c6_is_its_count_of_extracted_units(self):
        # the lone mimunit, device and plate-to-plate wiring, extracted the same way
        unit = read_array(str(EXTRACTED / "mimunit.spice"), "mimunit")
        between = [element for element in unit.elements if set(element.nets) == {"top", "bot"}]
        self.assertEqual(len(between), 2)
        unit_ff = sum(element.value_ff for element in between)
        self.assertEqual(self.units["c6"], 11)
        for half in "pn":
            read = self.result.device[f"c6{half}"] + self.result.wiring[f"c6{half}"]
            expected = 11 * unit_ff
            self.assertLess(abs(read / expected - 1), 0.01, f"c6{half}: {read:.3f} fF against {expected:.3f} fF")

    def test_c2_devices_are_80_kit_units(self):
        hand = C2_BY_HAND
        self.assertEqual(self.units["c2"], 80)
        for half in "pn":
            read = self.result.device[f"c2{half}"]
            self.assertLess(abs(read / hand - 1), 0.02, f"c2{half}: {read:.3f} fF against {hand:.3f} fF")

    def test_c2_total_against_80_kit_units_is_listed_while_it_misses(self):
        # Magic adds the fringe between the plates' edges to each unit, which the kit's model
        # already holds in its grown sides, so the total reads above the hand calculation
        hand = C2_BY_HAND
        worst = max(
            abs((self.result.device[f"c2{half}"] + self.result.wiring[f"c2{half}"]) / hand - 1) for half in "pn"
        )
        listed = any(line.split()[:1] == [TOTAL_MISS] for line in PENDING.read_text().splitlines())
        if worst <= 0.02:
            self.assertFalse(listed, f"C2's total is {100 * worst:.2f} % from the hand calculation: remove {TOTAL_MISS}")
        else:
            self.assertTrue(listed, f"C2's total is {100 * worst:.2f} % from the hand calculation and {TOTAL_MISS} is not listed")


if __name__ == "__main__":
    unittest.main()
