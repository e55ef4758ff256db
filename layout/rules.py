import argparse
import math
import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": 1, "pSD": 14, "NWell": 31,
    "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal2": 134,
}

# latch-up tie distance in um (LU.b)
TIE_REACH = 20.0

# wide-line spacing: metals, width and parallel run that must both be exceeded, and the space, all in um
WIDE_RULES = [
    ("M1.e", ["Metal1"], 0.30, 1.0, 0.22),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.60),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]

CIRCLE_POINTS = 64


class LayoutError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, name):
    index = layout.find_layer(LAYERS[name], 0)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def circle(radius):
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def tie_violations(layout, top):
    """Parts of N+ Activ outside NWell farther than TIE_REACH from every p+ substrate tie."""
    activ = region(layout, top, "Activ")
    psd = region(layout, top, "pSD")
    nwell = region(layout, top, "NWell")
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell

    # the reach is a true circle around each convex piece, since sizing grows corners as squares
    reach = db.Region()
    disc = circle(TIE_REACH / layout.dbu)
    for piece in ties.decompose_convex_to_region().each():
        reach.insert(db.Region(piece).minkowski_sum(disc))
    reach.merge()

    return (nplus - reach).merged()


def wide_violations(layout, top):
    """Edge pairs closer than the space of a rule beside lines wider than its width, over a run above its run."""
    dbu = layout.dbu
    found = []
    for name, metals, width, run, space in WIDE_RULES:
        half = round(width / 2 / dbu)
        for metal in metals:
            shapes = region(layout, top, metal)
            wide = shapes.sized(-half).sized(half) & shapes
            pairs = shapes.separation_check(
                wide, round(space / dbu), min_projection=round(run / dbu) + 1)
            merged = pairs.polygons().merged()
            if merged.count():
                found.append((name, metal, merged))
    return found


def first_place(shapes, dbu):
    box = next(iter(shapes.each())).bbox()
    return f"({box.center().x * dbu:.2f}, {box.center().y * dbu:.2f})"


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing on a GDS")
    parser.add_argument("layout", nargs="?", default="build/gds/core.gds")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.layout)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    dbu = layout.dbu

    ties = tie_violations(layout, top)
    line = f"LU.b: {ties.count()} violations"
    if ties.count():
        line += f", first at {first_place(ties, dbu)}"
    print(line)

    wide = wide_violations(layout, top)
    count = sum(shapes.count() for _, _, shapes in wide)
    line = f"wide-line spacing: {count} violations"
    if wide:
        name, metal, shapes = wide[0]
        line += f", first {name} on {metal} at {first_place(shapes, dbu)}"
    print(line)

    return 1 if ties.count() or count else 0


if __name__ == "__main__":
    sys.exit(main())
