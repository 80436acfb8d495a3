#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise_spectrum.py  Output noise density with the extracted core
# ------------------------------------------------------------------------------
"""Run the output noise density of the whole macro from 10 Hz to 100 kHz at the three corners and plot it.

The core is its capacitance-only extraction (signoff extract) and the other blocks are schematic, as in the
sign-off. Each corner runs at its own temperature and supply with the code that the production trim gave at its
process. The noise is integrated from 100 Hz to 10 kHz and checked against ngspice's own integral. The dynamic
range takes the nominal full scale at vin, whereas the sign-off's noise bench takes each corner's own."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from blocks import CORNERS as ALL_CORNERS, SPICEINIT, corner_arguments, extracted_core, header, save_plot  # noqa: E402
from saptrel.circuit import FULL_SCALE  # noqa: E402
from saptrel.ngspice import ERROR  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CODES = [15, 26, 5]
BAND = (100.0, 10e3)
SPAN = (10.0, 100e3)
POINTS = 81
AGREEMENT_PCT = 2.0
GDS = ROOT / "build/layout/saptrel_core.gds"
PRINTED = re.compile(r"^\s*(?:noise\d+\.)?(gain_db|onoise_total)\s*=\s*(\S+)\s*$", re.MULTILINE)
SOLVER = re.compile(r"^Using (.*) as Direct Linear Solver", re.MULTILINE)


# ==============================================================================
# Set-up
# ==============================================================================

def layout():
    if not GDS.exists():
        done = subprocess.run(["make", "layout"], cwd=ROOT, capture_output=True, text=True)
        if done.returncode or not GDS.exists():
            sys.exit(f"noise_spectrum: make layout failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")


# ==============================================================================
# Decks
# ==============================================================================

def deck(corner, code, core, density):
    supply = ALL_CORNERS[corner][4]
    pins = []
    for bit, name in zip(range(4, -1, -1), ("trim4", "trim3", "trim2", "trim1", "trim0")):
        pins += [f"v{name} s{name} 0 {supply * ((code >> bit) & 1)}", f"r{name} s{name} {name} 1k"]

    # The extracted core comes first, since ngspice keeps the first definition of a subcircuit.
    # The sparse solver is forced because .noise gives wrong results under KLU.
    return f"""* saptrel output noise at {corner}, code {code}, extracted core
{header(corner)}
.include {core}
.include {ROOT / "spice/saptrel.spice"}
vsup  vdd  0    {supply}
vcms  cms  0    0.9
rcm   cms  vcm  1k
vins  ins  0    dc 0.9 ac 1
rin   ins  vin  1k
{chr(10).join(pins)}
xdut  vdd  0    vin vcm trim4 trim3 trim2 trim1 trim0 vout saptrel
cload vout 0    5p
.options sparse
.control
set strict_errorhandling
set wr_singlescale
op
ac lin 1 1k 1k
let gain_db = vdb(vout) - vdb(vin)
print gain_db
noise v(vout) vins dec 20 {SPAN[0]:g} {SPAN[1]:g}
setplot noise1
wrdata {density} onoise_spectrum
noise v(vout) vins dec 20 {BAND[0]:g} {BAND[1]:g} 1
print noise4.onoise_total
.endc
.end
"""


def simulate(corner, code, core, out):
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    density = folder / "density.dat"
    density.unlink(missing_ok=True)
    path = folder / "noise.sp"
    path.write_text(deck(corner, code, core, density))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "noise.log").write_text(log)

    # Run
    failure = None
    solvers = SOLVER.findall(log)
    printed = {name: float(value) for name, value in PRINTED.findall(log)}
    if done.returncode:
        failure = f"ngspice ended with status {done.returncode}"
    elif bad := ERROR.search(log):
        failure = f"ngspice: '{bad[0].strip()}'"
    elif not solvers or any(not solver.startswith("SPARSE") for solver in solvers):
        failure = f"the analyses did not all use the sparse solver ({', '.join(solvers) or 'none named'})"
    elif sorted(printed) != ["gain_db", "onoise_total"]:
        failure = "the log holds no gain_db or no onoise_total"
    elif not all(math.isfinite(value) for value in printed.values()) or printed["onoise_total"] <= 0:
        failure = f"ngspice printed {printed}"
    elif not density.exists():
        failure = f"no {density.name}"
    if failure:
        sys.exit(f"noise_spectrum: {corner}: {failure}; see {folder / 'noise.log'}")

    # Density
    table = np.loadtxt(density, ndmin=2)
    if table.shape != (POINTS, 2) or not np.all(np.isfinite(table)) or np.any(table[:, 1] <= 0):
        sys.exit(f"noise_spectrum: {density} does not hold {POINTS} finite, positive points")
    frequency, noise = table[:, 0], table[:, 1]
    if not (np.isclose(frequency[0], SPAN[0]) and np.isclose(frequency[-1], SPAN[1])):
        sys.exit(f"noise_spectrum: {density} runs from {frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    return frequency, noise, printed["gain_db"], printed["onoise_total"]


# ==============================================================================
# Figures
# ==============================================================================

def integrated(frequency, noise):
    inside = (frequency >= BAND[0] * (1 - 1e-6)) & (frequency <= BAND[1] * (1 + 1e-6))
    if inside.sum() < 20:
        sys.exit(f"noise_spectrum: only {inside.sum()} points fall from {BAND[0]:g} Hz to {BAND[1]:g} Hz")
    return math.sqrt(np.trapezoid(noise[inside] ** 2, frequency[inside]))


def plot(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.axvspan(*BAND, color="0.92", lw=0, label="100 Hz to 10 kHz")
    for (corner, (code, frequency, noise, total)), colour in zip(curves.items(), ("C0", "C1", "C2")):
        axes.loglog(frequency, noise * 1e9, colour, lw=1.2,
                    label=f"{corner}, code {code}, {total * 1e6:.0f} uV rms")
    axes.set_xlim(*SPAN)
    save_plot(figure, axes, path, "Frequency (Hz)", "Output noise (nV/sqrt(Hz))",
              "Output noise density, extracted core, make noise-spectrum")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    corner_arguments(parser, CODES, ROOT / "build/noise", ROOT / "doc/noise.png")
    args = parser.parse_args(argv)
    args.out = args.out.resolve()
    args.out.mkdir(parents=True, exist_ok=True)
    layout()
    core = extracted_core(args.out, "noise_spectrum")

    curves = {}
    disagree = []
    print(f"Full scale {FULL_SCALE:g} V amplitude at vin; noise integrated from 100 Hz to 10 kHz")
    print(f"{'Corner':<8} {'Code':>5} {'Gain (dB)':>10} {'Noise (uV rms)':>15} {'ngspice (uV rms)':>17} "
          f"{'1 kHz (nV/rtHz)':>16} {'DR (dB)':>8}")
    for corner, code in zip(CORNERS, args.codes):
        frequency, noise, gain, total = simulate(corner, code, core, args.out)
        ours = integrated(frequency, noise)
        at_1k = float(np.exp(np.interp(np.log(1e3), np.log(frequency), np.log(noise))))
        signal = FULL_SCALE * 10 ** (gain / 20) / math.sqrt(2)
        curves[corner] = (code, frequency, noise, ours)
        print(f"{corner:<8} {code:>5} {gain:>10.2f} {ours * 1e6:>15.1f} {total * 1e6:>17.1f} "
              f"{at_1k * 1e9:>16.0f} {20 * math.log10(signal / ours):>8.1f}", flush=True)
        if abs(ours / total - 1) * 100 > AGREEMENT_PCT:
            disagree.append(corner)

    if disagree:
        print(f"noise_spectrum: the integral differs from ngspice's by more than {AGREEMENT_PCT:g} % at "
              f"{', '.join(disagree)}", file=sys.stderr)
        return 1
    plot(curves, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
