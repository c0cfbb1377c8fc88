"""Draws the feedback transformer on SG13G2 and writes build/gds/transformer.gds."""

import sys

import gdstk

from kit import METAL, OUT, box, pin, via_array, via_stack

TM1, TM2 = 6, 7

# GEOMETRY
# The primary (drain coil) spirals inward on TopMetal2 from d1 and returns from its inner end on
# a TopMetal1 underpass, which ducks to Metal5 and Metal4 where it crosses the secondary. The
# secondary (source coil) is one TopMetal1 turn under the primary's turns, open at the lower left.
GEOMETRY = {
    "outer": 164.0,  # primary's outside
    "turns": 3,
    "width": 10.0,  # primary track
    "space": 2.0,  # primary turn to turn
    "secondary_side": 116.0,  # secondary's centreline, side to side
    "secondary_width": 12.0,
    "direction": -1,  # s1 to s2 clockwise, against the primary's counter-clockwise d1 to d2
}
LEAD = 24.0  # from the primary's outside to the port edge
PORT = 6.0  # labelled length of each lead at the edge
GAP = 2.0  # between the two leads of a winding
UNDERPASS = 10.0
LEAD_CLEARANCE = 4.0  # secondary lead to underpass


def spiral_points(geometry):
    """Centreline of the primary from d1's lead to its inner end. Each turn steps inward at the
    bottom, one pitch left of the step outside it."""
    outer, turns, width = geometry["outer"], geometry["turns"], geometry["width"]
    pitch = width + geometry["space"]
    half = [outer / 2 - width / 2 - turn * pitch for turn in range(turns)]
    points = [(pitch, -outer / 2 - LEAD), (pitch, -half[0])]
    for turn, r in enumerate(half):
        points += [(r, -r), (r, r), (-r, r), (-r, -r), (-turn * pitch, -r)]
        if turn + 1 < turns:
            points.append((-turn * pitch, -half[turn + 1]))
    return points


def draw_transformer(geometry=None, labels=True):
    geometry = {**GEOMETRY, **(geometry or {})}
    cell = gdstk.Cell("transformer")
    outer, width = geometry["outer"], geometry["width"]
    edge = -outer / 2 - LEAD

    # PRIMARY
    points = spiral_points(geometry)
    d1_x = points[0][0]
    cell.add(*gdstk.FlexPath(points, width, layer=METAL[TM2], joins="natural").to_polygons())

    # SECONDARY
    # Its gap sits just left of the underpass.
    x_under, y_inner = points[-1]
    x0, x1 = x_under - UNDERPASS / 2, x_under + UNDERPASS / 2
    r = geometry["secondary_side"] / 2
    w = geometry["secondary_width"]
    right = x0 - LEAD_CLEARANCE - w / 2
    left = right - w - GAP
    ring = [(left, edge), (left, -r), (-r, -r), (-r, r), (r, r), (r, -r), (right, -r), (right, edge)]
    cell.add(*gdstk.FlexPath(ring, w, layer=METAL[TM1], joins="natural").to_polygons())

    # UNDERPASS
    # TopMetal1 from the inner end to below the outside, Metal4 and Metal5 under the secondary,
    # then TopMetal2 along the port edge to d2 beside d1.
    cross_top, cross_bottom = -r + w / 2 + 3.0, -r - w / 2 - 3.0
    via_bottom = max(y_inner - width / 2, cross_top)
    via_top = via_bottom + max(width, UNDERPASS)
    box(cell, METAL[TM2], x0, y_inner - width / 2, x1, via_top)
    via_array(cell, 6, x0, via_bottom, x1, via_top)
    box(cell, METAL[TM1], x0, cross_top, x1, via_top)
    via_stack(cell, 4, 6, x0, cross_top, x1, cross_top + 4.0)
    box(cell, METAL[5], x0, cross_bottom, x1, cross_top + 4.0)
    box(cell, METAL[4], x0, cross_bottom, x1, cross_top + 4.0)
    via_stack(cell, 4, 6, x0, cross_bottom - 4.0, x1, cross_bottom)
    turn_y = -outer / 2 - 4.0 - UNDERPASS
    box(cell, METAL[TM1], x0, turn_y, x1, cross_bottom)
    via_array(cell, 6, x0, turn_y, x1, turn_y + UNDERPASS)
    d2_x = d1_x - width / 2 - GAP - UNDERPASS / 2
    box(cell, METAL[TM2], x0, turn_y, d2_x + UNDERPASS / 2, turn_y + UNDERPASS)
    box(cell, METAL[TM2], d2_x - UNDERPASS / 2, edge, d2_x + UNDERPASS / 2, turn_y + UNDERPASS)

    # PORTS
    s_first, s_second = (left, right) if geometry["direction"] < 0 else (right, left)
    ports = {
        "d1": [(TM2, d1_x - width / 2, edge, d1_x + width / 2, edge + PORT)],
        "d2": [(TM2, d2_x - UNDERPASS / 2, edge, d2_x + UNDERPASS / 2, edge + PORT)],
        "s1": [(TM1, s_first - w / 2, edge, s_first + w / 2, edge + PORT)],
        "s2": [(TM1, s_second - w / 2, edge, s_second + w / 2, edge + PORT)],
    }
    if labels:
        for net, rectangles in ports.items():
            for level, *corners in rectangles:
                pin(cell, level, net, *corners)
    return cell, ports


def write(path, geometry=None):
    library = gdstk.Library("transformer", unit=1e-6, precision=1e-9)
    library.add(draw_transformer(geometry)[0])
    library.write_gds(str(path))


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else str(OUT / "transformer.gds")
    OUT.mkdir(parents=True, exist_ok=True)
    write(out)
    print(f"wrote {out}")
