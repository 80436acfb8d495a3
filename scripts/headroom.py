#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# headroom.py  Branch headroom table at ss_cold
# ------------------------------------------------------------------------------
"""Tabulate the voltage every branch needs at ss_cold from the gm/ID tables and write it into doc/headroom.rst."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

VDD = 1.62
VCM = 0.9
TEMP = 0.0
UT = 8.617e-5 * (273.15 + TEMP)
MARGIN = 0.1
BEGIN = ".. headroom table begin"
END = ".. headroom table end"

# res_high_po at its high corner and 0 C
SHEET = (325.0 + 45.0) * (1 + 514e-6 * (TEMP - 27))

# ==============================================================================
# Peak currents
# ==============================================================================

IO = 1.35 * 210e-9             # code 31
IREF = IO / (120 / 89)         # DAC ratio at code 31
PTAT = 100e-9                  # ten reference units
TIA_BIAS = 100e-9


def currents(iin):
    return {
        "io": IO, "iin": iin,
        "ix": 3 * iin, "ix_min": iin,
        "iout": 1.5 * iin, "iout_min": 0.5 * iin,
        "i5": 3.1 * iin, "i5_min": 0.88 * iin,
        "im2": 2 * IO + 1.0 * iin, "im3": 2 * IO + 1.1 * iin,
        "follow": 1.5 * iin, "follow_min": 0.34 * iin,
        "gm_unit": iin / 8, "fold": 1.5 * iin, "fold_min": 0.5 * iin,
    }


# ==============================================================================
# gm/ID tables
# ==============================================================================

class Device:
    def __init__(self, path):
        columns = {}
        with open(path) as table:
            rows = csv.reader(line for line in table if not line.startswith("#"))
            next(rows)
            for length, vgs, density, ratio in rows:
                columns.setdefault(float(length), []).append((float(vgs), float(density), float(ratio)))
        self.lengths = sorted(columns)
        self.curves = {}
        for length in self.lengths:
            points = sorted(columns[length])
            floor = min(point[1] for point in points)
            points = [point for point in points if point[1] > 100 * floor]
            if len(points) < 50:
                sys.exit(f"headroom: {path} holds too few points at L={length}")
            vgs, density, ratio = (np.array(column) for column in zip(*points))
            self.curves[length] = (vgs, np.log(density), ratio)

    def _at(self, length, lookup):
        length = min(max(length, self.lengths[0]), self.lengths[-1])
        upper = next(index for index, value in enumerate(self.lengths) if value >= length)
        lower = max(upper - 1, 0)
        if self.lengths[upper] == length or upper == 0:
            return lookup(self.curves[self.lengths[upper]])
        low, high = self.lengths[lower], self.lengths[upper]
        weight = math.log(length / low) / math.log(high / low)
        return (1 - weight) * lookup(self.curves[low]) + weight * lookup(self.curves[high])

    def _check(self, density, length):
        _, logs, _ = self.curves[min(self.lengths, key=lambda value: abs(math.log(value / length)))]
        if not logs[0] <= math.log(density) <= logs[-1]:
            sys.exit(f"headroom: {density:.3g} A per square lies outside the table")

    def vgs(self, w, l, current):
        self._check(current * l / w, l)
        return self._at(l, lambda curve: np.interp(math.log(current * l / w), curve[1], curve[0]))

    def sat(self, w, l, current):
        ratio = self._at(l, lambda curve: np.interp(math.log(current * l / w), curve[1], curve[2]))
        return max(4 * UT, 2 / ratio)

    def switch(self, w, l, current, gate):
        # deep triode, Ron taken as 1/gm of the same device saturated at that Vgs
        density = self._at(l, lambda curve: math.exp(np.interp(gate, curve[0], curve[1])))
        ratio = self._at(l, lambda curve: np.interp(gate, curve[0], curve[2]))
        return current / (ratio * density * w / l)


def resistor(length, current, width=0.69):
    return SHEET * length / width * current


# ==============================================================================
# Branches
# ==============================================================================

def branches(n, p, c):
    """Each branch: block, name, what it stands across, and what it needs in series."""
    vdd = [("vdd", VDD)]
    unit = c["gm_unit"]
    vin = resistor(4370, 0.5 * c["iin"])
    vout = resistor(8 * 529.5, 0.5 * c["iin"])
    drive = 10 * TIA_BIAS + 0.5 * c["iin"] + 2 * math.pi * 8e3 * 5e-12 * vout

    def fold(label, w_source, w_cascode, r_length, current):
        # source Vsd set by the self-biased low-voltage cascode of its fold
        value = p.vgs(w_source, 4, current) + resistor(r_length, current) - p.vgs(w_cascode, 1, current)
        return (label, max(value, p.sat(w_source, 4, current)))

    def park(label, device, bottom, top, current):
        return (label, device.vgs(*bottom, current) - device.vgs(*top, current))

    leg = [("xo*c", n.sat(12, 2, c["io"])), ("xo*0-3", n.vgs(3.5, 68, c["io"]) - n.vgs(12, 2, c["io"]))]
    pcas = p.vgs(0.5, 20, 2 * unit)

    return [
        # reference
        ("saptrel_ptat", "diode side", vdd, [
            park("xp1", p, (40, 8), (200, 1), PTAT), ("xp1c", p.sat(200, 1, PTAT)),
            ("xk1", n.vgs(24, 1, PTAT)), ("xm1", n.vgs(48, 3, PTAT))]),
        ("saptrel_ptat", "degenerated side", vdd, [
            ("xp2", p.vgs(40, 8, PTAT)), ("xk2", n.sat(24, 1, PTAT)), ("a2 at vn", n.vgs(48, 3, PTAT))]),
        ("saptrel_ptat", "iref into the DAC", vdd, [
            park("xp3", p, (112, 8), (560, 1), IREF), ("xp3c", p.sat(560, 1, IREF)),
            ("xru", n.vgs(133.5, 10, IREF))]),
        ("saptrel_ptat", "ibias_gm into xmb", vdd, [
            park("xp4", p, (40, 8), (200, 1), 4 * unit), ("xp4c", p.sat(200, 1, 4 * unit)),
            ("xmb", n.vgs(8, 8, 4 * unit))]),
        ("saptrel_ptat", "ibias_tia into xmbias", vdd, [
            park("xp5", p, (40, 8), (200, 1), TIA_BIAS), ("xp5c", p.sat(200, 1, TIA_BIAS)),
            ("xmbias", n.vgs(2, 4, TIA_BIAS))]),

        # trim DAC
        ("saptrel_trimdac", "bit 4 into isum", vdd, [
            ("xpd", p.vgs(80, 8, c["io"])), ("xb4s", n.switch(1.5, 0.6, 32 * IREF / 89, 1.0)),
            ("xb4k", n.sat(192, 1.2, 32 * IREF / 89)),
            park("xb4u", n, (48, 10), (192, 1.2), 32 * IREF / 89)]),
        ("saptrel_trimdac", "turn-around into nsum", vdd, [
            park("xpm", p, (80, 8), (400, 1), c["io"]), ("xpmc", p.sat(400, 1, c["io"])),
            ("xnd0-3", n.vgs(3.5, 68, c["io"]))]),

        # core, vdd to vss
        ("saptrel_core", "bias fold input", vdd, [
            ("xmpb0", p.vgs(40, 4, c["io"])), ("xrb", resistor(1760, c["io"])), *leg]),
        ("saptrel_core", "bias fold into h2", vdd, [
            fold("xmpb1", 40, 40, 1760, c["io"]), ("xmpbc1", p.sat(40, 1, c["io"])),
            ("xmd2", n.vgs(300, 3, c["io"])), ("xmo1", n.vgs(150, 3, c["io"])), ("xmx1-2", n.vgs(300, 3, c["ix"]))]),
        ("saptrel_core", "bias fold into h3", vdd, [
            fold("xmpb2-3", 40, 40, 1760, c["io"]), ("xmpbc2-3", p.sat(80, 1, 2 * c["io"])),
            ("xmd3a-b", n.vgs(600, 3, 2 * c["io"])), ("xmo2a-b", n.vgs(300, 3, 2 * c["io"])),
            ("xm5a-b", n.vgs(300, 3, c["i5"]))]),
        ("saptrel_core", "bias fold into k", vdd, [
            fold("xmpb4", 40, 40, 1760, c["io"]), ("xmpbc4", p.sat(40, 1, c["io"])), ("xmk", n.vgs(1, 6, c["io"]))]),
        ("saptrel_core", "Ix fold input", vdd, [
            ("xmpx0-1", p.vgs(80, 4, c["ix"])), ("xrx", resistor(880, c["ix"])),
            ("xmcx1-2", n.sat(300, 3, c["ix"])), ("xmx1-2", n.vgs(300, 3, c["ix"]))]),
        ("saptrel_core", "Ix fold into t", vdd, [
            fold("xmpx2-3", 80, 80, 880, c["ix"]), ("xmpxc2-3", p.sat(80, 1, c["ix"])),
            ("xm5a-b", n.vgs(300, 3, c["i5"]))]),
        ("saptrel_core", "Iout fold input", vdd, [
            ("xmpo0", p.vgs(40, 4, c["iout"])), ("xro", resistor(1760, c["iout"])),
            ("xmco", n.sat(150, 3, c["iout"])), ("co at x", n.vgs(300, 3, c["ix"]))]),
        ("saptrel_core", "Iout fold into o", vdd, [
            fold("xmpo2", 40, 40, 1760, c["iout"]), ("xmpoc2", p.sat(40, 1, c["iout"])),
            ("xmout", n.vgs(150, 3, c["iout"]))]),
        ("saptrel_core", "Iout fold into dn", vdd, [
            fold("xmpo1", 40, 40, 1760, c["iout"]), ("xmpoc1", p.sat(40, 1, c["iout"])),
            ("xms", n.vgs(40, 4, c["follow"]))]),
        ("saptrel_core", "M2 stack", vdd, [
            ("xmc2a-b", n.sat(600, 3, c["im2"])), ("xm2a-b", n.vgs(300, 3, c["im2"])),
            ("xmout", n.vgs(150, 3, c["iout"]))]),
        ("saptrel_core", "M3 stack", vdd, [
            ("xmc3a-b", n.sat(600, 3, c["im3"])), ("xm3a-b", n.vgs(300, 3, c["im3"])),
            ("xmx1-2", n.vgs(300, 3, c["ix"]))]),

        # core, below a node that a diode holds
        ("saptrel_core", "io1 to io3 under x", [("x", n.vgs(300, 3, c["ix_min"]))], leg),
        ("saptrel_core", "io4, io5 under o", [("o", n.vgs(150, 3, c["iout_min"]))], leg),
        ("saptrel_core", "io6, io7 under t", [("t", n.vgs(300, 3, c["i5_min"]))], leg),
        ("saptrel_core", "Iout copy out of t", [("t", n.vgs(300, 3, c["i5_min"]))], [
            ("xmcq2", n.sat(150, 3, c["iout"])), ("cq2 at x", n.vgs(300, 3, c["ix"]))]),
        ("saptrel_core", "output copy into inn", [("vcm", VCM)], [
            ("xmcq1", n.sat(150, 3, c["iout"])), ("cq1 at x", n.vgs(300, 3, c["ix"]))]),
        ("saptrel_core", "follower sink copy under o", [("o", n.vgs(150, 3, c["iout_min"]))], [
            ("xmcs", n.sat(150, 3, c["follow"])), ("k", n.vgs(1, 6, c["io"])),
            ("less xmn", -n.vgs(150, 3, c["follow_min"]))]),
        ("saptrel_core", "follower sink under k", [("k", n.vgs(1, 6, c["io"]))], [
            ("xmn", n.vgs(150, 3, c["follow"])), ("xms", n.sat(40, 4, c["follow"]))]),
        ("saptrel_core", "follower drain", [("dn", n.vgs(40, 4, c["follow_min"])),
                                            ("xmn", n.vgs(150, 3, c["follow_min"]))], [
            ("k", n.vgs(1, 6, c["io"])), ("xmn", n.sat(150, 3, c["follow"]))]),

        # transconductor, side a (side b and the replica are its mirror image)
        ("saptrel_gm", "pbias", vdd, [("xmpb", p.vgs(4, 8, 2 * unit)), ("xmbp", n.sat(4, 8, 2 * unit))]),
        ("saptrel_gm", "pcas", vdd, [("xmpd", pcas), ("xmbc", n.sat(4, 8, 2 * unit))]),
        ("saptrel_gm", "xm1a at the input peak", vdd, [
            ("xmfa", p.vgs(40, 8, c["fold"])), ("less xmla", -n.vgs(4, 1, 4 * unit)),
            ("xm1a", n.sat(10, 2, unit)), ("vin", VCM + vin), ("less xm1a", -n.vgs(10, 2, unit))]),
        ("saptrel_gm", "tail at the input trough", [("vin", VCM - vin)], [
            ("xm1a", n.vgs(10, 2, unit)), ("xmta", n.sat(18, 8, 9 * unit))]),
        ("saptrel_gm", "xmia at the fold trough", [("xmfa", p.vgs(40, 8, c["fold_min"]))], [
            ("xmla", n.vgs(4, 1, 4 * unit)), ("xmia", p.sat(2, 8, unit))]),
        ("saptrel_gm", "follower a", vdd, [("xmfa", p.vgs(40, 8, c["fold"])), ("xmsa", n.sat(8, 8, 4 * unit))]),
        ("saptrel_gm", "fold a into sa", vdd, [
            ("xmfa", max(pcas - p.vgs(10, 1, c["fold"]), p.sat(40, 8, c["fold"]))),
            ("xmka", p.sat(10, 1, c["fold"])), ("vin", VCM + vin), ("less xm1a", -n.vgs(10, 2, unit))]),
        ("saptrel_gm", "output a into t", vdd, [
            ("xmoa", max(pcas - p.vgs(10, 1, c["fold"]), p.sat(40, 8, c["fold"]))),
            ("xmqa", p.sat(10, 1, c["fold"])), ("xm5a-b", n.vgs(300, 3, c["i5"]))]),
        ("saptrel_gm", "replica into inn", vdd, [
            ("xmoc", max(pcas - p.vgs(10, 1, 8 * unit), p.sat(40, 8, 8 * unit))),
            ("xmqc", p.sat(10, 1, 8 * unit)), ("vcm", VCM)]),

        # output amplifier
        ("saptrel_tia", "first stage, inn side", vdd, [
            ("xmload1", p.vgs(10, 2, TIA_BIAS)), ("xminn", n.sat(8, 4, TIA_BIAS)),
            ("vcm", VCM), ("less xminn", -n.vgs(8, 4, TIA_BIAS))]),
        ("saptrel_tia", "first stage, vcm side", vdd, [
            ("xmdrive", p.vgs(20, 1, drive)), ("xmvcm", n.sat(8, 4, TIA_BIAS)),
            ("vcm", VCM), ("less xmvcm", -n.vgs(8, 4, TIA_BIAS))]),
        ("saptrel_tia", "tail", [("vcm", VCM)], [
            ("xminn", n.vgs(8, 4, TIA_BIAS)), ("xmtail1-2", n.sat(4, 4, 2 * TIA_BIAS))]),
        ("saptrel_tia", "output at its peak", vdd, [("xmdrive", p.sat(20, 1, drive)), ("vout", VCM + vout)]),
        ("saptrel_tia", "output at its trough", [("vout", VCM - vout)], [("xmsink1-5", n.sat(20, 4, 10 * TIA_BIAS))]),
    ]


# ==============================================================================
# Table
# ==============================================================================

def evaluate(n, p, iin):
    rows = []
    for block, name, across, needs in branches(n, p, currents(iin)):
        top = sum(value for _, value in across)
        total = sum(value for _, value in needs)
        rows.append((block, name, across, needs, top, total, top - total))
    return rows


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule])


def render(rows, tracking):
    body = []
    for (block, name, across, needs, top, total, spare), other in zip(rows, tracking):
        series = ", ".join(f"{label} {value:.3f}" for label, value in needs)
        across_text = "1.62" if across[0][0] == "vdd" else " + ".join(f"{label} {value:.3f}" for label, value in across)
        status = "miss" if spare < MARGIN else "met"
        body.append((block, name, series, f"{total:.3f}", across_text, f"{spare * 1e3:.0f}", status,
                     f"{other[6] * 1e3:.0f}"))
    header = ("Block", "Branch", "Needed in series (V)", "Sum (V)", "Across (V)", "Spare (mV)", "Status",
              "Spare, Iin,dc from Io (mV)")
    return rst_table(header, body)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--doc", default="doc/headroom.rst")
    args = parser.parse_args()
    n = Device(Path(args.tables) / "nfet_ss_cold.csv")
    p = Device(Path(args.tables) / "pfet_ss_cold.csv")

    rows = evaluate(n, p, 200e-9)
    tracking = evaluate(n, p, IO)
    table = render(rows, tracking)
    print(table)
    misses = [row for row in rows if row[6] < MARGIN]
    print(f"\n{len(misses)} of {len(rows)} branches under {MARGIN * 1e3:.0f} mV of spare at ss_cold")

    doc = Path(args.doc)
    text = doc.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"headroom: {doc} lacks the table markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    doc.write_text(f"{head}{BEGIN}\n\n{table}\n\n{END}{tail}")


if __name__ == "__main__":
    main()
