import argparse
import os
import re
import sys
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from checks.gds import Connectivity, GdsError, read_cell
from model.check import RatiosError, read_ratios
from model.zdomain import CAPACITORS

CAPM = (89, 44)

# each cut joins the metal before it to the one after
METALS = (("met1", 68), ("met2", 69), ("met3", 70), ("met4", 71), ("met5", 72))
CUTS = (("via", (68, 44)), ("via2", (69, 44)), ("via3", (70, 44)), ("via4", (71, 44)))
MET3 = 70
VIA3 = (70, 44)
DRAWING = 20
PIN = 16
LABEL = 5

GROUND = "vssa"
PLATE_PORT = re.compile(r"(c[1-8])([pn])_(top|bot)")
HALVES = ("p", "n")

# offsets are in pitches of the array
CAPACITOR_BAR = Fraction(1, 10)
HALF_BAR = Fraction(1, 2)
HALF_BAR_UNITS = 4
MIRROR_TOLERANCE_NM = 5


class CentroidError(GdsError):
    pass


@dataclass
class Unit:
    # centre in dbu, doubled so that it stays a whole number
    x2: int
    y2: int
    width: int
    height: int
    rectangle: bool
    top: object = None
    bottom: object = None
    capacitor: str = None
    half: str = None


@dataclass
class Label:
    text: str
    x: int
    y: int
    layer: str
    net: object


class Extraction(Connectivity):
    """Flat connectivity of one cell, with its capm units and labelled nets."""

    def __init__(self, layout, cell):
        super().__init__(layout, cell)

        # metals and cuts
        self.capm = self.register(self.polygons(CAPM), "capm")
        self.metals = {}
        for name, number in METALS:
            drawn = self.polygons((number, DRAWING)) + self.polygons((number, PIN))
            self.metals[number] = self.register(drawn, name)
        for layer in (self.capm, *self.metals.values()):
            self.l2n.connect(layer)

        # via3 on capm reaches the top electrode and never the met3 under it
        below = self.metals[METALS[0][1]]
        for (name, number), (cut_name, cut) in zip(METALS[1:], CUTS):
            metal = self.metals[number]
            if cut == VIA3:
                via = self.polygons(cut)
                on_capm = self.register(via & self.capm, "via3_capm")
                off_capm = self.register(via - self.capm, "via3")
                for layer in (on_capm, off_capm):
                    self.l2n.connect(layer)
                    self.l2n.connect(layer, metal)
                self.l2n.connect(self.capm, on_capm)
                self.l2n.connect(below, off_capm)
            else:
                via = self.register(self.polygons(cut), cut_name)
                self.l2n.connect(via)
                self.l2n.connect(below, via)
                self.l2n.connect(via, metal)
            below = metal

        self.l2n.extract_netlist()
        self.labels = self.read_labels()
        self.units = self.read_units()

    def net_at(self, region, point):
        net = self.l2n.probe_net(region, point)
        return None if net is None else net.cluster_id

    def read_labels(self):
        labels = []
        for name, number in METALS:
            index = self.layout.find_layer(number, LABEL)
            if index is None:
                continue
            for text in db.Texts(self.layout.begin_shapes(self.cell, index)).each():
                point = text.position()
                net = self.net_at(self.metals[number], point)
                labels.append(Label(text.string, point.x, point.y, name, net))
        return sorted(labels, key=lambda label: (label.x, label.y, label.text))

    def read_units(self):
        units = []
        for polygon in self.capm.merged().each():
            box = polygon.bbox()
            unit = Unit(box.left + box.right, box.bottom + box.top, box.width(), box.height(), polygon.is_box())
            if unit.rectangle:
                centre = box.center()
                unit.top = self.net_at(self.capm, centre)
                unit.bottom = self.net_at(self.metals[MET3], centre)
            units.append(unit)
        return sorted(units, key=lambda unit: (unit.y2, unit.x2))


def grid_lines(values, join):
    """Centres of the columns (or rows), each a run of sorted values closer than join to the one before."""
    groups = []
    for value in sorted(values):
        if groups and value - groups[-1][-1] < join:
            groups[-1].append(value)
        else:
            groups.append([value])
    return [Fraction(sum(group), len(group)) for group in groups]


class Array:
    def __init__(self, extraction, units_per_half):
        self.name = extraction.cell.name
        self.dbu = extraction.layout.dbu
        self.units_per_half = units_per_half
        self.failures = []
        self.rows = []
        self.scores = []
        self.found = set()

        self.units = extraction.units
        if not self.units:
            raise CentroidError(f"{self.name} holds no capm ({CAPM[0]}/{CAPM[1]}) unit")
        self.check_shapes()
        self.check_labels(extraction.labels)
        self.assign()
        self.measure()

    def um(self, value2):
        return f"{value2 * self.dbu / 2:.3f}"

    def where(self, unit):
        return f"({self.um(unit.x2)}, {self.um(unit.y2)}) um"

    def fail(self, text):
        self.failures.append(f"FAIL {self.name} {text}")

    def check_shapes(self):
        sizes = {}
        for unit in self.units:
            sizes.setdefault((unit.width, unit.height), []).append(unit)
        usual = max(sizes, key=lambda size: len(sizes[size]))
        for unit in self.units:
            size = f"{unit.width * self.dbu:.3f} x {unit.height * self.dbu:.3f} um"
            if not unit.rectangle:
                self.fail(f"capm at {self.where(unit)}: not a rectangle, {size} bounding box")
            elif (unit.width, unit.height) != usual:
                usual_size = f"{usual[0] * self.dbu:.3f} x {usual[1] * self.dbu:.3f} um"
                self.fail(f"unit at {self.where(unit)}: {size}, the others are {usual_size}")

    def check_labels(self, labels):
        nets_of = {}
        texts_of = {}
        for label in labels:
            position = f"({label.x * self.dbu:.3f}, {label.y * self.dbu:.3f}) um"
            if label.net is None:
                self.fail(f"label {label.text} at {position} lies on no {label.layer} shape")
                continue
            if label.text != GROUND and not PLATE_PORT.fullmatch(label.text):
                self.fail(f"label {label.text} at {position} is neither a plate port (such as c2p_top) nor {GROUND}")
            nets_of.setdefault(label.text, {}).setdefault(label.net, position)
            texts_of.setdefault(label.net, {}).setdefault(label.text, position)

        for text, nets in sorted(nets_of.items()):
            if len(nets) > 1:
                self.fail(f"label {text} names {len(nets)} unconnected nets, at {' and '.join(nets.values())}")
        for texts in texts_of.values():
            if len(texts) > 1:
                first = next(iter(texts.values()))
                self.fail(f"net at {first} carries {len(texts)} labels ({', '.join(sorted(texts))})")
        self.texts_of = {net: sorted(texts) for net, texts in texts_of.items()}

    def assign(self):
        for unit in self.units:
            if not unit.rectangle:
                continue
            if unit.bottom is None:
                self.fail(f"unit at {self.where(unit)}: no met3 bottom plate under the capm")
                continue
            plates = {}
            for plate, net in (("top", unit.top), ("bottom", unit.bottom)):
                texts = self.texts_of.get(net, [])
                if len(texts) != 1:
                    detail = "no label" if not texts else f"{len(texts)} labels"
                    self.fail(f"unit at {self.where(unit)}: {plate} plate on a net with {detail}")
                else:
                    plates[plate] = texts[0]
            if len(plates) < 2:
                continue

            top = PLATE_PORT.fullmatch(plates["top"])
            bottom = PLATE_PORT.fullmatch(plates["bottom"])
            if plates["top"] == GROUND and plates["bottom"] == GROUND:
                unit.capacitor = GROUND
            elif top and bottom and (top[3], bottom[3]) == ("top", "bot") and top.group(1, 2) == bottom.group(1, 2):
                unit.capacitor, unit.half = top[1], top[2]
            else:
                self.fail(
                    f"unit at {self.where(unit)}: top plate {plates['top']} and bottom plate {plates['bottom']} "
                    "are not one half's top and bottom"
                )

    def measure(self):
        # grid
        left = min(unit.x2 - unit.width for unit in self.units)
        right = max(unit.x2 + unit.width for unit in self.units)
        bottom = min(unit.y2 - unit.height for unit in self.units)
        top = max(unit.y2 + unit.height for unit in self.units)
        self.centre = ((left + right) // 2, (bottom + top) // 2)
        width = min(unit.width for unit in self.units)
        height = min(unit.height for unit in self.units)
        self.pitch = []
        for axis, line, join in (("x", "column", width), ("y", "row", height)):
            centres = grid_lines([getattr(unit, f"{axis}2") for unit in self.units], join)
            if len(centres) < 2:
                raise CentroidError(f"{self.name} has its units in one {line}, so no pitch along {axis}")
            self.pitch.append(min(after - before for before, after in zip(centres, centres[1:])))

        dummies = sum(unit.capacitor == GROUND for unit in self.units)
        self.header = (
            f"{self.name}: {len(self.units)} units ({dummies} dummies), centre "
            f"({self.um(self.centre[0])}, {self.um(self.centre[1])}) um, "
            f"pitch {self.um(self.pitch[0])} x {self.um(self.pitch[1])} um"
        )

        # capacitors and halves
        present = sorted({unit.capacitor for unit in self.units if unit.half}, key=CAPACITORS.index)
        if not present:
            self.fail("holds no capacitor unit")
        for capacitor in present:
            self.found.add(capacitor)
            members = [unit for unit in self.units if unit.capacitor == capacitor]
            self.capacitor_row(capacitor, members)
            for half in HALVES:
                self.half_row(capacitor, half, [unit for unit in members if unit.half == half])

    def offset(self, units):
        count = len(units)
        return tuple(
            Fraction(sum(getattr(unit, axis) for unit in units) - count * centre, count) / pitch
            for axis, centre, pitch in zip(("x2", "y2"), self.centre, self.pitch)
        )

    def describe(self, name, count, offset, bar):
        plural = "unit" if count == 1 else "units"
        x, y = (float(value) for value in offset)
        text = f"{self.name} {name}: {count} {plural}, centroid ({x:+.3f}, {y:+.3f}) pitches"
        if bar is None:
            return text + f", no bar under {HALF_BAR_UNITS} units"
        self.scores.append((max(abs(value) for value in offset) / bar, name, offset, bar))
        return text + f", bar {float(bar):g}"

    def past(self, offset, bar):
        return [f"{axis} past the bar" for axis, value in zip("xy", offset) if abs(value) > bar]

    def capacitor_row(self, capacitor, members):
        offset = self.offset(members)
        text = self.describe(capacitor, len(members), offset, CAPACITOR_BAR)
        reasons = self.past(offset, CAPACITOR_BAR)

        # mirror images about the vertical centre line
        tolerance = 2 * round(MIRROR_TOLERANCE_NM * 1e-3 / self.dbu)
        unmatched = []
        for unit in members:
            other = "n" if unit.half == "p" else "p"
            image = 2 * self.centre[0] - unit.x2
            if not any(
                abs(partner.x2 - image) <= tolerance and abs(partner.y2 - unit.y2) <= tolerance
                for partner in members
                if partner.half == other
            ):
                unmatched.append(unit)
        if unmatched:
            reasons.append(
                f"halves not mirrored, {len(unmatched)} units have no image in the other half, "
                f"first at {self.where(unmatched[0])}"
            )
            self.row(text, reasons)
        else:
            self.row(text, reasons, "halves mirrored")

    def half_row(self, capacitor, half, members):
        name = f"{capacitor}{half}"
        expected = self.units_per_half[capacitor]
        if not members:
            self.row(f"{self.name} {name}: 0 units", [f"ratios.toml gives {expected}"])
            return
        offset = self.offset(members)
        bar = HALF_BAR if len(members) >= HALF_BAR_UNITS else None
        text = self.describe(name, len(members), offset, bar)
        reasons = self.past(offset, bar) if bar is not None else []
        if len(members) != expected:
            reasons.append(f"ratios.toml gives {expected}")
        self.row(text, reasons)

    def row(self, text, reasons, note=None):
        verdict = "FAIL" if reasons else "PASS"
        self.rows.append(", ".join([f"{verdict} {text}", *reasons, *([note] if note else [])]))

    def worst(self):
        if not self.scores:
            return f"{self.name} worst offset: none, no capacitor unit"
        score, name, offset, bar = max(self.scores, key=lambda entry: entry[0])
        axis = 0 if abs(offset[0]) >= abs(offset[1]) else 1
        return (
            f"{self.name} worst offset: {name}, {float(abs(offset[axis])):.3f} pitches in {'xy'[axis]}, "
            f"{float(score):.2f} of its bar of {float(bar):g}"
        )

    def lines(self):
        return [self.header, *self.failures, *self.rows, self.worst()]

    def passed(self):
        return not self.failures and all(line.startswith("PASS ") for line in self.rows)


def check(paths, ratios, cell_name):
    """Report lines and the verdict, or CentroidError on an input that cannot be used."""
    try:
        _, units, _ = read_ratios(ratios)
    except RatiosError as error:
        raise CentroidError(f"{ratios}: {error}")
    cells = [read_cell(path, cell_name) for path in paths]

    arrays = [Array(Extraction(layout, cell), units) for layout, cell in cells]
    lines = []
    passed = True
    for array in arrays:
        lines += array.lines()
        passed = passed and array.passed()

    # every capacitor with units lives in exactly one of the arrays
    names = ", ".join(array.name for array in arrays)
    for capacitor in CAPACITORS:
        holders = [array.name for array in arrays if capacitor in array.found]
        if units[capacitor] > 0 and not holders:
            lines.append(f"FAIL {capacitor}: ratios.toml gives {units[capacitor]} units a half, none in {names}")
            passed = False
        if len(holders) > 1:
            lines.append(f"FAIL {capacitor}: units in {len(holders)} arrays ({', '.join(holders)})")
            passed = False
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m checks.centroid",
        description="Check the common centroid and the mirrored halves of the capacitor arrays.",
    )
    parser.add_argument("gds", metavar="GDS", nargs="+")
    parser.add_argument("--ratios", required=True, metavar="RATIOS.toml", help="the tool's ratios.toml")
    parser.add_argument("--cell", help="cell to check in every file (default: the single top cell)")
    arguments = parser.parse_args(argv)

    try:
        lines, passed = check(arguments.gds, arguments.ratios, arguments.cell)
    except GdsError as error:
        print(f"ERROR {error}")
        return 2
    except Exception as error:
        print(f"ERROR check crashed: {type(error).__name__}: {error}")
        return 2

    for line in lines:
        print(line)
    print(f"centroid: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
