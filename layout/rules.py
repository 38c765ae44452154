"""Latch-up and wide-metal rules on a drawn GDS"""
import argparse
import sys

import klayout.db as db
import numpy as np

# layers (number, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# wide-line spacing: (layer, wider than, space, run above), all in um
WIDE_RULES = [("Metal1", 0.3, 0.22, 1.0)]
WIDE_RULES += [(name, 0.39, 0.24, 1.0) for name in ("Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_RULES += [(name, 10.0, 0.6, 10.0) for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_RULES += [("TopMetal2", 5.0, 5.0, 50.0)]

# grid of the points that stand for an N+ area between its corners
SAMPLE_UM = 0.25


class LayoutError(RuntimeError):
    pass


def load(path, top=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from None
    cells = [cell for cell in layout.top_cells() if top is None or cell.name == top]
    if len(cells) != 1:
        names = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise LayoutError(f"{path}: expected one top cell{' named ' + top if top else ''}, found {names}")
    return layout, cells[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def tie_distance_um(layout, cell):
    """Largest distance from any part of an N+ area outside a well to a substrate tie."""
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    ntype = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, cell, CONT))
    if ntype.is_empty():
        return 0.0
    if ties.is_empty():
        raise LayoutError("N+ areas lie outside every well and there is no substrate tie")

    # points: every corner of every N+ area and a grid inside each
    step = int(round(SAMPLE_UM / layout.dbu))
    points = []
    for polygon in ntype.each():
        points += [(point.x, point.y) for point in polygon.each_point_hull()]
        box = polygon.bbox()
        for x in range(box.left, box.right + 1, step):
            for y in range(box.bottom, box.top + 1, step):
                if polygon.inside(db.Point(x, y)):
                    points.append((x, y))
    points = np.array(points, dtype=float)

    # distance of each point to the nearest tie rectangle
    boxes = np.array([[box.left, box.bottom, box.right, box.top]
                      for box in (trapezoid.bbox() for trapezoid in ties.decompose_trapezoids(1))], dtype=float)
    farthest = 0.0
    for chunk in np.array_split(points, max(1, len(points) // 20000)):
        dx = np.maximum(np.maximum(boxes[None, :, 0] - chunk[:, None, 0], chunk[:, None, 0] - boxes[None, :, 2]), 0)
        dy = np.maximum(np.maximum(boxes[None, :, 1] - chunk[:, None, 1], chunk[:, None, 1] - boxes[None, :, 3]), 0)
        farthest = max(farthest, float(np.hypot(dx, dy).min(axis=1).max()))
    return farthest * layout.dbu


def wide_space_violations(layout, cell):
    """Spacings beside wide lines that are below the wide-line rule, as text lines."""
    found = []
    for name, wider, space, run in WIDE_RULES:
        metal = region(layout, cell, METALS[name])
        if metal.is_empty():
            continue
        half = int(round(wider / 2 / layout.dbu)) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        wide_edges = wide.edges()
        pairs = metal.space_check(int(round(space / layout.dbu)), metrics=db.Region.Projection,
                                  min_projection=int(round(run / layout.dbu)) + 1)
        for pair in pairs.each():
            on_wide = [db.Edges(edge) & wide_edges for edge in (pair.first, pair.second)]
            if any(part.length() * layout.dbu > run for part in on_wide):
                box = pair.bbox()
                found.append(f"{name}: {pair.distance() * layout.dbu:.3f} um beside a line wider than {wider} um "
                             f"at ({box.center().x * layout.dbu:.2f}, {box.center().y * layout.dbu:.2f})")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell name")
    args = parser.parse_args()
    try:
        layout, cell = load(args.gds, args.top)
        print(f"measuring {cell.name} in {args.gds}", flush=True)
        distance = tie_distance_um(layout, cell)
        violations = wide_space_violations(layout, cell)
    except LayoutError as error:
        print(f"layout rules failed: {error}", file=sys.stderr)
        return 1
    for line in violations:
        print(f"  {line}")
    print(f"tie_distance_um = {distance:.3f}")
    print(f"wide_space_violations = {len(violations)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
