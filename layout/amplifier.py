# stub for the composition only
import pya


def draw_error_amp(layout):
    cell = layout.create_cell("error_amp")
    for name, x, y in (("inp", 0.6, 30), ("inn", 0.6, 50), ("ib", 30, 124.4), ("vdd", 70, 124.4), ("vss", 60, 0.6),
                       ("gate", 129.4, 8.5), ("vout", 129.4, 24)):
        cell.shapes(layout.layer(10, 0)).insert(pya.DBox(x - 0.6, y - 0.6, x + 0.6, y + 0.6))
        cell.shapes(layout.layer(10, 25)).insert(pya.DText(name, pya.DTrans(x, y)))
    return cell
