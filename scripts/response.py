#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# response.py  Whole-macro response against the ideal Butterworth
# ------------------------------------------------------------------------------
"""Run vout/vin of the whole macro from 100 Hz to 1 MHz at the three corners and plot it against the ideal.

Each corner runs at its own temperature and supply with the code that the production trim gave at its process."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from blocks import CORNERS as ALL_CORNERS, SPICEINIT, corner_arguments, header, save_plot  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
STOPBAND = 32e3
CODES = [15, 26, 5]


# ==============================================================================
# Decks
# ==============================================================================

def deck(corner, code, data):
    supply = ALL_CORNERS[corner][4]
    pins = []
    for bit, name in zip(range(4, -1, -1), ("trim4", "trim3", "trim2", "trim1", "trim0")):
        pins += [f"v{name} s{name} 0 {supply * ((code >> bit) & 1)}", f"r{name} s{name} {name} 1k"]
    return f"""* saptrel response at {corner}, code {code}
{header(corner)}
.include {ROOT / "spice/saptrel.spice"}
vsup  vdd  0    {supply}
vcms  cms  0    0.9
rcm   cms  vcm  1k
vins  ins  0    dc 0.9 ac 1
rin   ins  vin  1k
{chr(10).join(pins)}
xdut  vdd  0    vin vcm trim4 trim3 trim2 trim1 trim0 vout saptrel
cload vout 0    5p
.control
set wr_singlescale
op
ac dec 50 100 1e6
let gain = v(vout)/v(vin)
wrdata {data} real(gain) imag(gain)
.endc
.end
"""


def simulate(corner, code, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    data = folder / f"response_{corner}.dat"
    data.unlink(missing_ok=True)
    path = folder / f"response_{corner}.sp"
    path.write_text(deck(corner, code, data))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or not data.exists():
        sys.exit(f"response: ngspice failed on {path}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    table = np.loadtxt(data)
    if table.ndim != 2 or table.shape[1] != 3 or len(table) < 200:
        sys.exit(f"response: {data} does not hold a whole sweep")
    frequency = table[:, 0]
    gain = 20 * np.log10(np.abs(table[:, 1] + 1j * table[:, 2]))
    return frequency, gain - gain[0]


# ==============================================================================
# Figures
# ==============================================================================

def cutoff(frequency, gain):
    below = np.where(gain < -3.0103)[0]
    if len(below) == 0 or below[0] == 0:
        sys.exit("response: the gain never falls 3 dB below its 100 Hz value")
    i = below[0]
    return float(np.interp(-3.0103, [gain[i], gain[i - 1]], [frequency[i], frequency[i - 1]]))


def butterworth(frequency, fc):
    return -10 * np.log10(1 + (frequency / fc) ** 4)


def figures(frequency, gain):
    fc = cutoff(frequency, gain)
    stop = frequency > STOPBAND
    peak = int(np.argmax(gain[stop]))
    above = frequency > fc
    rise = np.maximum.accumulate(-gain[above])
    return {"fc": fc, "peak_db": float(gain[stop][peak]), "peak_hz": float(frequency[stop][peak]),
            "rise_db": float(np.max(rise + gain[above])),
            "at_32k_db": float(np.interp(np.log10(STOPBAND), np.log10(frequency), gain))}


def plot(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for (corner, (code, frequency, gain, found)), colour in zip(curves.items(), ("C0", "C1", "C2")):
        axes.semilogx(frequency, gain, colour, lw=1.2, label=f"{corner}, code {code}, fc {found['fc'] / 1e3:.2f} kHz")
        axes.semilogx(frequency, butterworth(frequency, found["fc"]), colour, lw=0.8, ls="--")
    axes.axvline(STOPBAND, color="0.5", lw=0.6)
    axes.set_xlim(100, 1e6)
    axes.set_ylim(-100, 5)
    save_plot(figure, axes, path, "Frequency (Hz)", "vout / vin relative to 100 Hz (dB)",
              "Schematic response at the corners (dashed: ideal second-order Butterworth)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    corner_arguments(parser, CODES, ROOT / "build/response", ROOT / "doc/response.png")
    args = parser.parse_args(argv)

    curves = {}
    print(f"{'Corner':<8} {'Code':>5} {'fc (kHz)':>9} {'32 kHz (dB)':>12} {'Peak above 32 kHz':>22} {'Largest rise above fc':>22}")
    for corner, code in zip(CORNERS, args.codes):
        frequency, gain = simulate(corner, code, args.out)
        found = figures(frequency, gain)
        curves[corner] = (code, frequency, gain, found)
        print(f"{corner:<8} {code:>5} {found['fc'] / 1e3:>9.2f} {found['at_32k_db']:>12.1f} "
              f"{found['peak_db']:>10.1f} dB at {found['peak_hz'] / 1e3:>5.0f} kHz {found['rise_db']:>19.1f} dB")
    plot(curves, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
