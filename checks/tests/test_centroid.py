import contextlib
import io
import random
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

from checks.centroid import main
from model.tests.ratios_text import BANDPASS
from model.zdomain import CAPACITORS

ROOT = Path(__file__).resolve().parents[2]

MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_PIN = (70, 16)
MET3_LABEL = (70, 5)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)

# nm
UNIT = 5000
GAP = 1200
PLATE_GROWTH = 140
CUT = 60
BUS_SPACING = 400

# rows from the top, with a letter for a unit of c1 (a) to c8 (h) in the p half (upper case) or
# the n half (lower case) and a dot for a dummy
COMMON_CENTROID = (
    "......",
    ".bbBB.",
    ".hgGH.",
    ".BBbb.",
    "......",
)
# a routing channel between the two middle columns
CHANNEL = (GAP, GAP, 3200, GAP, GAP)


def draw(cell, layout, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, top))


def label(cell, layout, text, x, y):
    cell.shapes(layout.layer(*MET3_LABEL)).insert(db.Text(text, db.Trans(x, y)))


def edges(count, gaps):
    gaps = (GAP,) * (count - 1) if gaps is None else gaps
    places = [0]
    for gap in gaps:
        places.append(places[-1] + UNIT + gap)
    return places


def plates(letter):
    if letter == ".":
        return "vssa", "vssa"
    name = f"c{ord(letter.lower()) - ord('a') + 1}{'p' if letter.isupper() else 'n'}"
    return f"{name}_top", f"{name}_bot"


def unit(cell, layout, x, y, row, bus_of, top_net, bottom_net):
    draw(cell, layout, CAPM, x, y, x + UNIT, y + UNIT)
    draw(cell, layout, MET3, x - PLATE_GROWTH, y - PLATE_GROWTH, x + UNIT + PLATE_GROWTH, y + UNIT + PLATE_GROWTH)
    draw(cell, layout, MET4, x + 100, y + 100, x + UNIT - 100, y + UNIT - 100)
    for corner in (1500, 3300):
        draw(cell, layout, VIA3, x + corner, y + corner, x + corner + 200, y + corner + 200)

    # top plate out to a met3 pad in the gap on the right, past the bottom plate
    pad = x + UNIT + 200 + 100 * row
    draw(cell, layout, MET4, x + UNIT - 200, y + 2400, pad + 80, y + 2600)
    draw(cell, layout, MET3, pad, y + 2400, pad + 80, y + 2600)
    for layer in (VIA3, VIA2):
        draw(cell, layout, layer, pad + 10, y + 2470, pad + 10 + CUT, y + 2470 + CUT)
    drop(cell, layout, pad + 10, y + 2470 + CUT, bus_of[top_net])

    # bottom plate straight down through a via2 under it
    under = x + 300 + 200 * row
    draw(cell, layout, VIA2, under, y + 200, under + CUT, y + 200 + CUT)
    drop(cell, layout, under, y + 200 + CUT, bus_of[bottom_net])


def drop(cell, layout, x, top, bus):
    # met2 from the plate down to its own met3 bus, crossing the others without a via
    draw(cell, layout, MET2, x, bus, x + CUT, top)
    draw(cell, layout, VIA2, x, bus + 70, x + CUT, bus + 70 + CUT)


def fixture(
    path,
    grid=COMMON_CENTROID,
    column_gaps=None,
    row_gaps=None,
    wiring=None,
    unlabelled=(),
    islands=(),
    name="caparray2",
):
    """GDS of one array with every net on its own met3 bus below, labelled at the bus's left end."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    columns = edges(len(grid[0]), column_gaps)
    rows = edges(len(grid), row_gaps)

    # nets of each place, from the bottom row
    nets = {}
    for row, text in enumerate(reversed(grid)):
        for column, letter in enumerate(text):
            nets[row, column] = plates(letter)
    nets.update(wiring or {})
    names = sorted({net for pair in nets.values() for net in pair})
    bus_of = {net: -3000 - BUS_SPACING * index for index, net in enumerate(names)}

    for (row, column), (top_net, bottom_net) in nets.items():
        unit(cell, layout, columns[column], rows[row], row, bus_of, top_net, bottom_net)

    # buses and their ports
    left = columns[0] - 2000
    right = columns[-1] + UNIT + 2000
    for net, bus in bus_of.items():
        draw(cell, layout, MET3, left, bus, right, bus + 200)
        draw(cell, layout, MET3_PIN, left, bus, left + 400, bus + 200)
        if net not in unlabelled:
            label(cell, layout, net, left + 200, bus + 100)

    # lone met3 shapes with a label of their own
    for text, x, y in islands:
        draw(cell, layout, MET3, x - 200, y - 100, x + 200, y + 100)
        label(cell, layout, text, x, y)

    layout.write(str(path))
    return path


def ratios_text(**units):
    table = {name: units.get(name, 0) for name in CAPACITORS}
    table["total"] = sum(table.values())
    head = BANDPASS.split("[units]")[0]
    tail = "[response]" + BANDPASS.split("[response]")[1]
    unit_lines = "".join(f"{name} = {count}\n" for name, count in table.items())
    capacitance_lines = "".join(f"{name} = {count * 53.045:.3f}\n" for name, count in table.items())
    return f"{head}[units]\n{unit_lines}\n[capacitance_ff]\nunit = 53.045\n{capacitance_lines}\n{tail}"


class Centroid(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "caparray2.gds"
        self.ratios = Path(self.folder.name) / "ratios.toml"
        self.write_ratios(c2=4, c7=1, c8=1)

    def tearDown(self):
        self.folder.cleanup()

    def write_ratios(self, **units):
        self.ratios.write_text(ratios_text(**units))

    def run_check(self, *paths, arguments=()):
        # in the same interpreter, because a fresh one spends a second importing scipy
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = main(["--ratios", str(self.ratios), *arguments, *map(str, paths or [self.path])])
        return status, output.getvalue().splitlines()

    def assertPasses(self, *paths):
        status, lines = self.run_check(*paths)
        self.assertEqual(status, 0, lines)
        self.assertEqual(lines[-1], "centroid: PASS")
        return lines

    def assertFails(self, *expected):
        status, lines = self.run_check()
        self.assertEqual(status, 1, lines)
        self.assertEqual(lines[-1], "centroid: FAIL")
        for line in expected:
            self.assertIn(line, lines)
        return lines

    def assertError(self, expected, *arguments):
        status, lines = self.run_check(arguments=arguments)
        self.assertEqual(status, 2, lines)
        self.assertEqual(lines, [expected])

    def test_common_centroid(self):
        fixture(self.path, column_gaps=CHANNEL)
        self.assertEqual(
            self.assertPasses(),
            [
                "caparray2: 30 units (18 dummies), centre (19.000, 14.900) um, pitch 6.200 x 6.200 um",
                "PASS caparray2 c2: 8 units, centroid (+0.000, +0.000) pitches, bar 0.1, halves mirrored",
                "PASS caparray2 c2p: 4 units, centroid (+0.000, +0.000) pitches, bar 0.5",
                "PASS caparray2 c2n: 4 units, centroid (+0.000, +0.000) pitches, bar 0.5",
                "PASS caparray2 c7: 2 units, centroid (+0.000, +0.000) pitches, bar 0.1, halves mirrored",
                "PASS caparray2 c7p: 1 unit, centroid (+0.661, +0.000) pitches, no bar under 4 units",
                "PASS caparray2 c7n: 1 unit, centroid (-0.661, +0.000) pitches, no bar under 4 units",
                "PASS caparray2 c8: 2 units, centroid (+0.000, +0.000) pitches, bar 0.1, halves mirrored",
                "PASS caparray2 c8p: 1 unit, centroid (+1.661, +0.000) pitches, no bar under 4 units",
                "PASS caparray2 c8n: 1 unit, centroid (-1.661, +0.000) pitches, no bar under 4 units",
                "caparray2 worst offset: c2, 0.000 pitches in x, 0.00 of its bar of 0.1",
                "centroid: PASS",
            ],
        )

    def test_command_line(self):
        fixture(self.path, column_gaps=CHANNEL)
        result = subprocess.run(
            [sys.executable, "-m", "checks.centroid", "--ratios", str(self.ratios), str(self.path)],
            cwd=ROOT,
            capture_output=True,
            text=True,
            timeout=60,
        )
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertEqual(result.stdout.splitlines()[-1], "centroid: PASS")

    def test_unit_swapped_with_dummy(self):
        # the c2p unit right of the centre on the top used row trades places with the dummy above it
        grid = list(COMMON_CENTROID)
        grid[0], grid[1] = "...B..", ".bb.B."
        fixture(self.path, grid=grid, column_gaps=CHANNEL)
        lines = self.assertFails("PASS caparray2 c2p: 4 units, centroid (+0.000, +0.250) pitches, bar 0.5")
        self.assertIn(
            "FAIL caparray2 c2: 8 units, centroid (+0.000, +0.125) pitches, bar 0.1, y past the bar, "
            "halves not mirrored, 2 units have no image in the other half, first at (14.900, 21.100) um",
            lines,
        )

    def test_worst_offset_in_both_orders(self):
        self.write_ratios(c3=2, c4=2)
        for rows in (((0, 1), (0, 2)), ((0, 2), (0, 1))):
            # c3 on the inner pair of columns and c4 on the outer pair, both on the rows given
            grid = [list("......") for _ in range(7)]
            for (left, right), letter, places in zip(((2, 3), (1, 4)), "cd", rows):
                for row in places:
                    grid[3 - row][left], grid[3 - row][right] = letter, letter.upper()
            fixture(self.path, grid=["".join(line) for line in grid])
            worse = "c3" if rows[0] == (0, 2) else "c4"
            with self.subTest(worse=worse):
                self.assertFails(
                    f"FAIL caparray2 c3: 4 units, centroid (+0.000, +{sum(rows[0]) / 2:.3f}) pitches, bar 0.1, "
                    "y past the bar, halves mirrored",
                    f"FAIL caparray2 c4: 4 units, centroid (+0.000, +{sum(rows[1]) / 2:.3f}) pitches, bar 0.1, "
                    "y past the bar, halves mirrored",
                    f"caparray2 worst offset: {worse}, 1.000 pitches in y, 10.00 of its bar of 0.1",
                )

    def test_capacitor_bar(self):
        # the top row of dummies is lifted, so the centre rises by half the lift
        for lift, status, offset in ((1250, 1, "-0.101"), (1230, 0, "-0.099")):
            with self.subTest(lift=lift):
                fixture(self.path, column_gaps=CHANNEL, row_gaps=(GAP, GAP, GAP, GAP + lift))
                result, lines = self.run_check()
                self.assertEqual(result, status, lines)
                line = f"caparray2 c2: 8 units, centroid (+0.000, {offset}) pitches, bar 0.1"
                if status:
                    self.assertIn(f"FAIL {line}, y past the bar, halves mirrored", lines)
                else:
                    self.assertIn(f"PASS {line}, halves mirrored", lines)
                self.assertIn(f"PASS caparray2 c2p: 4 units, centroid (+0.000, {offset}) pitches, bar 0.5", lines)

    def test_half_bar(self):
        # with three of the four c2p units right of the centre, the half is off by a quarter of the
        # spacing of the middle columns, which is twice the pitch
        grid = ("....", ".Bb.", ".bB.", ".gG.", ".bB.", ".bB.", "....")
        self.write_ratios(c2=4, c7=1)
        for channel, status, offset in ((7420, 1, "0.501"), (7380, 0, "0.499")):
            with self.subTest(channel=channel):
                fixture(self.path, grid=grid, column_gaps=(GAP, channel, GAP))
                result, lines = self.run_check()
                self.assertEqual(result, status, lines)
                verdict, note = ("FAIL", ", x past the bar") if status else ("PASS", "")
                for half, sign in (("p", "+"), ("n", "-")):
                    centroid = f"centroid ({sign}{offset}, +0.000) pitches"
                    self.assertIn(f"{verdict} caparray2 c2{half}: 4 units, {centroid}, bar 0.5{note}", lines)
                self.assertIn(
                    "PASS caparray2 c2: 8 units, centroid (+0.000, +0.000) pitches, bar 0.1, halves mirrored", lines
                )
                self.assertIn(f"caparray2 worst offset: c2p, {offset} pitches in x, 1.00 of its bar of 0.5", lines)

    def test_halves_not_mirrored(self):
        # still common centroid, but each c2p unit faces another c2p unit across the centre line
        grid = ("......", ".bBBb.", ".hgGH.", ".BbbB.", "......")
        fixture(self.path, grid=grid, column_gaps=CHANNEL)
        self.assertFails(
            "FAIL caparray2 c2: 8 units, centroid (+0.000, +0.000) pitches, bar 0.1, "
            "halves not mirrored, 8 units have no image in the other half, first at (8.700, 8.700) um",
            "PASS caparray2 c2p: 4 units, centroid (+0.000, +0.000) pitches, bar 0.5",
            "PASS caparray2 c7: 2 units, centroid (+0.000, +0.000) pitches, bar 0.1, halves mirrored",
        )

    def test_count_differs_from_ratios(self):
        self.write_ratios(c2=5, c7=1, c8=1)
        fixture(self.path, column_gaps=CHANNEL)
        self.assertFails(
            "FAIL caparray2 c2p: 4 units, centroid (+0.000, +0.000) pitches, bar 0.5, ratios.toml gives 5",
            "FAIL caparray2 c2n: 4 units, centroid (+0.000, +0.000) pitches, bar 0.5, ratios.toml gives 5",
        )

    def test_capacitor_in_no_array(self):
        self.write_ratios(c2=4, c3=2, c7=1, c8=1)
        fixture(self.path, column_gaps=CHANNEL)
        self.assertFails("FAIL c3: ratios.toml gives 2 units a half, none in caparray2")

        # the other array holds it
        other = Path(self.folder.name) / "caparray1.gds"
        fixture(other, grid=("....", ".cC.", ".cC.", "...."), name="caparray1")
        self.assertPasses(other, self.path)

    def test_capacitor_in_two_arrays(self):
        other = Path(self.folder.name) / "caparray1.gds"
        fixture(other, column_gaps=CHANNEL, name="caparray1")
        fixture(self.path, column_gaps=CHANNEL)
        status, lines = self.run_check(other, self.path)
        self.assertEqual(status, 1, lines)
        self.assertIn("FAIL c2: units in 2 arrays (caparray1, caparray2)", lines)
        self.assertIn("FAIL c7: units in 2 arrays (caparray1, caparray2)", lines)

    def test_unit_across_two_halves(self):
        fixture(self.path, column_gaps=CHANNEL, wiring={(0, 0): ("c2p_top", "c2n_bot")})
        self.assertFails(
            "FAIL caparray2 unit at (2.500, 2.500) um: top plate c2p_top and bottom plate c2n_bot "
            "are not one half's top and bottom"
        )

    def test_plates_reversed(self):
        fixture(self.path, column_gaps=CHANNEL, wiring={(2, 3): ("c7p_bot", "c7p_top")})
        self.assertFails(
            "FAIL caparray2 unit at (23.100, 14.900) um: top plate c7p_bot and bottom plate c7p_top "
            "are not one half's top and bottom",
            "FAIL caparray2 c7p: 0 units, ratios.toml gives 1",
        )

    def test_missing_label(self):
        fixture(self.path, column_gaps=CHANNEL, unlabelled={"c7p_top"})
        self.assertFails("FAIL caparray2 unit at (23.100, 14.900) um: top plate on a net with no label")

    def test_label_on_two_nets(self):
        fixture(self.path, column_gaps=CHANNEL, islands=[("c2p_top", 0, 40000)])
        self.assertFails(
            "FAIL caparray2 label c2p_top names 2 unconnected nets, at (-1.800, -4.100) um and (0.000, 40.000) um"
        )

    def test_net_with_two_labels(self):
        # c2n_top written a second time on the bus of c2p_top
        fixture(self.path, column_gaps=CHANNEL, islands=[("c2n_top", 10000, -4100)])
        self.assertFails(
            "FAIL caparray2 net at (-1.800, -4.100) um carries 2 labels (c2n_top, c2p_top)",
            "FAIL caparray2 label c2n_top names 2 unconnected nets, at (-1.800, -3.300) um and (10.000, -4.100) um",
            "FAIL caparray2 unit at (14.900, 8.700) um: top plate on a net with 2 labels",
        )

    def test_unknown_label(self):
        fixture(self.path, column_gaps=CHANNEL, islands=[("c2x_top", 0, 40000)])
        self.assertFails(
            "FAIL caparray2 label c2x_top at (0.000, 40.000) um is neither a plate port (such as c2p_top) nor vssa"
        )

    def test_odd_unit(self):
        # a narrower capm with no plate under it, beside the array
        fixture(self.path, column_gaps=CHANNEL)
        layout = db.Layout()
        layout.read(str(self.path))
        cell = layout.top_cell()
        draw(cell, layout, CAPM, 50000, 0, 54000, 5000)
        cell.shapes(layout.layer(*MET3_LABEL)).insert(db.Text("vssa", db.Trans(50000, 20000)))
        layout.write(str(self.path))
        self.assertFails(
            "FAIL caparray2 unit at (52.000, 2.500) um: 4.000 x 5.000 um, the others are 5.000 x 5.000 um",
            "FAIL caparray2 unit at (52.000, 2.500) um: no met3 bottom plate under the capm",
            "FAIL caparray2 label vssa at (50.000, 20.000) um lies on no met3 shape",
        )

    def test_missing_file(self):
        self.assertError(f"ERROR no such file {self.path}")

    def test_garbled_file(self):
        self.path.write_bytes(random.Random(7).randbytes(4096))
        status, lines = self.run_check()
        self.assertEqual(status, 2, lines)
        self.assertEqual(len(lines), 1, lines)
        self.assertTrue(lines[0].startswith(f"ERROR cannot read {self.path} ("), lines)

    def test_garbled_file_after_a_good_one(self):
        other = Path(self.folder.name) / "caparray1.gds"
        other.write_text("caparray1\n")
        fixture(self.path, column_gaps=CHANNEL)
        status, lines = self.run_check(self.path, other)
        self.assertEqual(status, 2, lines)
        self.assertEqual(len(lines), 1, lines)
        self.assertTrue(lines[0].startswith(f"ERROR cannot read {other} ("), lines)

    def test_missing_cell(self):
        fixture(self.path, column_gaps=CHANNEL)
        self.assertError(f"ERROR no cell nokit_array in {self.path}", "--cell", "nokit_array")

    def test_no_units(self):
        layout = db.Layout()
        cell = layout.create_cell("caparray2")
        draw(cell, layout, MET3, 0, 0, 1000, 1000)
        layout.write(str(self.path))
        self.assertError("ERROR caparray2 holds no capm (89/44) unit")

    def test_bad_ratios(self):
        fixture(self.path, column_gaps=CHANNEL)
        self.ratios.unlink()
        self.assertError(f"ERROR {self.ratios}: no such file")
        self.ratios.write_text(ratios_text(c2=4, c7=1, c8=1).replace("c2 = 4", "c2 = = 4"))
        status, lines = self.run_check()
        self.assertEqual(status, 2, lines)
        self.assertEqual(len(lines), 1, lines)
        self.assertTrue(lines[0].startswith(f"ERROR {self.ratios}: not valid TOML"), lines)
        self.ratios.write_text(ratios_text(c2=4, c7=1, c8=1).replace("c7 = 1\n", "", 1))
        self.assertError(f"ERROR {self.ratios}: [units] has no c7")


if __name__ == "__main__":
    unittest.main()
