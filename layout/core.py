"""Assembles the drawn core from the block layouts that make layout writes: detector, amplifier1,
amplifier2 and comparator in a row, in signal order."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import LAYERS, PIN, TEXT, Drawing, um  # noqa: E402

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

# supply decoupling above the blocks that are lower than the amplifiers: mim w and l, as in cells/core.spice
DECOUPLING = {"detector": (39.0, 35.0), "comparator": (42.0, 39.0)}
MIM = 36
# room left below each decoupling mim for its topvia2 tabs, and above it to the vdd strap
TAB = 3.0
HEADROOM = 2.0
STACK_PITCH = 8.0
SHIELD_VIA_PITCH = 10.0
# topmetal2 wider than 30 um needs slits (Slt.c), which may not lie over a mim (Slt.e1), so each slit is
# moved from its grid point to the nearest place clear of the mims, and the decoupling is not covered
SLIT, SLIT_SIZE, SLIT_PITCH, SLIT_REACH = 24, 3.0, 12.0, 5.0
TOPMETAL1_SPACE = 1.64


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


def flat(drawing, cell, number):
    """Every shape of one drawing layer under the cell, merged, as a region in database units."""
    index = drawing.layout.find_layer(number, 0)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def free_spots(blocked, x1, x2, y1, y2, pitch, clearance=0.6):
    """Centres of 1.2 um wide stacks between x1 and x2 that keep clear of the blocked region."""
    spots = []
    x = x1
    while x <= x2:
        probe = db.Region(db.Box(um(x - 0.6 - clearance), um(y1 - 0.3), um(x + 0.6 + clearance), um(y2 + 0.3)))
        if (probe & blocked).is_empty():
            spots.append(x)
            x += pitch
        else:
            x += 0.5
    return spots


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

    # supply straps on metal5 and topmetal1 over both rails, vss reaching down to the bottom edge
    # metal5 leaves a gap over the outp riser, to keep outp's wiring like outn's
    vss_band = (CHANNEL, CHANNEL + RAIL)
    vdd_band = (height - RAIL, height)
    arrays = db.Region()
    for name in BLOCKS:
        arrays += flat(drawing, cells[name], MIM).moved(um(origin[name][0]), um(origin[name][1]))
        arrays += flat(drawing, cells[name], LAYERS["TopMetal1"]).moved(um(origin[name][0]), um(origin[name][1]))
    for low, high in (vss_band, vdd_band):
        band = db.Region(db.Box(0, um(low - TOPMETAL1_SPACE), um(width), um(high + TOPMETAL1_SPACE)))
        if not (band & arrays).is_empty():
            raise ValueError(f"a capacitor array reaches the supply strap at {low:.2f} to {high:.2f} um")
    blocked = flat(drawing, top, LAYERS["Metal4"]) + flat(drawing, top, LAYERS["Via3"]) + flat(drawing, top, LAYERS["Via4"])
    vss_pieces = [(0, outp_riser - 1.5), (outp_riser + 1.5, width)]
    for (low, high), pieces in ((vss_band, vss_pieces), (vdd_band, [(0, width)])):
        for left, right in pieces:
            box(top, "Metal5", left, low, right, high)
            via(top, "TopVia1", left + 0.5, low + 0.42, right - 0.5, high - 0.42)
        for x in free_spots(blocked, 2.0, width - 2.0, low, high, STACK_PITCH):
            if any(left + 0.8 <= x <= right - 0.8 for left, right in pieces):
                drawing.stack(top, "Metal3", "Metal5", x - 0.6, low + 0.3, x + 0.6, high - 0.3)
    box(top, "TopMetal1", 0, 0, width, vss_band[1])
    box(top, "TopMetal1", 0, vdd_band[0], width, height)

    # vdd to vss decoupling above the detector and the comparator
    # the bottom plates join the vdd strap on metal5, the top plates reach the shield through topvia2 tabs
    floors = {}
    mim_top = vdd_band[0] - HEADROOM
    for name, (mim_w, mim_l) in DECOUPLING.items():
        left = origin[name][0]
        right = left + cells[name].dbbox().width()
        floors[name] = floor = CHANNEL + cells[name].dbbox().height()
        bottom = mim_top - mim_l
        if bottom - floor < TAB or mim_w + 2.0 > right - left:
            raise ValueError(f"{mim_w} by {mim_l} um of decoupling does not fit above the {name}")
        x = (left + right - mim_w) / 2
        capacitor = drawing.pcell("cmim", w=mim_w * 1e-6, l=mim_l * 1e-6)
        plate = capacitor.dbbox(drawing.layer("TopMetal1"))
        if vdd_band[0] - (mim_top + plate.top - mim_l) < TOPMETAL1_SPACE:
            raise ValueError(f"the decoupling top plate above the {name} is too near the vdd strap")
        drawing.place(top, capacitor, x, bottom)
        box(top, "Metal5", x - 0.6, mim_top, x + mim_w + 0.6, vdd_band[0])
        for index in range(3):
            tab = x + mim_w * (index + 1) / 4
            box(top, "TopMetal1", tab - 1.0, bottom - 2.6, tab + 1.0, bottom + 1.0)
            box(top, "TopVia2", tab - 0.45, bottom - 2.1, tab + 0.45, bottom - 1.2)

    # grounded topmetal2 over both amplifiers, whose mim top plates are gate nodes, joined to the
    # decoupling's tabs by a strip below each decoupling mim
    first, last = origin["amplifier1"][0], origin["amplifier2"][0] + cells["amplifier2"].dbbox().width()
    if not flat(drawing, top, LAYERS["TopMetal2"]).is_empty():
        raise ValueError("a block already draws on topmetal2")
    for name in ("amplifier1", "amplifier2"):
        extent = flat(drawing, cells[name], MIM).bbox().moved(db.Vector(um(origin[name][0]), um(origin[name][1])))
        if extent.left < um(first + 2.0) or extent.right > um(last - 2.0) or extent.top > um(height - 2.0):
            raise ValueError(f"the {name} array is not covered by the shield with 2 um to spare")
    box(top, "TopMetal2", first, 0, last, height)
    box(top, "TopMetal2", 0, floors["detector"], first, mim_top - DECOUPLING["detector"][1] - 0.5)
    box(top, "TopMetal2", last, floors["comparator"], width, mim_top - DECOUPLING["comparator"][1] - 0.5)
    count = int((last - first - 2.0) // SHIELD_VIA_PITCH) + 1
    start = (first + last) / 2 - (count - 1) * SHIELD_VIA_PITCH / 2
    for index in range(count):
        x = start + index * SHIELD_VIA_PITCH
        for y in (vss_band[1] / 2 - 1.2, vss_band[1] / 2 + 1.2):
            box(top, "TopVia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)

    # slits at least 1 um inside the shield, 1 um from every topvia2 and clear of every mim
    shield = flat(drawing, top, LAYERS["TopMetal2"])
    inner = shield.sized(-um(1.0))
    keep_out = flat(drawing, top, LAYERS["TopVia2"]).sized(um(1.0)) + flat(drawing, top, MIM).sized(um(0.3))
    slits = db.Region()
    steps = [step * 0.5 for step in range(int(SLIT_REACH / 0.5) + 1)]
    offsets = sorted({(sx * dx, sy * dy) for dx in steps for dy in steps for sx in (1, -1) for sy in (1, -1)},
                     key=lambda offset: abs(offset[0]) + abs(offset[1]))
    for column in range(int(width // SLIT_PITCH) + 1):
        for row in range(int(height // SLIT_PITCH) + 1):
            for dx, dy in offsets:
                x = SLIT_PITCH / 2 + column * SLIT_PITCH - SLIT_SIZE / 2 + dx
                y = SLIT_PITCH / 2 + row * SLIT_PITCH - SLIT_SIZE / 2 + dy
                slit = db.Region(db.Box(um(x), um(y), um(x + SLIT_SIZE), um(y + SLIT_SIZE)))
                if (slit - inner).is_empty() and (slit & keep_out).is_empty() \
                        and (slit.sized(um(2.0)) & slits).is_empty():
                    slits += slit
                    box(top, "TopMetal2", x, y, x + SLIT_SIZE, y + SLIT_SIZE, SLIT)
                    break
    solid = (shield - slits).sized(-um(15.0))
    if not solid.is_empty():
        centre = solid.bbox().center()
        raise ValueError(f"the shield is over 30 um wide without a slit near ({centre.x / 1000:.1f}, {centre.y / 1000:.1f})")

    # edge ports
    rfg = pin("detector", "rfg")
    drawing.port(top, "Metal2", "rfg", rfg.left, rfg.bottom, rfg.right, rfg.top)
    dout = pin("comparator", "dout")
    drawing.port(top, "Metal2", "dout", dout.left, dout.bottom, dout.right, dout.top)
    drawing.port(top, "TopMetal1", "vss", 0, 0, width, vss_band[1])
    drawing.port(top, "TopMetal1", "vdd", 0, vdd_band[0], width, height)

    drawing.write(top, path)
    print(f"core {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    main(folder, sys.argv[2] if len(sys.argv) > 2 else os.path.join(folder, "core.gds"))
