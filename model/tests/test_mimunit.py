import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

MIMUNIT = Path(__file__).resolve().parents[2] / "spice" / "mimunit.spice"

# 2 fF/um2 over (5 + 0.15) um squared
UNIT_FF = 53.045
LIMIT = 0.01

DECK = """* capacitance of one mimunit from the AC current at 1 MHz
.lib {library} tt
.include {mimunit}
xunit top 0 mimunit
vtop top 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 1meg 1meg
let cap_ff = abs(imag(i(vtop))) / (2 * pi * 1e6) * 1e15
echo "cap_ff = $&cap_ff"
.endc
.end
"""


class MimUnit(unittest.TestCase):
    def test_unit_capacitance(self):
        ngspice = shutil.which("ngspice")
        self.assertIsNotNone(ngspice, "ngspice is not on PATH")
        self.assertIn("PDK_ROOT", os.environ, "PDK_ROOT is not set")
        library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
        self.assertTrue(library.is_file(), f"no {library}")
        self.assertTrue(MIMUNIT.is_file(), f"no {MIMUNIT}")

        with tempfile.TemporaryDirectory() as folder:
            Path(folder, ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
            Path(folder, "mimunit_cap.spice").write_text(DECK.format(library=library, mimunit=MIMUNIT))
            result = subprocess.run(
                [ngspice, "-b", "mimunit_cap.spice"], cwd=folder, capture_output=True, text=True
            )

        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        found = re.findall(r"^cap_ff = (\S+)$", result.stdout, re.MULTILINE)
        self.assertEqual(len(found), 1, result.stdout + result.stderr)
        self.assertLessEqual(abs(float(found[0]) / UNIT_FF - 1), LIMIT, f"measured {found[0]} fF")


if __name__ == "__main__":
    unittest.main()
