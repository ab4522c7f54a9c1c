import cmath
import math
import sys
import tomllib
from pathlib import Path

from model.zdomain import CAPACITORS, biquad

F0_LIMIT = 0.01
Q_LIMIT = 0.01
GAIN_LIMIT_DB = 0.1
NOTCH_LIMIT = 0.01

RESPONSES = ("bandpass", "lowpass", "highpass", "notch")
SPECIFICATION_KEYS = ("source", "response", "f0_hz", "q", "gain_db", "clock_hz", "unit_side_um")
POSITIVE_KEYS = ("f0_hz", "q", "clock_hz", "unit_side_um")

# fF; the table gives each capacitance to 0.1 fF
CAPACITANCE_ROUNDING = 0.05 + 1e-6


class RatiosError(Exception):
    pass


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def section(table, name, keys):
    if not isinstance(table.get(name), dict):
        raise RatiosError(f"no [{name}] section")
    for key in keys:
        if key not in table[name]:
            raise RatiosError(f"[{name}] has no {key}")
    return table[name]


def numbers(table, name, keys):
    for key in keys:
        if not is_number(table[key]):
            raise RatiosError(f"[{name}] {key} = {table[key]!r} is not a number")


def read_ratios(path):
    """Validated contents of one ratios.toml, or RatiosError."""
    try:
        with open(path, "rb") as file:
            table = tomllib.load(file)
    except FileNotFoundError:
        raise RatiosError("no such file")
    except tomllib.TOMLDecodeError as error:
        raise RatiosError(f"not valid TOML ({error})")
    except OSError as error:
        raise RatiosError(f"cannot be read ({error.strerror})")

    # specification
    specification = section(table, "specification", SPECIFICATION_KEYS)
    numbers(specification, "specification", SPECIFICATION_KEYS[2:])
    if not isinstance(specification["source"], str):
        raise RatiosError(f"[specification] source = {specification['source']!r} is not a string")
    if specification["response"] not in RESPONSES:
        raise RatiosError(f"unknown response {specification['response']!r}")
    for key in POSITIVE_KEYS:
        if specification[key] <= 0:
            raise RatiosError(f"[specification] {key} = {specification[key]} is not positive")
    notch = specification["response"] == "notch"

    # units
    unit_keys = CAPACITORS + ("total",)
    units = section(table, "units", unit_keys)
    extra = sorted(set(units) - set(unit_keys))
    if extra:
        raise RatiosError(f"[units] has unknown keys {', '.join(extra)}")
    for key in unit_keys:
        value = units[key]
        if not isinstance(value, int) or isinstance(value, bool):
            raise RatiosError(f"[units] {key} = {value!r} is not a whole number")
        if value < 0:
            raise RatiosError(f"[units] {key} = {value} is negative")
    count = sum(units[name] for name in CAPACITORS)
    if units["total"] != count:
        raise RatiosError(f"[units] total = {units['total']} but c1 to c8 add up to {count}")

    # capacitance
    capacitance = section(table, "capacitance_ff", ("unit",) + unit_keys)
    numbers(capacitance, "capacitance_ff", ("unit",) + unit_keys)
    for key in unit_keys:
        expected = units[key] * capacitance["unit"]
        if abs(capacitance[key] - expected) > CAPACITANCE_ROUNDING:
            raise RatiosError(
                f"[capacitance_ff] {key} = {capacitance[key]} but {units[key]} units make {expected:.3f}"
            )

    # response
    response_keys = ("f0_hz", "q", "gain_db") + (("notch_hz",) if notch else ())
    response = section(table, "response", response_keys)
    numbers(response, "response", response_keys)
    if not notch and "notch_hz" in response:
        raise RatiosError(f"[response] has notch_hz for a {specification['response']} design")

    return specification, units, response


def gain_point(specification):
    response = specification["response"]
    if response == "bandpass":
        return cmath.exp(2j * math.pi * specification["f0_hz"] / specification["clock_hz"])
    if response == "highpass":
        return -1.0
    return 1.0


def compare(design, figure, model, tool, specification):
    """One figure of the model against the tool and the specification: (passed, line)."""
    if figure == "gain_db":
        off = (model - tool, model - specification)
        limit = GAIN_LIMIT_DB
        passed = all(abs(value) <= limit for value in off)
        detail = f"off by {off[0]:+.4f} dB from the tool and {off[1]:+.4f} dB from the specification, limit {limit} dB"
    else:
        off = ((model - tool) / tool, (model - specification) / specification)
        limit = {"f0_hz": F0_LIMIT, "q": Q_LIMIT, "notch_hz": NOTCH_LIMIT}[figure]
        passed = all(abs(value) <= limit for value in off)
        detail = (
            f"off by {100 * off[0]:+.4f} % from the tool and {100 * off[1]:+.4f} % from the specification, "
            f"limit {100 * limit:g} %"
        )
    line = f"{design} {figure}: model {model:.6g}, tool {tool:.6g}, specification {specification:.6g}"
    if passed:
        return True, f"pass {line}"
    return False, f"FAIL {line}, {detail}"


def check_file(path):
    """All comparisons of one ratios.toml: (passed, lines)."""
    path = Path(path)
    try:
        specification, units, response = read_ratios(path)
    except RatiosError as error:
        return False, [f"FAIL {path}: {error}"]

    design = path.resolve().parent.name
    try:
        model = biquad({name: units[name] for name in CAPACITORS}, specification["clock_hz"])
        figures = [
            ("f0_hz", model.f0, response["f0_hz"], specification["f0_hz"]),
            ("q", model.q, response["q"], specification["q"]),
            ("gain_db", model.gain_db(gain_point(specification)), response["gain_db"], specification["gain_db"]),
        ]
    except (ValueError, ArithmeticError) as error:
        return False, [f"FAIL {design}: the model cannot be solved ({error})"]

    results = [compare(design, *figure) for figure in figures]
    if specification["response"] == "notch":
        notch = model.notch_hz()
        if notch is None:
            results.append((False, f"FAIL {design} notch_hz: the model has no zero pair on the unit circle"))
        else:
            results.append(compare(design, "notch_hz", notch, response["notch_hz"], specification["f0_hz"]))
    return all(passed for passed, _ in results), [line for _, line in results]


def main(arguments):
    if not arguments:
        print("usage: python -m model.check RATIOS.toml [...]")
        print("zdomain: FAIL")
        return 1

    passed = True
    for path in arguments:
        ok, lines = check_file(path)
        passed = passed and ok
        print("\n".join(lines))

    print(f"zdomain: {len(arguments)} designs, all pass" if passed else "zdomain: FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
