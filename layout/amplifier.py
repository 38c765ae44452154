# Error amplifier layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya  # noqa: E402

from references import Mos, box, device, load_kit, ntap, ptap, stack, track, via1  # noqa: E402

WIDTH, HEIGHT = 130.0, 125.0

# Metal1 spines on the left edge, one a net, 0.9 um apart
SPINES = {net: 2.2 + 0.9 * k for k, net in enumerate(
    ["vss", "vdd", "ib", "tail", "n1", "n2", "gate", "p1", "kn", "ss", "inn"])}
VOUT_SPINE = 127.5

# Start-up, soft-start and hold-off devices. They may change, so they are placed from this
# table alone: a MOS is (drain, gate, source, body), a resistor (top end, bottom end).
GROUP = [
    ("MKD", "pmos", 0.3, 100, 1, ("kn", "vss", "vss", "vdd")),
    ("MPU", "pmos", 2, 1, 1, ("gate", "kn", "vdd", "vdd")),
    ("MK", "pmos", 2, 2, 1, ("kn", "ib", "vdd", "vdd")),
    ("MSSC", "pmos", 2, 1, 1, ("ss", "p1", "vdd", "vdd")),
    ("MAS", "pmos", 8, 1, 1, ("gate", "ib", "vout", "vdd")),
    ("MS", "pmos", 2, 2, 1, ("sn", "ib", "vdd", "vdd")),
    ("M2S", "pmos", 40, 1, 2, ("n2", "ss", "tail", "tail")),
    ("MSCL", "nmos", 1, 8, 1, ("ss", "ss", "vss", "vss")),
    ("MSD", "nmos", 2, 4, 1, ("sn", "sn", "vss", "vss")),
    ("MSP0", "nmos", 1, 4, 1, ("gate", "sn", "vss", "vss")),
    ("MSP1", "nmos", 1, 4, 1, ("gate", "sn", "vss", "vss")),
    ("MSP2", "nmos", 1, 4, 1, ("gate", "sn", "vss", "vss")),
    ("MSP3", "nmos", 1, 4, 1, ("gate", "sn", "vss", "vss")),
    ("MSP4", "nmos", 1, 4, 1, ("gate", "sn", "vss", "vss")),
    ("MSP5", "nmos", 1, 4, 1, ("gate", "sn", "vss", "vss")),
    ("MSH", "nmos", 1, 4, 1, ("sn", "vout", "vss", "vss")),
    ("RB0", "rppd", 1, 20, 1, ("vout", "bl1")),
    ("RB1", "rppd", 1, 20, 1, ("bl1", "bl2")),
    ("RB2", "rppd", 1, 20, 1, ("bl2", "bl3")),
    ("RB3", "rppd", 1, 20, 1, ("bl3", "vss")),
]
GROUP_BOTTOM, GROUP_RIGHT = 78.0, 125.5

# Each capacitor keeps its schematic area but not its square shape, because five squares of
# 48 um and more do not fit in the outline. LVS compares a MIM's area only.
CAPACITORS = [  # name, schematic side, lower-left corner, drawn height (um)
    ("CSS", 51.64, 0.8, 1.0, 32.28),
    ("CINN", 36.51, 87.91, 1.0, 32.28),
    ("CP1", 48.3, 10.6, 34.5, 44.5),
    ("CP2", 48.3, 66.62, 34.5, 44.5),
    ("CC1", 51.64, 0.8, 81.2, 43.0),
    ("CC2", 51.64, 66.42, 81.2, 43.0),
]

# order of the group's tracks above each row
TRACK_ORDER = ["ib", "vdd", "kn", "p1", "ss", "gate", "vout", "sn", "n2", "tail", "vss", "bl1", "bl2", "bl3"]


def spine(cell, x, y1, y2):
    box(cell, "Metal1", x - 0.15, min(y1, y2) - 0.145, x + 0.15, max(y1, y2) + 0.145)


def label(cell, name, x, y):
    box(cell, "Metal2", x - 0.6, y - 0.6, x + 0.6, y + 0.6)
    index = cell.layout().layer(10, 25)
    cell.shapes(index).insert(pya.DText(name, pya.DTrans(x, y)))


def lead(cell, x, y1, y2):
    box(cell, "Metal1", x - 0.15, y1, x + 0.15, y2)
    via1(cell, x, y2)


# Joins a track to its spine, with the via there.
def reach(cell, net, y, x):
    track(cell, y, SPINES[net], x)
    via1(cell, SPINES[net], y)
    return SPINES[net]


# Draws a mirror's two devices as halves in one row, A B B A, 0.4 um apart.
def mirror(cell, model, w, l, ng, x, y):
    halves = []
    for _ in range(4):
        halves.append(Mos(cell, model, w, l, ng, x, y))
        x = halves[-1].right + 0.4

    # The PCells' pSD leaves 0.04 um notches between the halves, so a PMOS row gets one pSD over all.
    if model == "pmosHV":
        box(cell, "pSD", halves[0].x - 0.18, y - 0.4, halves[-1].right + 0.18, halves[-1].top + 0.4)
    return halves[0::3], halves[1:3]


# Joins the halves' gate strips and jumps them up to the track at y from the left of the row.
def gang(halves, y):
    halves = sorted(halves, key=lambda mos: mos.x)
    cell, first, last = halves[0].cell, halves[0], halves[-1]
    strip = first.gate(first.x - 1.0, y)
    for mos in halves[1:]:
        mos.gate()
    box(cell, "Metal1", first.x, strip - 0.13, last.stripe(1), strip + 0.13)


def draw_group(cell):
    """Places the table's devices in rows from GROUP_BOTTOM up and returns each row's tracks."""
    rows, row, x, previous = [], [], 14.0, None
    for name, model, w, l, ng, nets in GROUP:
        size = 1.0 if model == "rppd" else ng * (l + 0.38) + 0.3
        kind = (model, nets[-1] if model == "pmos" else None)
        if row and kind != previous:
            x += 1.0 if model == "rppd" else 2.5
        if row and x + size + 1.7 > GROUP_RIGHT:
            rows.append(row)
            row, x = [], 14.0
        row.append((x, name, model, w, l, ng, nets))
        x += size + {"rppd": 2.0, "pmos": 3.3, "nmos": 1.6}[model]
        previous = kind
    rows.append(row)

    y0, tracks = GROUP_BOTTOM, []
    for row in rows:
        # place the row
        parts, wells, strips, top = [], [], [], y0
        for x, name, model, w, l, ng, nets in row:
            if model == "rppd":
                device(cell, "rppd", x, y0, w=f"{w:g}u", l=f"{l:g}u", b="0")
                parts.append((x, model, l, nets))
                top = max(top, y0 + l + 0.43)
                continue
            mos = Mos(cell, model + "HV", w, l, ng, x, y0)
            parts.append((x, model, mos, nets))
            top = max(top, mos.top)
            if model == "pmos":
                height = max(mos.height, 1.0)
                tap = mos.right + 0.7
                device(cell, "ntap1", tap, y0, w="1u", l=f"{height:g}u")

                # A long device gets a tie strip above it as well, to keep LU.a.
                if mos.right - x > 30:
                    ntap(cell, x + 1.5, y0 + height + 0.9, mos.right - x - 3.0)
                    strips.append((x + 2.5, y0 + height + 1.4, nets[-1]))
                    height += 1.9
                if wells and wells[-1][0] == nets[-1] and wells[-1][2] > x - 4.0:
                    wells[-1][2:] = [tap + 1.7, max(wells[-1][3], height)]
                else:
                    wells.append([nets[-1], x - 0.7, tap + 1.7, height])
                top = max(top, y0 + height)
        for body, left, right, height in wells:
            box(cell, "NWell", left, y0 - 1.2, right, y0 + height + 0.7)

        # tie the NMOS run
        nmos = [part for part in parts if part[1] == "nmos"]
        if nmos:
            left, right = nmos[0][0] - 1.0, nmos[-1][2].right + 0.9
            ptap(cell, left, y0 - 2.2, right - left)
        names = {net for part in parts for net in part[3]}
        order = [net for net in TRACK_ORDER if net in names]
        rails = {net: top + 1.5 + k for k, net in enumerate(order)}
        ends = {net: [] for net in order}

        # lead every terminal to its track
        for x, model, mos, nets in parts:
            if model == "rppd":
                lead(cell, x + 0.5, y0 + mos + 0.13, rails[nets[0]])
                box(cell, "Metal1", x + 0.02, y0 - 0.43, x + 2.2, y0 - 0.13)
                lead(cell, x + 2.05, y0 - 0.43, rails[nets[1]])
                ends[nets[0]].append(x + 0.5)
                ends[nets[1]].append(x + 2.05)
                continue
            drain, gate, source, body = nets
            for j in range(mos.ng + 1):
                net = source if j % 2 == 0 else drain
                mos.lead(j, rails[net])
                ends[net].append(mos.stripe(j))
            mos.gate(x - 1.0, rails[gate])
            ends[gate].append(x - 1.0)
            if model == "pmos":
                tap_x = mos.right + 1.2
                lead(cell, tap_x, y0 + max(mos.height, 1.0) - 0.3, rails[body])
                ends[body].append(tap_x)
        for x, y, net in strips:
            lead(cell, x, y, rails[net])
            ends[net].append(x)
        if nmos:
            tie_x = nmos[-1][2].right + 0.45
            lead(cell, tie_x, y0 - 1.8, rails["vss"])
            ends["vss"].append(tie_x)

        # run the tracks, out to the spines where the net leaves the row
        for net, y in rails.items():
            xs = ends[net]
            if net in SPINES:
                xs = xs + [reach(cell, net, y, min(xs))]
            if net == "vout":
                xs = xs + [VOUT_SPINE]
                via1(cell, VOUT_SPINE, y)
            track(cell, y, min(xs), max(xs))
        tracks.append(rails)
        y0 = max(rails.values()) + 3.5
    return tracks


def draw_error_amp(layout):
    cell = layout.create_cell("error_amp")
    box(cell, "ThickGateOx", 0.0, 0.0, WIDTH, HEIGHT)

    # place the NMOS mirrors, each A B B A, between substrate ties
    y0 = 4.0
    for x in (13.5, 36.5, 59.5):
        device(cell, "ptap1", x, y0, w="0.78u", l="40u")
        via1(cell, x + 0.39, 6.0)
    mn1, mn1o = mirror(cell, "nmosHV", 40, 4, 1, 16.0, y0)
    mn2, mn2o = mirror(cell, "nmosHV", 40, 4, 1, 39.0, y0)

    # route the mirrors
    for mos in mn1 + mn1o + mn2 + mn2o:
        mos.tap(0, 6.0)
    for mos in mn1:
        mos.tap(1, 14.0)
    for mos in mn1o:
        mos.tap(1, 7.88)
    for mos in mn2:
        mos.tap(1, 20.0)
    for mos in mn2o:
        mos.tap(1, 26.0)
    gang(mn1 + mn1o, 14.0)
    gang(mn2 + mn2o, 20.0)
    reach(cell, "vss", 6.0, 59.89)
    reach(cell, "n1", 14.0, mn1[1].stripe(1))
    reach(cell, "n2", 20.0, mn2[1].stripe(1))
    reach(cell, "p1", 26.0, mn2o[1].stripe(1))
    reach(cell, "gate", 7.88, WIDTH - 0.6)

    # place the input pair, A B B A in its own well on tail
    y0 = 52.0
    pair = [Mos(cell, "pmosHV", 40, 1, 2, x, y0) for x in (16.0, 21.06, 26.12, 31.18)]
    box(cell, "NWell", 13.8, 48.8, 35.6, 74.7)
    ntap(cell, 15.0, 49.5, 19.0)
    ntap(cell, 15.0, 73.0, 19.0)
    for mos, gate, drain in zip(pair, (57.5, 61.0, 61.0, 57.5), (69.0, 70.5, 70.5, 69.0)):
        mos.tap(0, 53.0)
        mos.tap(1, drain)
        mos.gate(mos.x - 1.0, gate)
    for y in (50.0, 73.5):
        via1(cell, 16.0, y)
        reach(cell, "tail", y, 16.0)

    # route the pair
    track(cell, 57.5, 0.6, pair[3].x - 1.0)
    track(cell, 61.0, 0.6, pair[2].x - 1.0)
    via1(cell, SPINES["inn"], 61.0)
    reach(cell, "n1", 69.0, pair[3].stripe(1))
    reach(cell, "n2", 70.5, pair[2].stripe(1))

    # place the vdd well: bias diodes, tail source, limiter and PMOS mirror
    diodes = [Mos(cell, "pmosHV", 2, 2, 1, 42.0 + 4.5 * k, y0) for k in range(5)]
    tail_source = Mos(cell, "pmosHV", 6, 2, 1, 70.0, y0)
    adaptive = Mos(cell, "pmosHV", 8, 0.4, 1, 74.5, y0)
    limiter = Mos(cell, "pmosHV", 200, 2, 10, 78.0, y0)
    mp1, mp1o = mirror(cell, "pmosHV", 32, 1, 2, 105.0, y0)
    box(cell, "NWell", 38.6, 48.8, 120.5, 74.7)
    ntap(cell, 39.3, 49.5, 80.0)
    ntap(cell, 39.3, 73.0, 80.0)
    box(cell, "Metal1", 39.65, 50.0, 39.95, 73.5)
    via1(cell, 39.8, 54.5)

    # route the vdd well
    for mos in diodes:
        mos.lead(0, 54.5)
        mos.lead(1, 56.0)
        mos.gate(mos.x - 1.0, 56.0)
    tail_source.tap(0, 54.5)
    tail_source.tap(1, 53.0)
    tail_source.gate(tail_source.x - 1.0, 56.0)
    adaptive.tap(0, 59.0)
    adaptive.tap(1, 53.0)
    adaptive.gate(adaptive.x - 1.0, 62.5)
    limiter.tap(0, 54.5)
    limiter.tap(1, 59.0)
    limiter.gate(limiter.x - 1.0, 56.0)
    for halves, drain in ((mp1, 64.0), (mp1o, 62.5)):
        for mos in halves:
            mos.tap(0, 54.5)
            mos.tap(1, drain)
    gang(mp1 + mp1o, 64.0)
    reach(cell, "tail", 53.0, adaptive.stripe(1))
    reach(cell, "vdd", 54.5, mp1[1].stripe(2))
    reach(cell, "ib", 56.0, limiter.x - 1.0)
    track(cell, 59.0, adaptive.stripe(0), limiter.stripe(9))
    reach(cell, "gate", 62.5, mp1o[1].stripe(1))
    reach(cell, "p1", 64.0, mp1[1].stripe(1))

    # place the changing group
    group = draw_group(cell)

    # run the spines
    spans = {"vss": [0.6, 10.5], "vdd": [54.5, 122.6], "ib": [56.0, 124.4], "tail": [50.0, 73.5], "n1": [14.0, 69.0],
             "n2": [20.0, 70.5], "gate": [7.88, 62.5], "p1": [26.0, 64.0], "kn": [], "ss": [28.5], "inn": [32.0, 61.0],
             "vout": [20.0]}
    for rails in group:
        for net, y in rails.items():
            if net in spans:
                spans[net].append(y)
    for net, ys in spans.items():
        spine(cell, SPINES.get(net, VOUT_SPINE), min(ys), max(ys))

    # place the capacitors
    plates = {}
    for name, side, x, y, height in CAPACITORS:
        width = round(side * side / height, 2)
        device(cell, "cmim", x, y, w=f"{width:.2f}u", l=f"{height:.2f}u")
        plates[name] = (x, y, x + width, y + height)

    # reach CSS and CINN from the spines
    for net, y, x, edge in (("ss", 28.5, 85.2, plates["CSS"][2] - 1.0), ("inn", 32.0, 86.4, plates["CINN"][0] + 1.0)):
        reach(cell, net, y, x)
        stack(cell, x, y, "TopMetal1")
        box(cell, "TopMetal1", x, y - 0.82, edge, y + 0.82)

    # join the vss plates and drop them to the vss spine
    stack(cell, SPINES["vss"], 10.5, "Metal5")
    box(cell, "Metal5", plates["CSS"][2] - 0.5, 9.5, plates["CINN"][0] + 0.5, 10.5)
    box(cell, "Metal5", 0.2, 33.5, WIDTH - 0.2, 34.3)
    box(cell, "Metal5", plates["CP1"][2], 40.0, plates["CP2"][0], 41.0)

    # reach CP1 and CP2 from the p1 track
    stack(cell, 64.82, 64.0, "TopMetal1")
    box(cell, "TopMetal1", plates["CP1"][2] - 1.0, 63.18, plates["CP2"][0] + 1.0, 64.82)

    # reach CC1 and CC2 from the gate track and the vout spine
    gate_y = group[0]["gate"]
    stack(cell, 64.6, gate_y, "TopMetal1")
    box(cell, "TopMetal1", plates["CC1"][2] - 1.0, gate_y - 0.82, plates["CC2"][0] + 1.0, gate_y + 0.82)
    box(cell, "Metal5", plates["CC1"][2], 110.0, plates["CC2"][0], 111.0)
    stack(cell, VOUT_SPINE, 100.0, "Metal5")

    # label the ports
    label(cell, "inp", 0.6, 57.5)
    label(cell, "inn", 0.6, 61.0)
    via1(cell, SPINES["vss"], 0.6)
    label(cell, "vss", SPINES["vss"], 0.6)
    via1(cell, SPINES["ib"], 124.4)
    track(cell, 124.4, SPINES["ib"], 9.0)
    label(cell, "ib", 9.0, 124.4)
    via1(cell, SPINES["vdd"], 122.6)
    track(cell, 122.6, SPINES["vdd"], 15.0)
    box(cell, "Metal2", 14.81, 122.6, 15.19, 124.4)
    label(cell, "vdd", 15.0, 124.4)
    label(cell, "gate", WIDTH - 0.6, 7.88)
    via1(cell, VOUT_SPINE, 20.0)
    track(cell, 20.0, VOUT_SPINE, WIDTH - 0.6)
    label(cell, "vout", WIDTH - 0.6, 20.0)
    return cell


if __name__ == "__main__":
    load_kit()
    os.makedirs("build/gds", exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = draw_error_amp(layout)
    cell.write("build/gds/error_amp.gds")
    size = cell.dbbox()
    print(f"error_amp: {size.width():.2f} x {size.height():.2f} um, written to build/gds/error_amp.gds")
