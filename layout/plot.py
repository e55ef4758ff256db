"""PNG of a built GDS in the kit's layer colours."""

import argparse
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                                "tech", "sg13g2.lyp")


def tile(paths, gap=20.0):
    """One layout with the top cell of every GDS placed side by side, bottoms aligned, in the order given."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cells")
    x = 0.0
    for path in paths:
        if not os.path.isfile(path):
            raise FileNotFoundError(f"no layout at {path}")
        source = db.Layout()
        source.read(path)
        tops = source.top_cells()
        if len(tops) != 1:
            raise RuntimeError(f"{path} has {len(tops)} top cells")
        cell = layout.create_cell(tops[0].name)
        cell.copy_tree(tops[0])
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + gap
    return layout


def render(paths, png, width, height):
    view = lay.LayoutView()
    if len(paths) == 1:
        if not os.path.isfile(paths[0]):
            raise FileNotFoundError(f"no layout at {paths[0]}")
        view.load_layout(paths[0], True)
    else:
        view.show_layout(tile(paths), True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", help="one or more layouts, drawn side by side")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=600)
    args = parser.parse_args(argv)
    try:
        render(args.gds, args.png, args.width, args.height)
    except (OSError, RuntimeError) as error:
        print(f"plot.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
