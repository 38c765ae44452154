# PTAT source and CTAT generator layouts
import os
import re
import sys

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "Metal2.label": (10, 25), "Via1": (19, 0),
    "NWell": (31, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
}


# small drawing helpers

def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def device(cell, name, x, y, **params):
    pcell = cell.layout().create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))


# The via stack leaves small Metal3 and Metal4 pads, the only ones in these blocks.
def stack(cell, x, y, top):
    params = {"b_layer": "Metal1", "t_layer": top, "vn_columns": 2, "vn_rows": 2}
    if top == "TopMetal1":
        params.update(vt1_columns=1, vt1_rows=1)
    device(cell, "via_stack", x, y, **params)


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


# An hv MOS with upright fingers and its active area's lower-left corner at (x, y). The
# pitch and stripe positions are those the PCell draws. The PCell joins no gates and
# contacts none, so gate() draws the poly bar, its contacts and a jumper to a track.
class Mos:
    def __init__(self, cell, model, w, l, ng, x, y):
        self.cell, self.x, self.y, self.l, self.ng = cell, x, y, l, ng
        self.height = w / ng
        self.pitch = l + 0.38
        self.right = x + ng * self.pitch + 0.3
        self.top = y + self.height
        device(cell, model, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))

    def stripe(self, j):
        return self.x + 0.15 + j * self.pitch

    # parity 0 is the source stripes, 1 the drain stripes
    def tap(self, parity, y):
        stripes = [self.stripe(j) for j in range(parity, self.ng + 1, 2)]
        for x in stripes:
            via1(self.cell, x, y)
        return stripes[0], stripes[-1]

    def lead(self, j, y, via=True):
        x = self.stripe(j)
        box(self.cell, "Metal1", x - 0.08, min(y, self.y), x + 0.08, max(y, self.top))
        if via:
            via1(self.cell, x, y)

    def gate(self, jumper_x=None, y=None):
        cell = self.cell
        first = self.x + 0.34
        last = first + (self.ng - 1) * self.pitch + self.l
        strip = self.y - 0.46
        box(cell, "GatPoly", first, self.y - 0.75, last, self.y - 0.18)
        centres = [first + i * self.pitch + self.l / 2 for i in range(self.ng)]
        if self.l > 2:
            centres = [c + d for c in centres for d in (-self.l / 4, self.l / 4)]
        for c in centres:
            box(cell, "Cont", c - 0.08, strip - 0.08, c + 0.08, strip + 0.08)
        left, right = centres[0] - 0.13, centres[-1] + 0.13
        if jumper_x is not None:
            left, right = min(left, jumper_x - 0.13), max(right, jumper_x + 0.13)
            box(cell, "Metal1", jumper_x - 0.13, strip, jumper_x + 0.13, y)
            via1(cell, jumper_x, y)
        box(cell, "Metal1", left, strip - 0.13, right, strip + 0.13)
        return strip


# A row of upright resistor units, 1 um wide
class Resistors:
    def __init__(self, cell, model, count, length, x, y, pitch=2.0):
        self.cell, self.x, self.y, self.pitch = cell, x, y, pitch
        self.lengths = list(length) if isinstance(length, (list, tuple)) else [length] * count
        for i, unit in enumerate(self.lengths):
            device(cell, model, x + i * pitch, y, w="1u", l=f"{unit:g}u", b="0")

    def centre(self, i):
        return self.x + i * self.pitch + 0.5

    def end(self, side, i=None):
        if side == "bottom":
            return self.y - 0.28
        return self.y + (max(self.lengths) if i is None else self.lengths[i]) + 0.28

    # Joins two heads; a shorter unit rises to the taller one's head.
    def join(self, i, k, side):
        y = self.end(side) if side == "bottom" else max(self.end(side, i), self.end(side, k))
        box(self.cell, "Metal1", self.centre(min(i, k)) - 0.48, y - 0.13, self.centre(max(i, k)) + 0.48, y + 0.13)
        if side == "top":
            for unit in (i, k):
                if self.end(side, unit) < y:
                    box(self.cell, "Metal1", self.centre(unit) - 0.4, self.end(side, unit) - 0.13,
                        self.centre(unit) + 0.4, y + 0.13)

    def lead(self, i, side, to_y, via=False):
        x = self.centre(i)
        start = self.end(side, i)
        if via:
            via1(self.cell, x, to_y)
            to_y += 0.145 if to_y > start else -0.145
        box(self.cell, "Metal1", x - 0.4, start, x + 0.4, to_y)


def load_kit():
    root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
    sys.path[:0] = [root, os.path.join(root, "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


def divider_lengths():
    """Lengths in um of the rhigh divider units RV1 to RV10, from the schematic."""
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "xschem", "ctat_gen.sch")
    with open(path) as sheet:
        found = dict(re.findall(r"\{name=RV(\d+) w=1e-6 l=([0-9.]+)e-6 model=rhigh", sheet.read()))
    if sorted(found, key=int) != [str(unit) for unit in range(1, 11)]:
        raise SystemExit(f"{path}: expected divider units RV1 to RV10, found {sorted(found, key=int)}")
    return [float(found[str(unit)]) for unit in range(1, 11)]


def draw_ctat_gen(layout):
    cell = layout.create_cell("ctat_gen")
    width, height = 50.0, 110.5

    # place the diode and its ties
    diode = Mos(cell, "nmosHV", 200, 4, 10, 3.0, 3.0)
    box(cell, "ThickGateOx", diode.x - 0.6, diode.y - 1.2, diode.right + 0.6, diode.top + 0.6)
    bottom_tie = ptap(cell, 0.03, 0.6, 49.94)
    top_tie = ptap(cell, 0.03, diode.top + 1.0, 49.94)
    spine(cell, 0.25, bottom_tie - 0.3, top_tie + 0.3)
    spine(cell, width - 0.5, bottom_tie - 0.3, 108.25)

    # route the diode
    vss_y, vgs_y = diode.y + 2.0, diode.y + 18.0
    diode.gate(diode.x - 1.0, vgs_y)
    last = diode.tap(1, vgs_y)[1]
    track(cell, vgs_y, diode.x - 1.0, last)
    diode.tap(0, vss_y)
    via1(cell, 0.25, vss_y)
    via1(cell, width - 0.5, vss_y)
    track(cell, vss_y, 0.25, width - 0.5)

    # place the resistor rows
    base = diode.top + 3.5
    feedback = Resistors(cell, "rppd", 11, 80, 2.5, base)
    # Units RV1 to RV3 (above vctat) take the middle of the divider's row and RV4 to
    # RV10 stand on both sides of them, so that the two parts' centroids lie within
    # three quarters of a pitch of each other.
    units = divider_lengths()
    order = [10, 9, 8, 1, 2, 3, 4, 5, 6, 7]
    at = {unit: index + 1 for index, unit in enumerate(order)}
    divider = Resistors(cell, "rhigh", 12, [max(units)] + [units[unit - 1] for unit in order] + [max(units)], 25.0, base)

    # join the rppd string
    for i in (1, 3, 5, 7):
        feedback.join(i, i + 1, "bottom")
        feedback.join(i + 1, i + 2, "top")

    # join the rhigh string, and jump from RV7 over the middle to RV8
    for unit in (1, 3, 5, 9):
        divider.join(at[unit], at[unit + 1], "top")
    for unit in (2, 4, 6, 8):
        divider.join(at[unit], at[unit + 1], "bottom")
    jump = divider.end("top") + 1.2
    for unit in (7, 8):
        divider.lead(at[unit], "top", jump, via=True)
    track(cell, jump, divider.centre(at[8]), divider.centre(at[7]))

    # drop the string ends onto the diode
    for x in (feedback.centre(9), divider.centre(at[1])):
        via1(cell, x, feedback.end("bottom"))
        box(cell, "Metal2", x - 0.19, vgs_y, x + 0.19, feedback.end("bottom") + 0.145)

    # tie the dummies and the foot
    for row, units in ((feedback, (0, 10)), (divider, (0, 11))):
        for i in units:
            row.lead(i, "bottom", top_tie)
            row.lead(i, "top", height - 2.5, via=True)
    divider.lead(at[10], "bottom", top_tie)
    via1(cell, width - 0.5, height - 2.5)
    track(cell, height - 2.5, feedback.centre(0), width - 0.5)

    # label the ports
    feedback.lead(1, "top", height - 0.7, via=True)
    port(cell, "vout", feedback.centre(1) - 1.0, height - 2.0, feedback.centre(1) + 1.0, height)
    middle = (divider.centre(at[3]) + divider.centre(at[4])) / 2
    box(cell, "Metal1", middle - 0.4, divider.end("top"), middle + 0.4, height - 0.555)
    via1(cell, middle, height - 0.7)
    port(cell, "vctat", middle - 1.0, height - 2.0, middle + 1.0, height)
    for x in (24.5, 25.5):
        via1(cell, x, bottom_tie)
    port(cell, "vss", 24.0, 0.0, 26.0, 2.0)
    return cell


def draw_ptat_source(layout):
    cell = layout.create_cell("ptat_source")
    left = {"so2": 1.0, "so1": 2.2, "s1": 3.4, "s2": 4.6, "vg": 5.8, "vss": 7.0}
    right = {"vss": 279.4, "vg": 280.6, "n2s": 281.8, "n1s": 283.0, "vgc": 284.2, "vp": 285.4, "sdet": 286.6}
    rows = [3.0 + 22.5 * r for r in range(4)]
    low, base = rows[3] + 23.0, rows[3] + 25.1
    width, height = 289.5, base + 25.9
    columns = [10.0 + 90.0 * c for c in range(3)]

    # tie the NMOS rows
    for y in [0.6] + [row + 20.6 for row in rows]:
        ptap(cell, 6.6, y, 273.3)

    # One thick-oxide region covers every NMOS row and its ties, so that TGO.b holds at
    # the ties while the rows sit only 22.5 um apart.
    box(cell, "ThickGateOx", 6.2, 0.2, 280.3, rows[3] + 21.7)

    # place the pair
    for r, row in enumerate(rows[1:]):
        for c, x in enumerate(columns):
            unit = Mos(cell, "nmosHV", 400, 4, 20, x, row)
            unit.gate(x - 1.0, row + 10.0)
            if (r, c) == (1, 1):
                unit.tap(0, row + 3.0)
                unit.tap(1, row + 17.0)
            else:
                unit.tap(0, row + 1.5)
                unit.tap(1, row + 18.5)
        track(cell, row + 1.5, left["s2"], columns[2] + 87.6)
        track(cell, row + 10.0, left["vg"], right["vg"])
        track(cell, row + 18.5, columns[0] + 4.5, right["n2s"])
    track(cell, rows[2] + 3.0, left["s1"], columns[1] + 87.6)
    track(cell, rows[2] + 17.0, columns[1] + 4.5, right["n1s"])

    # place the copies and cascodes
    y = rows[0]
    copy1 = Mos(cell, "nmosHV", 400, 4, 20, 10.0, y)
    copy2 = Mos(cell, "nmosHV", 400, 4, 20, 100.0, y)
    cascode3 = Mos(cell, "nmosHV", 200, 0.5, 10, 190.0, y)
    cascode2 = Mos(cell, "nmosHV", 200, 0.5, 10, 201.2, y)
    cascode1 = Mos(cell, "nmosHV", 200, 0.5, 10, 212.4, y)
    detector = Mos(cell, "nmosHV", 40, 4, 2, 223.6, y)
    curvature = Mos(cell, "nmosHV", 120, 4, 6, 240.0, y)

    # route the output row
    for part in (copy1, copy2, detector):
        part.gate(part.x - 1.0, y + 10.5)
    for part in (cascode1, cascode2, cascode3):
        part.gate(part.x - 1.0, y + 12.0)
    copy1.tap(0, y + 1.5)
    copy2.tap(0, y + 3.0)
    detector.tap(0, y + 4.5)
    cascode2.tap(0, y + 6.0)
    cascode1.tap(0, y + 7.5)
    detector.tap(1, y + 9.0)
    cascode1.tap(1, y + 10.5)
    cascode3.tap(1, y + 13.5)
    cascode2.tap(1, y + 15.0)
    copy2.tap(1, y + 16.5)
    cascode3.tap(0, y + 16.5)
    copy1.tap(1, y + 18.0)
    curvature.gate(curvature.x - 1.0, y + 18.0)
    curvature.tap(0, y + 4.5)
    curvature.tap(1, y + 18.0)
    track(cell, y + 1.5, left["so1"], copy1.right)
    track(cell, y + 3.0, left["so2"], copy2.right)
    track(cell, y + 4.5, detector.x, right["vss"])
    track(cell, y + 6.0, cascode2.x, right["n2s"])
    track(cell, y + 7.5, cascode1.x, right["n1s"])
    track(cell, y + 9.0, detector.x, right["sdet"])
    track(cell, y + 10.5, left["vg"], right["vg"])
    track(cell, y + 12.0, cascode3.x - 1.0, right["vgc"])
    track(cell, y + 13.5, cascode3.x, width - 0.19)
    track(cell, y + 15.0, cascode2.x, right["vp"])
    track(cell, y + 16.5, copy2.x + 4.5, cascode3.right)
    track(cell, y + 18.0, 0.19, curvature.right)

    # place the resistor row
    resistors = Resistors(cell, "rppd", 26, 20, 12.0, low)
    for i, k in [(0, 1), (2, 3), (4, 5), (6, 7), (8, 9), (10, 11), (12, 13), (14, 15), (16, 17),
                 (18, 19), (19, 20), (20, 21), (21, 22), (24, 25)]:
        resistors.join(i, k, "bottom")
    for i, k in [(1, 2), (3, 4), (5, 6), (7, 8), (9, 10), (17, 18), (18, 19), (19, 20), (20, 21), (22, 23)]:
        resistors.join(i, k, "top")

    # route the resistor ends
    ends = {"vgc": (0,), "vg": (11,), "so1": (12,), "vss": (13, 15, 25), "s1": (14,), "s2": (16,), "so2": (24,)}
    for n, (net, units) in enumerate(ends.items()):
        y = low + 21.5 + n
        for i in units:
            resistors.lead(i, "top", y, via=True)
        if net == "vgc":
            track(cell, y, resistors.centre(0), 66.0)
        elif net == "vss":
            track(cell, y, left[net], 64.5)
        else:
            track(cell, y, left[net], resistors.centre(max(units)))
    tie_y = rows[3] + 20.99
    resistors.lead(23, "bottom", tie_y)
    for x in (10.0, 64.0):
        dummy = Resistors(cell, "rppd", 1, 20, x, low)
        dummy.lead(0, "top", low + 24.5, via=True)
        dummy.lead(0, "bottom", tie_y)

    # place the PMOS well
    box(cell, "NWell", 67.06, base - 2.99, 171.74, base + 25.84)
    box(cell, "ThickGateOx", 68.5, base - 1.4, 171.5, base + 24.2)
    ntap(cell, 67.3, base - 2.75, 104.2)
    ntap(cell, 67.3, base + 24.6, 104.2)
    cascode_p1 = Mos(cell, "pmosHV", 200, 0.5, 10, 70.0, base)
    mirror1 = Mos(cell, "pmosHV", 40, 4, 4, 81.2, base)
    mirror2 = Mos(cell, "pmosHV", 40, 4, 4, 101.12, base)
    cascode_p2 = Mos(cell, "pmosHV", 200, 0.5, 10, 121.04, base)
    restore = Mos(cell, "pmosHV", 8, 4, 1, 132.24, base)
    starter = Mos(cell, "pmosHV", 10, 1, 1, 139.02, base)
    pullup = Mos(cell, "pmosHV", 0.3, 100, 1, 70.0, base + 23.0)

    # route the well
    box(cell, "Metal1", 67.55, base - 2.5, 68.05, base + 25.0)
    via1(cell, 67.8, base + 1.0)
    for part in (mirror1, mirror2, restore, starter):
        part.tap(0, base + 1.0)
    mirror1.tap(1, base + 2.5)
    cascode_p1.tap(0, base + 2.5)
    mirror2.tap(1, base + 4.0)
    cascode_p2.tap(0, base + 4.0)
    restore.tap(1, base + 5.5)
    starter.gate(starter.x - 1.0, base + 5.5)
    for part in (cascode_p1, mirror1, mirror2, cascode_p2, restore):
        part.gate(part.x - 1.0, base + 7.0)
    cascode_p2.tap(1, base + 7.0)
    cascode_p1.tap(1, base + 9.0)
    starter.tap(1, base + 9.0)
    box(cell, "Metal1", 65.75, base + 9.0, 66.25, low + 21.5)
    via1(cell, 66.0, base + 9.0)
    via1(cell, 66.0, low + 21.5)
    track(cell, base + 1.0, 67.8, starter.x)
    track(cell, base + 2.5, cascode_p1.x, mirror1.right)
    track(cell, base + 4.0, mirror2.x + 4.5, cascode_p2.right)
    track(cell, base + 7.0, cascode_p1.x - 1.0, right["vp"])
    track(cell, base + 9.0, 66.0, right["vgc"])
    pullup.lead(0, base + 25.0, via=False)
    pullup.lead(1, base + 21.5)
    strip = pullup.gate()
    for x in (100.0, 120.0):
        via1(cell, x, strip)
    track(cell, strip, 100.0, right["vss"])
    track(cell, base + 21.5, pullup.stripe(1), right["sdet"])

    # place the kick switch and its tie
    switch = Mos(cell, "nmosHV", 1, 1, 1, 175.0, base + 2.0)
    box(cell, "ThickGateOx", 174.4, base + 0.6, 177.28, base + 3.6)
    tie = ptap(cell, 174.0, base - 0.8, 4.5)
    switch.lead(0, tie, via=False)
    switch.lead(1, base + 5.5)
    switch.gate(177.7, base + 21.5)
    via1(cell, 178.0, tie)
    track(cell, tie, 178.0, right["vss"])
    track(cell, base + 5.5, restore.stripe(1), switch.stripe(1))

    # place the kick capacitor
    device(cell, "cmim", 146.0, base + 2.0, w="14u", l="14u")
    stack(cell, 143.0, base + 5.5, "TopMetal1")
    box(cell, "TopMetal1", 142.18, base + 4.68, 146.5, base + 6.32)
    stack(cell, 144.0, strip, "Metal5")
    box(cell, "Metal5", 143.65, base + 16.0, 146.0, strip + 0.31)

    # place the filter capacitor
    device(cell, "cmim", 240.5, rows[0] + 2.0, w="36u", l="36u")
    stack(cell, 236.0, rows[0] + 12.0, "TopMetal1")
    box(cell, "TopMetal1", 235.18, rows[0] + 11.18, 241.0, rows[0] + 12.82)
    stack(cell, 237.5, rows[0] + 10.5, "Metal5")
    box(cell, "Metal5", 237.15, rows[0] + 10.19, 240.2, rows[0] + 10.81)

    # run the spines
    spans = {"so2": (3.0, 27.5), "so1": (1.5, 23.5), "s1": (3.0 + rows[2] - rows[0], 25.5), "s2": (1.5, 26.5),
             "vg": (10.5, 22.5)}
    for net, x in left.items():
        if net == "vss":
            spine(cell, x, 0.6, low + 24.5 + 0.25)
            via1(cell, x, low + 24.5)
            continue
        start, end = spans[net]
        spine(cell, x, rows[0] + start - 0.25, low + end + 0.25)
        via1(cell, x, low + end)
    for row in rows:
        via1(cell, left["vg"], row + 10.0 + (0.5 if row == rows[0] else 0.0))
    for row in rows[1:]:
        via1(cell, left["s2"], row + 1.5)
    via1(cell, left["s1"], rows[2] + 3.0)
    via1(cell, left["so1"], rows[0] + 1.5)
    via1(cell, left["so2"], rows[0] + 3.0)
    right_vias = {
        "vss": [rows[0] + 4.5, tie, strip],
        "vg": [rows[0] + 10.5] + [row + 10.0 for row in rows[1:]],
        "n2s": [rows[0] + 6.0] + [row + 18.5 for row in rows[1:]],
        "n1s": [rows[0] + 7.5, rows[2] + 17.0],
        "vgc": [rows[0] + 12.0, base + 9.0],
        "vp": [rows[0] + 15.0, base + 7.0],
        "sdet": [rows[0] + 9.0, base + 21.5],
    }
    for net, ys in right_vias.items():
        x = right[net]
        low = 0.6 if net == "vss" else min(ys) - 0.25
        spine(cell, x, low, max(ys) + 0.25)
        for y in ys:
            via1(cell, x, y)

    # label the ports
    port(cell, "iptat", 0.0, rows[0] + 17.0, 2.0, rows[0] + 19.0)
    port(cell, "ib_amp", width - 2.0, rows[0] + 12.5, width, rows[0] + 14.5)
    for x in (140.5, 141.5):
        via1(cell, x, 0.99)
    port(cell, "vss", 140.0, 0.0, 142.0, 2.0)
    for x in (100.5, 101.5):
        via1(cell, x, base + 25.1)
    port(cell, "vdd", 100.0, base + 24.6, 102.0, height)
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
