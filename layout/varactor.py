#!/usr/bin/env python3
# ============================================================================
# varactor.py        layout of the split-bias MOS varactor
# ============================================================================

from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/gds/varactor.gds"

# ---------------------------------------------------------------- layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
RPM = (86, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# ---------------------------------------------------------------- finger row
# Rows are drawn in pairs mirrored about a shared gate bus, so a pair is a
# tap strip, a diffusion strip, the bus, a second diffusion strip and the
# next pair's tap. Every diffusion strip has its n+ tap 0.27 um away on the
# side away from the bus. The bus contacts sit 0.235 um from both diffusion
# strips, the least that Magic takes for a poly contact beside p+ diffusion
# (licon.9 with psdm.5a), and the bus poly is no taller than its contacts.
# The bus is contacted only under the gate straps, three contacts every four
# fingers. A met1 and li strip along the whole bus added about 0.09 fF a
# finger towards the source, drain and well strips, which lowers the tuning
# ratio, at the price of a higher gate resistance.
FINGER_W = 0.5
FINGER_L = 0.5
SD_GAP = 0.36
PITCH = FINGER_L + SD_GAP
PAIR = 2.59
TAP_H = 0.41
ENDCAP = 0.13
DIFF_Y = ((0.68, 1.18), (1.82, 2.32))
BUS_Y = 1.50
BUS_POLY = (1.335, 1.665)
BUS_NPC = (1.315, 1.685)
PSDM_Y = ((0.545, 1.305), (1.695, 2.465))
SD_MET1 = ((0.785, 1.075), (1.925, 2.215))
STRAP_GROUP = 2
GATE_STEP = 4

# ---------------------------------------------------------------- floor plan
RAIL_X = {"vss": 1.0, "vsd": 2.5, "vlow": 4.0, "vhigh": 5.5, "vreg": 7.0}
RAIL_W = 1.0
ARRAY_X = 10.0
RESISTOR_X = 32.3
MIM_X = 36.0
PAD_W = 1.6
BIAS_L = 15.0
SECTIONS = [
    # name, fingers a row, rows, source and drain, bias, MIM w and l
    ("c", 14, 2, "vss", "vlow", 18.0, 20.0),
    ("b", 22, 2, "vss", "vhigh", 20.0, 22.5),
    ("a", 22, 6, "vsd", "vreg", 28.0, 28.0),
]
DIVIDER = [
    # left end, right end, l
    ("vreg", "vhigh", 64.6),
    ("vhigh", "vlow", 107.7),
    ("vlow", "vsd", 75.4),
    ("vsd", "vss", 53.8),
]
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, xc, yc, size):
    rect(cell, layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def label(cell, layer, text, x, y):
    texttype = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=texttype[0], texttype=texttype[1]))


def span(start, stop, pitch, margin):
    """Centres at pitch from start + margin that stay margin inside stop."""
    count = int((stop - start - 2 * margin) / pitch + 1e-9) + 1
    used = (count - 1) * pitch
    first = start + (stop - start - used) / 2
    return [first + index * pitch for index in range(count)]


def via1_across(cell, x, y0, y1):
    """One via1 where a met2 strap crosses a met1 strip from y0 to y1."""
    square(cell, VIA1, x, (y0 + y1) / 2, 0.15)


def via2_stack(cell, x, y0, y1, width):
    for xc in span(x - width / 2, x + width / 2, 0.4, 0.2):
        for yc in span(y0, y1, 0.4, 0.2):
            square(cell, VIA2, xc, yc, 0.2)


# ---------------------------------------------------------------- finger array
def finger_array(fingers, rows):
    """pfet_01v8 fingers in mirrored row pairs, strapped on met2 to met1 collectors.

    Returns the cell and the places the half-section connects to.
    """
    cell = gdstk.Cell(f"varactor_fingers_{fingers}x{rows}")
    width = PITCH * fingers + SD_GAP
    pairs = rows // 2
    top = pairs * PAIR

    # wells and taps
    rect(cell, NWELL, -0.18, -0.18, width + 0.18, top + TAP_H + 0.18)
    for pair in range(pairs + 1):
        base = pair * PAIR
        rect(cell, TAP, 0, base, width, base + TAP_H)
        rect(cell, NSDM, -0.125, base - 0.125, width + 0.125, base + 0.545)
        for xc in span(0, width, 0.43, 0.2):
            square(cell, LICON, xc, base + 0.205, 0.17)
            square(cell, MCON, xc, base + 0.205, 0.17)
        rect(cell, LI, 0, base + 0.04, width, base + 0.37)
        rect(cell, MET1, 0, base + 0.06, width, base + 0.35)

    # fingers, each crossing both strips of its pair
    sd_x = [SD_GAP / 2 + index * PITCH for index in range(fingers + 1)]
    gate_x = [SD_GAP + index * PITCH + FINGER_L / 2 for index in range(fingers)]
    for pair in range(pairs):
        base = pair * PAIR
        for low, high in PSDM_Y:
            rect(cell, PSDM, -0.125, base + low, width + 0.125, base + high)
        for xc in gate_x:
            rect(cell, POLY, xc - FINGER_L / 2, base + DIFF_Y[0][0] - ENDCAP,
                 xc + FINGER_L / 2, base + DIFF_Y[1][1] + ENDCAP)
        rect(cell, POLY, SD_GAP, base + BUS_POLY[0], width - SD_GAP, base + BUS_POLY[1])
        rect(cell, NPC, SD_GAP, base + BUS_NPC[0], width - SD_GAP, base + BUS_NPC[1])
        for xc in gate_x[::GATE_STEP]:
            for offset in (0, 0.36, 0.72):
                square(cell, LICON, xc + offset, base + BUS_Y, 0.17)
                square(cell, MCON, xc + offset, base + BUS_Y, 0.17)
            rect(cell, LI, xc - 0.165, base + BUS_Y - 0.085, xc + 0.885, base + BUS_Y + 0.085)
            rect(cell, MET1, xc - 0.15, base + BUS_Y - 0.115, xc + 0.87, base + BUS_Y + 0.115)
            rect(cell, MET1, xc - 0.15, base + BUS_Y - 0.16, xc + 0.17, base + BUS_Y + 0.16)
        for (low, high), (met_low, met_high) in zip(DIFF_Y, SD_MET1):
            rect(cell, DIFF, 0, base + low, width, base + high)
            centre = base + (low + high) / 2
            for xc in sd_x:
                square(cell, LICON, xc, centre, 0.17)
                square(cell, MCON, xc, centre, 0.17)
                rect(cell, LI, xc - 0.085, centre - 0.18, xc + 0.085, centre + 0.18)
            rect(cell, MET1, 0, base + met_low, width, base + met_high)

    # collectors: gate above the array, source and drain below it
    gate_bar = (top + 0.65, top + 1.65)
    sd_bar = (-1.65, -0.65)
    rect(cell, MET1, SD_GAP, gate_bar[0], width - SD_GAP, gate_bar[1])
    rect(cell, MET1, 0, sd_bar[0], width, sd_bar[1])

    # met2 straps, gate and well every four fingers, source-drain every two
    for group in range(0, fingers, STRAP_GROUP):
        centre = sd_x[group + 1]
        gate, sd, well = centre - 0.43, centre + 0.45, None
        # A well strap sits only in the groups without a gate strap, so that no
        # gate strap runs beside a well strap.
        if group % GATE_STEP:
            sd, well = centre + 0.30, centre - 0.30
        if group % GATE_STEP == 0:
            rect(cell, MET2, gate - 0.13, BUS_Y - 0.245, gate + 0.13, gate_bar[1])
        rect(cell, MET2, sd - 0.13, sd_bar[0], sd + 0.13, top - PAIR + SD_MET1[1][1] + 0.1)
        if well is not None:
            rect(cell, MET2, well - 0.13, -0.1, well + 0.13, top + 0.5)
        for pair in range(pairs):
            base = pair * PAIR
            if group % GATE_STEP == 0:
                square(cell, VIA1, gate, base + BUS_Y, 0.15)
            for low, high in SD_MET1:
                via1_across(cell, sd, base + low, base + high)
        for pair in range(pairs + 1):
            if well is not None:
                via1_across(cell, well, pair * PAIR + 0.06, pair * PAIR + 0.35)
        for offset in (-0.32, 0, 0.32):
            if group % GATE_STEP == 0:
                square(cell, VIA1, gate, sum(gate_bar) / 2 + offset, 0.15)
            square(cell, VIA1, sd, sum(sd_bar) / 2 + offset, 0.15)

    places = {"width": width, "top": top, "gate_bar": gate_bar, "sd_bar": sd_bar}
    return cell, places


# ---------------------------------------------------------------- p+ poly resistor
def resistor(cell, xc, y0, length, vertical=True):
    """res_high_po 0.35 um wide with POLYRES length l.

    The head geometry follows the kit's PCell, but POLYRES is drawn at
    exactly l, because Magic takes l from POLYRES and the PCell adds 0.12 um.
    RPM is 1.27 um wide (rpm.1a), wider than the PCell draws it.
    Returns the centres of the two head pads.
    """
    half = 0.175

    def box(layer, across, along0, along1):
        if vertical:
            rect(cell, layer, xc - across, y0 + along0, xc + across, y0 + along1)
        else:
            rect(cell, layer, y0 + along0, xc - across, y0 + along1, xc + across)

    box(POLYRES, half, 0, length)
    box(POLY, half, -2.1, length + 2.1)
    box(PSDM, half + 0.11, -2.21, length + 2.21)
    box(NPC, half + 0.095, -2.195, length + 2.195)
    box(RPM, 0.635, -2.3, length + 2.3)
    for inner, outer in ((-0.02, -2.02), (length + 0.02, length + 2.02)):
        box(LICON, 0.095, min(inner, outer), max(inner, outer))
    for inner, outer in ((0.06, -2.1), (length - 0.06, length + 2.1)):
        box(LI, half, min(inner, outer), max(inner, outer))
    for inner, outer in ((0.035, -2.07), (length - 0.035, length + 2.07)):
        box(MET1, 0.125, min(inner, outer), max(inner, outer))
    for index in range(6):
        low = -0.035 - 0.17 - index * 0.36
        box(MCON, 0.085, low, low + 0.17)
        high = length + 0.035 + index * 0.36
        box(MCON, 0.085, high, high + 0.17)
    return -1.05, length + 1.05


# ---------------------------------------------------------------- MIM
def mim(cell, x0, y0, width, length, pad):
    """cap_mim_m3_1, capm on met3 with its via3 field and met4 over it."""
    rect(cell, CAPM, x0, y0, x0 + width, y0 + length)
    rect(cell, MET3, x0 - pad, y0 - 0.14, x0 + width + 0.14, y0 + length + 0.14)
    for xc in span(x0, x0 + width, 0.8, 0.4):
        for yc in span(y0, y0 + length, 0.8, 0.4):
            square(cell, VIA3, xc, yc, 0.2)


# ---------------------------------------------------------------- half
# The n side is drawn here and mirrored for the p side.
def half_cell():
    cell = gdstk.Cell("varactor_half")
    places = {}
    arrays = {}
    base = 0.0
    for name, fingers, rows, source, bias, mim_w, mim_l in SECTIONS:
        key = (fingers, rows)
        if key not in arrays:
            arrays[key] = finger_array(fingers, rows)
        array, geometry = arrays[key]
        width = geometry["width"]
        array_y = base + 3.55
        cell.add(gdstk.Reference(array, (ARRAY_X, array_y)))

        # substrate tap under the array
        tap_y = (base + 1.0, base + 1.41)
        rect(cell, TAP, ARRAY_X, tap_y[0], ARRAY_X + width, tap_y[1])
        rect(cell, PSDM, ARRAY_X - 0.125, tap_y[0] - 0.125, ARRAY_X + width + 0.125, tap_y[1] + 0.125)
        rect(cell, LI, ARRAY_X, tap_y[0] + 0.04, ARRAY_X + width, tap_y[1] - 0.04)
        rect(cell, MET1, ARRAY_X, tap_y[0] + 0.06, ARRAY_X + width, tap_y[1] - 0.06)
        for xc in span(ARRAY_X, ARRAY_X + width, 0.43, 0.2):
            square(cell, LICON, xc, (tap_y[0] + tap_y[1]) / 2, 0.17)
            square(cell, MCON, xc, (tap_y[0] + tap_y[1]) / 2, 0.17)

        # branches to the rails
        sd_y = (array_y + geometry["sd_bar"][0], array_y + geometry["sd_bar"][1])
        bias_y = (base, base + 0.5)
        for net, (low, high), stop in ((source, sd_y, ARRAY_X + width),
                                       ("vss", tap_y, ARRAY_X + width),
                                       (bias, bias_y, RESISTOR_X + 0.3)):
            rail = RAIL_X[net]
            rect(cell, MET2, rail - RAIL_W / 2, low, stop, high)
            via2_stack(cell, rail, low, high, RAIL_W)
        for xc in span(ARRAY_X, ARRAY_X + width, 1.0, 0.3):
            square(cell, VIA1, xc, sum(tap_y) / 2, 0.15)

        # bias resistor, from the bias branch up to the MIM's bottom plate
        res_y = base + 3.0
        _, top = resistor(cell, RESISTOR_X, res_y, BIAS_L)
        rect(cell, MET1, RESISTOR_X - 0.2, base, RESISTOR_X + 0.2, res_y - 1.5)
        square(cell, VIA1, RESISTOR_X, base + 0.25, 0.15)
        head = res_y + top
        rect(cell, MET1, RESISTOR_X - 0.2, head - 0.4, RESISTOR_X + 0.2, head + 0.4)
        square(cell, VIA1, RESISTOR_X, head, 0.15)
        rect(cell, MET2, RESISTOR_X - 0.2, head - 0.3, MIM_X - 0.6, head + 0.3)
        via2_stack(cell, MIM_X - 1.0, head - 0.3, head + 0.3, 0.6)

        mim_y = base + 1.0
        mim(cell, MIM_X, mim_y, mim_w, mim_l, PAD_W)

        places[name] = {
            "gate": (ARRAY_X + 1.0, array_y + sum(geometry["gate_bar"]) / 2),
            "well": (ARRAY_X + 1.0, array_y + 0.205),
            "mim": (MIM_X - 0.8, mim_y + mim_l / 2),
            "mim_y": (mim_y, mim_y + mim_l),
        }
        base += max(mim_l + 2.0, 22.0) + 2.0

    # tank plate over the three MIMs
    bottom = places["c"]["mim_y"][0]
    top = places["a"]["mim_y"][1]
    rect(cell, MET4, MIM_X, bottom, MIM_X + max(s[5] for s in SECTIONS), top)
    places["tank"] = (MIM_X + 2.0, top - 2.0)
    places["top"] = base
    return cell, places


# ---------------------------------------------------------------- top
def main():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    half, places = half_cell()
    top = gdstk.Cell("varactor")
    top.add(gdstk.Reference(half, (0, 0)))
    top.add(gdstk.Reference(half, (0, 0), rotation=3.141592653589793, x_reflection=True))

    # rail pairs, joined by met2 bridges under the divider
    rail_top = places["top"] - 22.0
    rail_bottom = -15.6
    for index, (net, x) in enumerate(RAIL_X.items()):
        low = -18.0 if net == "vss" else rail_bottom
        for side in (-1, 1):
            rect(top, MET3, side * x - RAIL_W / 2, low, side * x + RAIL_W / 2, rail_top)
        bridge = -11.0 - index * 1.0
        rect(top, MET2, -x - 0.45, bridge, x + 0.45, bridge + 0.5)
        for side in (-1, 1):
            via2_stack(top, side * x, bridge, bridge + 0.5, RAIL_W)

    # divider, one horizontal row a resistor, each end to its own side's rail
    for index, (left, right, length) in enumerate(DIVIDER):
        row_y = -3.0 - 2.2 * index
        start = -length / 2
        resistor(top, row_y, start, length, vertical=False)
        for net, end, sign in ((left, start - 1.05, -1), (right, start + length + 1.05, 1)):
            rect(top, MET1, end - 0.4, row_y - 0.2, end + 0.4, row_y + 0.2)
            square(top, VIA1, end, row_y, 0.15)
            rail = sign * RAIL_X[net]
            rect(top, MET2, end + sign * 0.3, row_y - 0.3, rail - sign * 0.5, row_y + 0.3)
            via2_stack(top, rail, row_y - 0.3, row_y + 0.3, RAIL_W)

    # vsd decoupling, bottom plate on the vss rails
    mim(top, -5.0, -28.0, 10.0, 10.0, 0.14)
    rect(top, MET4, -5.0, -28.0, 5.0, -15.0)
    for side in (-1, 1):
        square(top, VIA3, side * RAIL_X["vsd"], -15.3, 0.2)

    # ports
    for side, suffix, tank in ((1, "n", "n"), (-1, "p", "p")):
        for name in ("a", "b", "c"):
            spot = places[name]
            label(top, MET1, f"i{name}{suffix}", side * spot["gate"][0], spot["gate"][1])
            label(top, MET1, f"w{name}{suffix}", side * spot["well"][0], spot["well"][1])
            label(top, MET3, f"g{name}{suffix}", side * spot["mim"][0], spot["mim"][1])
        label(top, MET4, tank, side * places["tank"][0], places["tank"][1])
    label(top, MET3, "vreg", RAIL_X["vreg"], 10.0)
    label(top, MET3, "vss", RAIL_X["vss"], 10.0)

    library.add(top, half, *half.dependencies(True))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)


if __name__ == "__main__":
    main()
