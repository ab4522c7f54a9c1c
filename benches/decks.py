import argparse
import sys
import tomllib
from pathlib import Path

SWEEP = "ac dec 50 1 100meg"
QUANTITIES = ("driver", "load", "current", "input")
PHASE_RAILS = {1: "vdda vssa vssa vdda", 2: "vssa vdda vdda vssa"}

# at 1 Hz, 1e15 H is 6e15 ohm, against 4e10 ohm for C2 and 3e11 ohm for the
# cmfb's vcmfb node, so these paths carry the operating point and nothing else
AC_DC_PATH = "l{name} {a} {b} 1e15"

# a DC path as stiff as those inductors stalls the transient at its first steps, and a fixed
# resistor weak enough to leave the step alone lets the switches' leakage pull the output common
# mode far from VCM, so the settling bench closes its DC paths through switches that open at 0.5 us
TRANSIENT_DC_PATH = "s{name} {a} {b} hold 0 opening"

SERVO_GAIN = 10


class DeckError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise DeckError(f"{path} cannot be read ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise DeckError(f"{path} is not TOML ({error})")


def units_of(ratios, path):
    units = {}
    for name in ("c1", "c2", "c3", "c6", "c7", "c8"):
        value = ratios.get("units", {}).get(name)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise DeckError(f"{path}: units.{name} is not a whole number of units")
        units[name] = value
    if not units["c2"] or not units["c7"] + units["c8"]:
        raise DeckError(f"{path}: oa2 needs C2 and at least one of C7 and C8")
    return units


def step_of(predictions, path):
    step_v = predictions.get("step_v")
    if not isinstance(step_v, (int, float)) or isinstance(step_v, bool) or not 0 < step_v < 1.8:
        raise DeckError(f"{path}: step_v is not an output step in volts")
    return float(step_v)


def capacitors(name, count, top, bottom):
    return [f"x{name}_{index} {top} {bottom} mimunit" for index in range(count)]


def switch(name, a, b, phase):
    return f"xs{name} {a} {b} p{phase} p{phase}b vdda vssa tgate"


def half(units, driven):
    """Subcircuit oa2half, the capacitors and switches on one output of oa2.

    Where driven, the bottom plates of C7 and C8 are the port drive instead of their switches.
    """
    ports = "out vg oa1 drive vcm" if driven else "out vg oa1 vin v1 vcm"
    lines = [f".subckt oa2half {ports} p1 p1b p2 p2b vdda vssa"]
    lines += ["* c2, integrating", *capacitors("c2", units["c2"], "vg", "out")]
    if units["c1"]:
        lines += ["* c1, unswitched", *capacitors("c1", units["c1"], "vg", "vcm" if driven else "vin")]
    lines += ["* c3 to the virtual ground of oa1", *capacitors("c3", units["c3"], "oa1", "out")]
    if units["c6"]:
        lines += ["* c6, inverting and delay-free", *capacitors("c6", units["c6"], "t6", "b6")]
        lines += [switch("6o", "b6", "out", 1), switch("6g", "t6", "oa1", 1),
                  switch("6b", "b6", "vcm", 2), switch("6t", "t6", "vcm", 2)]
    for number, source in (("7", "vin"), ("8", "v1")):
        if not units[f"c{number}"]:
            continue
        top, bottom = f"t{number}", "drive" if driven else f"b{number}"
        lines += [f"* c{number}, delayed and non-inverting", *capacitors(f"c{number}", units[f"c{number}"], top, bottom)]
        if not driven:
            lines += [switch(f"{number}i", bottom, source, 1), switch(f"{number}b", bottom, "vcm", 2)]
        lines += [switch(f"{number}t", top, "vcm", 1), switch(f"{number}g", top, "vg", 2)]
    return lines + [".ends oa2half"]


def sides(differential):
    return ("p", "n") if differential else ("",)


def probe(suffix, driver, load, differential):
    """A 0 V source from the driver to the load and a 0 A source into the load.

    The voltage run drives 1 V and the current run 1 A, split in antiphase over the two
    halves where the probe is differential.
    """
    if not differential:
        driver, load = {"": driver}, {"": load}
    amplitude = "0.5" if differential else "1"
    lines = []
    for side, phase in zip(sides(differential), (0, 180)):
        lines += [f"vprobe{side}{suffix} {load[side]} {driver[side]} dc 0 ac {amplitude} {phase}",
                  f"iprobe{side}{suffix} 0 {load[side]} dc 0 ac 0 {phase}"]
    return lines


def probe_vectors(suffix, driver, load, differential, gain_input):
    """driver, load, current into the driver and the ota's input, named with the probe's suffix."""
    if differential:
        quantities = {name: f"v({nodes['p']}) - v({nodes['n']})"
                      for name, nodes in (("driver", driver), ("load", load), ("input", gain_input))}
        quantities["current"] = f"i(vprobep{suffix}) - i(vproben{suffix})"
    else:
        quantities = {"driver": f"v({driver})", "load": f"v({load})", "input": f"v({gain_input})",
                      "current": f"i(vprobe{suffix})"}
    return [f"let {name}{suffix} = {quantities[name]}" for name in QUANTITIES]


def injection_runs(probes):
    """The control section of the voltage run and the current run, each writing its own file.

    probes holds (suffix, driver, load, differential, ota input) for each probe.
    """
    vectors = [line for one in probes for line in probe_vectors(*one)]
    names = " ".join(f"{quantity}{one[0]}" for one in probes for quantity in QUANTITIES)
    lines = [".control", "set wr_singlescale", "set wr_vecnames", SWEEP, *vectors, f"wrdata voltage.dat {names}"]
    for suffix, _, _, differential, _ in probes:
        amplitude = "0.5" if differential else "1"
        for side in sides(differential):
            lines += [f"alter vprobe{side}{suffix} acmag=0", f"alter iprobe{side}{suffix} acmag={amplitude}"]
    return lines + [SWEEP, *vectors, f"wrdata current.dat {names}", ".endc"]


def supplies():
    return [".param vcm=0.9", "", "* supplies", "vdda vdda 0 {vdd}", "vssa vssa 0 0", "vcm vcm 0 {vcm}"]


def stage(suffix, phase, ota_outputs, cmfb_node, half_ports, dc_path):
    """Bias, ota, both halves and cmfb of oa2 in one phase, with the bench's DC paths.

    The ota's vcmfb pin is the last of ota_outputs. half_ports gives the ports of each half
    between its virtual ground and its phases.
    """
    rails = PHASE_RAILS[phase]
    outp, outn, inp, inn = (f"{name}{suffix}" for name in ("outp", "outn", "inp", "inn"))
    vbcm, ibias, servo = f"vbcm{suffix}", f"ibias{suffix}", f"servo{suffix}"
    return [
        f"iref{suffix} vdda {ibias} dc 0.1u",
        f"xbias{suffix} {ibias} vcm {vbcm} vdda vssa bias",
        f"xota{suffix} {inp} {inn} {ota_outputs} {ibias} vdda vssa ota",
        f"xhalfp{suffix} {outp} {inn} {half_ports('p')} {rails} vdda vssa oa2half",
        f"xhalfn{suffix} {outn} {inp} {half_ports('n')} {rails} vdda vssa oa2half",
        f"xcmfb{suffix} {outp} {outn} {cmfb_node} vcm {vbcm} {rails} vdda vssa cmfb",
        dc_path.format(name=f"vgp{suffix}", a=outp, b=inn),
        dc_path.format(name=f"vgn{suffix}", a=outn, b=inp),
        f"ecm{suffix} {servo} 0 vol='v({vbcm}) + {SERVO_GAIN}*((v({outp}) + v({outn}))/2 - vcm)'",
        dc_path.format(name=f"cm{suffix}", a=servo, b=cmfb_node),
    ]


def grounded(_side):
    return "vcm vcm vcm vcm"


def heading(name, what, source):
    return [f"{name}: {what}, written by benches/decks.py from {source}", ""] + supplies()


DC_PATHS = ("* each virtual ground has a DC path to its output and vcmfb one from a bench common-mode servo, "
            "all open at every frequency of the sweep")


def loopgain(units, source):
    lines = heading("loopgain", "loop gain of oa2 in both phases by double injection at its outputs", source)
    lines += ["", "* one output of oa2; the virtual ground of oa1, vin and v1 are ac grounds", *half(units, False)]
    lines += ["", DC_PATHS]
    probes = []
    for phase in (1, 2):
        driver = {"p": f"op{phase}", "n": f"on{phase}"}
        load = {"p": f"outp{phase}", "n": f"outn{phase}"}
        lines += ["", f"* phase {phase}"]
        lines += stage(phase, phase, f"op{phase} on{phase} vcmfb{phase}", f"vcmfb{phase}", grounded, AC_DC_PATH)
        lines += probe(phase, driver, load, True)
        probes.append((phase, driver, load, True, {"p": f"inp{phase}", "n": f"inn{phase}"}))
    return "\n".join(lines + ["", *injection_runs(probes), "", ".end", ""])


def cmloop(units, source):
    lines = heading("cmloop", "common-mode loop of oa2 in phase 2 by double injection at vcmfb", source)
    lines += ["", "* one output of oa2; the virtual ground of oa1, vin and v1 are ac grounds", *half(units, False)]
    lines += ["", DC_PATHS]
    lines += ["", "* phase 2, the cmfb sensing; the probe runs from its vcmfb to the ota's"]
    lines += stage("", 2, "outp outn sinks", "vcmfb", grounded, AC_DC_PATH)
    lines += probe("", "vcmfb", "sinks", False)
    return "\n".join(lines + ["", *injection_runs([("", "vcmfb", "sinks", False, "sinks")]), "", ".end", ""])


def settling(units, step_v, source):
    # the bottom plates of C7 and C8 move by this much for a differential output step of step_v
    swing = units["c2"] / (units["c7"] + units["c8"]) * step_v / 2
    lines = heading("settling", f"full-scale output step of oa2 in phase 2, {step_v:g} V differential", source)
    lines += ["", "* one output of oa2, with the bottom plates of c7 and c8 on the step source", *half(units, True)]
    lines += ["", "* phase 2; the virtual grounds reach their outputs and vcmfb the servo for the operating point"]
    lines += stage("", 2, "outp outn vcmfb", "vcmfb", lambda side: f"vcm drive{side} vcm", TRANSIENT_DC_PATH)
    lines += [
        "",
        "* the output steps to -step_v/2 at 1 us and to +step_v/2 at 31 us, and is held 40 us for the slowest corner",
        "* no switch takes this swing, so the source drives the plates directly",
        f".param swing={swing:g}",
        "vdrivep drivep 0 pwl(0 {vcm} 1u {vcm} 1.01u {vcm + swing/2} 31u {vcm + swing/2} 31.01u {vcm - swing/2})",
        "edriven driven 0 vol='2*vcm - v(drivep)'",
        "",
        "* the DC paths open before the first step",
        ".model opening sw vt=0.5 vh=0.1 ron=1meg roff=1e15",
        "vhold hold 0 pwl(0 1 0.5u 1 0.6u 0)",
        "",
        "* the settling band is 0.1 % of the step, far finer than the default tolerance",
        ".option reltol=1e-5",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 10n 71u 0 20n",
        "let vout = v(outp) - v(outn)",
        "let drive = v(drivep) - v(driven)",
        "wrdata settling.dat vout drive",
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


def decks(ratios_path, predictions_path):
    units = units_of(read_toml(ratios_path), ratios_path)
    step_v = step_of(read_toml(predictions_path), predictions_path)
    source = str(ratios_path)
    return {
        "loopgain": loopgain(units, source),
        "cmloop": cmloop(units, source),
        "settling": settling(units, step_v, source),
    }


def main(arguments):
    parser = argparse.ArgumentParser(prog="benches/decks.py")
    parser.add_argument("ratios")
    parser.add_argument("predictions")
    parser.add_argument("--out", default="build/benches")
    options = parser.parse_args(arguments)
    try:
        texts = decks(Path(options.ratios), Path(options.predictions))
    except DeckError as error:
        print(f"benches/decks.py: {error}", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / f"{name}.sp").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
