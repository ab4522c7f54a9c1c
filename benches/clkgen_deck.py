import argparse
import sys
from pathlib import Path

# the phase lines in pairs, the nfet gate's line first
PAIRS = (("p1", "p1b"), ("p1d", "p1db"), ("p2", "p2b"), ("p2d", "p2db"))

# the wiring on each phase line that the driver sizing assumes (LINE_WIRING_F of src/cells/clkgen.rs)
LINE_WIRING_F = 10e-15

# four periods, the third of them measured, after the latch has set up in the first. The
# measurement starts just before the third period's clock edge, so phase 2 falls a second time
# at the end of that period
PERIOD_S = 10e-6
PERIODS = 4
MEASURED_FROM_S = 2 * PERIOD_S


class DeckError(Exception):
    pass


def subcircuits(folder):
    """{name: (ports, [(cell, nets)])} of every subcircuit in the .spice files of a folder."""
    found = {}
    files = sorted(Path(folder).glob("*.spice"))
    if not files:
        raise DeckError(f"{folder} holds no .spice files")
    for path in files:
        current = None
        for number, line in enumerate(path.read_text().splitlines(), 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                if len(words) < 2:
                    raise DeckError(f"{path}:{number}: a .subckt line without a name")
                current = words[1]
                found[current] = (words[2:], [])
            elif head == ".ends":
                current = None
            elif head.startswith("x") and current is not None:
                if len(words) < 2:
                    raise DeckError(f"{path}:{number}: an instance without a cell")
                found[current][1].append((words[-1], words[1:-1]))
    return found


def tgate_loads(cells, top="biquad"):
    """{(gate line, complement line): unit tgates} under `top`, through its subcircuits."""
    if top not in cells:
        raise DeckError(f"no subcircuit {top}")

    def count(name):
        ports, instances = cells[name]
        loads = {}
        for cell, nets in instances:
            if cell == "tgate":
                if len(nets) != 6:
                    raise DeckError(f"{name}: a tgate with {len(nets)} nets, not 6")
                key = (nets[2], nets[3])
                loads[key] = loads.get(key, 0) + 1
            elif cell in cells:
                inner_ports = cells[cell][0]
                if len(inner_ports) != len(nets):
                    raise DeckError(f"{name}: {cell} has {len(inner_ports)} ports and {len(nets)} nets")
                mapping = dict(zip(inner_ports, nets))
                for (gate, complement), units in count(cell).items():
                    key = (mapping.get(gate, gate), mapping.get(complement, complement))
                    loads[key] = loads.get(key, 0) + units
        return loads

    loads = count(top)
    found = {pair: loads.pop(pair, 0) for pair in PAIRS}
    stray = [pair for pair in loads if set(pair) & {line for pair in PAIRS for line in pair}]
    if stray:
        raise DeckError(f"tgates on phase lines out of their pairs: {stray}")
    for pair, units in found.items():
        if not units:
            raise DeckError(f"no tgate on {pair[0]} and {pair[1]}")
    return found


def measures():
    lines = []
    td = f"td={MEASURED_FROM_S:g}"
    lines += [
        f".meas tran p1_rise when v(p1)='vdd/2' rise=1 {td}",
        f".meas tran p1_fall when v(p1)='vdd/2' fall=1 {td}",
        f".meas tran p1d_fall when v(p1d)='vdd/2' fall=1 {td}",
        f".meas tran p2_rise when v(p2)='vdd/2' rise=1 {td}",
        f".meas tran p2_fall when v(p2)='vdd/2' fall=2 {td}",
        f".meas tran p2d_fall when v(p2d)='vdd/2' fall=2 {td}",
        f".meas tran p1_next when v(p1)='vdd/2' rise=2 {td}",
        ".meas tran early1_ns param='(p1d_fall - p1_fall)*1e9'",
        ".meas tran early2_ns param='(p2d_fall - p2_fall)*1e9'",
        ".meas tran gap12_ns param='(p2_rise - p1d_fall)*1e9'",
        ".meas tran gap21_ns param='(p1_next - p2d_fall)*1e9'",
        ".meas tran phase1_us param='(p1_fall - p1_rise)*1e6'",
        ".meas tran phase2_us param='(p2_fall - p2_rise)*1e6'",
        "",
        "* 10 to 90 % of every edge of every line",
    ]
    edges = []
    for line in [line for pair in PAIRS for line in pair]:
        for sense, low, high in (("rise", 0.1, 0.9), ("fall", 0.9, 0.1)):
            name = f"{sense}_{line}"
            lines.append(f".meas tran {name} trig v({line}) val='{low}*vdd' {sense}=1 {td} "
                         f"targ v({line}) val='{high}*vdd' {sense}=1 {td}")
            edges.append(name)
    worst = edges[0]
    for name in edges[1:]:
        worst = f"max({worst}, {name})"
    lines += [f".meas tran edge_ns param='{worst}*1e9'", ""]
    lines += [f".meas tran iddd_ua avg par('-1e6*i(vddd)') from={PERIOD_S:g} to={PERIODS * PERIOD_S:g}"]
    return lines


def deck(loads, source):
    lines = [
        f"clkgen: the clock generator with the tgate gates of the block on its phase lines, written by "
        f"benches/clkgen_deck.py from {source}",
        "",
        f".param period={PERIOD_S:g}",
        "",
        "vddd vddd 0 {vdd}",
        "vdda vdda 0 {vdd}",
        "vssa vssa 0 0",
        "vcm vcm 0 {vdd/2}",
        "vclk clk 0 pulse(0 {vdd} 20n 2n 2n {period/2 - 2n} {period})",
        "",
        "xdut clk p1 p1b p1d p1db p2 p2b p2d p2db vddd vssa clkgen",
        "",
        "* each pair of lines carries the gates of its unit tgates, on vcm and held on, and the wiring",
    ]
    for (gate, complement), units in loads.items():
        lines.append(f"* {units} unit tgates on {gate} and {complement}")
        lines += [f"xl{gate}_{index} vcm vcm {gate} {complement} vdda vssa tgate" for index in range(units)]
        lines += [f"cw{line} {line} 0 {LINE_WIRING_F:g}" for line in (gate, complement)]
    lines += [
        "",
        "* steps of at most 1 ns: with 20 ns the slowest edge read 7.56 ns at tt on the extracted cell,",
        "* where 1 ns and 0.2 ns give 6.36 and 6.27 ns",
        ".options klu method=gear",
        f".tran 0.1n {PERIODS * PERIOD_S:g} 0 1n",
        "",
        *measures(),
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(prog="benches/clkgen_deck.py")
    parser.add_argument("spice", help="folder of the block's netlists")
    parser.add_argument("--out", required=True, help="file to write")
    options = parser.parse_args(arguments)
    try:
        loads = tgate_loads(subcircuits(options.spice))
        text = deck(loads, f"{options.spice.rstrip('/')}/*.spice")
    except (DeckError, OSError, UnicodeDecodeError) as error:
        print(f"benches/clkgen_deck.py: {error}", file=sys.stderr)
        return 1
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
