"""Latch-up tie distance (LU.b) and wide-line spacing on an SG13G2 layout.

Usage: python layout/rules.py FILE.gds [CELL]
Exit code 0 when clean, 1 on a violation, 2 when the layout cannot be checked.
"""

import math
import sys

import klayout.db as db

ACTIV, CONT, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (6, 0), (7, 21), (14, 0), (31, 0), (46, 21)

LU_B_REACH = 20.0
CIRCLE_SIDES = 256

# wider than, run above, minimum space, all in um
METAL1_WIDE = (0.3, 1.0, 0.22)
METAL_WIDE = (0.39, 1.0, 0.24)
METAL_VERY_WIDE = (10.0, 10.0, 0.6)
TOPMETAL2_WIDE = (5.0, 50.0, 5.0)

WIDE_SPACE = {
    "Metal1": ((8, 0), [METAL1_WIDE, METAL_VERY_WIDE]),
    "Metal2": ((10, 0), [METAL_WIDE, METAL_VERY_WIDE]),
    "Metal3": ((30, 0), [METAL_WIDE, METAL_VERY_WIDE]),
    "Metal4": ((50, 0), [METAL_WIDE, METAL_VERY_WIDE]),
    "Metal5": ((67, 0), [METAL_WIDE, METAL_VERY_WIDE]),
    "TopMetal2": ((134, 0), [TOPMETAL2_WIDE]),
}


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius):
    # the polygon is drawn around the circle, so no point closer than the radius is ever flagged
    corner = radius / math.cos(math.pi / CIRCLE_SIDES)
    angles = [2 * math.pi * (k + 0.5) / CIRCLE_SIDES for k in range(CIRCLE_SIDES)]
    return db.Polygon([db.Point(round(corner * math.cos(a)), round(corner * math.sin(a))) for a in angles])


def distance_to(ties, point):
    best = math.inf
    for polygon in ties.each():
        if polygon.inside(point):
            return 0
        best = min(best, min(edge.euclidian_distance(point) for edge in polygon.each_edge()))
    return best


def lu_b(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    well = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)

    # N+ and ties as the kit deck derives them, ties also need a contact
    n_plus = activ - psd - region(layout, cell, NSD_BLOCK) - well
    ties = ((activ & psd) - well).interacting(region(layout, cell, CONT))
    reach = ties.minkowski_sum(circle(round(LU_B_REACH / dbu))).merged()

    found = []
    for polygon in (n_plus - reach).each():
        centre = polygon.bbox().center()
        if ties.is_empty():
            value = "N+ without a substrate tie"
        else:
            farthest = max(distance_to(ties, point) for point in polygon.each_point_hull()) * dbu
            value = f"N+ {farthest:.3f} um from a substrate tie, limit {LU_B_REACH} um"
        found.append(("LU.b", "Activ", centre.x * dbu, centre.y * dbu, value))
    return found


def wide_space(layout, cell):
    dbu = layout.dbu
    found = []
    for name, (layer, limits) in WIDE_SPACE.items():
        metal = region(layout, cell, layer)
        checks = []
        for width, run, space in limits:
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half)

            # The run must exceed the limit, so the projection needs one grid step more. Shielding
            # is off because the wide copy of a line would otherwise hide it from its neighbour.
            check = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Projection,
                                           None, round(run / dbu) + 1, None, False)
            checks.extend((pair, space) for pair in check.each())

        # one violation per gap, however many limits it breaks
        markers = db.Region([pair.polygon(0) for pair, _ in checks]).merged()
        for marker in markers.each():
            box = marker.bbox()
            inside = [(pair.distance(), space) for pair, space in checks if pair.bbox().overlaps(box)]
            measured = min(distance for distance, _ in inside) * dbu
            limit = max(space for _, space in inside)
            centre = box.center()
            found.append(("wide_space", name, centre.x * dbu, centre.y * dbu,
                          f"space {measured:.3f} um, limit {limit} um"))
    return found


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py FILE.gds [CELL]", file=sys.stderr)
        return 2

    layout = db.Layout()
    try:
        layout.read(argv[1])
    except RuntimeError as error:
        print(f"cannot read {argv[1]}: {error}", file=sys.stderr)
        return 2

    if len(argv) == 3:
        cell = layout.cell(argv[2])
    else:
        tops = list(layout.each_top_cell())
        cell = layout.cell(tops[0]) if len(tops) == 1 else None
    if cell is None:
        print(f"no single top cell or named cell in {argv[1]}", file=sys.stderr)
        return 2

    results = {"lu_b_violations": lu_b(layout, cell), "wide_space_violations": wide_space(layout, cell)}
    for found in results.values():
        for rule, layer, x, y, value in found:
            print(f"{rule} {layer} at ({x:.3f}, {y:.3f}) um: {value}")
    for summary, found in results.items():
        print(f"{summary} = {len(found)}")
    return 1 if any(results.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
