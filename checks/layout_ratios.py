import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field

from model.check import RatiosError, gain_point, read_ratios
from model.zdomain import CAPACITORS, biquad

LIMIT = 0.005
HALVES = ("p", "n")
GROUNDS = ("vssa", "untied_substrate", "0")

# nominal sw_cap_mim_ca in fF/um2 and sw_cap_mim_dw in um, from the kit's parameters_cap_nom.spice
MIM_DEVICE = "sky130_fd_pr__cap_mim_m3_1"
MIM_AREA_FF = 2.0
MIM_GROWTH_UM = 0.15

ROW = "{:<10} {:>5} {:>10} {:>10} {:>10} {:>9}"
FIGURE = "{:<10} {:>12} {:>12} {:>11} {:>7}"

TERMINAL = re.compile(r"^(c[1-8])([pn])_(top|bot)$")
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?$")
SCALED = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$")
SCALES = {
    None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}


class InputError(Exception):
    pass


@dataclass
class Element:
    kind: str
    nets: tuple
    value_ff: float


@dataclass
class Array:
    name: str
    path: str
    ports: list = field(default_factory=list)
    elements: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)


def statements(path):
    """(line number, lower-case tokens) of every card, with continuation lines joined."""
    try:
        with open(path) as file:
            text = file.read()
    except FileNotFoundError:
        raise InputError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot be read ({error})")

    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise InputError(f"{path}:{number}: continuation line with nothing to continue")
            cards[-1][1].append(line[1:])
            continue
        cards.append((number, [line]))

    # spaces around an equals sign would split a parameter into three tokens
    return [(number, re.sub(r"\s*=\s*", "=", " ".join(parts)).split()) for number, parts in cards]


def mim_capacitance_ff(width, length, multiplier=1.0):
    return MIM_AREA_FF * (width + MIM_GROWTH_UM) * (length + MIM_GROWTH_UM) * multiplier


def plain_number(text, where, what):
    if not NUMBER.match(text):
        raise InputError(f"{where}: {what} {text!r} is not a plain number")
    value = float(text)
    if value <= 0:
        raise InputError(f"{where}: {what} {text} is not positive")
    return value


def scaled_number(text, where):
    match = SCALED.match(text)
    if not match:
        raise InputError(f"{where}: cannot read the value {text!r}")
    return float(match[1]) * SCALES[match[2]]


def read_device(tokens, where):
    """Nets and capacitance in fF of one MIM device line."""
    positional = [token for token in tokens if "=" not in token]
    if len(positional) != 4 or positional != tokens[:4]:
        raise InputError(f"{where}: {tokens[0]} is not two nets, a device and its parameters")
    if positional[3] != MIM_DEVICE:
        raise InputError(f"{where}: {tokens[0]} is a {positional[3]}, only {MIM_DEVICE} is expected")

    parameters = {}
    for token in tokens[4:]:
        key, _, value = token.partition("=")
        if key not in ("w", "l", "m", "mult"):
            raise InputError(f"{where}: {tokens[0]} has an unknown parameter {key}")
        if key in parameters:
            raise InputError(f"{where}: {tokens[0]} gives {key} twice")
        parameters[key] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise InputError(f"{where}: {tokens[0]} has no {key}")
    if "m" in parameters and "mult" in parameters:
        raise InputError(f"{where}: {tokens[0]} gives both m and mult")

    width = plain_number(parameters["w"], where, "w")
    length = plain_number(parameters["l"], where, "l")
    multiplier = parameters.get("m", parameters.get("mult"))
    multiplier = 1.0 if multiplier is None else plain_number(multiplier, where, "multiplier")
    return Element("device", (positional[1], positional[2]), mim_capacitance_ff(width, length, multiplier))


def read_array(path, name):
    """Ports, MIM devices and wiring capacitors of one flat extracted array."""
    array = Array(name, path)
    state = "before"
    for number, tokens in statements(path):
        where = f"{path}:{number}"
        card = tokens[0]

        if card == ".subckt":
            if state != "before":
                raise InputError(f"{where}: a second .subckt")
            if len(tokens) < 2 or tokens[1] != name:
                found = tokens[1] if len(tokens) > 1 else "no name"
                raise InputError(f"{where}: subcircuit {found} where {name} is expected")
            array.ports = tokens[2:]
            if not array.ports or any("=" in port for port in array.ports):
                raise InputError(f"{where}: the .subckt line of {name} is not a list of ports")
            repeated = sorted({port for port in array.ports if array.ports.count(port) > 1})
            if repeated:
                raise InputError(f"{where}: port {', '.join(repeated)} listed twice")
            state = "inside"
            continue
        if card == ".ends":
            if state != "inside":
                raise InputError(f"{where}: .ends without a .subckt")
            if len(tokens) > 1 and tokens[1] != name:
                raise InputError(f"{where}: .ends {tokens[1]} closes {name}")
            state = "after"
            continue
        if card == ".end":
            if state != "after":
                raise InputError(f"{where}: .end before the .ends of {name}")
            break
        if card.startswith("."):
            raise InputError(f"{where}: unknown control line {card}")
        if state != "inside":
            raise InputError(f"{where}: element {tokens[0]} outside the subcircuit")

        letter = card[0]
        if letter == "x":
            array.elements.append(read_device(tokens, where))
        elif letter in ("c", "r"):
            if len(tokens) != 4:
                raise InputError(f"{where}: {tokens[0]} is not two nets and a value")
            value = scaled_number(tokens[3], where)
            if letter == "c":
                array.elements.append(Element("wiring", (tokens[1], tokens[2]), value * 1e15))
            elif not (tokens[1] in GROUNDS and tokens[2] in GROUNDS):
                joined = f"{tokens[1]} and {tokens[2]}"
                raise InputError(f"{where}: resistor {tokens[0]} joins {joined}, not two ground nets")
        else:
            raise InputError(f"{where}: unknown element {tokens[0]}")

    if state == "before":
        raise InputError(f"{path}: no .subckt line")
    if state == "inside":
        raise InputError(f"{path}: no .ends line")
    return array


def read_block(path, names):
    """Instance nets and definition ports of each array in the block netlist, with their lines."""
    instances = {}
    definitions = {}
    for number, tokens in statements(path):
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] in names:
            if tokens[1] in definitions:
                raise InputError(f"{path}:{number}: a second .subckt {tokens[1]}")
            definitions[tokens[1]] = (number, tokens[2:])
        if not tokens[0].startswith("x"):
            continue
        positional = [token for token in tokens if "=" not in token]
        subcircuit = positional[-1]
        if subcircuit not in names:
            continue
        if subcircuit in instances:
            raise InputError(
                f"{path}:{number}: a second instance of {subcircuit}, the first is on line {instances[subcircuit][0]}"
            )
        instances[subcircuit] = (number, positional[1:-1])

    for name in names:
        if name not in instances:
            raise InputError(f"{path}: no instance of {name}")
    return instances, definitions


def map_ports(array, block, instances, definitions):
    number, nets = instances[array.name]
    if len(nets) != len(array.ports):
        raise InputError(
            f"{block}:{number}: the instance of {array.name} has {len(nets)} nets "
            f"but {array.path} gives it {len(array.ports)} ports"
        )

    # the instance lists its nets in the block's own port order, so the extraction must keep it
    if array.name in definitions:
        line, ports = definitions[array.name]
        for position, (expected, found) in enumerate(zip(ports, array.ports), 1):
            if expected != found:
                raise InputError(
                    f"{array.path}: port {position} is {found} but the .subckt {array.name} "
                    f"on line {line} of {block} has {expected}"
                )
        if len(ports) != len(array.ports):
            raise InputError(
                f"{array.path}: {len(array.ports)} ports but the .subckt {array.name} "
                f"on line {line} of {block} has {len(ports)}"
            )
    array.nets = dict(zip(array.ports, nets))


def locate(arrays, units):
    """The capacitor half on each unordered pair of block nets."""
    found = {}
    for array in arrays:
        for port in array.ports:
            match = TERMINAL.match(port)
            if match:
                found.setdefault((match[1], match[2]), {}).setdefault(array.name, set()).add(match[3])

    for (name, half), holders in sorted(found.items()):
        if units[name] == 0:
            raise InputError(f"{', '.join(sorted(holders))} has ports of {name}{half} but [units] {name} = 0")

    pairs = {}
    plates = {}
    by_name = {array.name: array for array in arrays}
    for name in CAPACITORS:
        if units[name] == 0:
            continue
        for half in HALVES:
            capacitor = f"{name}{half}"
            holders = found.get((name, half), {})
            complete = [holder for holder, ends in holders.items() if ends == {"top", "bot"}]
            if len(complete) != 1 or len(holders) != 1:
                where = ", ".join(sorted(holders)) or "no array"
                raise InputError(
                    f"{capacitor}_top and {capacitor}_bot must be ports of exactly one array, found in {where}"
                )
            array = by_name[complete[0]]
            top, bottom = array.nets[f"{capacitor}_top"], array.nets[f"{capacitor}_bot"]
            if top == bottom:
                raise InputError(f"{capacitor}_top and {capacitor}_bot both go to {top} in the block")
            for end, net in ((f"{capacitor}_top", top), (f"{capacitor}_bot", bottom)):
                if net in GROUNDS:
                    raise InputError(f"{end} goes to the ground net {net} in the block")
            pair = frozenset((top, bottom))
            if pair in pairs:
                raise InputError(
                    f"{pairs[pair]} and {capacitor} are both between {top} and {bottom}, "
                    f"so their capacitances cannot be told apart"
                )
            pairs[pair] = capacitor
            plates[capacitor] = (top, bottom)

    # in differential operation a capacitance from one half's top to the other half's bottom
    # takes charge off the capacitor, so it is kept apart from the stray
    cross = {}
    for capacitor, (top, _) in plates.items():
        other = capacitor[:-1] + ("n" if capacitor.endswith("p") else "p")
        key = frozenset((top, plates[other][1]))
        if key in pairs:
            raise InputError(f"{capacitor}_top and {other}_bot are the nets of {pairs[key]}")
        cross[key] = capacitor
    return pairs, cross


@dataclass
class Tally:
    device: dict = field(default_factory=dict)
    wiring: dict = field(default_factory=dict)
    ground: dict = field(default_factory=dict)
    stray: dict = field(default_factory=dict)
    cross: dict = field(default_factory=dict)


def tally(arrays, pairs, cross):
    """Capacitance of each capacitor half, and each array's ground and stray capacitance, in fF."""
    result = Tally()
    for array in arrays:
        result.ground[array.name] = 0.0
        result.stray[array.name] = {}

        for element in array.elements:
            if any(net in GROUNDS or array.nets.get(net) in GROUNDS for net in element.nets):
                result.ground[array.name] += element.value_ff
                continue
            capacitor = None
            if all(net in array.nets for net in element.nets):
                nets = frozenset(array.nets[net] for net in element.nets)
                capacitor = pairs.get(nets)
                if capacitor is None and nets in cross:
                    half = cross[nets]
                    result.cross[half] = result.cross.get(half, 0.0) + element.value_ff
                    continue
            if capacitor is None:
                key = tuple(sorted(element.nets))
                result.stray[array.name][key] = result.stray[array.name].get(key, 0.0) + element.value_ff
                continue
            column = result.device if element.kind == "device" else result.wiring
            column[capacitor] = column.get(capacitor, 0.0) + element.value_ff
    return result


def table_unit(path):
    # read_ratios has already checked this section, but does not hand it back
    with open(path, "rb") as file:
        return tomllib.load(file)["capacitance_ff"]["unit"]


def half_values(half, result):
    """Device and wiring capacitance of each capacitor of one half as read, in fF."""
    return {
        name: (result.device.get(f"{name}{half}", 0.0), result.wiring.get(f"{name}{half}", 0.0))
        for name in CAPACITORS
    }


def differential_values(result):
    """Each capacitor in differential operation: the mean of its halves less the mean of the
    capacitance from each half's top to the other half's bottom, counted in its wiring."""
    values = {}
    for name in CAPACITORS:
        device = sum(result.device.get(f"{name}{half}", 0.0) for half in HALVES) / 2
        wiring = sum(result.wiring.get(f"{name}{half}", 0.0) for half in HALVES) / 2
        cross = sum(result.cross.get(f"{name}{half}", 0.0) for half in HALVES) / 2
        values[name] = (device, wiring - cross)
    return values


def judge_half(half, readings, units, unit, specification, response):
    """Table lines of one half, its verdict and its worst relative error."""
    lines = [f"{half}", ROW.format("capacitor", "units", "device fF", "wiring fF", "total fF", "in units")]
    values = {}
    for name in CAPACITORS:
        device, wiring = readings[name]
        values[name] = device + wiring
        if units[name]:
            total = values[name]
            figures = (f"{device:.3f}", f"{wiring:.3f}", f"{total:.3f}", f"{total / unit:.4f}")
            lines.append(ROW.format(name, units[name], *figures))

    try:
        model = biquad(values, specification["clock_hz"])
        gain = model.gain_db(gain_point(specification))
    except (ValueError, ArithmeticError) as error:
        lines.append(f"{half}: FAIL, the model cannot be solved ({error})")
        return lines, False, (float("inf"), "the model cannot be solved")

    errors = {"f0_hz": model.f0 / response["f0_hz"] - 1, "q": model.q / response["q"] - 1}
    lines.append(FIGURE.format("figure", "layout", "table", "error", "limit"))
    for figure, value in (("f0_hz", model.f0), ("q", model.q)):
        error = f"{100 * errors[figure]:+.4f} %"
        lines.append(FIGURE.format(figure, f"{value:.7g}", f"{response[figure]:.7g}", error, f"{100 * LIMIT:g} %"))
    off = f"{gain - response['gain_db']:+.4f} dB"
    lines.append(FIGURE.format("gain_db", f"{gain:.4f}", f"{response['gain_db']:.4f}", off, "none"))

    passed = all(abs(error) <= LIMIT for error in errors.values())
    lines.append(f"{half}: {'PASS' if passed else 'FAIL'}")
    figure = max(errors, key=lambda key: abs(errors[key]))
    return lines, passed, (abs(errors[figure]), f"{figure} off by {100 * errors[figure]:+.4f} %")


def array_lines(array, result):
    devices = sum(1 for element in array.elements if element.kind == "device")
    wiring = len(array.elements) - devices
    stray = result.stray[array.name]
    lines = [
        f"{array.name} {array.path}: {devices} devices, {wiring} wiring capacitors, "
        f"{result.ground[array.name]:.3f} fF to ground, {sum(stray.values()):.3f} fF stray"
    ]
    if stray:
        (first, second), value = max(stray.items(), key=lambda item: item[1])
        lines.append(f"{array.name}: largest stray {first} to {second}, {value:.3f} fF")
    return lines


def read_ratios_table(ratios):
    """Specification, units and response of ratios.toml, or InputError."""
    try:
        return read_ratios(ratios)
    except RatiosError as error:
        raise InputError(f"{ratios}: {error}")


def read_arrays(block, array_paths, units):
    """The extracted arrays with their ports mapped to block nets, and their tally."""
    arrays = [read_array(path, name) for name, path in array_paths]
    instances, definitions = read_block(block, [array.name for array in arrays])
    for array in arrays:
        map_ports(array, block, instances, definitions)
    pairs, cross = locate(arrays, units)
    return arrays, tally(arrays, pairs, cross)


def run(ratios, block, array_paths):
    """Report lines and the verdict, or InputError."""
    specification, units, response = read_ratios_table(ratios)
    unit = table_unit(ratios)
    arrays, result = read_arrays(block, array_paths, units)

    clock = specification["clock_hz"]
    lines = [f"{ratios}: unit {unit:g} fF, clock {clock:g} Hz, limit {100 * LIMIT:g} % on f0 and Q"]
    for array in arrays:
        lines += array_lines(array, result)

    readings = {f"{half} half": half_values(half, result) for half in HALVES}
    readings["differential"] = differential_values(result)
    verdicts = {}
    for reading, values in readings.items():
        half_lines, passed, worst = judge_half(reading, values, units, unit, specification, response)
        lines += [""] + half_lines
        verdicts[reading] = (passed, worst)

    worse = max(verdicts, key=lambda reading: verdicts[reading][1][0])
    passed = all(verdict[0] for verdict in verdicts.values())
    lines += ["", f"worst: {worse}, {verdicts[worse][1][1]}", f"layout ratios: {'PASS' if passed else 'FAIL'}"]
    return lines, passed


def array_argument(text):
    name, separator, path = text.partition("=")
    if not separator or not name or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=PATH")
    return name.lower(), path


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m checks.layout_ratios",
        description="Check f0 and Q of each half from the capacitance of the extracted capacitor arrays.",
    )
    parser.add_argument("--ratios", required=True, help="ratios.toml of the design")
    parser.add_argument("--block", required=True, help="block netlist with one instance of each array")
    parser.add_argument(
        "--array", type=array_argument, action="append", required=True, metavar="NAME=PATH",
        help="extracted netlist of one array (repeat for each)",
    )
    arguments = parser.parse_args(argv)

    names = [name for name, _ in arguments.array]
    repeated = sorted({name for name in names if names.count(name) > 1})
    try:
        if repeated:
            raise InputError(f"--array {', '.join(repeated)} given twice")
        lines, passed = run(arguments.ratios, arguments.block, arguments.array)
    except InputError as error:
        print(f"ERROR {error}")
        return 2
    except Exception as error:
        print(f"ERROR check crashed: {type(error).__name__}: {error}")
        return 2

    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
