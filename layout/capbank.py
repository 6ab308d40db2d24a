#!/usr/bin/env python3
# ============================================================================
# capbank.py        layout of the 4-bit switched MIM bank
# ============================================================================

from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# ---------------------------------------------------------------- layers
NWELL  = (64, 20)
DIFF   = (65, 20)
TAP    = (65, 44)
POLY   = (66, 20)
POLYRS = (66, 13)
LICON  = (66, 44)
LI     = (67, 20)
MCON   = (67, 44)
MET1   = (68, 20)
VIA1   = (68, 44)
MET2   = (69, 20)
VIA2   = (69, 44)
MET3   = (70, 20)
VIA3   = (70, 44)
MET4   = (71, 20)
RPM    = (86, 20)
CAPM   = (89, 44)
NSDM   = (93, 44)
PSDM   = (94, 20)
NPC    = (95, 20)
LVTN   = (125, 44)
LABEL  = {MET1: (68, 5), MET2: (69, 5), MET4: (71, 5)}

# cut size, spacing and the enclosure kept on every side
CUTS = {
    LICON: (0.17, 0.17, 0.06),
    MCON:  (0.17, 0.19, 0.06),
    VIA1:  (0.15, 0.17, 0.085),
    VIA2:  (0.20, 0.20, 0.085),
    VIA3:  (0.20, 0.20, 0.09),
}
STACK = [LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4]

cell = gdstk.Cell("capbank")


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(layer, x0, y0, x1, y1, pitch=None):
    size, space, margin = CUTS[layer]
    pitch = pitch or size + space
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    columns = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
    left = (x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2
    bottom = (y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2
    for column in range(columns):
        for row in range(rows):
            x = snap(left + column * pitch)
            y = snap(bottom + row * pitch)
            box(layer, x, y, x + size, y + size)


def stack(x0, y0, x1, y1, low, high):
    """Metal on every level from low to high over one rectangle, with cuts between."""
    levels = STACK[STACK.index(low):STACK.index(high) + 1]
    for layer in levels:
        if layer in CUTS:
            cuts(layer, x0, y0, x1, y1)
        else:
            box(layer, x0, y0, x1, y1)


def pad(x, y, low, high, half=0.2):
    stack(x - half, y - half, x + half, y + half, low, high)


def label(layer, x, y, text):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# ---------------------------------------------------------------- devices

def spread(start, stop, step):
    count = int((stop - start) / step + 1e-6) + 1
    spare = (stop - start) - (count - 1) * step
    return [snap(start + spare / 2 + index * step) for index in range(count)]


def sd_column(x, y0, y1, li_low=None, li_high=None):
    """Contacts down one 0.29 um source or drain strip centred on x."""
    for y in spread(y0 + 0.1, y1 - 0.1 - 0.17, 0.34):
        box(LICON, x - 0.085, y, x + 0.085, y + 0.17)
    box(LI, x - 0.085, li_low if li_low is not None else y0 + 0.02,
        x + 0.085, li_high if li_high is not None else y1 - 0.02)


def gate_contact(x, y):
    box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def resistor(x, y, length, heads):
    """Horizontal res_high_po 0.35 um wide, with heads as the kit's PCell draws them."""
    # POLYRES is drawn exactly l long, which Magic extracts as l
    start = x + 2.1
    end = start + length
    half = 0.175
    box(POLY, x, y - half, end + 2.1, y + half)
    box(POLYRS, start, y - half, end, y + half)
    box(PSDM, start - 2.21, y - half - 0.11, end + 2.21, y + half + 0.11)
    box(NPC, start - 2.195, y - half - 0.095, end + 2.195, y + half + 0.095)
    box(RPM, start - 2.3, y - 0.635, end + 2.3, y + 0.635)
    ends = []
    for inner, outer in ((start, start - 2.1), (end, end + 2.1)):
        step = 1 if outer > inner else -1
        box(LICON, inner + step * 0.02, y - 0.095, inner + step * 2.02, y + 0.095)
        box(LI, inner, y - half, outer, y + half)
        mid = inner + step * 1.05
        cuts(MCON, mid - 0.95, y - 0.085, mid + 0.95, y + 0.085, 0.36)
        box(MET1, inner + step * 0.035, y - 0.2, outer - step * 0.03, y + 0.2)
        ends.append(mid)
    for mid, high in zip(ends, heads):
        if high != MET1:
            stack(mid - 0.8, y - 0.2, mid + 0.8, y + 0.2, MET1, high)
    return ends


# ---------------------------------------------------------------- floor plan
# Columns left to right: bits 0 to 3. The p row of MIMs
# sits above the switch row and the n row mirrors it below.

BITS     = [(5, 6), (10, 12), (20, 24), (40, 48)]   # MIM length, switch fingers
DRIVE_L  = [1, 2, 4, 8]
GAP      = 2.0
CAP_LOW  = 5.0          # capm edge nearest the switch row
CAP_W    = 5.0
PLATE    = 0.5          # met3 beyond capm
EDGE     = 0.25         # met3 beyond capm on the switch plates
TRACK0   = 12.0         # first plate resistor track
TRACK    = 2.4
GATE_Y   = [-1.5, -0.7, 0.1, 0.9]
CHANNEL  = 98.0
SLICE_X  = 106.5
SLICE_Y  = [-17.0, -8.5, 0.0, 8.5]
RESERVE  = 100.0
LANDING  = 1.36         # pitch of the xn strip landings


def mim(x0, y0, x1, y1, top_pitch=0.8):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    box(CAPM, x0, y0, x1, y1)
    cuts(VIA3, x0 + 0.11, y0 + 0.11, x1 - 0.11, y1 - 0.11, top_pitch)


# ---------------------------------------------------------------- bits
# The base capacitor that once centred the band set is gone, because the
# drawn tank's own wiring adds more than it held.
left = 0.0
gates = []
for bit, (length, fingers) in enumerate(BITS):
    plate_left, plate_right = left, left + length + 2 * PLATE
    centre = (plate_left + plate_right) / 2

    # switch
    width = fingers * 0.44 + 0.29
    dl, dr = centre - width / 2, centre + width / 2
    box(DIFF, dl, -2.0, dr, 2.0)
    box(NSDM, dl - 0.125, -2.125, dr + 0.125, 2.125)
    for finger in range(fingers):
        x = dl + 0.29 + finger * 0.44
        box(POLY, x, -2.7, x + 0.15, 2.7)
    for sign in (1, -1):
        box(POLY, dl - 0.8, sign * 2.3, dr + 0.8, sign * 2.7)
        for x in (dl - 0.55, dr + 0.55):
            gate_contact(x, sign * 2.5)
    for x in (dl - 0.55, dr + 0.55):
        box(LI, x - 0.085, -2.665, x + 0.085, 2.665)

    # substrate ties either side of the switch
    for x in (dl - 1.6, dr + 1.6):
        box(TAP, x - 0.205, -2.0, x + 0.205, 2.0)
        box(PSDM, x - 0.33, -2.125, x + 0.33, 2.125)
        box(LI, x - 0.205, -2.0, x + 0.205, 2.0)
        cuts(LICON, x - 0.205, -2.0, x + 0.205, 2.0, 0.5)

    # drain and source strips
    # The xn strips run on met2 from short met1 landings, so that little
    # met1 of xn lies beside the xp strips and the open unit couples less.
    # Sign-off extracts no wire resistance, so the landings' cuts and the
    # local interconnect between them add switch resistance that unit_q omits.
    for region in range(fingers + 1):
        x = dl + 0.145 + region * 0.44
        sd_column(x, -2.0, 2.0)
        cuts(MCON, x - 0.085, -1.9, x + 0.085, 1.9, 0.36 if region % 2 else LANDING)
        if region % 2:
            box(MET1, x - 0.115, -1.96, x + 0.115, 4.0)
        else:
            box(MET2, x - 0.13, -4.0, x + 0.13, 1.86)
            for y in spread(-1.7, 1.7, LANDING):
                box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
                box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    for sign in (1, -1):
        stack(dl, sign * 3.0, dr, sign * 4.0, MET1, MET3)
    gates.append(dr + 0.55)

    # MIM pair, top plates on the tank buses
    # The bottom plates are kept to the capm and a neck as wide as the switch,
    # because their capacitance to the substrate lowers the unit's Q.
    for sign in (1, -1):
        mim(plate_left + PLATE, sign * CAP_LOW, plate_right - PLATE, sign * (CAP_LOW + CAP_W))
        box(MET3, plate_left + PLATE - EDGE, sign * (CAP_LOW - EDGE), plate_right - PLATE + EDGE,
            sign * (CAP_LOW + CAP_W + EDGE))
        box(MET3, dl, sign * 3.0, dr, sign * (CAP_LOW - EDGE))

    # plate resistors, xp above and xn below
    for sign in (1, -1):
        track = sign * (TRACK0 + bit * TRACK)
        box(MET3, plate_left + 0.35, sign * (CAP_LOW + CAP_W + EDGE), plate_left + 2.15, track + sign * 0.4)
        ends = resistor(plate_left + 0.2, track, 40.0, (MET3, MET2))
        box(MET2, ends[1], track - 0.2, CHANNEL + bit + 0.2, track + 0.2)

    left = plate_right + GAP

bank_right = left - GAP

# gate lines
# They cross the switch row on met3, because met2 there carries the xn strips.
for bit, x in enumerate(gates):
    y = GATE_Y[bit]
    pad(x, y, LI, MET3)
    box(MET3, x, y - 0.15, bank_right + 1.0, y + 0.15)
    pad(bank_right + 1.0, y, MET2, MET3)
    box(MET2, bank_right + 1.0, y - 0.15, CHANNEL + 4 + bit + 0.2, y + 0.15)

for sign in (1, -1):
    box(MET4, 0.2, sign * (CAP_LOW - 0.3), bank_right - 0.2, sign * (CAP_LOW + CAP_W + 0.3))
label(MET4, 3.3, CAP_LOW + CAP_W - 0.5, "p")
label(MET4, 3.3, -(CAP_LOW + CAP_W - 0.5), "n")


# ---------------------------------------------------------------- driver slices

def slice_cell(x0, y0, bit):
    long = DRIVE_L[bit]
    width = 17.2

    def at(x, y):
        return x0 + x, y0 + y

    def rect(layer, xa, ya, xb, yb):
        box(layer, x0 + xa, y0 + ya, x0 + xb, y0 + yb)

    # taps and wells
    rect(TAP, 0, 0, width, 0.41)
    rect(PSDM, -0.125, -0.125, width + 0.125, 0.535)
    rect(LI, 0, 0, width, 0.41)
    cuts(LICON, *at(0, 0), *at(width, 0.41), 0.5)
    rect(TAP, 0, 6.9, width, 7.31)
    rect(NSDM, -0.125, 6.775, width + 0.125, 7.435)
    rect(LI, 0, 6.9, width, 7.31)
    cuts(LICON, *at(0, 6.9), *at(width, 7.31), 0.5)
    rect(NWELL, -0.2, 3.9, width + 0.2, 7.6)
    rect(NSDM, 1.5, 0.875, 15.0, 2.125)
    rect(PSDM, 1.5, 4.075, 15.0, 6.325)
    rect(LVTN, 13.45, 3.95, 14.9, 6.45)

    # rails
    rect(MET1, 0.2, -0.3, 0.6, 8.2)
    pad(*at(0.4, 0.205), LI, MET1, 0.17)
    rect(MET1, 16.6, -0.3, 16.8 + 0.2, 8.2)
    pad(*at(16.8, 7.105), LI, MET1, 0.17)

    # first inverter, b to bn
    xg = 2.0
    rect(DIFF, xg - 0.29, 1.0, xg + 0.44, 2.0)
    rect(DIFF, xg - 0.29, 4.2, xg + 0.44, 5.2)
    rect(POLY, xg, 0.87, xg + 0.15, 5.33)
    rect(POLY, xg - 0.5, 2.5, xg + 0.15, 3.0)
    gate_contact(*at(xg - 0.25, 2.75))
    rect(LI, xg - 0.5, 2.665, xg - 0.085, 2.835)
    sd_column(x0 + xg - 0.145, y0 + 1.0, y0 + 2.0, y0, None)
    sd_column(x0 + xg - 0.145, y0 + 4.2, y0 + 5.2, None, y0 + 7.31)
    sd_column(x0 + xg + 0.295, y0 + 1.0, y0 + 2.0, None, y0 + 4.3)
    sd_column(x0 + xg + 0.295, y0 + 4.2, y0 + 5.2)

    # second inverter, bn to g, long pull-down
    xb = 4.0
    rect(LI, xg + 0.21, 2.665, xb - 0.165, 2.835)
    rect(DIFF, xb - 0.29, 1.0, xb + long + 0.29, 1.42)
    rect(DIFF, xb - 0.29, 4.2, xb + 0.44, 6.2)
    rect(POLY, xb, 0.87, xb + long, 3.0)
    rect(POLY, xb, 2.5, xb + 0.15, 6.33)
    rect(POLY, xb - 0.5, 2.5, xb + long, 3.0)
    gate_contact(*at(xb - 0.25, 2.75))
    rect(LI, xb - 0.5, 2.665, xb - 0.085, 2.835)
    sd_column(x0 + xb - 0.145, y0 + 1.0, y0 + 1.42, y0, None)
    sd_column(x0 + xb - 0.145, y0 + 4.2, y0 + 6.2, None, y0 + 7.31)
    sd_column(x0 + xb + 0.295, y0 + 4.2, y0 + 6.2, y0 + 3.3, None)
    sd_column(x0 + xb + long + 0.145, y0 + 1.0, y0 + 1.42, None, y0 + 3.5)
    rect(LI, xb + 0.21, 3.3, xb + long + 0.23, 3.5)
    pad(*at(xb + long + 0.145, 3.4), LI, MET2, 0.17)
    rect(MET2, CHANNEL + 4 + bit - 0.2 - x0, 3.25, xb + long + 0.145, 3.55)

    # plate driver, b to pb, source on vplate
    xp = 14.0
    rect(DIFF, xp - 0.29, 1.0, xp + 0.44, 2.0)
    rect(DIFF, xp - 0.29, 4.2, xp + 0.64, 6.2)
    rect(POLY, xp, 0.87, xp + 0.15, 3.0)
    rect(POLY, xp, 2.5, xp + 0.35, 6.33)
    rect(POLY, xp, 2.5, xp + 0.85, 3.0)
    gate_contact(*at(xp + 0.6, 2.75))
    rect(LI, xp + 0.435, 2.665, xp + 0.93, 2.835)
    sd_column(x0 + xp - 0.145, y0 + 1.0, y0 + 2.0, None, y0 + 6.18)
    sd_column(x0 + xp - 0.145, y0 + 4.2, y0 + 6.2)
    sd_column(x0 + xp + 0.295, y0 + 1.0, y0 + 2.0, y0, None)
    sd_column(x0 + xp + 0.495, y0 + 4.2, y0 + 6.2)
    pad(*at(xp - 0.145, 3.95), LI, MET2, 0.17)
    rect(MET2, CHANNEL + bit - 0.2 - x0, 3.8, xp - 0.145, 4.1)
    pad(*at(xp + 0.495, 5.2), LI, MET1, 0.17)
    rect(MET1, xp + 0.4, 5.03, 16.0, 5.37)
    pad(*at(15.8, 5.2), MET1, MET2, 0.17)

    # b on first metal, both gates
    pad(*at(xg - 0.25, 2.75), LI, MET1, 0.17)
    pad(*at(xp + 0.75, 2.75), LI, MET1, 0.17)
    rect(MET1, xg - 0.42, 2.6, xp + 0.92, 2.9)
    label(MET1, *at(8.0, 2.75), f"b{bit}")


for bit, y in enumerate(SLICE_Y):
    slice_cell(SLICE_X, y, bit)
label(MET1, SLICE_X + 0.4, SLICE_Y[2] + 5.0, "vss")
label(MET1, SLICE_X + 16.8, SLICE_Y[2] + 5.0, "vdd")
box(MET2, SLICE_X + 15.6, -26.0, SLICE_X + 16.0, SLICE_Y[3] + 7.0)

# ---------------------------------------------------------------- channel
# pb lines on met3 join the far ends of both plate resistors and the slice;
# g lines carry the switch gates down from the slices to the switch row.
for bit in range(4):
    track = TRACK0 + bit * TRACK
    x = CHANNEL + bit
    stub = SLICE_Y[bit] + 3.95
    box(MET3, x - 0.2, min(-track, stub) - 0.2, x + 0.2, max(track, stub) + 0.2)
    for y in (track, -track, stub):
        pad(x, y, MET2, MET3)
    x = CHANNEL + 4 + bit
    stub = SLICE_Y[bit] + 3.4
    box(MET3, x - 0.2, min(GATE_Y[bit], stub) - 0.2, x + 0.2, max(GATE_Y[bit], stub) + 0.2)
    for y in (GATE_Y[bit], stub):
        pad(x, y, MET2, MET3)

# ---------------------------------------------------------------- plate bias divider
ends = resistor(SLICE_X + 15.8 - 3.15 - 2.31, -20.5, 2.31, (MET1, MET2))
label(MET1, ends[0], -20.5, "vreg")
ends = resistor(SLICE_X + 15.8 - 3.15 - 10.92, -23.0, 10.92, (MET1, MET2))
vss_x = SLICE_X + 0.4
box(MET1, vss_x - 0.2, -23.2, vss_x + 0.2, SLICE_Y[0])
box(MET1, vss_x - 0.2, -23.2, ends[0], -22.8)
box(MET1, vss_x - 0.2, -31.0, vss_x + 0.2, -23.2)

# ---------------------------------------------------------------- reservoir
top = -TRACK0 - 3 * TRACK - 3.0
mim(PLATE, top - PLATE - RESERVE, PLATE + RESERVE, top - PLATE, 2.0)
box(MET3, 0, top - 2 * PLATE - RESERVE, RESERVE + 2 * PLATE, top)
box(MET4, 0.3, top - 2 * PLATE - RESERVE + 0.2, RESERVE + 2 * PLATE - 0.3, top - 0.2)
box(MET4, RESERVE, top - 5.0, SLICE_X + 16.1, top - 3.0)
stack(SLICE_X + 15.3, top - 5.0, SLICE_X + 16.1, top - 3.0, MET2, MET4)
box(MET3, RESERVE, top - 9.0, vss_x + 0.4, top - 7.0)
stack(vss_x - 0.4, top - 9.0, vss_x + 0.4, top - 7.0, MET1, MET3)

# ---------------------------------------------------------------- output
library = gdstk.Library("capbank", unit=1e-6, precision=1e-9)
library.add(cell)
out = ROOT / "build" / "gds" / "capbank.gds"
out.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(out)
