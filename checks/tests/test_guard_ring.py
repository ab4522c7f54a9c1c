import random
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_PIN = (68, 16)
MET1_LABEL = (68, 5)
NSDM = (93, 44)
PSDM = (94, 20)

# nm; the second nfet sits this far right of the first
PITCH = 2500
RING_WIDTH = 290
IMPLANT_ENCLOSURE = 125

# holes of the tap ring as (left, bottom, right, top) in nm
AROUND_BOTH = (-600, -600, 4580, 1900)
AROUND_INP = (-600, -600, 1900, 1900)
AROUND_INN = (2050, -600, 4580, 1900)


def draw(cell, layout, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, top))


def label(cell, layout, text, x, y):
    cell.shapes(layout.layer(*MET1_LABEL)).insert(db.Text(text, db.Trans(x, y)))


def nfet(cell, layout, x, name):
    # two fingers sharing the middle diffusion, joined by a poly bar with the gate contact
    draw(cell, layout, DIFF, x, 0, x + 1480, 840)
    draw(cell, layout, NSDM, x - 125, -125, x + 1605, 965)
    for finger in (425, 905):
        draw(cell, layout, POLY, x + finger, -130, x + finger + 150, 1100)
    draw(cell, layout, POLY, x + 425, 1100, x + 1055, 1370)
    for contact in (100, 655, 1210):
        draw(cell, layout, LICON, x + contact, 335, x + contact + 170, 505)
        draw(cell, layout, LI1, x + contact, 255, x + contact + 170, 585)

    # gate pad up to the met1 pin
    draw(cell, layout, LICON, x + 655, 1150, x + 825, 1320)
    draw(cell, layout, LI1, x + 575, 1150, x + 905, 1320)
    draw(cell, layout, MCON, x + 655, 1150, x + 825, 1320)
    for layer in (MET1, MET1_PIN):
        draw(cell, layout, layer, x + 625, 1090, x + 855, 1380)
    label(cell, layout, name, x + 740, 1235)


def ring(cell, layout, hole, name, gap=0):
    left, bottom, right, top = hole
    width = RING_WIDTH

    def sides(layer, grow):
        draw(cell, layout, layer, left - width - grow, top - grow, right + width + grow, top + width + grow)
        draw(cell, layout, layer, left - width - grow, bottom - grow, left + grow, top + grow)
        draw(cell, layout, layer, right - grow, bottom - grow, right + width + grow, top + grow)
        if layer == TAP and gap:
            middle = (left + right) // 10 * 5
            draw(cell, layout, layer, left - width, bottom - width, middle, bottom)
            draw(cell, layout, layer, middle + gap, bottom - width, right + width, bottom)
        else:
            draw(cell, layout, layer, left - width - grow, bottom - width - grow, right + width + grow, bottom + grow)

    sides(TAP, 0)
    sides(PSDM, IMPLANT_ENCLOSURE)
    sides(LI1, 0)
    sides(MET1, 0)

    # one contact stack in each side wall
    middle = (bottom + top) // 10 * 5
    for x in (left - width + 60, right + 60):
        for layer in (LICON, MCON):
            draw(cell, layout, layer, x, middle - 85, x + 170, middle + 85)
    draw(cell, layout, MET1_PIN, left - width, middle - 145, left, middle + 145)
    label(cell, layout, name, left - width // 2, middle)


def fixture(path, holes=(AROUND_BOTH,), ground="vssa", gates=("inp", "inn"), gap=0):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ota_pair")
    for index, name in enumerate(gates):
        nfet(cell, layout, index * PITCH, name)
    for hole in holes:
        ring(cell, layout, hole, ground, gap)
    layout.write(str(path))
    return path


class GuardRing(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "ota_pair.gds"

    def tearDown(self):
        self.folder.cleanup()

    def run_check(self, *arguments):
        result = subprocess.run(
            [sys.executable, "-m", "checks.guard_ring", str(self.path), *arguments],
            cwd=ROOT,
            capture_output=True,
            text=True,
            timeout=60,
        )
        return result.returncode, result.stdout.splitlines()

    def assertFails(self, *expected):
        status, lines = self.run_check()
        self.assertEqual(status, 1, lines)
        self.assertEqual(lines[-1], "guard ring: FAIL")
        for line in expected:
            self.assertIn(line, lines)
        return lines

    def test_closed_ring(self):
        fixture(self.path)
        status, lines = self.run_check()
        self.assertEqual(status, 0, lines)
        self.assertEqual(
            lines,
            [
                "PASS inp: 2 gates inside the closed p+ tap ring on vssa, inner 5.180 x 2.500 um",
                "PASS inn: 2 gates inside the closed p+ tap ring on vssa, inner 5.180 x 2.500 um",
                "guard ring: PASS",
            ],
        )

    def test_gap_of_one_grid_step(self):
        fixture(self.path, gap=5)
        self.assertFails(
            "FAIL inp: 2 gates, no closed p+ tap ring on vssa",
            "FAIL inn: 2 gates, no closed p+ tap ring on vssa",
        )

    def test_ring_on_another_net(self):
        fixture(self.path, ground="vdda")
        self.assertFails("FAIL inp: 2 gates, no closed p+ tap ring on vssa")

    def test_ring_around_one_input(self):
        for hole, inside, outside in ((AROUND_INP, "inp", "inn"), (AROUND_INN, "inn", "inp")):
            with self.subTest(inside=inside):
                fixture(self.path, holes=(hole,))
                lines = self.assertFails(f"FAIL {outside}: 2 gates, 2 outside every closed p+ tap ring on vssa")
                self.assertTrue(any(line.startswith(f"PASS {inside}: 2 gates") for line in lines), lines)

    def test_separate_rings(self):
        fixture(self.path, holes=(AROUND_INP, AROUND_INN))
        self.assertFails(
            "FAIL inp: 2 gates, in a different closed p+ tap ring on vssa from inn",
            "FAIL inn: 2 gates, in a different closed p+ tap ring on vssa from inp",
        )

    def test_missing_input(self):
        fixture(self.path, gates=("inp", "tail"))
        self.assertFails("FAIL inn: 0 gates, no net of that name")

    def test_no_input_pair(self):
        fixture(self.path, gates=("bias", "tail"))
        self.assertFails("FAIL no input pair found: no nfet gate on inp or inn")

    def test_missing_file(self):
        lines = self.assertFails()
        self.assertTrue(lines[0].startswith("FAIL no such file"), lines)

    def test_garbled_file(self):
        self.path.write_bytes(random.Random(7).randbytes(4096))
        lines = self.assertFails()
        self.assertTrue(lines[0].startswith("FAIL cannot read"), lines)

    def test_missing_cell(self):
        fixture(self.path)
        status, lines = self.run_check("--cell", "nokit_pair")
        self.assertEqual(status, 1, lines)
        self.assertEqual(lines, [f"FAIL no cell nokit_pair in {self.path}", "guard ring: FAIL"])


if __name__ == "__main__":
    unittest.main()
