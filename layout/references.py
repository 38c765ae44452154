# PTAT source and CTAT generator layouts
import os
import sys

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "Metal2.label": (10, 25), "Via1": (19, 0),
    "NWell": (31, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
}


# small drawing helpers

def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def device(cell, name, x, y, **params):
    pcell = cell.layout().create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))


def via1(cell, x, y):
    box(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(cell, "Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def track(cell, y, x1, x2):
    box(cell, "Metal2", x1 - 0.19, y - 0.19, x2 + 0.19, y + 0.19)


def spine(cell, x, y1, y2):
    box(cell, "Metal1", x - 0.25, y1, x + 0.25, y2)


def port(cell, name, x1, y1, x2, y2):
    box(cell, "Metal2", x1, y1, x2, y2)
    index = cell.layout().layer(*LAYERS["Metal2.label"])
    cell.shapes(index).insert(pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def ptap(cell, x, y, width):
    device(cell, "ptap1", x, y, w=f"{width:g}u", l="0.78u")
    return y + 0.39


def ntap(cell, x, y, width):
    device(cell, "ntap1", x, y, w=f"{width:g}u", l="1u")
    return y + 0.5


class Mos:
    """One hv MOS PCell, its fingers upright, with the active area's lower-left corner at (x, y)."""

    def __init__(self, cell, model, w, l, ng, x, y):
        self.cell, self.x, self.y, self.l, self.ng = cell, x, y, l, ng
        self.height = w / ng
        self.pitch = l + 0.38
        self.right = x + ng * self.pitch + 0.3
        self.top = y + self.height
        device(cell, model, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))

    def stripe(self, j):
        return self.x + 0.15 + j * self.pitch

    def tap(self, parity, y):
        """Via every source (parity 0) or drain (parity 1) stripe up to a Metal2 track at y."""
        stripes = [self.stripe(j) for j in range(parity, self.ng + 1, 2)]
        for x in stripes:
            via1(self.cell, x, y)
        return stripes[0], stripes[-1]

    def gate(self, jumper_x=None, y=None, side="bottom"):
        """Join the fingers with a poly bar, contact it on a Metal1 strip and, if asked, run a Metal1 jumper to a via at y."""
        cell = self.cell
        first = self.x + 0.34
        last = first + (self.ng - 1) * self.pitch + self.l
        if side == "bottom":
            bar, contact, strip = self.y - 0.75, self.y - 0.46, self.y - 0.46
            box(cell, "GatPoly", first, bar, last, self.y - 0.18)
        else:
            bar, contact, strip = self.top + 0.75, self.top + 0.46, self.top + 0.46
            box(cell, "GatPoly", first, self.top + 0.18, last, bar)
        centres = [first + i * self.pitch + self.l / 2 for i in range(self.ng)]
        if self.l > 2:
            centres = [c + d for c in centres for d in (-self.l / 4, self.l / 4)]
        for c in centres:
            box(cell, "Cont", c - 0.08, contact - 0.08, c + 0.08, contact + 0.08)
        left, right = centres[0] - 0.13, centres[-1] + 0.13
        if jumper_x is not None:
            left, right = min(left, jumper_x - 0.13), max(right, jumper_x + 0.13)
            box(cell, "Metal1", jumper_x - 0.13, strip, jumper_x + 0.13, y)
            via1(cell, jumper_x, y)
        box(cell, "Metal1", left, strip - 0.13, right, strip + 0.13)
        return strip


class Resistors:
    """A row of upright poly resistor units of one kind, each w wide, at a pitch of 2 um."""

    def __init__(self, cell, model, count, length, x, y, pitch=2.0):
        self.cell, self.x, self.y, self.length, self.pitch = cell, x, y, length, pitch
        for i in range(count):
            device(cell, model, x + i * pitch, y, w="1u", l=f"{length:g}u", b="0")

    def centre(self, i):
        return self.x + i * self.pitch + 0.5

    def end(self, side):
        return self.y - 0.28 if side == "bottom" else self.y + self.length + 0.28

    def join(self, i, k, side):
        """Join units i and k (neighbours) at their top or bottom contacts on Metal1."""
        y = self.end(side)
        box(self.cell, "Metal1", self.centre(min(i, k)) - 0.48, y - 0.13, self.centre(max(i, k)) + 0.48, y + 0.13)

    def lead(self, i, side, to_y):
        """Run a Metal1 lead from one unit's contact straight up or down to to_y."""
        box(self.cell, "Metal1", self.centre(i) - 0.4, self.end(side), self.centre(i) + 0.4, to_y)


def load_kit():
    root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
    sys.path[:0] = [root, os.path.join(root, "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


def draw_ctat_gen(layout):
    cell = layout.create_cell("ctat_gen")

    # place the feedback rppd row
    rf = Resistors(cell, "rppd", 9, 80, 1.0, 6.0)

    # place the diode and its ties
    diode = Mos(cell, "nmosHV", 200, 4, 10, 22.0, 3.0)
    box(cell, "ThickGateOx", diode.x - 0.6, diode.y - 1.2, diode.right + 0.6, diode.top + 0.6)
    bottom_tie = ptap(cell, 20.5, 0.6, 47.6)
    top_tie = ptap(cell, 21.6, diode.top + 1.0, 46.5)
    tie_x = 67.1
    spine(cell, tie_x, bottom_tie - 0.3, top_tie + 0.3)

    # place the rhigh row
    rv = Resistors(cell, "rhigh", 10, 60, 20.5, 27.0)

    # route the diode
    jumper = diode.x - 1.0
    vss_y, vgs_y = diode.y + 2.0, diode.y + 18.0
    diode.gate(jumper, vgs_y)
    box(cell, "Metal1", jumper - 0.13, vgs_y, jumper + 0.13, rv.end("bottom"))
    first, last = diode.tap(1, vgs_y)
    track(cell, vgs_y, jumper, last)
    first, last = diode.tap(0, vss_y)
    via1(cell, tie_x, vss_y)
    track(cell, vss_y, first, tie_x)

    # join the rppd string
    for i in range(0, 8, 2):
        rf.join(i, i + 1, "bottom")
        rf.join(i + 1, i + 2, "top")
    box(cell, "Metal1", rf.centre(8) - 0.48, rf.end("bottom") - 0.13, jumper + 0.13, rf.end("bottom") + 0.13)

    # join the rhigh string
    for i in range(0, 10, 2):
        rv.join(i, i + 1, "top")
    for i in range(1, 9, 2):
        rv.join(i, i + 1, "bottom")
    rv.lead(9, "bottom", top_tie)

    # label the ports
    height = 90.0
    rf.lead(0, "top", height - 1.0)
    via1(cell, rf.centre(0), height - 1.3)
    port(cell, "vout", 0.0, height - 2.0, 2.0, height)
    middle = (rv.centre(2) + rv.centre(3)) / 2
    box(cell, "Metal1", middle - 0.4, rv.end("top"), middle + 0.4, height - 1.0)
    via1(cell, middle, height - 1.3)
    port(cell, "vctat", middle - 1.0, height - 2.0, middle + 1.0, height)
    for x in (30.5, 31.5):
        via1(cell, x, bottom_tie)
    port(cell, "vss", 30.0, 0.0, 32.0, 2.0)
    return cell


def draw_ptat_source(layout):
    cell = layout.create_cell("ptat_source")
    return cell


if __name__ == "__main__":
    load_kit()
    os.makedirs("build/gds", exist_ok=True)
    for name, draw in (("ctat_gen", draw_ctat_gen), ("ptat_source", draw_ptat_source)):
        if sys.argv[1:] and name not in sys.argv[1:]:
            continue
        layout = pya.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        path = f"build/gds/{name}.gds"
        cell.write(path)
        box_um = cell.dbbox()
        print(f"{name}: {box_um.width():.2f} x {box_um.height():.2f} um, written to {path}")
