#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# headroom.py  Saturation margin of every MOSFET of the macro at ss_cold
# ------------------------------------------------------------------------------
"""Simulate the whole macro at ss_cold and write the saturation margin |Vds| - |Vdsat| of every MOSFET that carries
current into doc/headroom.rst.

The points are trim codes 31 and 0 with vin held at vcm - FS, vcm and vcm + FS, and a full-scale 8 kHz sine at code
31, of which the last recorded period is taken. Every run folder (deck, .spiceinit, log, raw file) is kept under
--out, with margins.csv, one row per device and point.
"""

import argparse
import csv
import fnmatch
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from blocks import CORNERS, ROOT, SPICEINIT, header  # noqa: E402

CORNER = "ss_cold"
VCM = 0.9
FS = 0.2                       # design full scale, peak
FREQ = 8e3
SETTLE = 2e-3                  # recording starts here, 16 whole periods of the sine
PERIODS = 2                    # recorded; the last is tabulated, the first checks that it repeats
STEP = 0.5e-6                  # print and largest time step, 250 points a period
CLOAD = "5p"
CODES = (31, 0)
OFFSETS = (("vcm - FS", -FS, "low"), ("vcm", 0.0, "mid"), ("vcm + FS", FS, "high"))
MARGIN = 0.1                   # a device under this is a miss
ON = 1e-9                      # |Id| above this counts as carrying current
FLAT = 1e-3                    # a margin that moves less than this over the points is given at every point
REPEAT = 2e-3                  # largest change of a device's worst margin from one period to the next
DRIFT = 1e-3                   # largest move of a bias filter node away from its operating point

NETLISTS = ROOT / "spice"
TOP = "saptrel.spice"
PATH = "xdut.xmacro."
# bias-line filters, whose nodes must stay at their operating point
FILTERS = ("xcore.pbf", "xgm.bf", "xgm.gf", "xdac.nfilt")

# Devices listed apart, by block instance, each with its reason. Every pattern must still match a device.
# MOS capacitors are found by their joined drain and source.
APART = (
    ("xdac", ("xin?", "xip?", "xjn?", "xjp?"),
     "trim pin buffers, two inverters a pin; each device is off or a closed switch on its rail"),
    ("xdac", ("xb?s", "xb?d"),
     "bit steering and dump switches, gate at vdd or 0, millivolts across when closed"),
    ("xdac", ("xo[1-8][0-3]", "xnd[0-3]"),
     "series segments of the strong-inversion legs: four make one 3.5/68 device under its cascode, and the lower "
     "ones sit in triode by construction"),
    ("xgm", ("xmcasdrop",),
     "upper half of the 0.5/40 pcas diode (two 0.5/20 in series on one gate), in triode by design"),
)
MOSCAP = "MOS capacitor, drain and source joined (Vds = 0, no current)"

WIDTH = 118                    # prose lines of the document
BEGIN = ".. headroom {} begin"
END = ".. headroom {} end"


# ==============================================================================
# Netlist
# ==============================================================================

def snapshot(out):
    """Copy the netlists into the run folder, so that every point simulates the same circuit; return a digest."""
    folder = out / "spice"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    digest = hashlib.sha256()
    for path in sorted(NETLISTS.glob("*.spice")):
        shutil.copy2(path, folder / path.name)
        digest.update(path.name.encode() + b"\0" + (folder / path.name).read_bytes())
    if not (folder / TOP).exists():
        sys.exit(f"headroom: {NETLISTS / TOP} is missing")
    return folder, digest.hexdigest()[:12]


def blocks(netlists):
    """Block instances of saptrel_loops in netlist order, each with its subcircuit."""
    found, inside = {}, False
    for line in (netlists / TOP).read_text().split("\n"):
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "saptrel_loops"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x":
            found[words[0].lower()] = words[-1].lower()
    if not found:
        sys.exit(f"headroom: no blocks found in {netlists / TOP}")
    return found


def netlist_order(netlists):
    """Position of every instance inside its subcircuit, for the order of the table."""
    order = {}
    for path in sorted(netlists.glob("*.spice")):
        subckt = None
        for line in path.read_text().split("\n"):
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                subckt = words[1].lower()
            elif words[0].lower() == ".ends":
                subckt = None
            elif subckt and words[0][0].lower() == "x":
                order.setdefault((subckt, words[0].lower()), len(order))
    return order


# ==============================================================================
# Decks and runs
# ==============================================================================

def deck(netlists, code, vin, control):
    bits = [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
    trims = "\n".join(f"vt{bit} trim{bit} 0 {'{vdd}' if on else '0'}" for bit, on in zip((4, 3, 2, 1, 0), bits))
    return f"""* headroom: whole macro at {CORNER}, code {code}
.include header.spice
.include {netlists / TOP}

vsup   vdd  0  {{vdd}}
vcm    vcm  0  {VCM}
vin    vin  0  {vin}
{trims}
xdut   vdd 0 vin vcm trim4 trim3 trim2 trim1 trim0 vout saptrel
cload  vout 0  {CLOAD}

.control
set num_threads=1
set filetype=binary
{control}
.endc

.end
"""


def run(folder, text, what):
    """Run one deck in its own folder and return its output; exit on any sign of failure."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "header.spice").write_text(header(CORNER))
    (folder / "run.sp").write_text(text)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    failed = [line.strip() for line in output.split("\n")
              if re.match(r"^\s*error", line, re.I) or re.search(r"simulation\(s\) aborted|no convergence|"
                                                                  r"timestep too small", line, re.I)]
    if result.returncode or failed:
        detail = failed[0] if failed else f"ngspice returned {result.returncode}"
        sys.exit(f"headroom: {what} failed ({detail}); see {folder / 'run.log'}")
    return result.stdout


def read_raw(path, what):
    """Vectors of a binary ngspice raw file, keyed by the name inside v() or i()."""
    if not path.exists():
        sys.exit(f"headroom: {what} wrote no {path.name}; see {path.parent / 'run.log'}")
    data = path.read_bytes()
    split = data.find(b"Binary:\n")
    if split < 0:
        sys.exit(f"headroom: {path} is not a binary raw file")
    lines = data[:split].decode().split("\n")
    field = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in lines if ":" in line}
    if "complex" in field.get("Flags", ""):
        sys.exit(f"headroom: {path} holds complex data")
    count, points = int(field["No. Variables"]), int(field["No. Points"])
    start = lines.index("Variables:") + 1
    names = [lines[start + index].split("\t")[2].lower() for index in range(count)]
    values = np.frombuffer(data, dtype="<f8", count=count * points, offset=split + 8).reshape(points, count)
    vectors = {}
    for name, column in zip(names, values.T):
        vectors[re.sub(r"^[vi]\((.*)\)$", r"\1", name)] = column
    return vectors


def devices(out, netlists):
    """Every MOSFET of the macro from the circuit listing: block, instance, drain, gate, source, full name."""
    text = deck(netlists, CODES[0], VCM, "listing e\nquit")
    output = run(out / "listing", text, "the circuit listing")
    found = {}
    for line in output.split("\n"):
        match = re.match(r"\s*\d+\s*:\s*(m\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)", line)
        if not match:
            continue
        name = match[1].lower()
        parts = re.fullmatch(r"m\." + re.escape(PATH) + r"(\w+)\.(\w+)\.msky130_fd_pr__[np]fet_01v8", name)
        if not parts:
            sys.exit(f"headroom: unexpected MOSFET {name} in the listing")
        found[name] = dict(block=parts[1], instance=parts[2], drain=match[2].lower(), gate=match[3].lower(),
                           source=match[4].lower(), name=name)
    if not found:
        sys.exit(f"headroom: the listing holds no MOSFET; see {out / 'listing/run.log'}")
    return list(found.values())


def simulate(out, netlists, mosfets):
    """Id, Vds and Vdsat of every MOSFET, {name: (id, vds, vdsat)}, at each DC point and along the transient."""
    saves = "\n".join(f"save @{m['name']}[id] @{m['name']}[vds] @{m['name']}[vdsat]" for m in mosfets)
    nodes = " ".join(f"v({PATH}{node})" for node in FILTERS)
    points, filters = {}, {}

    def collect(vectors, label, folder):
        table = {}
        for m in mosfets:
            keys = [f"@{m['name']}[{value}]" for value in ("id", "vds", "vdsat")]
            missing = [key for key in keys if key not in vectors or not np.all(np.isfinite(vectors[key]))]
            if missing:
                sys.exit(f"headroom: {label}: no value for {missing[0]}; see {folder / 'run.log'}")
            table[m["name"]] = tuple(vectors[key] for key in keys)
        return table

    for code in CODES:
        for text, offset, tag in OFFSETS:
            label = f"code {code}, {text}"
            folder = out / f"op_{code}_{tag}"
            control = f"{saves}\nsave {nodes}\nop\nwrite op.raw"
            run(folder, deck(netlists, code, f"{VCM + offset:.4f}", control), f"the operating point at {label}")
            vectors = read_raw(folder / "op.raw", f"the operating point at {label}")
            points[label] = collect(vectors, label, folder)
            if code == CODES[0] and offset == 0:
                filters = {node: float(vectors[f"{PATH}{node}"][0]) for node in FILTERS}

    label = f"code {CODES[0]}, sine"
    folder = out / f"tran_{CODES[0]}"
    stop = SETTLE + PERIODS / FREQ
    control = f"{saves}\nsave v(vin) v(vout) {nodes}\ntran {STEP:g} {stop:g} {SETTLE:g} {STEP:g}\nwrite tran.raw"
    run(folder, deck(netlists, CODES[0], f"sin({VCM} {FS} {FREQ:g})", control), "the transient")
    vectors = read_raw(folder / "tran.raw", "the transient")
    times = vectors["time"]
    if times[0] > SETTLE + STEP or times[-1] < stop - STEP:
        sys.exit(f"headroom: the transient covers {times[0]:g} to {times[-1]:g} s only")
    table = collect(vectors, label, folder)
    drift = {node: float(np.max(np.abs(vectors[f"{PATH}{node}"] - filters[node]))) for node in FILTERS}
    swing = (float(np.min(vectors["vout"])), float(np.max(vectors["vout"])))
    return points, (times, table), drift, swing


# ==============================================================================
# Margins
# ==============================================================================

def margins(points, transient, mosfets):
    """Per device and point: the worst margin with its Id, Vds, Vdsat and where it occurs, None when off."""
    times, table = transient
    period = 1 / FREQ
    last = times >= times[-1] - period - STEP / 2
    first = (times < times[0] + period + STEP / 2) & ~last
    result, repeat = {}, 0.0
    for m in mosfets:
        name, row = m["name"], {}
        for label, values in points.items():
            current, vds, vdsat = (float(value[0]) for value in values[name])
            row[label] = (abs(vds) - abs(vdsat), current, vds, vdsat, label) if abs(current) > ON else None
        current, vds, vdsat = table[name]
        margin = np.abs(vds) - np.abs(vdsat)
        on = np.abs(current) > ON
        label = f"code {CODES[0]}, sine"
        row[label] = None
        if np.any(on & last):
            index = np.flatnonzero(on & last)[np.argmin(margin[on & last])]
            phase = round((times[index] * FREQ % 1.0) * 360) % 360
            row[label] = (float(margin[index]), float(current[index]), float(vds[index]), float(vdsat[index]),
                          f"{label} at {phase} deg")
            if np.any(on & first):
                repeat = max(repeat, abs(float(np.min(margin[on & first])) - float(np.min(margin[on & last]))))
        result[name] = row
    return result, repeat


def excluded(mosfets):
    """For every device listed apart, its reason and the patterns that name it; exits on a stale pattern."""
    reasons = {}
    for block, patterns, reason in APART:
        for pattern in patterns:
            hits = [m for m in mosfets if m["block"] == block and fnmatch.fnmatchcase(m["instance"], pattern)]
            if not hits:
                sys.exit(f"headroom: {block}.{pattern}, listed apart, matches no device")
            for m in hits:
                reasons[m["name"]] = (reason, ", ".join(patterns))
    for m in mosfets:
        if m["drain"] == m["source"] and m["name"] not in reasons:
            reasons[m["name"]] = (MOSCAP, None)
    return reasons


def family(instance):
    return re.sub(r"(_?\d+|[ab])$", "", instance)


def groups(mosfets):
    """Repeated instances (same family of name and same drain, gate and source) under one name."""
    keyed = {}
    for m in mosfets:
        key = (m["block"], family(m["instance"]), m["drain"], m["gate"], m["source"])
        keyed.setdefault(key, []).append(m)
    names = {}
    for block in {m["block"] for m in mosfets}:
        names[block] = [m["instance"] for m in mosfets if m["block"] == block]
    result = []
    for (block, _, _, _, _), members in keyed.items():
        instances = sorted(m["instance"] for m in members)
        result.append((block, glob(instances, names[block]), members))
    return result


def glob(instances, everyone):
    """A glob that names exactly these instances of the block."""
    if len(instances) == 1:
        return instances[0]
    prefix = os.path.commonprefix(instances)
    if sorted(fnmatch.filter(everyone, prefix + "*")) == instances:
        return prefix + "*"
    tails = [instance[len(prefix):] for instance in instances]
    if all(len(tail) == 1 for tail in tails):
        return f"{prefix}[{''.join(tails)}]"
    return ", ".join(instances)


def mv(margin):
    """A margin in mV, rounded down to 0.1 mV so that no miss reads 100.0."""
    return f"{math.floor(margin * 1e4) / 10:.1f}"


def rst_table(head, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(head, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(head), rule, *(line(row) for row in rows), rule])


# ==============================================================================
# Tables
# ==============================================================================

def tabulate(mosfets, result, reasons, subckts, order):
    labels = [f"code {code}, {text}" for code in CODES for text, _, _ in OFFSETS] + [f"code {CODES[0]}, sine"]
    rows, misses, apart, idle = [], [], {}, []
    sequence = list(subckts)

    def place(group):
        block, name, members = group
        return sequence.index(block), order.get((subckts[block], members[0]["instance"]), len(order)), name

    for block, name, members in sorted(groups(mosfets), key=place):
        subckt = subckts[block]
        if members[0]["name"] in reasons:
            reason, patterns = reasons[members[0]["name"]]
            entry = apart.setdefault((subckt, reason), [[], 0])
            if (patterns or name) not in entry[0]:
                entry[0].append(patterns or name)
            entry[1] += len(members)
            continue
        per_point = {}
        for point in labels:
            found = [result[m["name"]][point] for m in members if result[m["name"]][point]]
            per_point[point] = min(found) if found else None
        found = [value for value in per_point.values() if value]
        if not found:
            idle.append((subckt, name))
            continue
        margin, current, vds, vdsat, where = min(found)
        if max(value[0] for value in found) - margin < FLAT and len(found) == len(labels):
            where = "every point"
        rows.append((subckt, name, len(members), f"{abs(current) * 1e9:.1f}", f"{abs(vds) * 1e3:.0f}",
                     f"{abs(vdsat) * 1e3:.0f}", mv(margin), where, "miss" if margin < MARGIN else "met"))
        if margin < MARGIN:
            cells = [mv(per_point[point][0]) if per_point[point] else "off" for point in labels]
            misses.append((subckt, name, *cells))

    main = rst_table(("Block", "Device", "N", "Id (nA)", "Vds (mV)", "Vdsat (mV)", "Margin (mV)", "Worst at",
                      "Status"), rows)
    heads = [f"c{code} {short}" for code in CODES for short in ("-FS", "vcm", "+FS")] + [f"c{CODES[0]} sine"]
    miss = rst_table(("Block", "Device", *heads), misses) if misses else "No device falls under 100 mV."
    aside = rst_table(("Block", "Devices", "N", "Reason"),
                      [(subckt, ", ".join(names), count, reason) for (subckt, reason), (names, count) in apart.items()])
    return main, miss, aside, rows, misses, idle


def write_csv(path, mosfets, result, reasons):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("device", "point", "id_na", "vds_mv", "vdsat_mv", "margin_mv", "listed_apart"))
        for m in mosfets:
            for point, value in result[m["name"]].items():
                if value:
                    margin, current, vds, vdsat, where = value
                    writer.writerow((f"{m['block']}.{m['instance']}", where, f"{current * 1e9:.3f}",
                                     f"{vds * 1e3:.2f}", f"{vdsat * 1e3:.2f}", f"{margin * 1e3:.2f}",
                                     reasons.get(m["name"], ("",))[0]))


def replace(text, tag, body):
    begin, end = BEGIN.format(tag), END.format(tag)
    if begin not in text or end not in text:
        sys.exit(f"headroom: the document lacks the markers '{begin}' and '{end}'")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{begin}\n\n{body}\n\n{end}{tail}"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--out", type=Path, default=ROOT / "build/headroom", help="run folder")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc/headroom.rst")
    args = parser.parse_args()
    started = time.time()
    if CORNERS[CORNER][3:] != (0, 1.62):
        sys.exit(f"headroom: {CORNER} is no longer 0 C and 1.62 V")
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    netlists, digest = snapshot(out)
    subckts = blocks(netlists)
    mosfets = devices(out, netlists)
    reasons = excluded(mosfets)
    points, transient, drift, swing = simulate(out, netlists, mosfets)
    result, repeat = margins(points, transient, mosfets)
    main_table, miss_table, apart_table, rows, misses, idle = tabulate(mosfets, result, reasons, subckts,
                                                                        netlist_order(netlists))
    write_csv(out / "margins.csv", mosfets, result, reasons)

    counted = sum(row[2] for row in rows)
    summary = (f"{len(mosfets)} MOSFETs: {counted} counted in {len(rows)} rows, {len(reasons)} listed apart, "
               f"{len(mosfets) - counted - len(reasons)} without current at every point. {len(misses)} of the "
               f"{len(rows)} rows are under {MARGIN * 1e3:.0f} mV. Netlists of spice/ at the run, digest {digest}.")
    settled = repeat <= REPEAT and max(drift.values()) <= DRIFT
    check = (f"From the first recorded period to the second, the worst margin of any device changes by "
             f"{repeat * 1e3:.2f} mV, and the bias filter nodes "
             + ", ".join(f"{node.split('.')[1]} ({node.split('.')[0]})" for node in FILTERS)
             + f" stay within {max(drift.values()) * 1e3:.2f} mV of their operating point. vout swings from "
             f"{swing[0]:.3f} to {swing[1]:.3f} V.")
    if not settled:
        check += (f" This is outside the script's limits ({REPEAT * 1e3:.0f} mV a period, {DRIFT * 1e3:.0f} mV "
                  f"of filter drift): the transient has not settled and its column is not final.")
    idle_text = ("Without current at every point: " + ", ".join(f"{name} ({block})" for block, name in idle) + "."
                 if idle else "Every device that is not listed apart carries current at some point.")

    summary, check, idle_text = (textwrap.fill(text, WIDTH) for text in (summary, check, idle_text))
    for text in (main_table, summary, miss_table, apart_table, idle_text, check):
        print(text, end="\n\n")
    doc = args.doc.read_text()
    doc = replace(doc, "table", f"{main_table}\n\n{summary}")
    doc = replace(doc, "misses", miss_table)
    doc = replace(doc, "apart", f"{apart_table}\n\n{idle_text}")
    doc = replace(doc, "check", check)
    args.doc.write_text(doc)
    print(f"headroom: wrote {args.doc} in {time.time() - started:.0f} s, runs in {out}")
    if not settled:
        sys.exit("headroom: the transient has not settled; see the check in the document")


if __name__ == "__main__":
    main()
