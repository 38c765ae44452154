# Trim ladder and pass device
import os
import re
import sys

KLAYOUT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "xschem", "trim_ladder.sch")
UNITS = 31

GATPOLY, CONT, METAL1, METAL2, VIA1 = (5, 0), (6, 0), (8, 0), (10, 0), (19, 0)
NWELL, THICKGATEOX, METAL5, TOPMETAL1 = (31, 0), (44, 0), (67, 0), (126, 0)


def rect(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, name, params, x, y, mirror=False):
    layout = cell.layout()
    device = layout.create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, x, y)))


def via1_column(cell, x, y1, y2):
    # Via1 of 0.19 um at 0.41 um pitch, centred on x, inside y1..y2
    count = max(1, int((y2 - y1 - 0.19) / 0.41) + 1)
    start = (y1 + y2) / 2 - (count - 1) * 0.41 / 2
    for i in range(count):
        y = start + i * 0.41
        rect(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via1_pad(cell, x, y, columns=2, rows=2):
    # Metal1 to Metal2 contact with 0.05 um of both metals around the cuts
    width, height = 0.19 + (columns - 1) * 0.41, 0.19 + (rows - 1) * 0.41
    for i in range(columns):
        for j in range(rows):
            cx, cy = x - width / 2 + 0.095 + i * 0.41, y - height / 2 + 0.095 + j * 0.41
            rect(cell, VIA1, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
    rect(cell, METAL1, x - width / 2 - 0.05, y - height / 2 - 0.05, x + width / 2 + 0.05, y + height / 2 + 0.05)
    rect(cell, METAL2, x - width / 2 - 0.05, y - height / 2 - 0.05, x + width / 2 + 0.05, y + height / 2 + 0.05)


def label(cell, text, x1, y1, x2, y2, layer=METAL2):
    rect(cell, layer, x1, y1, x2, y2)
    layout = cell.layout()
    cell.shapes(layout.layer(layer[0], 25)).insert(pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def stub(cell, x, y_from, y_to):
    # Metal1 riser from a resistor head to a Metal2 track, with its via
    rect(cell, METAL1, x - 0.15, y_from, x + 0.15, y_to + (0.15 if y_to > y_from else -0.15))
    via1_pad(cell, x, y_to, columns=1, rows=1)


def track(cell, x1, x2, y):
    rect(cell, METAL2, min(x1, x2) - 0.25, y - 0.25, max(x1, x2) + 0.25, y + 0.25)


def draw_pass_device(layout):
    cell = layout.create_cell("pass_device")
    columns, pitch = 10, 4.2
    x0 = 6.0
    strip = [0.15, 0.93, 1.71, 2.49, 3.27]
    top_activ = 10.76
    right = x0 + (columns - 1) * pitch + 3.42

    # place two rows of ten, gates facing
    for row in range(2):
        for i in range(columns):
            place(cell, "pmosHV", {"w": "20u", "l": "0.4u", "ng": 4}, x0 + i * pitch, row * top_activ, mirror=row == 1)

    # join the gates
    rect(cell, GATPOLY, x0 + 0.34, 5.18, right - 0.34, 5.58)
    rect(cell, METAL1, 0.0, 5.23, right - 0.2, 5.53)
    for i in range(columns):
        for finger in range(4):
            x = x0 + i * pitch + 0.54 + finger * 0.78
            rect(cell, CONT, x - 0.08, 5.30, x + 0.08, 5.46)

    # widen the source and drain strips
    for row_bottom in (0.0, 5.76):
        for i in range(columns):
            for offset in strip:
                x = x0 + i * pitch + offset
                rect(cell, METAL1, x - 0.13, row_bottom, x + 0.13, row_bottom + 5.0)

    # strap vout on the outer halves and vdd in the middle
    vout_straps = [(0.0, 2.2), (8.56, 10.76)]
    vdd_strap = (2.8, 7.96)
    for y1, y2 in vout_straps:
        rect(cell, METAL2, 1.8, y1, right + 0.2, y2)
    rect(cell, METAL2, x0 - 0.2, vdd_strap[0], right + 1.0, vdd_strap[1])
    for i in range(columns):
        for k, offset in enumerate(strip):
            x = x0 + i * pitch + offset
            if k % 2:
                for y1, y2 in vout_straps:
                    via1_column(cell, x, y1 + 0.1, y2 - 0.1)
            else:
                via1_column(cell, x, vdd_strap[0] + 0.1, 4.9)
                via1_column(cell, x, 5.86, vdd_strap[1] - 0.1)

    # tie the well at both ends
    for y in (-1.8, top_activ + 0.8):
        place(cell, "ntap1", {"w": "%.2fu" % (right - x0 + 0.6), "l": "1u"}, x0 - 0.3, y)
        rect(cell, METAL1, x0 - 0.22, y + 0.03, right + 3.9, y + 0.97)
        via1_pad(cell, right + 2.5, y + 0.5, columns=6, rows=2)
    rect(cell, NWELL, x0 - 1.1, -2.5, right + 1.0, top_activ + 2.5)
    rect(cell, THICKGATEOX, x0 - 1.1, -2.5, right + 1.0, top_activ + 2.5)

    # run the vout and vdd trunks
    rect(cell, METAL2, 1.8, 0.0, 4.8, top_activ + 2.5)
    rect(cell, METAL2, right + 1.0, -2.5, right + 4.0, top_activ + 2.5)

    # label the ports
    rect(cell, METAL1, 0.0, 4.88, 1.2, 5.88)
    via1_pad(cell, 0.6, 5.38)
    label(cell, "gate", 0.0, 4.88, 1.2, 5.88)
    label(cell, "vout", 1.8, top_activ + 1.2, 4.8, top_activ + 2.5)
    label(cell, "vdd", right + 2.8, -2.5, right + 4.0, top_activ + 2.5)

    # move the origin to the lower-left corner
    cell.transform(pya.DTrans(0.0, 2.5))
    return cell


def ladder_pieces(sheet):
    """(unit length, vout end piece, tap pieces, vss end piece) in um, from the generated schematic's text."""
    lengths = [float(length) for length in re.findall(r"\{name=R\d+ w=1e-6 l=([0-9.]+)e-6 model=rppd", sheet)]
    if not lengths:
        raise SystemExit(f"{SCHEMATIC}: no rppd pieces found")
    unit = max(set(lengths), key=lengths.count)
    pieces = [length for length in lengths if length != unit]

    # The end pieces stand under the unit row, so each must be shorter than a unit.
    if lengths.count(unit) != UNITS or len(pieces) != 17 or max(pieces[0], pieces[-1]) >= unit:
        raise SystemExit(f"{SCHEMATIC}: expected {UNITS} units and 17 shorter pieces, found "
                         f"{lengths.count(unit)} units of {unit:g} um and {len(pieces)} pieces")
    return unit, pieces[0], pieces[1:-1], pieces[-1]


def feedforward_side(sheet):
    """Side of the square feed-forward capacitor in um, from the generated schematic's text."""
    sides = re.findall(r"\{name=CFF model=cap_cmim w=([0-9.]+)e-6 l=([0-9.]+)e-6 ", sheet)
    if len(sides) != 1 or sides[0][0] != sides[0][1]:
        raise SystemExit(f"{SCHEMATIC}: expected one square CFF, found {sides}")
    return float(sides[0][0])


def draw_trim_ladder(layout):
    cell = layout.create_cell("trim_ladder")
    with open(SCHEMATIC) as file:
        sheet = file.read()
    unit_length, vout_end, graded, vss_end = ladder_pieces(sheet)
    side = feedforward_side(sheet)
    unit_pitch, slot_pitch = 2.0, 3.6
    unit_x0, tap_piece_x0 = 6.6, 14.4
    y_switch, y_long, y_graded, y_unit = 4.6, 3.8, 10.6, 24.0
    channel = {"link_r1": 19.9, "link_r2": 20.9, "r2": 21.9, "r1": 22.9}
    top_r2, top_r1 = y_unit + unit_length + 1.1, y_unit + unit_length + 2.1
    left_spine, right_spine = 1.9, 70.7
    right = 72.8

    def unit_x(position):
        return unit_x0 + position * unit_pitch

    def slot_x(slot):
        if slot < 3:
            return unit_x(slot - 1)
        return tap_piece_x0 + (slot - 3) * slot_pitch

    def slot_bottom(slot):
        return y_long if slot < 3 else y_graded

    def tap_x(tap):
        return slot_x(3 + tap) - 1.3

    def resistor(x, y, length):
        place(cell, "rppd", {"w": "1u", "l": "%gu" % length, "b": 0, "ps": "0.18u"}, x, y)

    # place the unit row, R1 on odd and R2 on even positions, dummies at the ends
    r1_position = {k: 31 - 2 * k for k in range(1, 16)}
    r2_position = {k: 30 - 2 * (k - 32) for k in range(32, 48)}
    for position in range(-1, 32):
        resistor(unit_x(position), y_unit, unit_length)
    bottom_head, top_head = y_unit - 0.28, y_unit + unit_length + 0.28

    # place the graded row: dummy, R2 end piece, R1 end piece, then dummy, tap pieces, dummy
    # The three long pieces stand lower, beside the switches, and sit under the first unit
    # columns so that their links to the unit row run straight up.
    lengths = [vss_end, vss_end, vout_end] + graded + [graded[-1]]
    for slot, length in enumerate(lengths):
        resistor(slot_x(slot), slot_bottom(slot), length)
    dummy_x = slot_x(3) - slot_pitch
    resistor(dummy_x, y_graded, graded[0])

    def graded_top(slot):
        return slot_bottom(slot) + lengths[slot] + 0.28

    # chain R1 through the channel and the top tracks
    for k in range(1, 15):
        a, b = unit_x(r1_position[k]) + 0.5, unit_x(r1_position[k + 1]) + 0.5
        if k % 2:
            stub(cell, a, bottom_head, channel["r1"])
            stub(cell, b, bottom_head, channel["r1"])
            track(cell, a, b, channel["r1"])
        else:
            stub(cell, a, top_head, top_r1)
            stub(cell, b, top_head, top_r1)
            track(cell, a, b, top_r1)

    # chain R2 the same way
    for k in range(32, 47):
        a, b = unit_x(r2_position[k]) + 0.5, unit_x(r2_position[k + 1]) + 0.5
        if k % 2:
            stub(cell, a, bottom_head, channel["r2"])
            stub(cell, b, bottom_head, channel["r2"])
            track(cell, a, b, channel["r2"])
        else:
            stub(cell, a, top_head, top_r2)
            stub(cell, b, top_head, top_r2)
            track(cell, a, b, top_r2)

    # link the unit row to the graded row
    links = [(r1_position[15], 2, "link_r1"), (r2_position[47], 1, "link_r2"), (r2_position[32], 17, "link_r2")]
    for position, slot, name in links:
        a, b = unit_x(position) + 0.5, slot_x(slot) + 0.5
        stub(cell, a, bottom_head, channel[name])
        stub(cell, b, graded_top(slot), channel[name])
        track(cell, a, b, channel[name])

    # join the tap pieces, even taps below and odd taps above
    for tap in range(15):
        a, b = slot_x(2 + tap), slot_x(3 + tap)
        if tap % 2:
            low = y_graded + min(lengths[2 + tap], lengths[3 + tap]) + 0.13
            high = y_graded + max(lengths[2 + tap], lengths[3 + tap]) + 0.43
            rect(cell, METAL1, a + 0.02, low, b + 0.98, high)
        else:
            rect(cell, METAL1, a + 0.02 if tap else tap_x(0) - 0.15, y_graded - 0.43, b + 0.98, y_graded - 0.13)
    rect(cell, METAL1, slot_x(17) + 0.02, graded_top(17) - 0.15, tap_x(15) + 0.15, graded_top(17) + 0.15)

    # join the R1 end piece to tap 0 below the left dummy
    rect(cell, METAL1, slot_x(2) + 0.02, y_long - 0.43, slot_x(2) + 2.05, y_long - 0.13)
    rect(cell, METAL1, slot_x(2) + 1.75, y_long - 0.43, slot_x(2) + 2.05, y_graded - 0.9)
    via1_pad(cell, slot_x(2) + 1.9, y_graded - 1.1, columns=1, rows=1)
    via1_pad(cell, tap_x(0), y_graded - 1.1, columns=1, rows=1)
    track(cell, slot_x(2) + 1.9, tap_x(0), y_graded - 1.1)

    # tie the R2 end and the dummies to vss
    rect(cell, METAL1, dummy_x + 0.9, y_graded - 0.43, dummy_x + 1.2, y_graded + graded[0] + 0.43)
    rect(cell, METAL1, dummy_x + 0.3, 1.83, dummy_x + 0.5, y_graded - 0.3)
    rect(cell, METAL1, left_spine - 0.3, y_long - 0.43, slot_x(1) + 0.98, y_long - 0.13)
    rect(cell, METAL1, left_spine - 0.3, graded_top(0) - 0.15, slot_x(0) + 0.98, graded_top(0) + 0.15)
    rect(cell, METAL1, slot_x(18) + 0.02, y_graded - 0.43, right_spine + 0.3, y_graded - 0.13)
    rect(cell, METAL1, slot_x(18) + 0.02, graded_top(18) - 0.15, right_spine + 0.3, graded_top(18) + 0.15)
    for y in (bottom_head, top_head):
        rect(cell, METAL1, left_spine - 0.3, y - 0.15, unit_x(-1) + 0.98, y + 0.15)
        rect(cell, METAL1, unit_x(31) + 0.02, y - 0.15, right_spine + 0.3, y + 0.15)
    for x in (left_spine, right_spine):
        rect(cell, METAL1, x - 0.3, 0.0, x + 0.3, top_head + 0.15)

    # place the switch pairs under their taps
    for tap in range(16):
        x = tap_x(tap)
        place(cell, "nmosHV", {"w": "2u", "l": "0.45u", "ng": 1}, x - 1.5, y_switch)
        place(cell, "nmosHV", {"w": "4u", "l": "0.45u", "ng": 1}, x + 0.37, y_switch)

        # bring the tap down to both switches
        top = y_graded - 0.28 if tap % 2 == 0 else y_graded + lengths[2 + tap] + 0.28
        rect(cell, METAL1, x - 0.15, y_switch + 0.5, x + 0.15, top)
        rect(cell, METAL1, x - 0.65, y_switch + 0.5, x + 0.65, y_switch + 0.8)

        # widen the sense and force strips and drop their vias
        rect(cell, METAL1, x - 1.48, y_switch, x - 1.22, y_switch + 2.0)
        rect(cell, METAL1, x + 1.22, y_switch, x + 1.48, y_switch + 4.0)
        via1_column(cell, x - 1.35, y_switch + 0.2, y_switch + 1.8)
        via1_column(cell, x + 1.35, y_switch + 2.6, y_switch + 3.8)

        # join the gates and take them to the pad
        rect(cell, GATPOLY, x - 1.16, y_switch - 0.58, x + 1.16, y_switch - 0.18)
        rect(cell, CONT, x - 0.08, y_switch - 0.46, x + 0.08, y_switch - 0.30)
        rect(cell, METAL1, x - 0.2, y_switch - 1.3, x + 0.2, y_switch - 0.23)
        via1_pad(cell, x, y_switch - 1.0, columns=1, rows=1)
        rect(cell, METAL2, x - 0.2, 1.0, x + 0.2, y_switch - 0.85)
        label(cell, "tap_on_%d" % tap, x - 0.6, 0.0, x + 0.6, 1.2)
    rect(cell, THICKGATEOX, tap_x(0) - 1.8, y_switch - 0.6, tap_x(15) + 1.8, y_switch + 4.6)

    # run the sense and force lines
    rect(cell, METAL2, 0.0, y_switch + 0.1, tap_x(15) - 1.1, y_switch + 1.9)
    rect(cell, METAL2, tap_x(0) + 1.1, y_switch + 2.5, right, y_switch + 3.9)

    # tie the substrate under the switches
    place(cell, "ptap1", {"w": "%gu" % (right_spine - left_spine), "l": "1u"}, left_spine, 1.8)
    rect(cell, METAL1, left_spine - 0.3, 1.83, right_spine + 0.3, 2.77)

    # place the feed-forward capacitor over the unit row
    # It is centred on the row so that it covers R1 and R2 units alike.
    cap_x, cap_y = (unit_x(-1) + unit_x(31) + 1.0 - side) / 2, y_graded + 6.4
    place(cell, "cmim", {"w": "%gu" % side, "l": "%gu" % side}, cap_x, cap_y)

    # bring sense to the bottom plate
    rect(cell, METAL2, 2.8, y_switch + 0.1, 3.6, cap_y + 0.6)
    rect(cell, METAL2, 2.8, cap_y - 0.2, cap_x - 0.6, cap_y + 0.6)
    place(cell, "via_stack", {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}, cap_x - 1.0, cap_y + 0.2)
    rect(cell, METAL5, cap_x - 1.35, cap_y - 0.2, cap_x, cap_y + 0.6)

    # take vout to the pad and the top plate
    vout_x, vout_y = unit_x(r1_position[1]) + 0.5, top_r1 + 2.9
    stub(cell, vout_x, top_head, vout_y)
    place(cell, "via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                              "vt1_columns": 1, "vt1_rows": 1}, cap_x + side + 1.5, vout_y - 0.25)
    rect(cell, METAL2, cap_x + side + 1.15, vout_y - 0.55, vout_x, vout_y + 0.05)
    # Keep the stub past the plate's top edge and the via's pad, so that a shorter unit row leaves no notch.
    rect(cell, TOPMETAL1, cap_x + side - 2.0, min(cap_y + side - 2.0, vout_y - 1.5), cap_x + side + 2.32,
         max(vout_y + 0.57, cap_y + side + 0.57))

    # label the ports
    label(cell, "vout", vout_x - 0.6, vout_y - 0.6, vout_x + 0.6, vout_y + 0.6)
    label(cell, "sense", 0.0, y_switch + 0.1, 1.2, y_switch + 1.9)
    label(cell, "force", right - 1.2, y_switch + 2.5, right, y_switch + 3.9)
    via1_pad(cell, left_spine, 0.6)
    label(cell, "vss", left_spine - 0.6, 0.0, left_spine + 0.6, 1.2)
    return cell


if __name__ == "__main__":
    os.makedirs("build/gds", exist_ok=True)
    for draw in (draw_pass_device, draw_trim_ladder):
        layout = pya.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        layout.write("build/gds/%s.gds" % cell.name)
        print("wrote build/gds/%s.gds, %.2f x %.2f um" % (cell.name, cell.dbbox().width(), cell.dbbox().height()))
