#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# blocks.py  Block benches at the corners and crossings
# ------------------------------------------------------------------------------
"""Run every deck of benches/blocks at each corner and crossing, and print the figures as a table."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches/blocks"
FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)

# name: process, res and cap, temperature, supply
CORNERS = {
    "tt":           ("tt", "nom",  "typical", 27, 1.80),
    "ss_cold":      ("ss", "high", "high",    0,  1.62),
    "ff_hot":       ("ff", "low",  "low",     70, 1.98),
    "ss_hot":       ("ss", "high", "high",    70, 1.62),
    "ff_cold_low":  ("ff", "low",  "low",     0,  1.62),
    "ss_low_rc":    ("ss", "low",  "low",     27, 1.80),
    "ff_high_rc":   ("ff", "high", "high",    27, 1.80),
}

# The same lines as the sign-off's own runs
SPICEINIT = "set ng_nomodcheck\nset ngbehavior=hsa\nset num_threads=1\n"


def header(corner):
    process, res, cap, temp, vdd = CORNERS[corner]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    capfile = "nom" if cap == "typical" else cap
    lines = [f"* {corner}"]
    lines += [f".param {name}=1" if name != "MC_MM_SWITCH" and name != "MC_PR_SWITCH" else f".param {name}=0"
              for name in ("MC_MM_SWITCH", "MC_PR_SWITCH", "corner_factor", "process_mc_factor", "mismatch_factor")]
    parts = [f"continuous/parameters_fet_{process}", f"continuous/parameters_res_{res}",
             f"continuous/parameters_cap_{capfile}", "continuous/models_global", "continuous/models_fet",
             "continuous/models_bjt", "continuous/models_diodes", "continuous/models_resistors",
             "continuous/models_capacitors", f"corners/{process}", f"corners/{process}/specialized_cells",
             f"rescap/{rescap}", f"rescap/{rescap}__lin"]
    lines += [f".include {kit / part}.spice" for part in parts]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def run(corner, deck, out):
    folder = out / corner / deck.stem
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "header.spice").write_text(header(corner))
    text = deck.read_text().replace("../../spice/", f"{ROOT / 'spice'}/")
    title, body = text.split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n.include header.spice\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.split("\n"):
        if match := FIGURE.match(line):
            figures[match[1].lower()] = float(match[2])
    errors = [line for line in (result.stdout + result.stderr).split("\n") if re.match(r"^\s*error", line, re.I)]
    if result.returncode or errors or not figures:
        raise RuntimeError(f"{deck.name} at {corner} failed; see {folder / 'run.log'}")
    return figures


# ==============================================================================
# Helpers of the plotting scripts
# ==============================================================================

def extracted_core(out, name):
    """The core's capacitance-only extraction, as the sign-off simulates it, written into out/extracted."""
    netlist = out / "extracted/saptrel_core.spice"
    netlist.unlink(missing_ok=True)
    done = subprocess.run(["signoff", "extract", "signoff/saptrel.toml", "saptrel_core", "-j", "1",
                           "--out", str(out / "extract"), "--to", str(out / "extracted")],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode or not netlist.exists():
        sys.exit(f"{name}: signoff extract failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    if not re.search(r"^\.subckt saptrel_core\b", netlist.read_text(), re.MULTILINE):
        sys.exit(f"{name}: {netlist} holds no saptrel_core subcircuit")
    return netlist


def corner_arguments(parser, codes, out, png):
    """The trim code at each corner, the run folder and the picture."""
    parser.add_argument("--codes", type=int, nargs=3, default=codes, metavar=("TT", "SS_COLD", "FF_HOT"),
                        help="trim code at each corner")
    parser.add_argument("--out", type=Path, default=out)
    parser.add_argument("--png", type=Path, default=png)


def save_plot(figure, axes, path, xlabel, ylabel, title):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--deck", action="append", help="deck names under benches/blocks (default: all)")
    parser.add_argument("--out", type=Path, default=ROOT / "build/blocks")
    args = parser.parse_args(argv)
    decks = [DECKS / f"{name}.sp" for name in args.deck] if args.deck else sorted(DECKS.glob("*.sp"))
    failed = 0
    for corner in args.corner or list(CORNERS):
        for deck in decks:
            try:
                figures = run(corner, deck, args.out)
            except RuntimeError as error:
                print(f"{corner:<12} {deck.stem:<10} FAILED: {error}", flush=True)
                failed += 1
                continue
            text = "  ".join(f"{name} {value:.4g}" for name, value in figures.items())
            print(f"{corner:<12} {deck.stem:<10} {text}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
