#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# saptrel_core.py  Layout of the translinear core with C1 and C2
# ------------------------------------------------------------------------------

import argparse
import pathlib

import gdstk

# ==============================================================================
# Layers (GDS layer, datatype)
# ==============================================================================

LAYERS = {
    "dnwell": (64, 18), "nwell":  (64, 20), "diff":   (65, 20), "tap":    (65, 44),
    "poly":   (66, 20), "licon":  (66, 44), "polyres": (66, 13), "npc":   (95, 20),
    "nsdm":   (93, 44), "psdm":   (94, 20), "rpm":    (86, 20),
    "li":     (67, 20), "mcon":   (67, 44), "met1":   (68, 20), "via1":   (68, 44),
    "met2":   (69, 20), "via2":   (69, 44), "met3":   (70, 20), "via3":   (70, 44),
    "met4":   (71, 20), "capm":   (89, 44),
}
PINS = {"met3": (70, 16)}

# ==============================================================================
# Devices, as in the schematic
# ==============================================================================

# name     type  drain  gate  source  body   w    l
DEVICES = """
mx1        n     cx     iox   vss     vss    150  3
mx2        n     cx     iox   vss     vss    150  3
mout       n     co     ioo   vss     vss    150  3
mq1        n     cq1    ioo   vss     vss    150  3
mq2        n     cq2    ioo   vss     vss    150  3
m5a        n     iin    iin   vss     vss    150  3
m5b        n     iin    iin   vss     vss    150  3
mo1        n     g2     g2    iox     iox    150  3
m3a        n     c3     g3    iox     iox    150  3
m3b        n     c3     g3    iox     iox    150  3
md2        n     h2     h2    g2      g2     300  3
m2a        n     c2     g2    ioo     ioo    150  3
m2b        n     c2     g2    ioo     ioo    150  3
mc2a       n     vdd    h2    c2      c2     300  3
mc2b       n     vdd    h2    c2      c2     300  3
mo2a       n     g3     g3    iin     iin    150  3
mo2b       n     g3     g3    iin     iin    150  3
md3a       n     h3     h3    g3      g3     300  3
md3b       n     h3     h3    g3      g3     300  3
mc3a       n     vdd    h3    c3      c3     300  3
mc3b       n     vdd    h3    c3      c3     300  3
mcx1       n     dx     g2    cx      cx     150  3
mcx2       n     dx     g2    cx      cx     150  3
mco        n     dout   g2    co      co     150  3
mcq1       n     iout   g2    cq1     cq1    150  3
mcq2       n     iin    g2    cq2     cq2    150  3
mn         n     dn     k     n       n      150  3
ms         n     n      dg    vss     vss    40   2
msc        n     cs     dg    vss     vss    40   2
mcs        n     ioo    k     cs      cs     150  3
mk         n     k      k     vss     vss    4    6
mpb0       p     pb0    pbg   vdd     vdd    80   8
mpbc0      p     pbg    iob   pb0     pb0    40   1
mpb1       p     pb1    pbf   vdd     vdd    80   8
mpbc1      p     h2     iob   pb1     pb1    40   1
mpb2       p     pb2    pbf   vdd     vdd    80   8
mpbc2      p     h3     iob   pb2     pb2    40   1
mpb3       p     pb3    pbf   vdd     vdd    80   8
mpbc3      p     h3     iob   pb3     pb3    40   1
mpb4       p     pb4    pbf   vdd     vdd    80   8
mpbc4      p     k      iob   pb4     pb4    40   1
mpo0       p     po0    pog   vdd     vdd    40   4
mpoc0      p     pog    dout  po0     po0    40   1
mpo1       p     po1    pog   vdd     vdd    40   4
mpoc1      p     dn     dout  po1     po1    40   1
mpo2       p     po2    pog   vdd     vdd    40   4
mpoc2      p     ioo    dout  po2     po2    40   1
mpx0       p     px0    pxg   vdd     vdd    80   4
mpxc0      p     pxg    dx    px0     px0    40   1
mpx1       p     px0    pxg   vdd     vdd    80   4
mpxc1      p     pxg    dx    px0     px0    40   1
mpx2       p     px2    pxg   vdd     vdd    80   4
mpxc2      p     iin    dx    px2     px2    40   1
mpx3       p     px2    pxg   vdd     vdd    80   4
mpxc3      p     iin    dx    px2     px2    40   1
"""

# name     first  second  width  length  segment  (res_high_po)
RESISTORS = """
rb         pbg    iob     0.69   520     26
ro         pog    dout    0.69   520     26
rx         pxg    dx      0.69   260     26
rf         fz     vss     0.69   200     25
rbf        pbg    pbf     0.35   72000   300
"""

# capacitor  top   bottom  units  (cap_mim_m3_1, 30 um by 30 um)
CAPACITORS = """
c1           iox   n       44
c2           iox   ioo     44
cf           dn    fz      11
ck           k     vss     22
cb           pbf   vdd     32
"""

PORTS = ["vdd", "vss", "iin", "iox", "ioo", "iob", "iout", "dn", "dg", "n"]

# ==============================================================================
# Placement
# ==============================================================================

# Each block is a line of cells that share one set of buses, stacked from the
# top down. A cell lists its pairs of fingers from left to right and names the
# body net of its own well (a p-well pocket in a tub, or an n-well).

LOOP_ROW = ["mx1", "m5a", "mq1", "mout", "m5b", "mx2", "mq2"] * 3

# block       well     cells: (finger width, body, pairs), or resistor and capacitor names
BLOCKS = [
    ("bias",   "nwell", [(20, "vdd", "mpb4 mpb3 mpb2 mpb1 mpb0 mpb0 mpb1 mpb2 mpb3 mpb4"),
                         (10, "pb0", "mpbc0 mpbc0"), (10, "pb1", "mpbc1 mpbc1"), (10, "pb2", "mpbc2 mpbc2"),
                         (10, "pb3", "mpbc3 mpbc3"), (10, "pb4", "mpbc4 mpbc4")]),
    ("iout",   "nwell", [(10, "vdd", "mpo2 mpo1 mpo0 mpo0 mpo1 mpo2"),
                         (10, "po0", "mpoc0 mpoc0"), (10, "po1", "mpoc1 mpoc1"), (10, "po2", "mpoc2 mpoc2")]),
    ("ix",     "nwell", [(20, "vdd", "mpx3 mpx2 mpx1 mpx0 mpx0 mpx1 mpx2 mpx3"),
                         (10, "px0", "mpxc0 mpxc1 mpxc1 mpxc0"), (10, "px2", "mpxc2 mpxc3 mpxc3 mpxc2")]),
    ("res",    "res",   ["rb", "ro", "rx", "rf"]),
    ("tub1",   "dnw",   [(25, "iox", "m3a mo1 m3b m3a mo1 m3b m3a mo1 m3b"),
                         (25, "g2",  "md2 md2 md2 md2 md2 md2"),
                         (25, "ioo", "m2a m2b m2a m2b m2a m2b")]),
    ("tub2",   "dnw",   [(25, "c2",  "mc2a mc2b mc2a mc2b mc2a mc2b mc2a mc2b mc2a mc2b mc2a mc2b"),
                         (25, "iin", "mo2a mo2b mo2a mo2b mo2a mo2b"),
                         (25, "co",  "mco mco mco")]),
    ("tub3",   "dnw",   [(25, "g3",  "md3a md3b md3a md3b md3a md3b md3a md3b md3a md3b md3a md3b"),
                         (25, "cx",  "mcx1 mcx2 mcx1 mcx2 mcx1 mcx2"),
                         (25, "cq1", "mcq1 mcq1 mcq1")]),
    ("tub4",   "dnw",   [(25, "c3",  "mc3a mc3b mc3a mc3b mc3a mc3b mc3a mc3b mc3a mc3b mc3a mc3b"),
                         (25, "cq2", "mcq2 mcq2 mcq2"),
                         (25, "n",   "mn mn mn"),
                         (25, "cs",  "mcs mcs mcs")]),
    ("follow", "sub",   [(10, "vss", "ms msc msc ms"), (2, "vss", "mk")]),
    ("loopa",  "sub",   [(12.5, "vss", " ".join(LOOP_ROW))]),
    ("loopb",  "sub",   [(12.5, "vss", " ".join(reversed(LOOP_ROW)))]),
]

# Blocks under the capacitor array, stacked from the top down. A capacitor
# row lists (capacitor, units).
SIDE = [
    ("filter", "mim",   [("cf", 11)]),
    ("hold1",  "mim",   [("ck", 11)]),
    ("hold2",  "mim",   [("ck", 11)]),
    ("bias1",  "mim",   [("cb", 11)]),
    ("bias2",  "mim",   [("cb", 11)]),
    ("bias3",  "mim",   [("cb", 10)]),
]

# Blocks under the others at the left, reaching under the trunks. Every bus of
# theirs must lie below them.
BELOW = [
    ("bias4",  "res",   ["rbf"]),
]

# Trunks run up the channel between the blocks and the capacitor array, in this
# order from the left. The array's nets come last, nearest to it.
TRUNKS = ["vdd", "vss", "iin", "iob", "iout", "dn", "dg", "k", "g2", "h2", "g3", "h3", "cx", "co",
          "cq1", "cq2", "c2", "c3", "cs", "fz", "dx", "dout", "pbg", "pbf", "pog", "pxg", "iox", "ioo", "n"]

# ==============================================================================
# Geometry (nm)
# ==============================================================================

GAP         = 450     # diffusion between gates, one contact column
HEAD        = 500     # gate contact head above the diffusion
RING_TAP    = 410     # tap ring width, contact plus 120 each side
RING_IN     = 400     # diffusion to its own tap ring
WELL_RING   = 1600    # n-well ring of a tub, 1200 of it over deep n-well
WELL_GAP    = 1300    # n-well strip between pockets
BUS_W       = 500
BUS_PITCH   = 900
TRUNK_W     = 500
TRUNK_PITCH = 1000
BLOCK_GAP   = 2500
RES_SPACE   = 480     # poly between resistor stripes

MIM         = 30000   # capm side
MIM_GAP_X   = 2000    # capm to capm across a column gap
MIM_GAP_Y   = 4000    # capm to capm across a row gap, which holds one met3 bus
MIM_BUS     = 1000
MIM_COLS    = 11
MIM_ROWS    = 8


def table(text):
    return [line.split() for line in text.strip().splitlines()]


DEVICE = {row[0]: dict(zip(("type", "d", "g", "s", "b"), row[1:6]), w=float(row[6]), l=float(row[7]))
          for row in table(DEVICES)}


def snap(value):
    return int(round(value / 5.0)) * 5


# ==============================================================================
# Drawing primitives
# ==============================================================================

class Sheet:
    """Rectangles and polygons in nm, until written as a cell."""

    def __init__(self):
        self.shapes, self.labels = [], []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.shapes.append((layer, x0, y0, x1, y1))

    def polygon(self, layer, polygon):
        self.shapes.append((layer, polygon))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """An array of square cuts centred in a box."""
        pitch = size + space
        nx = max(1, (x1 - x0 - size) // pitch + 1)
        ny = max(1, (y1 - y0 - size) // pitch + 1)
        sx = x0 + (x1 - x0 - (nx - 1) * pitch - size) // 2
        sy = y0 + (y1 - y0 - (ny - 1) * pitch - size) // 2
        for i in range(int(nx)):
            for j in range(int(ny)):
                self.box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def label(self, layer, text, x, y, w=500, h=500):
        self.box(layer, x - w // 2, y - h // 2, x + w // 2, y + h // 2)
        self.shapes.append(("pin:" + layer, x - w // 2, y - h // 2, x + w // 2, y + h // 2))
        self.labels.append((layer, text, x, y))

    def extent(self):
        boxes = [s[1:] for s in self.shapes if len(s) == 5]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

    def cell(self, name):
        cell = gdstk.Cell(name)
        for shape in self.shapes:
            layer = shape[0]
            number = PINS[layer[4:]] if layer.startswith("pin:") else LAYERS[layer]
            if len(shape) == 5:
                x0, y0, x1, y1 = shape[1:]
                cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                         layer=number[0], datatype=number[1]))
            else:
                polygon = shape[1].copy().scale(0.001, 0.001, (0, 0))
                polygon.layer, polygon.datatype = number
                cell.add(polygon)
        for layer, text, x, y in self.labels:
            number = PINS[layer]
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number[0], texttype=number[1]))
        return cell


def via1(sheet, x, y):
    sheet.box("via1", x - 75, y - 75, x + 75, y + 75)
    sheet.box("met1", x - 175, y - 175, x + 175, y + 175)
    sheet.box("met2", x - 175, y - 175, x + 175, y + 175)


def via2(sheet, x, y):
    sheet.box("via2", x - 100, y - 100, x + 100, y + 100)
    sheet.box("met2", x - 250, y - 250, x + 250, y + 250)
    sheet.box("met3", x - 250, y - 250, x + 250, y + 250)


def via3(sheet, x, y):
    sheet.box("via3", x - 100, y - 100, x + 100, y + 100)
    sheet.box("met3", x - 250, y - 250, x + 250, y + 250)
    sheet.box("met4", x - 250, y - 250, x + 250, y + 250)


# ==============================================================================
# Transistor rows
# ==============================================================================

def expand(pairs):
    """Strip nets and gates of a row: [net, (device, gate, l), net, ...]."""
    sequence = []
    for name in pairs.split():
        device = DEVICE[name]
        gate = (name, device["g"], device["l"])
        pair = [device["s"], gate, device["d"], gate, device["s"]]
        if sequence:
            assert sequence[-1] == pair[0], f"{name} does not share its source"
            pair = pair[1:]
        sequence += pair
    return sequence


def row(sheet, x, finger, kind, pairs, wanted):
    """Fingers from x rightwards, diffusion from y = 0 to the finger width.
    Returns the diffusion box and the connections [(net, x, y, side)]."""
    finger = snap(finger * 1000)
    links, cursor = [], x
    for item in expand(pairs):
        if isinstance(item, str):
            left, cursor = cursor, cursor + GAP
            middle = left + GAP // 2
            sheet.cuts("licon", middle - 85, 150, middle + 85, finger - 150, 170, 170)
            sheet.box("li", middle - 125, 70, middle + 125, finger - 70)
            sheet.cuts("mcon", middle - 85, 150, middle + 85, finger - 150, 170, 190)
            sheet.box("met1", middle - 165, 90, middle + 165, finger - 90)
            links.append((item, middle, finger - 90, "down"))
        else:
            device, gate, length = item
            length = snap(length * 1000)
            wanted[device] = wanted.get(device, 0) + finger
            left, cursor = cursor, cursor + length
            middle = left + length // 2
            sheet.box("poly", left, -200, cursor, finger + HEAD)
            sheet.cuts("licon", left + 50, finger + 250, cursor - 50, finger + 420, 170, 170)
            sheet.box("li", left, finger + 170, cursor, finger + HEAD)
            sheet.cuts("mcon", left + 100, finger + 250, cursor - 100, finger + 420, 170, 190)
            sheet.box("met1", left + 40, finger + 190, cursor - 40, finger + 480)
            sheet.box("met1", middle - 165, finger + 190, middle + 165, finger + 480)
            links.append((gate, middle, finger + 190, "up"))
    sheet.box("diff", x, 0, cursor, finger)
    sheet.box("npc", x, finger + 150, cursor, finger + 520)
    sheet.box("nsdm" if kind == "n" else "psdm", x - 125, -125, cursor + 125, finger + 125)
    return (x, 0, cursor, finger), links


def ring(sheet, box, kind, net):
    """A tap ring whose inside is box, tied on its left side. Returns its outside and the tie."""
    x0, y0, x1, y1 = box
    w, half = RING_TAP, RING_TAP // 2
    sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w), (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
    for n, (a, b, c, d) in enumerate(sides):
        sheet.box("tap", a, b, c, d)
        sheet.box("li", a, b, c, d)
        if n < 2:
            sheet.cuts("licon", a + 120, b + 120, c - 120, d - 120, 170, 170)
        else:
            sheet.cuts("licon", a + 120, b + 200, c - 120, d - 200, 170, 170)
    for a, b, c, d in sides:
        sheet.box("nsdm" if kind == "n" else "psdm", a - 125, b - 125, c + 125, d + 125)
    tie = x0 - half
    sheet.box("mcon", tie - 85, y0 + 300, tie + 85, y0 + 470)
    sheet.box("met1", tie - 165, y0 + 240, tie + 165, y0 + 530)
    return (x0 - w, y0 - w, x1 + w, y1 + w), (net, tie, y0 + 530, "down")


def grow(box, d):
    return (box[0] - d, box[1] - d, box[2] + d, box[3] + d)


def bounds(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


# ==============================================================================
# Blocks
# ==============================================================================

def transistors(sheet, well, cells, wanted):
    """A line of transistor cells in their rings and wells. Returns the connections."""
    links, outsides, holes, x = [], [], [], 0
    for finger, body, pairs in cells:
        kind = "p" if well == "nwell" else "n"
        diffusion, found = row(sheet, x, finger, kind, pairs, wanted)
        inside = (diffusion[0] - RING_IN, -500, diffusion[2] + RING_IN, diffusion[3] + HEAD + 320)
        outside, tie = ring(sheet, inside, "n" if kind == "p" else "p", body)
        links += found + [tie]
        outsides.append(outside)
        holes.append(grow(outside, 300))
        x = outside[2] + (300 + WELL_GAP + 300 if well == "dnw" else 2000) + RING_TAP + RING_IN
    if well == "nwell":
        for outside in outsides:
            sheet.box("nwell", *grow(outside, 300))
    if well == "dnw":
        inner = bounds(holes)
        outer = grow(inner, WELL_RING)
        well_shape = gdstk.boolean(gdstk.rectangle(outer[:2], outer[2:]),
                                   [gdstk.rectangle(h[:2], h[2:]) for h in holes], "not")
        for polygon in well_shape:
            sheet.polygon("nwell", polygon)
        sheet.box("dnwell", *grow(outer, -400))
        _, tie = ring(sheet, grow(inner, 300), "n", "vdd")
        links.append(tie)
        _, tie = ring(sheet, grow(outer, 300), "p", "vss")
        links.append(tie)
    return links


def resistors(sheet, names):
    """Series chains of res_high_po stripes, every terminal at the bottom."""
    links, x, tallest, right = [], 0, 0, 0
    for name in names:
        first, second, width, length, segment = next(r[1:] for r in table(RESISTORS) if r[0] == name)
        width, segment = snap(float(width) * 1000), int(segment) * 1000
        pitch = width + RES_SPACE
        tallest = max(tallest, segment)
        count = int(length) * 1000 // segment
        assert count % 2 == 0 and count * segment == int(length) * 1000, name
        for i in range(count):
            left = x + i * pitch
            right = left + width
            middle = left + width // 2
            sheet.box("poly", left, -2080, right, segment + 2080)
            sheet.box("polyres", left, 0, right, segment)
            for bottom in (-2000, segment):
                sheet.box("licon", middle - 95, bottom, middle + 95, bottom + 2000)
            sheet.box("li", left, -2080, right, 80)
            sheet.box("li", left, segment - 80, right, segment + 2080)
            if i < count - 1:
                if i % 2 == 0:
                    sheet.box("li", left, segment + 1000, left + pitch + width, segment + 2080)
                else:
                    sheet.box("li", left, -2080, left + pitch + width, -1000)
            if i in (0, count - 1):
                sheet.cuts("mcon", left + 80, -2000, right - 80, -80, 170, 190)
                sheet.box("met1", left + 50, -2050, right - 50, -30)
                links.append((first if i == 0 else second, middle, -30, "down"))
        x += count * pitch + 1170
    sheet.box("rpm", -290, -2280, right + 290, tallest + 2280)
    sheet.box("npc", -95, -2175, right + 95, tallest + 2175)
    sheet.box("psdm", -490, -2480, right + 490, tallest + 2480)
    _, tie = ring(sheet, (-1290, -3280, right + 1290, tallest + 3280), "p", "vss")
    return links + [tie]


def top_plate(sheet, x, y):
    """Met4 on a unit's capm as one cross of thin strips."""
    # Magic counts met4 over met3 inside the capm as wiring capacitance, which
    # the capm shields in silicon, so the top plate is kept to a thin cross.
    middle = MIM // 2
    sheet.box("met4", x + 200, y + middle - 300, x + MIM - 200, y + middle + 300)
    sheet.box("met4", x + middle - 300, y + 200, x + middle + 300, y + MIM - 200)
    sheet.cuts("via3", x + 500, y + middle - 100, x + MIM - 500, y + middle + 100, 200, 2300)
    sheet.cuts("via3", x + middle - 100, y + 500, x + middle + 100, y + MIM - 500, 200, 2300)


def drop(sheet, x, y, layer):
    """Vias from met3 or met4 at (x, y) down to a met1 stub, stepped to the right."""
    if layer == "met4":
        via3(sheet, x, y)
        sheet.box("met3", x, y - 250, x + 800, y + 250)
        x += 800
    via2(sheet, x, y)
    sheet.box("met2", x, y - 250, x + 800, y + 250)
    via1(sheet, x + 800, y)
    return x + 800, y + 175


def capacitor_row(sheet, groups, drawn):
    """Unit capacitors in a row, bottom plates on a met3 bus below, top plates strapped on met4."""
    links, x = [], 0
    for name, units in groups:
        top_net, bottom_net, _ = next(r[1:] for r in table(CAPACITORS) if r[0] == name)
        drawn[name] = drawn.get(name, 0) + units
        first = x
        for i in range(units):
            sheet.box("capm", x, 0, x + MIM, MIM)
            sheet.box("met3", x - 140, -140, x + MIM + 140, MIM + 140)
            top_plate(sheet, x, 0)
            sheet.box("met3", x + MIM // 2 - 1000, -140, x + MIM // 2 + 1000, -2000)
            if i < units - 1:
                sheet.box("met4", x + MIM - 200, MIM // 2 - 1000, x + MIM + MIM_GAP_X + 200, MIM // 2 + 1000)
            x += MIM + MIM_GAP_X
        sheet.box("met3", first - 140, -2500, x - MIM_GAP_X + 140, -1500)
        links.append((bottom_net, *drop(sheet, first, -2000, "met3"), "down"))
        sheet.box("met4", first + MIM // 2 - 300, 200, first + MIM // 2 + 300, -5250)
        links.append((top_net, *drop(sheet, first + MIM // 2, -5000, "met4"), "down"))
        x += 4000
    return links


def buses(sheet, links, trunk_x):
    """Met2 buses above and below the block, fed by met1 stubs. Returns the trunk taps [(net, y)]."""
    x0, y0, x1, y1 = sheet.extent()
    taps = []
    for side, edge, step in (("down", y0 - 1000, -BUS_PITCH), ("up", y1 + 1000, BUS_PITCH)):
        mine = [link for link in links if link[3] == side]
        nets = sorted({link[0] for link in mine}, key=lambda net: (net in trunk_x, net))
        for slot, net in enumerate(nets):
            y = edge + slot * step
            xs = [link[1] for link in mine if link[0] == net]
            for _, x, start, _ in (link for link in mine if link[0] == net):
                sheet.box("met1", x - 165, start, x + 165, y - 175 if side == "down" else y + 175)
                via1(sheet, x, y)
            ends = xs + ([trunk_x[net]] if net in trunk_x else [])
            sheet.box("met2", min(ends) - 250, y - BUS_W // 2, max(ends) + 250, y + BUS_W // 2)
            if net in trunk_x:
                via2(sheet, trunk_x[net], y)
                taps.append((net, y))
            else:
                assert len(xs) > 1, f"net {net} has one connection"
    return taps


# ==============================================================================
# Capacitor array
# ==============================================================================

def capacitors(sheet, left, bottom):
    """C1 and C2 as a checkerboard of units in a ring of dummies tied to vss.
    Returns the points where n, ioo and vss leave on met2, and iox on met4."""
    caps = {row[0]: row[1:] for row in table(CAPACITORS)}
    top_net = caps["c1"][0]
    assert caps["c2"][0] == top_net and int(caps["c1"][2]) == int(caps["c2"][2]) == MIM_COLS * MIM_ROWS // 2
    pitch_x, pitch_y = MIM + MIM_GAP_X, MIM + MIM_GAP_Y
    gap_net = {k: caps["c2"][1] if k % 2 == 0 else caps["c1"][1] for k in range(MIM_ROWS + 1)}
    spine = {caps["c1"][1]: left - 4000, caps["c2"][1]: left - 7000}
    last = left + MIM_COLS * pitch_x + MIM + 140

    def gap_y(k):
        return bottom + k * pitch_y + MIM + MIM_GAP_Y // 2

    # units
    for i in range(MIM_COLS + 2):
        for j in range(MIM_ROWS + 2):
            x, y = left + i * pitch_x, bottom + j * pitch_y
            sheet.box("capm", x, y, x + MIM, y + MIM)
            sheet.box("met3", x - 140, y - 140, x + MIM + 140, y + MIM + 140)
            if 1 <= i <= MIM_COLS and 1 <= j <= MIM_ROWS:
                top_plate(sheet, x, y)
                net = caps["c1"][1] if (i + j) % 2 == 0 else caps["c2"][1]
                k = j - 1 if gap_net[j - 1] == net else j
                edge = y - 140 if k == j - 1 else y + MIM + 140
                sheet.box("met3", x + MIM // 2 - 1000, edge, x + MIM // 2 + 1000, gap_y(k))
                if i < MIM_COLS:
                    sheet.box("met4", x + MIM - 200, y + MIM // 2 - 1000, x + pitch_x + 200, y + MIM // 2 + 1000)
                if j < MIM_ROWS:
                    sheet.box("met4", x + MIM // 2 - 1000, y + MIM - 200, x + MIM // 2 + 1000, y + pitch_y + 200)
                continue

            # dummy, top plate shorted to its bottom plate on an outward extension
            sheet.cuts("via3", x + 500, y + 500, x + MIM - 500, y + MIM - 500, 200, 2300)
            sheet.box("met4", x + 200, y + 200, x + MIM - 200, y + MIM - 200)
            if i in (0, MIM_COLS + 1):
                sign = -1 if i == 0 else 1
                edge = x if i == 0 else x + MIM
                ext = (edge, y - 140, edge + sign * 1340, y + MIM + 140)
                sheet.box("met3", *ext)
                sheet.box("met4", edge - sign * 200, y + 200, edge + sign * 850, y + MIM - 200)
                for t in range(y + 1000, y + MIM - 1000, 2000):
                    sheet.box("via3", edge + sign * 400, t, edge + sign * 600, t + 200)
                    sheet.box("via2", edge + sign * 900, t + 1000, edge + sign * 1100, t + 1200)
            else:
                sign = -1 if j == 0 else 1
                edge = y if j == 0 else y + MIM
                sheet.box("met3", x - 140, edge, x + MIM + 140, edge + sign * 1340)
                sheet.box("met4", x + 200, edge - sign * 200, x + MIM - 200, edge + sign * 850)
                for t in range(x + 1000, x + MIM - 1000, 2000):
                    sheet.box("via3", t, edge + sign * 400, t + 200, edge + sign * 600)
                    sheet.box("via2", t + 1000, edge + sign * 900, t + 1200, edge + sign * 1100)

    # vss ring under the dummy extensions
    x0, y0 = left - 1300, bottom - 1300
    x1, y1 = left + (MIM_COLS + 1) * pitch_x + MIM + 1300, bottom + (MIM_ROWS + 1) * pitch_y + MIM + 1300
    for box in ((x0, y0, x1, y0 + 600), (x0, y1 - 600, x1, y1), (x0, y0, x0 + 600, y1), (x1 - 600, y0, x1, y1)):
        sheet.box("met2", *box)

    # bottom plate buses and spines
    for k in range(MIM_ROWS + 1):
        net, y = gap_net[k], gap_y(k)
        if net == caps["c1"][1]:
            sheet.box("met3", spine[net] - 500, y - MIM_BUS // 2, last, y + MIM_BUS // 2)
        else:
            jog = spine[caps["c1"][1]] + 1250
            sheet.box("met3", jog - 250, y - MIM_BUS // 2, last, y + MIM_BUS // 2)
            via2(sheet, jog, y)
            sheet.box("met2", spine[net] - 250, y - 250, jog + 250, y + 250)
            via2(sheet, spine[net], y)
    exits = {"vss": y0 + 300}
    for n, net in enumerate(spine):
        exits[net] = y0 - 1500 - n * 1500
        sheet.box("met3", spine[net] - 500, exits[net] - 250, spine[net] + 500, gap_y(MIM_ROWS) + 500)
        via2(sheet, spine[net], exits[net])
    starts = {"vss": x0, caps["c1"][1]: spine[caps["c1"][1]], caps["c2"][1]: spine[caps["c2"][1]]}

    # top plate exit along the lowest gap
    sheet.box("met4", left + pitch_x + MIM // 2 - 1000, gap_y(0), left + pitch_x + MIM // 2 + 1000, bottom + pitch_y + 200)
    return exits, starts, (top_net, gap_y(0), left + pitch_x + MIM // 2 + 1000)


# ==============================================================================
# Assembly
# ==============================================================================

def move(top, sheet, dx, dy):
    top.shapes += [(s[0], s[1] + dx, s[2] + dy, s[3] + dx, s[4] + dy) if len(s) == 5
                   else (s[0], s[1].copy().translate(dx, dy)) for s in sheet.shapes]


def assemble():
    top, wanted, drawn, taps, y = Sheet(), {}, {}, [], 0
    blocks, side, below = [], [], []
    for group, listed in ((blocks, BLOCKS), (side, SIDE), (below, BELOW)):
        for name, well, cells in listed:
            sheet = Sheet()
            if well == "res":
                links = resistors(sheet, cells)
            elif well == "mim":
                links = capacitor_row(sheet, cells, drawn)
            else:
                links = transistors(sheet, well, cells, wanted)
            group.append((name, sheet, links))
    channel = max(sheet.extent()[2] for _, sheet, _ in blocks) + 3000
    every = blocks + side + below
    used = {link[0] for _, _, links in every for link in links}
    nets = [net for net in TRUNKS if net in used or net in ("iox", "ioo", "n")]
    missing = {net for net in used if sum(net in {l[0] for l in links} for _, _, links in every) > 1} - set(nets)
    assert not missing, f"nets between blocks without a trunk: {missing}"
    trunk_x = {net: channel + i * TRUNK_PITCH for i, net in enumerate(nets)}

    # blocks, from the top down
    for name, sheet, links in blocks:
        local = buses(sheet, links, trunk_x)
        x0, y0, x1, y1 = sheet.extent()
        dy = y - y1
        move(top, sheet, 0, dy)
        taps += [(net, t + dy) for net, t in local]
        y = y0 + dy - BLOCK_GAP

    # capacitor array, its lowest edge below the last block
    left = trunk_x[nets[-1]] + 12000
    exits, starts, (top_net, top_y, top_x) = capacitors(top, left, y - 6000)
    for net, t in exits.items():
        sheet_x = starts[net]
        top.box("met2", trunk_x[net] - 250, t - 300, sheet_x + 300, t + 300)
        via2(top, trunk_x[net], t)
        taps.append((net, t))
    top.box("met4", trunk_x[top_net] - 250, top_y - 1000, top_x, top_y + 1000)
    via3(top, trunk_x[top_net], top_y)
    taps.append((top_net, top_y))

    # blocks under the array, from the top down
    # Their buses run left to the trunks below the last block, where no bus of
    # the blocks beside the channel can cross them.
    start = top.extent()[1] - BLOCK_GAP
    for group, x in ((side, left), (below, 0)):
        y = start
        for name, sheet, links in group:
            assert group is side or all(link[3] == "down" for link in links), name
            dx = x - sheet.extent()[0]
            local = buses(sheet, links, {net: t - dx for net, t in trunk_x.items()})
            dy = y - sheet.extent()[3]
            move(top, sheet, dx, dy)
            assert group is side or sheet.extent()[2] + dx < left - 1000, name
            taps += [(net, t + dy) for net, t in local]
            y = sheet.extent()[1] + dy - BLOCK_GAP

    # trunks and port labels
    for net in nets:
        ys = [t for n, t in taps if n == net]
        top.box("met3", trunk_x[net] - TRUNK_W // 2, min(ys) - 250, trunk_x[net] + TRUNK_W // 2, max(ys) + 250)
        if net in PORTS:
            top.label("met3", net, trunk_x[net], max(ys))
    for device, width in wanted.items():
        assert abs(width - DEVICE[device]["w"] * 1000) < 1, f"{device}: drawn {width / 1000} um wide"
    for row in table(CAPACITORS)[2:]:
        assert drawn.get(row[0]) == int(row[3]), f"{row[0]}: {drawn.get(row[0])} units drawn"
    return top, sorted(set(DEVICE) - set(wanted))


def main():
    parser = argparse.ArgumentParser(description="Write the GDS of saptrel_core.")
    parser.add_argument("--out", default="build/layout/saptrel_core.gds")
    args = parser.parse_args()
    sheet, undrawn = assemble()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(sheet.cell("saptrel_core"))
    path = pathlib.Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    x0, y0, x1, y1 = sheet.extent()
    print(f"wrote {path}: {(x1 - x0) / 1000:.1f} um by {(y1 - y0) / 1000:.1f} um")
    if undrawn:
        print("not drawn:", " ".join(undrawn))


if __name__ == "__main__":
    main()
