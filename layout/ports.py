"""Port table of a built GDS: name, layer, edge and position of every labelled pin in its top cell."""

import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import LAYERS, PIN, TEXT  # noqa: E402

NAMES = {number: name for name, number in LAYERS.items()}
# a pin within this distance of an edge of the cell's outline lies on that edge
REACH = 0.05


def ports(path):
    """[(name, layer, edges, box)] of the top cell's pins, each text on the pin shape under it."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no layout at {path}")
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells")
    top = tops[0]
    outline = top.dbbox()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != TEXT or info.layer not in NAMES:
            continue
        pins = [shape.dbbox() for shape in top.shapes(layout.layer(info.layer, PIN)).each()]
        for text in top.shapes(index).each():
            if not text.is_text():
                continue
            point = db.DPoint(text.dtext.x, text.dtext.y)
            under = [box for box in pins if box.contains(point)]
            if len(under) != 1:
                raise ValueError(f"{path}: label {text.text_string} lies on {len(under)} pin shapes")
            box = under[0]
            edges = [edge for edge, reached in (
                ("left", box.left - outline.left <= REACH), ("right", outline.right - box.right <= REACH),
                ("bottom", box.bottom - outline.bottom <= REACH), ("top", outline.top - box.top <= REACH)) if reached]
            found.append((text.text_string, NAMES[info.layer], edges, box.moved(-outline.p1.to_v())))
    if not found:
        raise ValueError(f"{path}: no labelled pins")
    return sorted(found, key=lambda row: row[0]), outline


def table(path):
    rows, outline = ports(path)
    edges = [" and ".join(edges) if edges else "inside" for _, _, edges, _ in rows]
    width = max(len("Edge"), *(len(edge) for edge in edges))
    rule = f"========  =========  {'=' * width}  =============================="
    lines = [f"{os.path.basename(path)}: {outline.width():.2f} x {outline.height():.2f} um", "", rule,
             f"Port      Layer      {'Edge':<{width}}  Position (um, from lower left)", rule]
    for (name, layer, _, box), edge in zip(rows, edges):
        place = f"x {box.left:.2f} to {box.right:.2f}, y {box.bottom:.2f} to {box.top:.2f}"
        lines.append(f"{name:<8}  {layer:<9}  {edge:<{width}}  {place}")
    lines.append(rule)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    try:
        print("\n\n".join(table(path) for path in args.gds))
    except (OSError, ValueError, RuntimeError) as error:
        print(f"ports.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
