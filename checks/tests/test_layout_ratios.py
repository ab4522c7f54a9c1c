import contextlib
import io
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

from scipy.optimize import brentq

from checks.layout_ratios import main, mim_capacitance_ff, read_array
from model.zdomain import CAPACITORS, biquad

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "layout_ratios"
RATIOS = CASES / "ratios.toml"
BLOCK = CASES / "biquad.spice"

MIM = "sky130_fd_pr__cap_mim_m3_1"
UNIT_FF = 53.045
LIMIT = 0.005
MARGIN = 0.002
ARRAYS = {"caparray1": ("c4", "c3", "c6"), "caparray2": ("c2", "c7", "c8")}
DUMMIES = 6

with open(RATIOS, "rb") as file:
    TABLE = tomllib.load(file)
UNITS = TABLE["units"]


def ports(capacitors):
    return [f"{name}{half}_{end}" for name in capacitors for half in "pn" for end in ("top", "bot")] + ["vssa"]


def extracted(name, wiring=(), multiplier=None):
    """Flat netlist of one array in the form Magic writes, with wiring as (net, net, farads)."""
    devices = []
    for capacitor in ARRAYS[name]:
        for half in "pn":
            nets = f"{capacitor}{half}_top {capacitor}{half}_bot"
            if multiplier:
                devices.append(f"{nets} {MIM} l=5 w=5 {multiplier}={UNITS[capacitor]}")
            else:
                devices += [f"{nets} {MIM} l=5 w=5"] * UNITS[capacitor]
    devices += [f"vssa vssa {MIM} l=5 w=5"] * DUMMIES

    # plate to ground capacitance, which must not move f0 or Q
    grounded = [(f"{capacitor}p_bot", "untied_substrate", 12e-15) for capacitor in ARRAYS[name]]
    grounded += [(f"{capacitor}n_top", "vssa", 3.5e-15) for capacitor in ARRAYS[name]]

    lines = [f"* {name}, extracted by Magic", f".subckt {name} {' '.join(ports(ARRAYS[name]))}"]
    lines += [f"X{index} {device}" for index, device in enumerate(devices)]
    for index, (first, second, farads) in enumerate(grounded + list(wiring)):
        lines.append(f"Cw{index} {first} {second} {farads:.9g}")
    lines += ["Rfloat0 untied_substrate 0 1e15", "Rsubstrate untied_substrate 0 1m", f".ends {name}"]
    return "\n".join(lines) + "\n"


def threshold(capacitor):
    """Extra fF on one capacitor of a half that puts its worse of f0 and Q exactly at the limit."""
    response = TABLE["response"]
    clock = TABLE["specification"]["clock_hz"]

    def excess(extra):
        values = {name: UNITS[name] * UNIT_FF for name in CAPACITORS}
        values[capacitor] += extra
        model = biquad(values, clock)
        return max(abs(model.f0 / response["f0_hz"] - 1), abs(model.q / response["q"] - 1)) - LIMIT

    return brentq(excess, 0.0, 200.0, xtol=1e-9)


def figures(lines, half):
    """Printed figures of one half as {figure: (layout, table, error)}."""
    start = lines.index(f"{half} half")
    found = {}
    for line in lines[start + 1:]:
        if line.startswith(f"{half} half: "):
            break
        words = line.split()
        if words[0] in ("f0_hz", "q", "gain_db"):
            found[words[0]] = tuple(float(word) for word in words[1:4])
    return found


def row(lines, half, capacitor):
    start = lines.index(half if half == "differential" else f"{half} half")
    return next(line.split() for line in lines[start + 1:] if line.split()[0] == capacitor)


class LayoutRatios(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = self.path / name
        path.write_text(text)
        return path

    def arguments(self, wiring=None, texts=None, ratios=RATIOS, block=BLOCK):
        wiring = wiring or {}
        texts = texts or {}
        arguments = ["--ratios", str(ratios), "--block", str(block)]
        for name in ARRAYS:
            text = texts.get(name, extracted(name, wiring.get(name, ())))
            arguments += ["--array", f"{name}={self.write(f'{name}.spice', text)}"]
        return arguments

    def run_check(self, **inputs):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = main(self.arguments(**inputs))
        return status, output.getvalue().splitlines()

    def assertVerdict(self, status, lines, passed):
        self.assertEqual(status, 0 if passed else 1, "\n".join(lines))
        self.assertEqual(lines[-1], f"layout ratios: {'PASS' if passed else 'FAIL'}")

    def assertError(self, reason, **inputs):
        status, lines = self.run_check(**inputs)
        self.assertEqual(status, 2, lines)
        self.assertEqual(len(lines), 1, lines)
        self.assertTrue(lines[0].startswith("ERROR "), lines)
        self.assertIn(reason, lines[0])
        return lines[0]

    # whole-unit design

    def test_exact_design(self):
        status, lines = self.run_check()
        self.assertVerdict(status, lines, True)
        response = TABLE["response"]
        for half in "pn":
            found = figures(lines, half)
            self.assertAlmostEqual(found["f0_hz"][0] / response["f0_hz"], 1.0, places=6)
            self.assertAlmostEqual(found["q"][0] / response["q"], 1.0, places=6)
            self.assertEqual(found["f0_hz"][2], 0.0)
            self.assertEqual(found["q"][2], 0.0)
            self.assertIn(f"{half} half: PASS", lines)
            self.assertEqual(row(lines, half, "c2"), ["c2", "80", "4243.600", "0.000", "4243.600", "80.0000"])
            self.assertEqual(row(lines, half, "c6"), ["c6", "11", "583.495", "0.000", "583.495", "11.0000"])

    def test_ground_is_left_out(self):
        status, lines = self.run_check()
        ground = 3 * (12.0 + 3.5)
        self.assertVerdict(status, lines, True)
        self.assertIn("to ground, 0.000 fF stray", lines[1])
        self.assertIn(f"{DUMMIES * UNIT_FF + ground:.3f} fF to ground", lines[1])
        self.assertFalse(any("largest stray" in line for line in lines), lines)

    def test_multiplier(self):
        for multiplier in ("m", "mult"):
            with self.subTest(multiplier=multiplier):
                texts = {name: extracted(name, multiplier=multiplier) for name in ARRAYS}
                status, lines = self.run_check(texts=texts)
                self.assertVerdict(status, lines, True)
                self.assertEqual(row(lines, "n", "c4"), ["c4", "35", "1856.575", "0.000", "1856.575", "35.0000"])

    def test_command_line(self):
        result = subprocess.run(
            [sys.executable, "-m", "checks.layout_ratios", *self.arguments()],
            cwd=ROOT,
            capture_output=True,
            text=True,
            timeout=60,
        )
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(result.stdout.splitlines()[-1], "layout ratios: PASS")

    # limits

    def check_limit(self, capacitor, figure):
        extra = threshold(capacitor)
        first, second = f"{capacitor}p_top", f"{capacitor}p_bot"
        array = next(name for name, names in ARRAYS.items() if capacitor in names)
        for factor, passed in ((1 - MARGIN, True), (1 + MARGIN, False)):
            with self.subTest(capacitor=capacitor, factor=factor):
                status, lines = self.run_check(wiring={array: [(first, second, factor * extra * 1e-15)]})
                self.assertVerdict(status, lines, passed)
                self.assertIn(f"p half: {'PASS' if passed else 'FAIL'}", lines)
                self.assertIn("n half: PASS", lines)
                error = figures(lines, "p")[figure][2]
                self.assertAlmostEqual(abs(error), 100 * LIMIT * factor, delta=0.002)

    def test_f0_limit(self):
        self.check_limit("c8", "f0_hz")

    def test_q_limit(self):
        self.check_limit("c3", "q")

    def test_unequal_halves(self):
        extra = threshold("c3")
        cases = (
            ("p", 1.5, 0.5, False),
            ("n", 0.5, 1.5, False),
            ("p", 0.9, 0.4, True),
            ("n", 0.4, 0.9, True),
        )
        for worse, p_factor, n_factor, passed in cases:
            with self.subTest(worse=worse, passed=passed):
                wiring = [
                    ("c3p_top", "c3p_bot", p_factor * extra * 1e-15),
                    ("c3n_top", "c3n_bot", n_factor * extra * 1e-15),
                ]
                status, lines = self.run_check(wiring={"caparray1": wiring})
                self.assertVerdict(status, lines, passed)
                self.assertTrue(lines[-2].startswith(f"worst: {worse} half, q off by -"), lines[-2])
                for half, factor in (("p", p_factor), ("n", n_factor)):
                    self.assertIn(f"{half} half: {'PASS' if factor < 1 else 'FAIL'}", lines)

    # wiring between ports that share block nets

    def test_wiring_on_shared_nets(self):
        wiring = [
            ("c3p_top", "c4p_bot", 2.0e-15),
            ("c4p_top", "c4p_bot", 0.5e-15),
            ("c4n_top", "c3n_bot", 1.25e-15),
            ("c4p_bot", "c6p_top", 0.75e-15),
        ]
        status, lines = self.run_check(wiring={"caparray1": wiring})
        self.assertVerdict(status, lines, True)
        self.assertEqual(row(lines, "p", "c4"), ["c4", "35", "1856.575", "2.500", "1859.075", "35.0471"])
        self.assertEqual(row(lines, "p", "c3"), ["c3", "35", "1856.575", "0.000", "1856.575", "35.0000"])
        self.assertEqual(row(lines, "n", "c3"), ["c3", "35", "1856.575", "1.250", "1857.825", "35.0236"])
        self.assertIn("0.750 fF stray", lines[1])
        self.assertEqual(lines[2], "caparray1: largest stray c4p_bot to c6p_top, 0.750 fF")

    def test_cross_half_wiring_counts_against_the_differential_capacitor(self):
        # 40 fF from c3p_top to c3n_bot is about 2 % of C3 and moves the differential Q by as much
        for cross, passed in ((4e-15, True), (40e-15, False)):
            with self.subTest(cross=cross):
                wiring = [("c3p_top", "c3n_bot", cross), ("c3n_top", "c3p_bot", cross)]
                status, lines = self.run_check(wiring={"caparray1": wiring})
                self.assertVerdict(status, lines, passed)
                self.assertIn("0.000 fF stray", lines[1])
                for half in ("p", "n"):
                    self.assertIn(f"{half} half: PASS", lines)
                    self.assertEqual(row(lines, half, "c3")[3], "0.000")
                self.assertEqual(row(lines, "differential", "c3")[3], f"{-cross * 1e15:.3f}")
                self.assertIn(f"differential: {'PASS' if passed else 'FAIL'}", lines)

    def test_two_capacitors_on_one_pair(self):
        text = BLOCK.read_text().replace("vg1p v1p vg1n v1n vg1p outp", "vg1p v1p vg1n v1n vg1p v1p")
        block = self.write("biquad.spice", text)
        self.assertError("c3p and c4p are both between vg1p and v1p, so their capacitances cannot", block=block)

    # inputs that cannot be read

    def test_missing_capacitor(self):
        text = RATIOS.read_text().replace("c5 = 0\n", "c5 = 2\n").replace("total = 163", "total = 165")
        text = text.replace("c5 = 0.000", "c5 = 106.090").replace("total = 8646.335", "total = 8752.425")
        ratios = self.write("ratios.toml", text)
        self.assertError("c5p_top and c5p_bot must be ports of exactly one array, found in no array", ratios=ratios)

    def test_ports_of_an_absent_capacitor(self):
        text = RATIOS.read_text().replace("c7 = 1\n", "c7 = 0\n").replace("total = 163", "total = 162")
        text = text.replace("c7 = 53.045", "c7 = 0.000").replace("total = 8646.335", "total = 8593.290")
        ratios = self.write("ratios.toml", text)
        self.assertError("caparray2 has ports of c7n but [units] c7 = 0", ratios=ratios)

    def test_missing_netlist(self):
        arguments = self.arguments()
        missing = self.path / "caparray2.spice"
        missing.unlink()
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = main(arguments)
        self.assertEqual(status, 2)
        self.assertEqual(output.getvalue().splitlines(), [f"ERROR {missing}: no such file"])

    def test_garbled_netlist(self):
        clean = extracted("caparray1").splitlines()
        number = next(index for index, line in enumerate(clean, 1) if line.startswith("Cw0 "))
        cases = (
            ("Cw0 c4p_bot untied_substrate 1.2x-14", "cannot read the value '1.2x-14'"),
            ("L0 c4p_top c4p_bot 1n", "unknown element l0"),
            ("X999 c4p_top c4p_bot sky130_fd_pr__cap_mim_m3_2 l=5 w=5", "x999 is a sky130_fd_pr__cap_mim_m3_2"),
            (f"X999 c4p_top c4p_bot {MIM} l=5", "x999 has no w"),
            (f"X999 c4p_top c4p_bot {MIM} l=5 w=5u", "w '5u' is not a plain number"),
            (".subckt caparray1 vssa", "a second .subckt"),
        )
        for line, reason in cases:
            with self.subTest(line=line):
                text = "\n".join(clean[:number - 1] + [line] + clean[number:]) + "\n"
                error = self.assertError(reason, texts={"caparray1": text})
                self.assertTrue(error.startswith(f"ERROR {self.path / 'caparray1.spice'}:{number}: "), error)

    def test_garbled_ratios(self):
        ratios = self.write("ratios.toml", RATIOS.read_text().split("[response]")[0])
        self.assertError("no [response] section", ratios=ratios)

    def test_missing_instance(self):
        text = "".join(line for line in BLOCK.read_text().splitlines(True) if not line.startswith("XCAPARRAY2 "))
        block = self.write("biquad.spice", text)
        self.assertError(f"{block}: no instance of caparray2", block=block)

    def test_second_instance(self):
        instance = next(line for line in BLOCK.read_text().splitlines(True) if line.startswith("XCAPARRAY1 "))
        text = BLOCK.read_text().replace("XOTA1 ", instance + "XOTA1 ")
        block = self.write("biquad.spice", text)
        self.assertError("a second instance of caparray1, the first is on line 3", block=block)

    def test_wrong_net_count(self):
        block = self.write("biquad.spice", BLOCK.read_text().replace(" c6n_bot vssa caparray1", " c6n_bot caparray1"))
        self.assertError(f"{block}:3: the instance of caparray1 has 12 nets but", block=block)

    def test_port_order(self):
        text = extracted("caparray2").replace(".subckt caparray2 c2p_top c2p_bot", ".subckt caparray2 c2p_bot c2p_top")
        self.assertError("port 1 is c2p_bot but the .subckt caparray2 on line 12", texts={"caparray2": text})


class KitFormula(unittest.TestCase):
    def test_devices(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "mim.spice"
            devices = [f"X0 a b {MIM} l=5 w=5", f"X1 b c {MIM} w=10 l=5", f"X2 a c {MIM} l=5 w=5 m=3"]
            path.write_text("\n".join([".subckt mim a b c", *devices, ".ends mim"]) + "\n")
            array = read_array(str(path), "mim")
        values = [element.value_ff for element in array.elements]
        self.assertAlmostEqual(values[0], 53.045, places=9)
        self.assertAlmostEqual(values[1], 2 * 10.15 * 5.15, places=9)
        self.assertAlmostEqual(values[2], 3 * 53.045, places=9)
        self.assertAlmostEqual(mim_capacitance_ff(5, 5), UNIT_FF, places=9)


if __name__ == "__main__":
    unittest.main()
