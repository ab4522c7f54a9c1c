"""The response bench's fit against held sines through the same netlist at tt.

usage: benches/coherent.py RATIOS RESPONSE_DAT OUT

RESPONSE_DAT is the record of a tt run of the response bench. The script drives the biquad with a
held sine at f0 and at f0 (1 +- 1/(2 Q)) of the specification, takes the gain of each from the
least-squares phasors of the last 200 held samples, and sets it beside the fitted difference
equation.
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
CELLS = ("ota", "cmfb", "bias", "mimunit", "tgate", "biquad")
WINDOW = 200
SETTLE_PERIODS = 1000
AMPLITUDE_V = 0.1


def deck(frequency, clock_hz, library):
    """The response bench with its burst replaced by a sine held from 1 us into each phase 2."""
    period = 1 / clock_hz
    text = (ROOT / "benches/response.sp").read_text().replace("{vdd}", "1.8")
    title, body = text.split("\n", 1)
    body = re.sub(r"^vinp .*$", f"binp inp 0 v = vcm + {AMPLITUDE_V / 2} * sin(2*pi*{frequency!r}*{period!r}"
                  f"*floor((time + {period / 2!r} - 1u)/{period!r}))", body, flags=re.MULTILINE)
    body = re.sub(r"^vinn .*$", "binn inn 0 v = 2*vcm - v(inp)", body, flags=re.MULTILINE)
    body = re.sub(r"^tran .*$", f"tran {period!r} {(SETTLE_PERIODS + WINDOW) * period!r} 0 250n", body,
                  flags=re.MULTILINE)
    body = body.replace(".control\n", ".control\nset num_threads=1\nsave outp outn inp inn\n")
    setup = [f".lib {library} tt", ".temp 27"]
    setup += [f".include {ROOT / 'spice' / f'{cell}.spice'}" for cell in CELLS]
    return "\n".join([title, *setup, body])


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
        time, columns = post.table(folder / "response.dat", ("vout", "vin"))
        return time, columns["vout"], columns["vin"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "run.sp"], cwd=folder,
                          capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    if done.returncode != 0:
        raise post.Failure(f"ngspice failed in {folder}:\n{(done.stdout + done.stderr)[-2000:]}")
    (folder / "finished").write_text("")
    time, columns = post.table(folder / "response.dat", ("vout", "vin"))
    return time, columns["vout"], columns["vin"]


def main():
    if len(sys.argv) != 4:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    ratios, record, out = sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3])
    try:
        clock_hz, f0_spec, kind = response.specification(ratios)
        spec = post.load(ratios)["specification"]
        time, columns = post.table(record, ("vout", "vin"))
        y, x = response.window(time, columns["vout"], columns["vin"], clock_hz)
        (c1, c2, b0, b1, b2, _), _ = response.fit(y, x)
        fitted_f0, fitted_q = response.pole_figures(c1, c2, clock_hz)
        fitted_gain = 20 * math.log10(abs(response.transfer((c1, c2, b0, b1, b2),
                                                            response.gain_point(kind, f0_spec, clock_hz))))
        frequencies = [f0_spec * (1 - 0.5 / spec["q"]), f0_spec, f0_spec * (1 + 0.5 / spec["q"])]
        library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
        with ThreadPoolExecutor(3) as pool:
            runs = list(pool.map(lambda f: simulate(out / f"{f:g}", deck(f, clock_hz, library)), frequencies))
        print("frequency_hz  sine_gain_db  sine_phase_deg  fit_gain_db  fit_phase_deg")
        magnitudes = []
        for frequency, (time, vout, vin) in zip(frequencies, runs):
            measured = phasor_gain(time, vout, vin, frequency)
            fitted = response.transfer((c1, c2, b0, b1, b2), cmath.exp(2j * math.pi * frequency / clock_hz))
            magnitudes.append(abs(measured))
            print(f"{frequency:12.2f}  {20 * math.log10(abs(measured)):12.4f}  "
                  f"{math.degrees(cmath.phase(measured)):14.3f}  {20 * math.log10(abs(fitted)):11.4f}  "
                  f"{math.degrees(cmath.phase(fitted)):13.3f}")
        f0, q, gain_db = band_pass(frequencies, magnitudes)
        print(f"fit:   f0_hz = {fitted_f0:.2f}  q = {fitted_q:.4f}  gain_db = {fitted_gain:.4f}")
        print(f"sines: f0_hz = {f0:.2f}  q = {q:.4f}  gain_db = {gain_db:.4f}")
    except post.Failure as failure:
        print(f"benches/coherent.py: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
