import argparse
import sys

import klayout.db as db

from checks.gds import Connectivity, GdsError, read_cell

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NSDM = (93, 44)
PSDM = (94, 20)

# the first metal is li1 and each one after it sits above the cut before it
METALS = (("li1", 67), ("met1", 68), ("met2", 69), ("met3", 70), ("met4", 71))
CUTS = (("mcon", (67, 44)), ("via", (68, 44)), ("via2", (69, 44)), ("via3", (70, 44)))
DRAWING = 20
PIN = 16
LABEL = 5


class GuardRingError(GdsError):
    pass


class Extraction(Connectivity):
    """Flat connectivity of one cell, with its nfets and labelled nets."""

    def __init__(self, layout, cell):
        super().__init__(layout, cell)

        # drawn layers
        nwell = self.polygons(NWELL)
        diff = self.polygons(DIFF)
        self.tap = self.register(self.polygons(TAP), "tap")
        poly = self.register(self.polygons(POLY), "poly")
        licon = self.polygons(LICON)
        nsdm = self.polygons(NSDM)
        self.psdm = self.polygons(PSDM)

        # nfets
        gate = self.register((poly & diff & nsdm) - nwell, "ngate")
        source_drain = self.register(diff - poly, "sd")
        self.l2n.extract_devices(
            db.DeviceExtractorMOS3Transistor("NFET"), {"SD": source_drain, "G": gate, "P": poly}
        )

        # licon over poly is a gate contact and every other licon lands on diffusion or tap, so
        # a contact drawn across a poly edge cannot short the gate to its source or drain
        poly_contact = self.register(licon & poly, "polycont")
        diff_contact = self.register(licon - poly, "diffcont")
        self.metals = {}
        for name, number in METALS:
            drawn = self.polygons((number, DRAWING)) + self.polygons((number, PIN))
            self.metals[number] = self.register(drawn, name)
        li1 = self.metals[METALS[0][1]]

        # connectivity
        for layer in (poly, source_drain, self.tap, poly_contact, diff_contact):
            self.l2n.connect(layer)
        self.l2n.connect(poly, poly_contact)
        self.l2n.connect(source_drain, diff_contact)
        self.l2n.connect(self.tap, diff_contact)
        self.l2n.connect(poly_contact, li1)
        self.l2n.connect(diff_contact, li1)
        below = li1
        for (name, number), (cut_name, cut) in zip(METALS[1:], CUTS):
            via = self.register(self.polygons(cut), cut_name)
            metal = self.metals[number]
            self.l2n.connect(below)
            self.l2n.connect(via)
            self.l2n.connect(below, via)
            self.l2n.connect(via, metal)
            below = metal
        self.l2n.connect(below)

        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(cell.name)
        self.labels = self.read_labels()

    def read_labels(self):
        """Net cluster ids per label text, from the port labels over each metal."""
        labels = {}
        for number, metal in self.metals.items():
            index = self.layout.find_layer(number, LABEL)
            if index is None:
                continue
            for text in db.Texts(self.layout.begin_shapes(self.cell, index)).each():
                net = self.l2n.probe_net(metal, text.position())
                if net is not None:
                    labels.setdefault(text.string, set()).add(net.cluster_id)
        return labels

    def nets(self, label):
        return [self.circuit.net_by_cluster_id(cluster) for cluster in sorted(self.labels.get(label, ()))]

    def gates(self, label):
        """Gate shapes of the nfets whose gate terminal is on a net labelled so."""
        # the netlist must not be simplified here, because a combined device keeps the gate
        # shape of its first finger only
        shapes = db.Region()
        for net in self.nets(label):
            for reference in net.each_terminal():
                if reference.device().device_class().name != "NFET":
                    continue
                if reference.terminal_id() != db.DeviceClassMOS3Transistor.TERMINAL_G:
                    continue
                for region in self.l2n.shapes_of_terminal(reference).values():
                    shapes += region
        return shapes.merged()

    def rings(self, label):
        """Merged p+ tap of the nets labelled so; closed rings are the polygons with holes."""
        tap = db.Region()
        for net in self.nets(label):
            tap += self.l2n.shapes_of_net(net, self.tap, True)
        # kissing corners count as open, so a ring must be joined along an edge
        return (tap & self.psdm).merged(True, 0)


def holes_of(rings):
    holes = []
    for ring in rings.each():
        for hole in range(ring.holes()):
            holes.append(db.Polygon(list(ring.each_point_hole(hole))))
    return holes


def check(extraction, inputs, ground, dbu):
    """Report lines and the overall verdict."""
    groups = {label: extraction.gates(label) for label in inputs}
    if all(gates.is_empty() for gates in groups.values()):
        return [f"FAIL no input pair found: no nfet gate on {' or '.join(inputs)}"], False

    holes = holes_of(extraction.rings(ground))
    all_holes = db.Region(holes)
    lines = {}
    enclosing = {}
    for label, gates in groups.items():
        count = gates.count()
        if count == 0:
            reason = "no net of that name" if label not in extraction.labels else "no nfet gate on the net"
            lines[label] = f"FAIL {label}: 0 gates, {reason}"
            continue
        if not holes:
            lines[label] = f"FAIL {label}: {count} gates, no closed p+ tap ring on {ground}"
            continue
        outside = gates.not_inside(all_holes).count()
        if outside:
            lines[label] = f"FAIL {label}: {count} gates, {outside} outside every closed p+ tap ring on {ground}"
            continue

        # nested rings give a gate more than one hole around it
        enclosing[label] = {
            index for index, hole in enumerate(holes) if gates.inside(db.Region(hole)).count() == count
        }
        if not enclosing[label]:
            del enclosing[label]
            lines[label] = f"FAIL {label}: {count} gates, split over several closed p+ tap rings on {ground}"

    # one ring around the whole pair
    common = set.intersection(*enclosing.values()) if enclosing else set()
    for label, indexes in enclosing.items():
        count = groups[label].count()
        if common:
            innermost = min(common, key=lambda index: holes[index].area())
        else:
            others = ", ".join(other for other in enclosing if other != label)
            if others:
                lines[label] = f"FAIL {label}: {count} gates, in a different closed p+ tap ring on {ground} from {others}"
                continue
            innermost = min(indexes, key=lambda index: holes[index].area())
        box = holes[innermost].bbox()
        lines[label] = (
            f"PASS {label}: {count} gates inside the closed p+ tap ring on {ground}, "
            f"inner {box.width() * dbu:.3f} x {box.height() * dbu:.3f} um"
        )

    # both inputs on one net is a short, not a pair
    for label in inputs:
        nets = extraction.labels.get(label, set())
        shorted = [other for other in inputs if other != label and nets & extraction.labels.get(other, set())]
        if shorted:
            lines[label] = f"FAIL {label}: {groups[label].count()} gates, gate net also labelled {', '.join(shorted)}"

    ordered = [lines[label] for label in inputs]
    return ordered, all(line.startswith("PASS ") for line in ordered)


def names(text):
    labels = [label.strip() for label in text.split(",")]
    if any(not label for label in labels) or len(set(labels)) != len(labels):
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of distinct net names")
    return labels


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m checks.guard_ring",
        description="Check that the OTA input pair sits inside a closed p+ tap ring on the ground net.",
    )
    parser.add_argument("gds", metavar="GDS")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    parser.add_argument("--inputs", type=names, default=["inp", "inn"], help="input nets (default: inp,inn)")
    parser.add_argument("--ground", default="vssa", help="ground net of the ring (default: vssa)")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = read_cell(arguments.gds, arguments.cell)
        extraction = Extraction(layout, cell)
        lines, passed = check(extraction, arguments.inputs, arguments.ground, layout.dbu)
    except GdsError as error:
        lines, passed = [f"FAIL {error}"], False
    except Exception as error:
        lines, passed = [f"FAIL check crashed: {type(error).__name__}: {error}"], False

    for line in lines:
        print(line)
    print(f"guard ring: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
