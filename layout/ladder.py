# Trim ladder and pass device
import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

ACTIV, GATPOLY, CONT, METAL1, METAL2, VIA1 = (1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0)
NWELL, THICKGATEOX, METAL5, TOPMETAL1 = (31, 0), (44, 0), (67, 0), (126, 0)


def rect(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, name, params, x, y, mirror=False):
    layout = cell.layout()
    device = layout.create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(mirror and pya.DTrans.M0 or pya.DTrans.R0, x, y)))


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


if __name__ == "__main__":
    os.makedirs("build/gds", exist_ok=True)
    for draw in (draw_pass_device,):
        layout = pya.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        layout.write("build/gds/%s.gds" % cell.name)
        print("wrote build/gds/%s.gds, %.2f x %.2f um" % (cell.name, cell.dbbox().width(), cell.dbbox().height()))
