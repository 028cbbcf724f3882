#!/usr/bin/env python3
"""Draws dly_stage (cells/dly_stage.sch) in SKY130 and writes its GDS: python3 layout/dly_stage.py OUT.gds"""
import sys

import klayout.db as db

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
          "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
          "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44)}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# Device sizes from the schematic: total W, L, fingers
MPB = (400, 0.35, 40)
MPS = (64, 0.15, 8)
MNS = (24, 0.15, 4)
MNB = (160, 0.35, 20)
UNITS = 20
UNIT_SIDE = 3.3
MU_W, MV_W, SWITCH_L = 1.5, 0.42, 0.15

# Source and drain strips 0.29 um long, as the schematic's junction areas assume
SD = 0.29
CUT = 0.17
# MIM units: capm 1.34 um from any other unit's bottom plate (Magic's capm.11), in two rows
PITCH = 4.78
ROW_GAP = 1.48
COLUMNS = UNITS // 2
ARRAY_X = 3.0
OUT_X = ARRAY_X + 48.0
# lower switch row and unit row; the upper ones are their mirror, y to MIRROR - y. A plate's tab of
# CAPM_Y - PLATE_LOW towards its switches holds the via2 of u.
CAPM_Y = 26.25
PLATE_LOW = 25.80
MIRROR = PLATE_LOW + CAPM_Y + 2 * UNIT_SIDE + ROW_GAP + (CAPM_Y - PLATE_LOW)
TOP = 40.2


class Cell:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in {**LAYERS, **{
            f"{key}_text": value for key, value in TEXT.items()}}.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
        self.cell.shapes(self.layers[layer]).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layers[f"{layer}_text"]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def cut(self, layer, cx, cy, size):
        self.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def cuts(self, layer, x0, x1, cy, size, pitch):
        """A row of square cuts centred on cy, spread over x0..x1."""
        count = int((x1 - x0 - size) / pitch + 1e-9) + 1
        start = (x0 + x1) / 2 - (count - 1) * pitch / 2
        for n in range(count):
            self.cut(layer, start + n * pitch, cy, size)

    def write(self, path):
        self.layout.write(path)


def mos(cell, x0, y0, size, kind, lvt, bar):
    """Fingered MOS: vertical gates joined by a contacted poly bar above or below the diffusion, licon
    and li on every source and drain strip, met1 over each -> (strip centres, gate met1 y range)."""
    width_total, length, fingers = size
    width = width_total / fingers
    pitch = length + SD
    x1 = x0 + fingers * length + (fingers + 1) * SD
    cell.box("diff", x0, y0, x1, y0 + width)
    cell.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
    if lvt:
        cell.box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + width + 0.18)

    # gates and their bar
    bar0 = y0 + width + 0.20 if bar == "top" else y0 - 0.53
    gates = [x0 + SD + n * pitch for n in range(fingers)]
    centres = [gate + length / 2 for gate in gates]
    for gate in gates:
        low, high = (y0 - 0.13, bar0 + 0.33) if bar == "top" else (bar0, y0 + width + 0.13)
        cell.box("poly", gate, low, gate + length, high)
    cell.box("poly", min(gates[0], centres[0] - 0.135), bar0, max(gates[-1] + length, centres[-1] + 0.135), bar0 + 0.33)
    contact0 = bar0 + 0.08
    for centre in centres:
        cell.box("licon", centre - 0.085, contact0, centre + 0.085, contact0 + CUT)
        cell.box("mcon", centre - 0.085, contact0, centre + 0.085, contact0 + CUT)
    cell.box("li", centres[0] - 0.165, contact0, centres[-1] + 0.165, contact0 + CUT)
    cell.box("npc", centres[0] - 0.185, contact0 - 0.1, centres[-1] + 0.185, contact0 + CUT + 0.1)
    cell.box("met1", centres[0] - 0.145, contact0 - 0.03, centres[-1] + 0.145, contact0 + CUT + 0.03)

    # source and drain strips
    strips = [x0 + n * pitch + SD / 2 for n in range(fingers + 1)]
    count = int((width - 0.2 - CUT) / 0.34 + 1e-9) + 1
    span = count * 0.34 - 0.17
    first = y0 + (width - span) / 2
    metal = int((span - CUT) / 0.36 + 1e-9) + 1
    metal_first = first + (span - (metal * 0.36 - 0.19)) / 2
    for x in strips:
        for n in range(count):
            cell.box("licon", x - 0.085, first + n * 0.34, x + 0.085, first + n * 0.34 + CUT)
        cell.box("li", x - 0.085, first - 0.08, x + 0.085, first + span + 0.08)
        for n in range(metal):
            cell.box("mcon", x - 0.085, metal_first + n * 0.36, x + 0.085, metal_first + n * 0.36 + CUT)
        cell.box("met1", x - 0.13, metal_first - 0.06, x + 0.13, metal_first + metal * 0.36 - 0.19 + 0.06)
    return strips, (contact0 - 0.03, contact0 + CUT + 0.03)


def tap_strip(cell, x0, x1, y0, kind):
    """Substrate or well tap 0.41 um high, contacted along its length, under a met1 rail."""
    cell.box("tap", x0, y0, x1, y0 + 0.41)
    cell.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + 0.535)
    cell.cuts("licon", x0 + 0.06, x1 - 0.06, y0 + 0.205, CUT, 0.34)
    cell.box("li", x0, y0 + 0.12, x1, y0 + 0.29)
    cell.cuts("mcon", x0 + 0.06, x1 - 0.06, y0 + 0.205, CUT, 0.38)
    cell.box("met1", x0 - 0.05, y0 - 0.05, x1 + 0.05, y0 + 0.46)


def via(cell, x, y, low, high):
    """Via stack from metal low to metal high at one point."""
    if low == 1:
        cell.cut("via", x, y, 0.15)
        cell.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        cell.box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    if high >= 3:
        cell.cut("via2", x, y, 0.2)
        cell.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        cell.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    if high >= 4:
        cell.cut("via3", x, y, 0.2)
        cell.box("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def unit_switch(cell, gate, mirror, unit):
    """MU (nfet) and MV (pfet) of one unit on a shared sel gate, with u's route up to its plate. Drawn
    for the lower row; the upper row is the same mirrored about MIRROR / 2."""
    def box(layer, x0, y0, x1, y1):
        cell.box(layer, x0, MIRROR - y0 if mirror else y0, x1, MIRROR - y1 if mirror else y1)

    def ym(y):
        return MIRROR - y if mirror else y

    left, right = gate - 0.29, gate + 0.44
    # devices
    box("diff", left, 22.50, right, 22.50 + MV_W)
    box("psdm", left - 0.125, 22.375, right + 0.125, 23.045)
    box("diff", left, 23.44, right, 23.44 + MU_W)
    box("nsdm", left - 0.125, 23.315, right + 0.125, 25.065)
    box("poly", gate, 21.97, gate + SWITCH_L, 25.07)

    # sel: poly contact below MV, met1 to a via, then met3 down (lower row) or met2 up (upper row)
    box("poly", gate - 0.06, 21.97, gate + 0.21, 22.30)
    box("licon", gate - 0.01, 22.05, gate + 0.16, 22.22)
    box("mcon", gate - 0.01, 22.05, gate + 0.16, 22.22)
    box("npc", gate - 0.11, 21.95, gate + 0.26, 22.32)
    box("li", gate - 0.25, 22.05, gate + 0.24, 22.22)
    box("met1", gate - 0.70, 21.99, gate + 0.22, 22.31)
    box("via", gate - 0.62, 22.075, gate - 0.47, 22.225)
    if mirror:
        box("met2", gate - 0.70, 22.31, gate - 0.39, MIRROR - TOP)
        cell.label("met2", f"sel{unit}", gate - 0.545, TOP - 0.2)
    else:
        box("met2", gate - 1.33, 21.95, gate - 0.39, 22.35)
        box("via2", gate - 1.27, 22.05, gate - 1.07, 22.25)
        box("met3", gate - 1.42, 0.0, gate - 0.92, 22.34)
        cell.label("met3", f"sel{unit}", gate - 1.17, 0.25)

    # left strips: MV to out, MU to the substrate tap above it
    box("licon", gate - 0.23, 22.625, gate - 0.06, 22.795)
    box("mcon", gate - 0.23, 22.625, gate - 0.06, 22.795)
    box("li", gate - 0.23, 22.50, gate - 0.06, 22.92)
    for n in range(4):
        box("licon", gate - 0.23, 23.595 + n * 0.34, gate - 0.06, 23.765 + n * 0.34)
        box("licon", gate + 0.21, 23.595 + n * 0.34, gate + 0.38, 23.765 + n * 0.34)
    box("li", gate - 0.23, 23.515, gate - 0.06, 25.50)

    # right strips: u, joined on li and taken up to the plate's via2
    box("licon", gate + 0.21, 22.625, gate + 0.38, 22.795)
    box("li", gate + 0.21, 22.545, gate + 0.38, 24.865)
    box("mcon", gate + 0.21, 23.935, gate + 0.38, 24.105)
    box("met1", gate + 0.15, 23.815, gate + 0.44, 24.515)
    box("via", gate + 0.22, 24.28, gate + 0.37, 24.43)
    box("met2", gate + 0.14, 24.195, gate + 0.45, 26.185)
    box("via2", gate + 0.195, 25.90, gate + 0.395, 26.10)
    return ym(22.71)


def main(path):
    cell = Cell("dly_stage")

    # NMOS row: MNB and MNS over a substrate tap, bars on top
    mns_x0 = OUT_X - 0.9 - (MNS[2] * MNS[1] + (MNS[2] + 1) * SD)
    mnb_x0 = mns_x0 - 1.2 - (MNB[2] * MNB[1] + (MNB[2] + 1) * SD)
    tap_strip(cell, 0.5, mns_x0 + 2.35, 0.30, "p")
    mnb, bias_n = mos(cell, mnb_x0, 1.20, MNB, "n", False, "top")
    mns, in_n = mos(cell, mns_x0, 3.20, MNS, "n", True, "top")
    for x in mnb[0::2]:
        cell.box("met1", x - 0.13, 0.5, x + 0.13, 2.0)
    for x in mnb[1::2] + mns[0::2]:
        cell.cut("via", x, 4.0, 0.15)
    cell.box("met2", mnb[1] - 0.16, 3.8, mns[-1] + 0.16, 4.2)
    for x in mns[1::2]:
        cell.cut("via", x, 8.0, 0.15)
    cell.box("met2", mns[1] - 0.16, 7.8, OUT_X + 0.2, 8.2)
    cell.box("met1", 0.0, bias_n[0], mnb[1], bias_n[1])
    cell.label("met1", "bias_n", 0.3, sum(bias_n) / 2)

    # PMOS row: MPB and MPS in one well with the lower switches, bars below, VDD tap on top
    mps_x0 = OUT_X - 0.9 - (MPS[2] * MPS[1] + (MPS[2] + 1) * SD)
    mpb_x0 = mps_x0 - 1.2 - (MPB[2] * MPB[1] + (MPB[2] + 1) * SD)
    cell.box("nwell", 2.0, 10.0, OUT_X - 0.5, 23.10)
    tap_strip(cell, 2.3, OUT_X - 0.9, 21.35, "n")
    mpb, bias_p = mos(cell, mpb_x0, 11.03, MPB, "p", True, "bottom")
    mps, in_p = mos(cell, mps_x0, 11.03, MPS, "p", False, "bottom")
    for x in mpb[0::2]:
        cell.box("met1", x - 0.13, 20.5, x + 0.13, 21.4)
    for x in mpb[1::2] + mps[0::2]:
        cell.cut("via", x, 13.0, 0.15)
    cell.box("met2", mpb[1] - 0.16, 12.8, mps[-1] + 0.16, 13.2)
    for x in mps[1::2]:
        cell.cut("via", x, 17.0, 0.15)
    cell.box("met2", mps[1] - 0.16, 16.8, OUT_X + 0.2, 17.2)
    cell.box("met1", 0.0, bias_p[0], mpb[1], bias_p[1])
    cell.label("met1", "bias_p", 0.3, sum(bias_p) / 2)

    # in: both switch gates joined beside the output
    cell.box("met1", mns[0] - 0.06, in_n[0], mns[-1] + 0.06, in_p[1])
    cell.label("met1", "in", (mns[0] + mns[-1]) / 2, 10.1)

    # switch rows, units 0..9 below the array and 10..19 above it
    for row, mirror in ((0, False), (1, True)):
        for column in range(COLUMNS):
            out_y = unit_switch(cell, ARRAY_X + column * PITCH + 2.0, mirror, row * COLUMNS + column)
        first = ARRAY_X + 2.0 - 0.29

        def rail(y):
            return MIRROR - y if mirror else y
        tap_strip(cell, 2.3, ARRAY_X + (COLUMNS - 1) * PITCH + 3.0, rail(25.21) - (0.41 if mirror else 0), "p")
        cell.box("met1", 0.55, rail(25.16), 2.4, rail(25.67))
        cell.box("met1", first, out_y - 0.145, OUT_X + 0.2, out_y + 0.145)
        cell.cut("via", OUT_X, out_y, 0.15)
        if mirror:
            cell.box("nwell", 2.0, rail(23.10), ARRAY_X + (COLUMNS - 1) * PITCH + 3.2, rail(21.17))
            tap_strip(cell, 2.3, ARRAY_X + (COLUMNS - 1) * PITCH + 3.0, rail(21.76), "n")
            cell.box("met1", 1.45, rail(21.30), 2.4, rail(21.81))

    # MIM units: top plates (out) on met4 rows, bottom plates (u) on met3 reaching each switch's via2
    for row in range(2):
        for column in range(COLUMNS):
            x0 = ARRAY_X + column * PITCH
            y0 = CAPM_Y if row == 0 else MIRROR - CAPM_Y - UNIT_SIDE
            plate_low, plate_high = (PLATE_LOW, y0 + UNIT_SIDE + 0.14) if row == 0 else (y0 - 0.14, MIRROR - PLATE_LOW)
            cell.box("capm", x0, y0, x0 + UNIT_SIDE, y0 + UNIT_SIDE)
            cell.box("met3", x0 - 0.14, plate_low, x0 + UNIT_SIDE + 0.14, plate_high)
            for n in range(7):
                cell.cuts("via3", x0 + 0.35, x0 + UNIT_SIDE - 0.35, y0 + 0.45 + n * 0.4, 0.2, 0.4)
        cell.box("met4", ARRAY_X + 0.075, y0 + 0.075, OUT_X + 0.25, y0 + UNIT_SIDE - 0.075)
    cell.box("met4", OUT_X - 0.25, CAPM_Y + 0.075, OUT_X + 0.25, MIRROR - CAPM_Y - 0.075)

    # out: a met2 spine from the NMOS drains to the upper switch row, and one stack to the met4 rows
    cell.box("met2", OUT_X - 0.2, 7.8, OUT_X + 0.2, MIRROR - 22.71 + 0.2)
    via(cell, OUT_X, MIRROR / 2, 2, 4)
    cell.label("met2", "out", OUT_X, 12.0)

    # supplies: straps at the left joining the rails of the rows
    cell.box("met2", 0.55, 0.3, 0.95, MIRROR - 25.16)
    for y in (0.505, 25.415, MIRROR - 25.415):
        via(cell, 0.75, y, 1, 2)
    cell.box("met1", 0.45, 0.25, 2.4, 0.76)
    cell.box("met2", 1.45, 21.30, 1.85, MIRROR - 21.30)
    for y in (21.555, MIRROR - 21.555):
        via(cell, 1.65, y, 1, 2)
    cell.box("met1", 1.45, 21.30, 2.4, 21.81)
    cell.label("met1", "VDD", 2.0, 21.555)
    cell.label("met1", "VSS", 1.5, 0.505)
    cell.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
