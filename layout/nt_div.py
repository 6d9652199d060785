#!/usr/bin/env python3
"""Draws the divider core nt_div into build/layout/nt_div.gds and makes its datasheet picture doc/nt_div_layout.png."""

import struct
import sys
import zlib
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/nt_div.gds"
PNG = ROOT / "doc/nt_div_layout.png"

# layers (number, datatype), from the kit's sg13g2.lyp
ACTIV, GATPOLY, CONT, NSD, PSD, NWELL = (1, 0), (5, 0), (6, 0), (7, 0), (14, 0), (31, 0)
SALBLOCK, EXTBLOCK, POLYRES = (28, 0), (111, 0), (128, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)

# rule values used below, from the kit's sg13g2_tech.json
CONT_SIZE = 0.16
VIA_SIZE = 0.19
CONT_IN_ACTIV = 0.07     # Cnt.c
CONT_TO_GATE = 0.11      # Cnt.f
GATE_CONT_TO_ACTIV = 0.14  # Cnt.e
POLY_AROUND_CONT = 0.07  # Cnt.d
POLY_ENDCAP = 0.18       # Gat.c
M1_ENDCAP = 0.05         # M1.c1
VIA_ENDCAP = 0.05        # V1.c1, V2.c1
STRAP = 0.22             # Metal1 strap that takes a Via1
LINE = 0.20              # Metal2 and Metal3 lines
LINE_PITCH = 0.42

# ladder unit, w=2.2u l=17u, source on the left
UNIT_W, UNIT_L = 1.8, 14.0
SOURCE_DRAIN = CONT_IN_ACTIV + CONT_SIZE + CONT_TO_GATE
UNIT_LENGTH = 2 * SOURCE_DRAIN + UNIT_L
HEAD_TOP = UNIT_W + GATE_CONT_TO_ACTIV + CONT_SIZE + POLY_AROUND_CONT
X_PITCH, Y_PITCH = UNIT_LENGTH + 0.22, UNIT_W + 0.75

# local heights of the straps, the gate via and the Metal3 tracks inside one row
SOURCE_Y = 0.21
DRAIN_Y = UNIT_W - 0.23
GATE_Y = UNIT_W + 0.22
TRACK_Y = (0.60, 1.05, UNIT_W + 0.59)

UNITS = {  # drain, gate, source, as in the schematic
    "XREP": ("IREF", "IREF", "VSS"),
    "XR4": ("A4", "VG", "VSS"), "XR3": ("A3", "VG", "A4"), "XR2": ("A2", "VG", "A3"),
    "XR1": ("A1", "VG", "A2"), "XR0": ("A0", "VG", "A1"),
    "XT1": ("NT", "VG", "A0"), "XT2": ("DUMP", "VG", "NT"),
    "XB5": ("N5", "VG", "VSS"), "XB4": ("N4", "VG", "A4"), "XB3": ("N3", "VG", "A3"),
    "XB2": ("N2", "VG", "A2"), "XB1": ("N1", "VG", "A1"), "XB0": ("N0", "VG", "A0"),
    **{f"XSO{bit}": ("OUT", f"T{bit}", f"N{bit}") for bit in range(6)},
    **{f"XSD{bit}": ("DUMP", f"C{bit}", f"N{bit}") for bit in range(6)},
    "DUMMY": ("VSS", "VSS", "VSS"),
}

# Common centroid, top row first. The source-side units fill the middle five rows around XB5, and each bit's
# switch pair sits point-symmetric in the outer rows, T switches above and C switches below.
PLACEMENT = [
    ["XSO1", "XSO2", "XSO0"],
    ["XSO4", "XSO5", "XSO3"],
    ["DUMMY", "XB1", "XT2"],
    ["XR0", "XB3", "XR2"],
    ["XR4", "XB5", "XB4"],
    ["XB2", "XR3", "XR1"],
    ["XT1", "XB0", "XREP"],
    ["XSD3", "XSD5", "XSD4"],
    ["XSD0", "XSD2", "XSD1"],
]

GROUPS = {
    "MSB branch": ["XB5", "XSO5", "XSD5"],
    "other branches": [f"{kind}{bit}" for kind in ("XB", "XSO", "XSD") for bit in range(5)],
    "rungs": [f"XR{bit}" for bit in range(5)],
    "termination": ["XT1", "XT2"],
    "replica": ["XREP"],
}

# Metal3 tracks that join a net's lines across the columns: array row (0 at the bottom) and track in that row
TRACKS = {
    "DUMP": (2, 0), "N0": (3, 0), "A0": (3, 1), "N2": (4, 0), "A2": (4, 1), "NT": (4, 2),
    "N4": (5, 0), "A4": (5, 1), "VG": (5, 2), "N3": (6, 0), "A1": (6, 1), "A3": (6, 2),
    "N1": (7, 0), "OUT": (8, 1),
}

# Metal2 line order inside a column, left to right
LINE_ORDER = ["VSS", "IREF", "VG", "A0", "A1", "A2", "A3", "A4", "NT",
              "N0", "N1", "N2", "N3", "N4", "N5", "OUT", "DUMP",
              "T0", "T1", "T2", "T3", "T4", "T5", "C0", "C1", "C2", "C3", "C4", "C5"]

# PMOS fingers bottom to top: XDD (DUMP diode), then the mirror pair XOD (A, gate and drain on OUT) and XOC (B)
# as AABBBBAA, each group between dummies. XDD only holds DUMP near OUT, so it is not matched to the pair.
MIRROR_W, MIRROR_L = 5.0, 2.0
MIRROR_GATES = ["VDD", "DUMP", "DUMP", "DUMP", "DUMP", "VDD",
                "OUT", "OUT", "OUTF", "OUTF", "OUTF", "OUTF", "OUT", "OUT", "VDD"]
MIRROR_STRIPES = ["VDD", "VDD", "DUMP", "VDD", "DUMP", "VDD", "VDD",
                  "OUT", "VDD", "ITUNE", "VDD", "ITUNE", "VDD", "OUT", "VDD", "VDD"]
MIRROR_LINES = {"OUT": 0.66, "DUMP": 1.58, "VDD": 2.5, "ITUNE": 4.1}
DIODES = ("OUT", "DUMP")

# filter resistor, rhigh w=0.5u l=4u
RES_W, RES_L = 0.5, 4.0
SALBLOCK_TO_CONT = 0.20  # Rhi.d


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def spread(start, stop, size, pitch):
    """Centres of as many cuts of `size` as fit between start and stop at `pitch` or more, centred."""
    count = int((stop - start - size) / pitch + 1e-9) + 1
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]


def via(cell, layer, x, y):
    square(cell, layer, x, y, VIA_SIZE)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=25))


# Unit

def nmos_unit():
    cell = gdstk.Cell("nt_div_unit")
    box(cell, ACTIV, 0, 0, UNIT_LENGTH, UNIT_W)
    box(cell, GATPOLY, SOURCE_DRAIN, -POLY_ENDCAP, SOURCE_DRAIN + UNIT_L, HEAD_TOP)

    # source and drain
    for x in (CONT_IN_ACTIV, UNIT_LENGTH - CONT_IN_ACTIV - CONT_SIZE):
        for y in spread(CONT_IN_ACTIV, UNIT_W - CONT_IN_ACTIV, CONT_SIZE, 0.34):
            square(cell, CONT, x + CONT_SIZE / 2, y, CONT_SIZE)
        box(cell, METAL1, x, CONT_IN_ACTIV - M1_ENDCAP, x + CONT_SIZE, UNIT_W - CONT_IN_ACTIV + M1_ENDCAP)

    # gate contacts along the head
    y = UNIT_W + GATE_CONT_TO_ACTIV + CONT_SIZE / 2
    xs = spread(0.61, UNIT_LENGTH - 0.61, CONT_SIZE, 0.7)
    for x in xs:
        square(cell, CONT, x, y, CONT_SIZE)
    # The strap starts by the first Metal2 line, whose gate via it must enclose, and meets a dummy's tie.
    box(cell, METAL1, min(xs[0] - CONT_SIZE / 2 - M1_ENDCAP, 0.5), GATE_Y - STRAP / 2,
        xs[-1] + CONT_SIZE / 2 + M1_ENDCAP, GATE_Y + STRAP / 2)
    return cell


# Array

def slots():
    """(name, column, row) of every unit, dummies included; column 0..4 and row 0..10 from the lower left."""
    rows = len(PLACEMENT) + 2
    columns = len(PLACEMENT[0]) + 2
    for row in range(rows):
        for column in range(columns):
            inner = 0 < row < rows - 1 and 0 < column < columns - 1
            name = PLACEMENT[rows - 2 - row][column - 1] if inner else "EDGE"
            yield name, column, row


def origin(column, row):
    return column * X_PITCH, row * Y_PITCH


def centroids():
    """Offset in um of each group's centroid from the array centre."""
    places = {name: origin(column, row) for name, column, row in slots() if name != "EDGE"}
    rows = len(PLACEMENT) + 2
    columns = len(PLACEMENT[0]) + 2
    centre = np.array(origin((columns - 1) / 2, (rows - 1) / 2))
    return {group: np.mean([places[name] for name in names], axis=0) - centre for group, names in GROUPS.items()}


def array_lines():
    """Metal2 lines of each array column: {(column, net): x}."""
    lines = {}
    for column in range(1, len(PLACEMENT[0]) + 1):
        nets = {net for name, where, _ in slots() if where == column and name != "EDGE" for net in UNITS[name]}
        x0, _ = origin(column, 0)
        for index, net in enumerate(net for net in LINE_ORDER if net in nets):
            lines[column, net] = x0 + 0.75 + index * LINE_PITCH
    return lines


def track_y(net):
    row, track = TRACKS[net]
    return row * Y_PITCH + TRACK_Y[track]


def draw_array(top, unit, ring):
    lines = array_lines()
    reach = {key: [] for key in lines}
    for name, column, row in slots():
        x0, y0 = origin(column, row)
        top.add(gdstk.Reference(unit, (x0, y0)))
        if name == "EDGE":
            tie_dummy(top, x0, y0, column, row, ring)
            continue
        drain, gate, source = UNITS[name]
        x = lines[column, source]
        box(top, METAL1, x0 + CONT_IN_ACTIV, y0 + SOURCE_Y - STRAP / 2, x + VIA_SIZE / 2 + VIA_ENDCAP,
            y0 + SOURCE_Y + STRAP / 2)
        via(top, VIA1, x, y0 + SOURCE_Y)
        reach[column, source].append(y0 + SOURCE_Y)
        x = lines[column, drain]
        box(top, METAL1, x - VIA_SIZE / 2 - VIA_ENDCAP, y0 + DRAIN_Y - STRAP / 2, x0 + UNIT_LENGTH - CONT_IN_ACTIV,
            y0 + DRAIN_Y + STRAP / 2)
        via(top, VIA1, lines[column, drain], y0 + DRAIN_Y)
        reach[column, drain].append(y0 + DRAIN_Y)
        via(top, VIA1, lines[column, gate], y0 + GATE_Y)
        reach[column, gate].append(y0 + GATE_Y)

    # Metal3 joins
    for net in TRACKS:
        y = track_y(net)
        xs = [x for (column, name), x in lines.items() if name == net]
        for column in range(1, len(PLACEMENT[0]) + 1):
            if (column, net) in lines:
                via(top, VIA2, lines[column, net], y)
                reach[column, net].append(y)
        box(top, METAL3, min(xs) - VIA_SIZE / 2 - VIA_ENDCAP, y - LINE / 2, max(xs) + VIA_SIZE / 2 + VIA_ENDCAP,
            y + LINE / 2)

    # ports leave through the ring: T above, C and IREF below, and VSS drops onto the ring
    for (column, net), x in lines.items():
        ys = reach[column, net]
        low, high = min(ys) - VIA_SIZE / 2 - VIA_ENDCAP, max(ys) + VIA_SIZE / 2 + VIA_ENDCAP
        if net.startswith("T"):
            high = ring["top"]
        elif net.startswith("C") or net == "IREF":
            low = ring["bottom"]
        elif net == "VSS":
            side = "bottom" if min(ys) - ring["bottom_tie"] < ring["top_tie"] - max(ys) else "top"
            via(top, VIA1, x, ring[f"{side}_tie"])
            low = min(low, ring[f"{side}_tie"] - VIA_SIZE / 2 - VIA_ENDCAP)
            high = max(high, ring[f"{side}_tie"] + VIA_SIZE / 2 + VIA_ENDCAP)
        box(top, METAL2, x - LINE / 2, low, x + LINE / 2, high)
    return lines


def tie_dummy(top, x0, y0, column, row, ring):
    """Source, drain and gate of a dummy on one Metal1 piece, joined to its neighbours and to the ring."""
    box(top, METAL1, x0 + CONT_IN_ACTIV, y0 + SOURCE_Y - STRAP / 2, x0 + UNIT_LENGTH - CONT_IN_ACTIV,
        y0 + SOURCE_Y + STRAP / 2)
    box(top, METAL1, x0 + CONT_IN_ACTIV, y0 + UNIT_W - 0.1, x0 + 0.6, y0 + GATE_Y + STRAP / 2)
    last_column = len(PLACEMENT[0]) + 1
    if column == 0:
        box(top, METAL1, ring["left_tie"], y0 + SOURCE_Y - STRAP / 2, x0 + CONT_IN_ACTIV, y0 + SOURCE_Y + STRAP / 2)
    if column == last_column:
        box(top, METAL1, x0 + UNIT_LENGTH - CONT_IN_ACTIV, y0 + SOURCE_Y - STRAP / 2, ring["right_tie"],
            y0 + SOURCE_Y + STRAP / 2)
    elif row in (0, len(PLACEMENT) + 1):
        box(top, METAL1, x0 + UNIT_LENGTH - CONT_IN_ACTIV, y0 + SOURCE_Y - STRAP / 2, x0 + X_PITCH + CONT_IN_ACTIV,
            y0 + SOURCE_Y + STRAP / 2)


# Rings

def tie_ring(cell, x0, y0, x1, y1, well):
    """A tap ring whose Activ runs 0.6 um wide inside the rectangle; P+ in the substrate, N+ in a well."""
    width, metal = 0.6, 0.5
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    for left, bottom, right, top in sides:
        box(cell, ACTIV, left, bottom, right, top)
        if not well:
            box(cell, PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
        middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
        if right - left > top - bottom:
            box(cell, METAL1, left + 0.05, middle_y - metal / 2, right - 0.05, middle_y + metal / 2)
            for x in spread(left + 0.1, right - 0.1, CONT_SIZE, 0.36):
                square(cell, CONT, x, middle_y, CONT_SIZE)
        else:
            box(cell, METAL1, middle_x - metal / 2, bottom + 0.05, middle_x + metal / 2, top - 0.05)
            for y in spread(bottom + width + 0.1, top - width - 0.1, CONT_SIZE, 0.36):
                square(cell, CONT, middle_x, y, CONT_SIZE)
    return {"left_tie": x0 + width / 2, "right_tie": x1 - width / 2, "bottom_tie": y0 + width / 2,
            "top_tie": y1 - width / 2}


# Output mirror and filter resistor

def draw_mirror(top, x0, y0):
    stripe_inner = 2 * CONT_TO_GATE + CONT_SIZE
    stripe_outer = CONT_IN_ACTIV + CONT_SIZE + CONT_TO_GATE
    fingers = len(MIRROR_GATES)
    height = 2 * stripe_outer + (fingers - 1) * stripe_inner + fingers * MIRROR_L
    box(top, ACTIV, x0, y0, x0 + MIRROR_W, y0 + height)
    box(top, PSD, x0 - 0.5, y0 - 0.3, x0 + MIRROR_W + 0.5, y0 + height + 0.3)
    head = GATE_CONT_TO_ACTIV + CONT_SIZE / 2

    # stripes
    stripe_y = []
    for index, net in enumerate(MIRROR_STRIPES):
        if index == 0:
            y = y0 + CONT_IN_ACTIV + CONT_SIZE / 2
        else:
            y = y0 + stripe_outer + index * (MIRROR_L + stripe_inner) - stripe_inner / 2
            if index == fingers:
                y = y0 + height - CONT_IN_ACTIV - CONT_SIZE / 2
        stripe_y.append(y)
        xs = spread(x0 + CONT_IN_ACTIV, x0 + MIRROR_W - CONT_IN_ACTIV, CONT_SIZE, 0.34)
        for x in xs:
            square(top, CONT, x, y, CONT_SIZE)
        left = x0 - head - CONT_SIZE / 2 - M1_ENDCAP if net in DIODES else xs[0] - CONT_SIZE / 2 - M1_ENDCAP
        beside_dummy = index < fingers - 1 and MIRROR_GATES[index] == "VDD"
        right = x0 + MIRROR_W + head + CONT_SIZE / 2 + M1_ENDCAP if beside_dummy or index == fingers else xs[-1] + CONT_SIZE / 2 + M1_ENDCAP
        box(top, METAL1, left, y - 0.13, right, y + 0.13)
        via(top, VIA1, x0 + MIRROR_LINES[net], y)

    # gates, heads on the left for OUT and on the right for the others
    gate_spans = {}
    for index, net in enumerate(MIRROR_GATES):
        bottom = y0 + stripe_outer + index * (MIRROR_L + stripe_inner)
        on_left = net in DIODES
        left = x0 - head - CONT_SIZE / 2 - POLY_AROUND_CONT if on_left else x0 - POLY_ENDCAP
        right = x0 + MIRROR_W + POLY_ENDCAP if on_left else x0 + MIRROR_W + head + CONT_SIZE / 2 + POLY_AROUND_CONT
        box(top, GATPOLY, left, bottom, right, bottom + MIRROR_L)
        x = x0 - head if on_left else x0 + MIRROR_W + head
        for y in spread(bottom + POLY_AROUND_CONT, bottom + MIRROR_L - POLY_AROUND_CONT, CONT_SIZE, 0.34):
            square(top, CONT, x, y, CONT_SIZE)
        gate_spans.setdefault(net, []).append((bottom, bottom + MIRROR_L))
        if net == "VDD":
            stripe = stripe_y[-1] if index == fingers - 1 else stripe_y[index]
            box(top, METAL1, x - CONT_SIZE / 2 - M1_ENDCAP, min(stripe, bottom + 0.02), x + CONT_SIZE / 2 + M1_ENDCAP,
                max(stripe, bottom + MIRROR_L - 0.02))
    for net, on_left in (("OUT", True), ("DUMP", True), ("OUTF", False)):
        spans = gate_spans[net]
        x = x0 - head if on_left else x0 + MIRROR_W + head
        low, high = min(s[0] for s in spans) + 0.02, max(s[1] for s in spans) - 0.02
        box(top, METAL1, x - CONT_SIZE / 2 - M1_ENDCAP, low, x + CONT_SIZE / 2 + M1_ENDCAP, high)

    ring = tie_ring(top, x0 - 1.5, y0 - 1.3, x0 + MIRROR_W + 1.5, y0 + height + 1.3, well=True)
    box(top, NWELL, x0 - 1.85, y0 - 1.65, x0 + MIRROR_W + 1.85, y0 + height + 1.65)
    return {"height": height, "ring": ring, "outf_x": x0 + MIRROR_W + head,
            "outf_y": (min(s[0] for s in gate_spans["OUTF"]) + max(s[1] for s in gate_spans["OUTF"])) / 2}


def draw_resistor(top, x0, y0):
    """rhigh lying along x with its body from x0 to x0 + RES_L; returns the two contact centres."""
    head = SALBLOCK_TO_CONT + CONT_SIZE + POLY_AROUND_CONT
    y1 = y0 + RES_W
    box(top, POLYRES, x0, y0, x0 + RES_L, y1)
    box(top, SALBLOCK, x0, y0 - 0.2, x0 + RES_L, y1 + 0.2)
    for layer in (PSD, NSD, EXTBLOCK):
        box(top, layer, x0 - head - 0.2, y0 - 0.2, x0 + RES_L + head + 0.2, y1 + 0.2)
    ends = []
    for x_cont, left, right in ((x0 - SALBLOCK_TO_CONT - CONT_SIZE / 2, x0 - head, x0),
                                (x0 + RES_L + SALBLOCK_TO_CONT + CONT_SIZE / 2, x0 + RES_L, x0 + RES_L + head)):
        box(top, GATPOLY, left, y0, right, y1)
        square(top, CONT, x_cont, (y0 + y1) / 2, CONT_SIZE)
        box(top, METAL1, x_cont - 0.13, (y0 + y1) / 2 - 0.2, x_cont + 0.13, (y0 + y1) / 2 + 0.2)
        ends.append((x_cont, (y0 + y1) / 2))
    return ends


# Whole cell

def build():
    library = gdstk.Library("nt_div", unit=1e-6, precision=1e-9)
    unit = nmos_unit()
    top = gdstk.Cell("nt_div")
    library.add(top, unit)

    rows = len(PLACEMENT) + 2
    columns = len(PLACEMENT[0]) + 2
    right = (columns - 1) * X_PITCH + UNIT_LENGTH
    upper = (rows - 1) * Y_PITCH + HEAD_TOP
    ring = tie_ring(top, -1.1, -0.58 - 0.7, right + 1.1, upper + 0.4 + 0.7, well=False)
    ring["top"], ring["bottom"] = upper + 1.2, -1.38
    lines = draw_array(top, unit, ring)

    # mirror and resistor beside the array
    mirror_x, mirror_y = right + 1.2 + 1.0 + 1.85, 2.5
    mirror = draw_mirror(top, mirror_x, mirror_y)
    plus, minus = draw_resistor(top, mirror_x + MIRROR_LINES["OUT"] + 0.28, mirror_y - 3.15)
    top_line = mirror_y + mirror["height"] + 1.65
    for net, x in MIRROR_LINES.items():
        x += mirror_x
        low = plus[1] if net == "OUT" else mirror["ring"]["bottom_tie"]
        high = top_line if net == "ITUNE" else mirror["ring"]["top_tie"]
        box(top, METAL2, x - LINE / 2, low - VIA_SIZE / 2 - VIA_ENDCAP, x + LINE / 2, high + VIA_SIZE / 2 + VIA_ENDCAP)
    via(top, VIA1, mirror_x + MIRROR_LINES["VDD"], mirror["ring"]["bottom_tie"])
    via(top, VIA1, mirror_x + MIRROR_LINES["VDD"], mirror["ring"]["top_tie"])
    via(top, VIA1, plus[0], plus[1])
    for net in ("OUT", "DUMP"):
        y = track_y(net)
        x = mirror_x + MIRROR_LINES[net]
        via(top, VIA2, x, y)
        box(top, METAL3, max(value for (_, name), value in lines.items() if name == net), y - LINE / 2,
            x + VIA_SIZE / 2 + VIA_ENDCAP, y + LINE / 2)

    # OUTF from the resistor up to the XOC gates
    x = mirror["outf_x"]
    via(top, VIA1, x, minus[1])
    via(top, VIA1, x, mirror["outf_y"])
    box(top, METAL2, x - LINE / 2, minus[1] - 0.145, x + LINE / 2, mirror["outf_y"] + 0.145)

    # VG leaves on the left
    y = track_y("VG")
    box(top, METAL3, -1.1, y - LINE / 2, min(value for (_, name), value in lines.items() if name == "VG"), y + LINE / 2)

    # labels
    label(top, METAL1, "VSS", -0.8, upper / 2)
    label(top, METAL1, "VDD", mirror["ring"]["right_tie"], mirror_y + mirror["height"] / 2)
    label(top, METAL2, "ITUNE", mirror_x + MIRROR_LINES["ITUNE"], top_line)
    label(top, METAL3, "VG", -0.9, y)
    for (column, net), x in lines.items():
        if net.startswith("T"):
            label(top, METAL2, net, x, ring["top"] - 0.1)
        elif net.startswith("C") or net == "IREF":
            label(top, METAL2, net, x, ring["bottom"] + 0.1)
        elif net == "N5":
            label(top, METAL2, net, x, origin(column, 5)[1] + SOURCE_Y)
    for net in ("OUT", "DUMP", "NT", "A0", "A1", "A2", "A3", "A4", "N0", "N1", "N2", "N3", "N4"):
        xs = [x for (_, name), x in lines.items() if name == net]
        label(top, METAL3, net, (min(xs) + max(xs)) / 2, track_y(net))
    return library, top


# Picture

COLOURS = [  # layer, RGB, opacity
    (NWELL, (215, 205, 120), 0.35), (PSD, (230, 170, 110), 0.35), (ACTIV, (70, 160, 70), 0.55),
    (GATPOLY, (200, 60, 50), 0.4), (POLYRES, (150, 40, 150), 0.8), (METAL1, (50, 90, 210), 0.35),
    (METAL2, (190, 50, 190), 0.6), (METAL3, (235, 140, 20), 0.75),
]


def picture(top, path, scale=8):
    flat = top.copy("picture").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    width, height = int((x1 - x0) * scale) + 1, int((y1 - y0) * scale) + 1
    image = np.full((height, width, 3), 255.0)
    for layer, colour, alpha in COLOURS:
        mask = np.zeros((height, width), bool)
        for polygon in flat.get_polygons(layer=layer[0], datatype=layer[1]):
            (left, bottom), (right, upper) = polygon.bounding_box()
            columns = slice(int((left - x0) * scale), int(np.ceil((right - x0) * scale)))
            rows = slice(height - int(np.ceil((upper - y0) * scale)), height - int((bottom - y0) * scale))
            mask[rows, columns] = True
        image[mask] = image[mask] * (1 - alpha) + np.array(colour) * alpha
    write_png(path, image.astype(np.uint8))


def write_png(path, pixels):
    height, width, _ = pixels.shape
    raw = b"".join(b"\x00" + pixels[row].tobytes() for row in range(height))

    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)

    header = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)
    path.write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(raw, 9))
                     + chunk(b"IEND", b""))


def main():
    library, top = build()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(GDS)
    picture(top, PNG)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"nt_div: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2, written to {GDS.relative_to(ROOT)}")
    for group, (dx, dy) in centroids().items():
        print(f"centroid offset of the {group}: x {round(dx, 3) + 0.0:+.3f} um, y {round(dy, 3) + 0.0:+.3f} um")


if __name__ == "__main__":
    sys.exit(main())
