"""Assembles the drawn core from the block layouts that make layout writes: detector, amplifier1,
amplifier2 and comparator in a row, in signal order."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import LAYERS, PIN, TEXT, Drawing  # noqa: E402

BLOCKS = ["detector", "amplifier1", "amplifier2", "comparator"]

# room below the blocks for the shared bias lines, and the gaps for the jogs between blocks
CHANNEL = 6.0
GAPS = {"detector": 6.0, "amplifier1": 3.0, "amplifier2": 6.0}
WIRE = 0.3
RAIL = 2.4
STRAP = 2.0

# block pins joined by a jog: from block, pin, to block, pin
JOGS = [
    ("detector", "outp", "amplifier1", "inp"),
    ("detector", "outn", "amplifier1", "inn"),
    ("amplifier1", "outp", "amplifier2", "inp"),
    ("amplifier1", "outn", "amplifier2", "inn"),
    ("amplifier2", "outp", "comparator", "inp"),
    ("amplifier2", "outn", "comparator", "inn"),
]

# bias lines: core port and the block pins on it, the first one carried down to the port
BIAS = {
    "vbg": [("detector", "vbg")],
    "vbn1": [("amplifier1", "vbn")],
    "vbn2": [("amplifier2", "vbn")],
    "vbc": [("comparator", "vbn")],
    "hold": [("amplifier1", "hold"), ("amplifier2", "hold"), ("comparator", "hold")],
    "vbr": [("amplifier1", "vbr"), ("amplifier2", "vbr")],
}
BIAS_TRACKS = {"hold": 3.5, "vbr": 2.0}


def read_pins(layout, cell):
    """{name: DBox} of the pin shapes that a text of the same layer names."""
    pins = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != TEXT:
            continue
        shapes = [shape.dbbox() for shape in cell.shapes(layout.layer(info.layer, PIN)).each()]
        for text in cell.shapes(index).each():
            if not text.is_text():
                continue
            point = db.DPoint(text.dtext.x, text.dtext.y)
            inside = [box for box in shapes if box.contains(point)]
            if len(inside) != 1:
                raise ValueError(f"{cell.name}: label {text.text_string} lies on {len(inside)} pin shapes")
            pins[text.text_string] = (info.layer, inside[0])
    return pins


def load_blocks(drawing, folder):
    """Reads each block's GDS into the drawing's layout; PCell variants that clash are renamed."""
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    cells = {}
    for name in BLOCKS:
        path = os.path.join(folder, f"{name}.gds")
        if not os.path.isfile(path):
            raise FileNotFoundError(f"no block layout at {path}: run make layout")
        drawing.layout.read(path, options)
        cells[name] = drawing.layout.cell(name)
    return cells


def main(folder, path):
    drawing = Drawing()
    cells = load_blocks(drawing, folder)
    top = drawing.cell("core")
    box, via = drawing.box, drawing.via
    metal = {number: name for name, number in LAYERS.items()}

    # placement
    origin = {}
    pins = {}
    x = 0.0
    for name in BLOCKS:
        origin[name] = (x, CHANNEL)
        drawing.place(top, cells[name], x, CHANNEL)
        size = cells[name].dbbox()
        pins[name] = {pin: (metal[layer], shape.moved(db.DVector(x, CHANNEL)))
                      for pin, (layer, shape) in read_pins(drawing.layout, cells[name]).items()}
        x += size.width() + GAPS.get(name, 0.0)
    width = x
    height = CHANNEL + max(cell.dbbox().height() for cell in cells.values())

    def pin(block, name):
        return pins[block][name][1]

    # rails: vss along the bottom of the row, vdd across the top with straps from the lower blocks
    box(top, "Metal3", 0, CHANNEL, width, CHANNEL + RAIL)
    box(top, "Metal3", 0, height - RAIL, width, height)
    for name in BLOCKS:
        left = origin[name][0]
        rail = pin(name, "vdd")
        if rail.top < height - RAIL:
            right = left + cells[name].dbbox().width()
            for strap in (left, right - STRAP):
                box(top, "Metal3", strap, rail.bottom, strap + STRAP, height)

    # jogs: metal2 out of the source pin to a metal3 riser in the gap, metal2 into the sink pin
    lanes = {}
    for source, source_pin, sink, sink_pin in JOGS:
        start, end = pin(source, source_pin), pin(sink, sink_pin)
        y1, y2 = start.center().y, end.center().y
        if abs(y1 - y2) < 1e-6:
            box(top, "Metal2", start.left, y1 - WIRE / 2, end.right, y1 + WIRE / 2)
            continue
        gap_left = origin[source][0] + cells[source].dbbox().width()
        lane = lanes.setdefault(source, 0)
        lanes[source] += 1
        riser = gap_left + 1.5 + 1.5 * lane
        box(top, "Metal2", start.left, y1 - WIRE / 2, riser + 0.25, y1 + WIRE / 2)
        box(top, "Metal2", riser - 0.25, y2 - WIRE / 2, end.right, y2 + WIRE / 2)
        box(top, "Metal3", riser - 0.25, min(y1, y2) - 0.25, riser + 0.25, max(y1, y2) + 0.25)
        for y in (y1, y2):
            via(top, "Via2", riser - 0.2, y - 0.2, riser + 0.2, y + 0.2)

    # bias lines down the channel to the bottom edge, shared ones joined on a metal3 track
    for port, members in BIAS.items():
        for index, (block, name) in enumerate(members):
            shape = pin(block, name)
            centre = shape.center().x
            low = 0.0 if index == 0 else BIAS_TRACKS[port] - 0.2
            box(top, "Metal2", centre - 0.15, low, centre + 0.15, shape.top)
        if len(members) > 1:
            xs = [pin(block, name).center().x for block, name in members]
            y = BIAS_TRACKS[port]
            box(top, "Metal3", min(xs) - 0.25, y - 0.25, max(xs) + 0.25, y + 0.25)
            for centre in xs:
                via(top, "Via2", centre - 0.2, y - 0.2, centre + 0.2, y + 0.2)
        first = pin(*members[0]).center().x
        drawing.port(top, "Metal2", port, first - 0.15, 0, first + 0.15, 1.0)

    # outp leaves on metal4 from its riser, clear of outn and the vss rail
    outp_riser = origin["detector"][0] + cells["detector"].dbbox().width() + 1.5
    outp_y = pin("detector", "outp").center().y
    box(top, "Metal4", outp_riser - 0.25, 0, outp_riser + 0.25, outp_y + 0.25)
    via(top, "Via3", outp_riser - 0.2, outp_y - 0.2, outp_riser + 0.2, outp_y + 0.2)
    drawing.port(top, "Metal4", "outp", outp_riser - 0.25, 0, outp_riser + 0.25, 1.0)

    # edge ports
    rfg = pin("detector", "rfg")
    drawing.port(top, "Metal2", "rfg", rfg.left, rfg.bottom, rfg.right, rfg.top)
    dout = pin("comparator", "dout")
    drawing.port(top, "Metal2", "dout", dout.left, dout.bottom, dout.right, dout.top)
    drawing.port(top, "Metal3", "vss", 0, CHANNEL, width, CHANNEL + RAIL)
    drawing.port(top, "Metal3", "vdd", 0, height - RAIL, width, height)

    drawing.write(top, path)
    print(f"core {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    main(folder, sys.argv[2] if len(sys.argv) > 2 else os.path.join(folder, "core.gds"))
