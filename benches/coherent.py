"""The response bench's fit against held sines through the same netlist at one corner.

usage: benches/coherent.py LIMITS CORNER RATIOS RESPONSE_DAT OUT [SEED]

CORNER names a [[corner]] table of LIMITS. Its process, res and cap choose the kit's model files
and its temp and vdd the temperature and the supply, in the lines that signoff writes at the head
of a deck. A SEED of 1 or more turns the kit's mismatch on and draws that sample, as signoff's
--samples does. RESPONSE_DAT is the record of a run of the response bench at that corner and
seed, and the run.sp beside it must hold the same lines. The script drives the biquad with a
held sine at f0 and at f0 (1 +- 1/(2 Q)) of the specification, after a lead-in of at least six
time constants of the filter (2 Q / w0), takes the gain of each from the least-squares phasors
of the last 200 held samples, and sets f0, Q and the gain at f0 through the three beside the
response bench's fit of the record. It exits 1 where they differ by more than 0.5 % in f0, 2 %
in Q or 0.05 dB in the gain. The runs go to OUT/CORNER, or OUT/CORNER_sample_SEED.

Each run also records V1 = v(xdut.v1p) - v(xdut.v1n), the differential output of the first
integrator, and the script prints |V1/Vin| at each frequency from the phasors of the same window.
At f0 it gives the peak of each half of V1 where the input puts the output at the
specification's full_scale_mvpp (the differential output, peak to peak, in mV; 400 where the
specification does not set it).
"""
import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import post
import response

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("ota", "cmfb", "bias", "mimunit", "tgate", "clkgen", "caparray1", "caparray2", "biquad")
WINDOW = 200

# the shortest lead-in, in clock periods, and the time constants of the filter that it must hold
SETTLE_PERIODS = 1000
SETTLE_TIME_CONSTANTS = 6

# the most that the fit may differ from the sines: f0 and Q in percent, the gain in dB
AGREEMENT = {"f0_hz": 0.5, "q": 2.0, "gain_db": 0.05}
AMPLITUDE_V = 0.1

# the differential output, peak to peak in mV, where the specification gives no full_scale_mvpp
FULL_SCALE_MVPP = 400.0

# the columns of a held-sine run: the output, the input and the first integrator's output V1
COLUMNS = ("vout", "vin", "v1")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS = ("high", "low")
CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap")
MODEL_GROUPS = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")
SWITCHES = ("MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def corner(limits, name):
    """The [[corner]] table called `name` in a limits file."""
    tables = post.load(limits).get("corner")
    if not isinstance(tables, list) or not tables or not all(isinstance(table, dict) for table in tables):
        raise post.Failure(f"{limits} has no [[corner]] tables")
    names = [table.get("name") for table in tables]
    if name not in names:
        raise post.Failure(f"{limits} has no corner {name} (it has {', '.join(str(known) for known in names)})")
    if names.count(name) > 1:
        raise post.Failure(f"{limits} has corner {name} more than once")
    table = tables[names.index(name)]

    where = f"{limits}: corner {name}"
    unknown = sorted(set(table) - set(CORNER_KEYS))
    if unknown:
        raise post.Failure(f"{where} sets {', '.join(unknown)}, which this script cannot set")
    if table.get("process") not in PROCESSES:
        raise post.Failure(f"{where}: process is not one of {', '.join(PROCESSES)}")
    if not (number(table.get("vdd")) and table["vdd"] > 0):
        raise post.Failure(f"{where}: vdd is not a finite positive number")
    if not number(table.get("temp")):
        raise post.Failure(f"{where}: temp is not a finite number")
    if ("res" in table) != ("cap" in table):
        raise post.Failure(f"{where}: res and cap must be given together")
    for key in ("res", "cap"):
        if key in table and table[key] not in SPREADS:
            raise post.Failure(f"{where}: {key} is not one of {', '.join(SPREADS)}")
    return table


def setup(kit, corner, seed=None):
    """The lines that signoff puts at the head of a deck for this corner and mismatch sample, in its order."""
    process = corner["process"]
    res, cap = corner.get("res"), corner.get("cap")
    rescap = f"res_{res or 'typical'}__cap_{cap or 'typical'}"
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{res or 'nom'}.spice",
             f"continuous/parameters_cap_{cap or 'nom'}.spice",
             *(f"continuous/models_{group}.spice" for group in MODEL_GROUPS),
             f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice",
             f"rescap/{rescap}.spice",
             f"rescap/{rescap}__lin.spice"]
    combined = Path(kit, "sky130A/libs.tech/combined")
    sample = [f".option seed={seed}"] if seed is not None else []
    return ([f".param MC_MM_SWITCH={0 if seed is None else 1}"]
            + [f".param {switch}" for switch in SWITCHES]
            + [f".include {combined / file}" for file in files]
            + sample + [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"])


def seed_number(word):
    """The mismatch sample of the command line, 1 or more."""
    if not re.fullmatch(r"[1-9][0-9]*", word):
        raise post.Failure(f"the seed {word!r} is not a whole number of 1 or more")
    return int(word)


def lead_in(f0_hz, q, clock_hz):
    """The clock periods before the window: SETTLE_PERIODS, or six time constants 2 Q / w0 if longer."""
    return max(SETTLE_PERIODS, math.ceil(SETTLE_TIME_CONSTANTS * 2 * q / (2 * math.pi * f0_hz) * clock_hz))


def check_kit(lines):
    for line in lines:
        if line.startswith(".include ") and not Path(line.split(None, 1)[1]).is_file():
            raise post.Failure(f"{line.split(None, 1)[1]} is missing from the kit")


def same_corner(record, name, lines):
    """The record's own deck must hold every line of the corner's setup."""
    deck = record.parent / "run.sp"
    try:
        held = {line.strip() for line in deck.read_text().splitlines()}
    except OSError as error:
        raise post.Failure(f"{deck} cannot be read ({error.strerror}), so the corner of {record} is not known")
    except UnicodeDecodeError:
        raise post.Failure(f"{deck} is not text")
    for line in lines:
        if line not in held:
            raise post.Failure(f"{record} is not of corner {name}: {deck} lacks '{line}'")


def one(pattern, replacement, text):
    """text with the one line that matches pattern replaced."""
    text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise post.Failure(f"benches/response.sp has {count} lines matching {pattern!r}, not one")
    return text


def deck(frequency, clock_hz, lines, settle=SETTLE_PERIODS):
    """The response bench with its burst replaced by a sine held from 1 us into each phase 2.

    Beside vout and vin, the run writes V1, the first integrator's differential output, sampled
    as they are.
    """
    period = 1 / clock_hz
    text = (ROOT / "benches/response.sp").read_text()
    title, body = text.split("\n", 1)
    body = re.sub(r"^vinp .*$", f"binp inp 0 v = vcm + {AMPLITUDE_V / 2} * sin(2*pi*{frequency!r}*{period!r}"
                  f"*floor((time + {period / 2!r} - 1u)/{period!r}))", body, flags=re.MULTILINE)
    body = re.sub(r"^vinn .*$", "binn inn 0 v = 2*vcm - v(inp)", body, flags=re.MULTILINE)
    body = re.sub(r"^tran .*$", f"tran {period!r} {(settle + WINDOW) * period!r} 0 250n", body,
                  flags=re.MULTILINE)
    body = body.replace(".control\n", ".control\nset num_threads=1\nsave outp outn inp inn xdut.v1p xdut.v1n\n")
    body = one(r"^linearize vout vin$", "let v1 = v(xdut.v1p) - v(xdut.v1n)\nlinearize vout vin v1", body)
    body = one(r"^wrdata response\.dat vout vin$", "wrdata response.dat vout vin v1", body)
    cells = [f".include {ROOT / 'spice' / f'{cell}.spice'}" for cell in CELLS]
    return "\n".join([title, *lines, *cells, body])


def phasor_gain(time, vout, vin, frequency):
    """vout over vin at `frequency`, each the least-squares phasor of the last WINDOW samples.

    A sine at a known frequency fits exactly without whole cycles in the window, which 900 and
    1100 Hz do not have in 200 samples.
    """
    if len(time) < WINDOW:
        raise post.Failure(f"the record has {len(time)} samples, fewer than {WINDOW}")
    phase = 2 * math.pi * frequency * time[-WINDOW:]
    rows = np.column_stack((np.cos(phase), np.sin(phase), np.ones(WINDOW)))

    def phasor(values):
        (cosine, sine, _), *_ = np.linalg.lstsq(rows, values[-WINDOW:])
        return complex(cosine, -sine)

    return phasor(vout) / phasor(vin)


def held_frequencies(f0_hz, q):
    """f0 (1 - 1/(2 Q)), f0 and f0 (1 + 1/(2 Q))."""
    return [f0_hz * (1 - 0.5 / q), f0_hz, f0_hz * (1 + 0.5 / q)]


def full_scale(ratios):
    """The specification's full_scale_mvpp, or FULL_SCALE_MVPP where it has none."""
    table = post.load(ratios).get("specification")
    if not isinstance(table, dict):
        raise post.Failure(f"{ratios} has no [specification]")
    if "full_scale_mvpp" not in table:
        return FULL_SCALE_MVPP
    if not post.positive(table["full_scale_mvpp"]):
        raise post.Failure(f"{ratios}: specification.full_scale_mvpp is not a finite positive number")
    return float(table["full_scale_mvpp"])


def v1_peak(full_scale_mvpp, vout_gain, v1_gain):
    """The peak of each half of V1, in volts, where the input puts the output at full scale.

    The input's differential amplitude is (full scale / 2) / |Vout/Vin|, V1's is that times
    |V1/Vin|, and each half of V1 carries half of it.
    """
    if not vout_gain > 0:
        raise post.Failure("the output does not move at f0, so no input puts it at full scale")
    amplitude = full_scale_mvpp / 1000 / 2 / vout_gain
    return amplitude * v1_gain / 2


def band_pass(frequencies, magnitudes):
    """(f0, Q, gain) of G / sqrt(1 + Q^2 (f/f0 - f0/f)^2) through three measured magnitudes."""
    # 1/|H|^2 = a + b f^2 + c / f^2 is linear in a, b and c
    f = np.asarray(frequencies, dtype=float)
    rows = np.column_stack((np.ones(3), f ** 2, 1 / f ** 2))
    a, b, c = np.linalg.solve(rows, 1 / np.asarray(magnitudes) ** 2)
    if b <= 0 or c <= 0:
        raise post.Failure("the three gains do not belong to a band-pass")
    f0 = (c / b) ** 0.25
    gain_squared = 1 / (a + 2 * math.sqrt(b * c))
    q = math.sqrt(b * gain_squared) * f0
    return f0, q, 20 * math.log10(math.sqrt(gain_squared))


def simulate(folder, text):
    """One run in its own folder; a folder that already holds this deck's finished run is read again."""
    if (folder / "run.sp").is_file() and (folder / "run.sp").read_text() == text and (folder / "finished").is_file():
        time, columns = post.table(folder / "response.dat", COLUMNS)
        return (time, *(columns[name] for name in COLUMNS))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "run.sp"], cwd=folder,
                          capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    if done.returncode != 0:
        raise post.Failure(f"ngspice failed in {folder}:\n{(done.stdout + done.stderr)[-2000:]}")
    (folder / "finished").write_text("")
    time, columns = post.table(folder / "response.dat", COLUMNS)
    return (time, *(columns[name] for name in COLUMNS))


def compare(fit, sines):
    """The differences of the fit from the sines, and the names of those past AGREEMENT."""
    differences = response.drift(sines, fit)
    return differences, [name for name, limit in AGREEMENT.items() if not abs(differences[name]) <= limit]


def main():
    if len(sys.argv) not in (6, 7):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    limits, name, ratios, record = sys.argv[1], sys.argv[2], sys.argv[3], Path(sys.argv[4])
    try:
        seed = seed_number(sys.argv[6]) if len(sys.argv) == 7 else None
        out = Path(sys.argv[5], name if seed is None else f"{name}_sample_{seed}")
        table = corner(limits, name)
        lines = setup(post.environment("PDK_ROOT"), table, seed)
        check_kit(lines)
        time, columns = post.table(record, ("vout", "vin"))
        same_corner(record, name, lines)
        clock_hz, f0_spec, kind = response.specification(ratios)
        spec = post.load(ratios)["specification"]
        if not post.positive(spec.get("q")):
            raise post.Failure(f"{ratios}: specification.q is not a finite positive number")
        full_scale_mvpp = full_scale(ratios)
        y, x = response.window(time, columns["vout"], columns["vin"], clock_hz)
        point = response.gain_point(kind, f0_spec, clock_hz)
        fitted, fit, moved = response.measure_window(y, x, clock_hz, point)
        settle = lead_in(f0_spec, spec["q"], clock_hz)
        frequencies = held_frequencies(f0_spec, spec["q"])
        with ThreadPoolExecutor(3) as pool:
            runs = list(pool.map(lambda f: simulate(out / f"{f:g}", deck(f, clock_hz, lines, settle)), frequencies))
        print(f"lead-in {settle} clock periods, window {WINDOW}")
        print("frequency_hz  sine_gain_db  sine_phase_deg  fit_gain_db  fit_phase_deg  v1_over_vin")
        magnitudes, v1_gains = [], []
        for frequency, (time, vout, vin, v1) in zip(frequencies, runs):
            measured = phasor_gain(time, vout, vin, frequency)
            fitted_here = fit.transfer(cmath.exp(2j * math.pi * frequency / clock_hz))
            magnitudes.append(abs(measured))
            v1_gains.append(abs(phasor_gain(time, v1, vin, frequency)))
            print(f"{frequency:12.2f}  {20 * math.log10(abs(measured)):12.4f}  "
                  f"{math.degrees(cmath.phase(measured)):14.3f}  {20 * math.log10(abs(fitted_here)):11.4f}  "
                  f"{math.degrees(cmath.phase(fitted_here)):13.3f}  {v1_gains[-1]:11.4f}")
        peak = v1_peak(full_scale_mvpp, magnitudes[1], v1_gains[1])
        print(f"v1 at f0: |V1/Vin| = {v1_gains[1]:.3f}, peak for each half at {full_scale_mvpp:g} mVpp = {peak:.3f} V")
        f0, q, gain_db = band_pass(frequencies, magnitudes)
        sines = {"f0_hz": f0, "q": q, "gain_db": gain_db}
        differences, misses = compare(fitted, sines)
        print(f"fit:   f0_hz = {fitted['f0_hz']:.2f}  q = {fitted['q']:.4f}  gain_db = {fitted['gain_db']:.4f}"
              f"  (drift {moved['f0_hz']:+.3f} %, {moved['q']:+.3f} %, {moved['gain_db']:+.4f} dB)")
        print(f"sines: f0_hz = {f0:.2f}  q = {q:.4f}  gain_db = {gain_db:.4f}")
        print(f"fit - sines: {differences['f0_hz']:+.3f} %  {differences['q']:+.3f} %  {differences['gain_db']:+.4f} dB")
        if misses:
            raise post.Failure(f"the fit and the sines differ by more than {', '.join(misses)} allow "
                               f"({', '.join(f'{key} {AGREEMENT[key]:g}' for key in misses)})")
    except post.Failure as failure:
        print(f"benches/coherent.py: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
