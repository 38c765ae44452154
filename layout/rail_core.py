# Drawn core: the five blocks placed and wired
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya  # noqa: E402

import amplifier  # noqa: E402
import ladder  # noqa: E402
import references  # noqa: E402

METAL2, METAL3, METAL4 = (10, 0), (30, 0), (50, 0)
SIGNAL = 0.38
POWER = 3.0

# block origins (um); the ladder's tap pins and the output pins lie on the core's edges
PLACE = {"trim_ladder": (0, 0), "ctat_gen": (82, 0), "error_amp": (142, 0), "pass_device": (280, 0),
         "ptat_source": (0, 135)}
RIGHT = 336.0
TOP = 260.0
BOTTOM = -6.0


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, x, y, bottom, top, count=2):
    params = {"b_layer": bottom, "t_layer": top, "vn_columns": count, "vn_rows": count}
    stack = cell.layout().create_cell("via_stack", "SG13_dev", params)
    cell.insert(pya.DCellInstArray(stack.cell_index(), pya.DTrans(pya.DVector(x, y))))


def label(cell, layer, name, x1, y1, x2, y2):
    rect(cell, layer, x1, y1, x2, y2)
    index = cell.layout().layer(layer[0], 25)
    cell.shapes(index).insert(pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def pins(block, origin):
    """Centre of each labelled Metal2 port of a placed block, in core coordinates."""
    layout = block.layout()
    found = {}
    for shape in block.shapes(layout.layer(METAL2[0], 25)).each():
        if shape.is_text():
            found[shape.text_string] = (origin[0] + shape.dtext.x, origin[1] + shape.dtext.y)
    return found


def wire(cell, points, width=SIGNAL, ends=("Metal2", "Metal2")):
    """Manhattan wire: horizontal legs on Metal3, vertical legs on Metal4, a via at each bend and end."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        (x1, x2), (y1, y2) = sorted((x1, x2)), sorted((y1, y2))
        if y1 == y2:
            rect(cell, METAL3, x1 - half, y1 - half, x2 + half, y2 + half)
        elif x1 == x2:
            rect(cell, METAL4, x1 - half, y1 - half, x2 + half, y2 + half)
        else:
            raise ValueError(f"leg from {(x1, y1)} to {(x2, y2)} is not Manhattan")
    for (x, y), layer in ((points[0], ends[0]), (points[-1], ends[1])):
        first_leg = points[1] if (x, y) == points[0] else points[-2]
        leg = "Metal3" if first_leg[1] == y else "Metal4"
        if layer != leg:
            via(cell, x, y, layer, leg)
    for (x0, y0), (x, y), (x1, y1) in zip(points, points[1:], points[2:]):
        if (y0 == y) != (y == y1):
            via(cell, x, y, "Metal3", "Metal4")


def draw_rail_core(layout):
    core = layout.create_cell("rail_core")
    blocks = {"trim_ladder": ladder.draw_trim_ladder(layout), "pass_device": ladder.draw_pass_device(layout),
              "ctat_gen": references.draw_ctat_gen(layout), "ptat_source": references.draw_ptat_source(layout),
              "error_amp": amplifier.draw_error_amp(layout)}

    # place the blocks
    pin = {}
    for name, block in blocks.items():
        core.insert(pya.DCellInstArray(block.cell_index(), pya.DTrans(pya.DVector(*PLACE[name]))))
        pin[name] = pins(block, PLACE[name])
    ladder_pin, ctat, amp, pass_pin, ptat = (pin[name] for name in
                                             ("trim_ladder", "ctat_gen", "error_amp", "pass_device", "ptat_source"))

    # route the loop: gate, feedback sense and the CTAT input
    if abs(amp["gate"][1] - pass_pin["gate"][1]) > 2:
        wire(core, [amp["gate"], (amp["gate"][0] + 4, amp["gate"][1]), (amp["gate"][0] + 4, pass_pin["gate"][1]),
                    pass_pin["gate"]])
    else:
        wire(core, [amp["gate"], (pass_pin["gate"][0], amp["gate"][1])])
        rect(core, METAL2, pass_pin["gate"][0] - 0.6, amp["gate"][1] - 0.6, pass_pin["gate"][0] + 0.6,
             pass_pin["gate"][1])
    sense_x = PLACE["error_amp"][0] - 4
    wire(core, [ladder_pin["sense"], (sense_x, ladder_pin["sense"][1]), (sense_x, amp["inp"][1]), amp["inp"]])
    wire(core, [ctat["vctat"], (ctat["vctat"][0], amp["inn"][1]), amp["inn"]])

    # route the PTAT currents: the sink to the ladder's force line, the bias to the amplifier
    force_x = PLACE["ctat_gen"][0] - 6
    wire(core, [ladder_pin["force"], (force_x, ladder_pin["force"][1]), (force_x, ptat["iptat"][1]),
                ptat["iptat"]])
    wire(core, [ptat["ib_amp"], (amp["ib"][0], ptat["ib_amp"][1]), amp["ib"]])

    # route the feedback input: ladder top and CTAT supply, to the fb pin beside vout
    fb_y, fb_x, fb_pin_y = 129.0, RIGHT - 7, 34.0
    wire(core, [ladder_pin["vout"], (ladder_pin["vout"][0], fb_y), (fb_x, fb_y), (fb_x, fb_pin_y), (RIGHT, fb_pin_y)],
         ends=("Metal2", "Metal3"))
    wire(core, [ctat["vout"], (ctat["vout"][0], fb_y)], ends=("Metal2", "Metal3"))
    label(core, METAL3, "fb", RIGHT - 1.2, fb_pin_y - 0.6, RIGHT, fb_pin_y + 0.6)

    # route the output: pass device drain and the Miller capacitors' side, to the vout pin
    out_x, out_y = pass_pin["vout"][0], 28.0
    strap_low = min(out_y - 6.5, amp["vout"][1] - 1.0)
    rect(core, METAL2, out_x - 1.5, pass_pin["vout"][1] - 0.6, out_x + 1.5, out_y - 4)
    for y in (out_y - 7.6, out_y - 5.6):
        via(core, out_x, y, "Metal2", "Metal4", count=3)
    rect(core, METAL4, out_x - 1.5, strap_low, out_x + 1.5, out_y + POWER / 2)
    via(core, out_x, out_y, "Metal3", "Metal4", count=4)
    rect(core, METAL3, out_x - 1.5, out_y - POWER / 2, RIGHT, out_y + POWER / 2)
    wire(core, [amp["vout"], (out_x, amp["vout"][1])], ends=("Metal2", "Metal4"))
    label(core, METAL3, "vout", RIGHT - 1.2, out_y - 0.6, RIGHT, out_y + 0.6)

    # route the supply: pass device source, amplifier and PTAT source
    vdd_x = RIGHT - 2.5
    rect(core, METAL2, pass_pin["vdd"][0] - 0.6, 0, RIGHT, 15.76)
    for y in (2.5, 7.9, 13.3):
        via(core, vdd_x, y, "Metal2", "Metal4", count=3)
    rect(core, METAL4, vdd_x - POWER / 2, 1.0, vdd_x + POWER / 2, TOP - 1.5)
    rect(core, METAL3, ptat["vdd"][0] - 1.5, TOP - 3.0, vdd_x + POWER / 2, TOP - 0.5)
    via(core, vdd_x, TOP - 1.75, "Metal3", "Metal4", count=3)
    wire(core, [ptat["vdd"], (ptat["vdd"][0], TOP - 1.75)], width=1.0, ends=("Metal2", "Metal3"))
    wire(core, [amp["vdd"], (amp["vdd"][0], TOP - 1.75)], width=1.0, ends=("Metal2", "Metal3"))
    label(core, METAL2, "vdd", RIGHT - 1.2, 7.0, RIGHT, 9.0)

    # route the ground along the bottom edge
    vss_y = BOTTOM + 2.5
    ends = [pin[name]["vss"][0] for name in ("trim_ladder", "ctat_gen", "error_amp", "ptat_source")]
    rect(core, METAL3, min(ends) - 1.0, vss_y - 1.0, max(ends) + 1.0, vss_y + 1.0)
    for name in ("trim_ladder", "ctat_gen", "error_amp", "ptat_source"):
        wire(core, [pin[name]["vss"], (pin[name]["vss"][0], vss_y)], width=1.0, ends=("Metal2", "Metal3"))
    label(core, METAL3, "vss", ladder_pin["vss"][0] - 1.0, BOTTOM, ladder_pin["vss"][0] + 1.0, BOTTOM + 1.0)
    rect(core, METAL3, ladder_pin["vss"][0] - 1.0, BOTTOM, ladder_pin["vss"][0] + 1.0, vss_y)

    # label the trim lines where the ladder's pins meet the core's lower edge
    for index in range(16):
        x, y = ladder_pin[f"tap_on_{index}"]
        label(core, METAL2, f"tap_on_{index}", x - 0.6, y - 0.6, x + 0.6, y + 0.6)
    return core


if __name__ == "__main__":
    references.load_kit()
    os.makedirs("build/gds", exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = draw_rail_core(layout)
    cell.write("build/gds/rail_core.gds")
    size = cell.dbbox()
    print(f"rail_core: {size.width():.2f} x {size.height():.2f} um, written to build/gds/rail_core.gds")
