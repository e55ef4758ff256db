import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from kit import Drawing  # noqa: E402

TRACK = 0.4
PITCH = 0.7
GAP = 0.6
RAIL = 2.5
TIE = 0.6
WELL_TIE = 1.0
COLUMN = 0.4
COLUMN_PITCH = 1.0
MARGIN = 1.0


def snap(value, grid=0.01):
    return round(round(value / grid) * grid, 3)


def mos(kind, w, length, gates, stripes, parts=None, after=None):
    """A MOS group: one PCell, or single-finger PCells abutted on shared stripes (a stack). w is the width of
    one finger, gates and stripes name the nets from left to right, after is a wider gap to the next item."""
    assert len(stripes) == len(gates) + 1
    item = {"kind": kind, "w": w, "l": length, "gates": gates, "stripes": stripes, "parts": parts or [len(gates)]}
    if after is not None:
        item["after"] = after
    return item


def resistor(w, length, bends, nets):
    """An rppd turned on its side, with its two heads side by side."""
    return {"kind": "rppd", "w": w, "l": length, "b": bends, "stripes": nets}


def shapes(drawing, cell, layer, trans):
    found = {(s.bbox().left, s.bbox().bottom, s.bbox().right, s.bbox().top) for s in
             cell.shapes(drawing.layer(layer)).each()}
    boxes = [db.Box(*box).transformed(trans).to_dtype(drawing.layout.dbu) for box in found]
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


class Row:
    """Devices in a line, their Activ edges aligned on the track side, with Metal2 tracks on that side and a
    supply tie strip on the other. side is +1 for tracks above the devices, -1 for tracks below."""

    def __init__(self, drawing, items, x, side, supply, well=False, gap=GAP):
        self.drawing = drawing
        self.side = side
        self.supply = supply
        self.well = well
        self.placed = []
        self.pins = {}
        for item in items:
            self.right = self._place(item, x)
            x = self.right + item.get("after", gap)
        self.left = min(entry["left"] for entry in self.placed)
        self.depth = max(entry["depth"] for entry in self.placed)

    def _place(self, item, x):
        drawing = self.drawing
        if item["kind"] == "rppd":
            cell = drawing.pcell("rppd", w=item["w"] * 1e-6, l=item["l"] * 1e-6, b=item["b"])
            trans = db.Trans(1, False, 0, 0)
            bbox = cell.bbox().transformed(trans).to_dtype(drawing.layout.dbu)
            shift = x - bbox.left
            heads = shapes(drawing, cell, "Metal1", trans)
            entry = {"cell": cell, "rotation": 1, "x": shift, "bbox": bbox, "heads": heads,
                     "nets": item["stripes"], "left": x, "depth": bbox.height(), "kind": "rppd"}
            self.placed.append(entry)
            for head, net in zip(sorted(heads, key=lambda box: box.left), item["stripes"]):
                self.pins.setdefault(net, []).append(shift + head.center().x)
            return x + bbox.width()

        # pcells of the group, abutted on their shared stripes
        cells = []
        offset = 0.0
        for fingers in item["parts"]:
            # the kit's w is the width of all fingers together
            cell = drawing.pcell(item["kind"], w=item["w"] * fingers * 1e-6, l=item["l"] * 1e-6, ng=fingers)
            stripes = shapes(drawing, cell, "Metal1", db.Trans())
            cells.append((cell, offset))
            offset += stripes[-1].left - stripes[0].left
        stripes, fingers, activ = [], [], []
        for cell, start in cells:
            trans = db.Trans(db.Vector(round(start * 1000), 0))
            for box in shapes(drawing, cell, "Metal1", trans):
                if not any(abs(box.left - other.left) < 1e-3 for other in stripes):
                    stripes.append(box)
            fingers += shapes(drawing, cell, "GatPoly", trans)
            activ += shapes(drawing, cell, "Activ", trans)
        stripes.sort(key=lambda box: box.left)
        fingers = sorted({(box.left, box.right): box for box in fingers}.values(), key=lambda box: box.left)
        low = min(box.bottom for box in activ)
        high = max(box.top for box in activ)
        activ_left = min(box.left for box in activ)
        activ_right = max(box.right for box in activ)

        # gate groups: one pad on the right, or with two gate nets one pad on each side
        groups = []
        for index, net in enumerate(item["gates"]):
            if groups and groups[-1][0] == net:
                groups[-1][1].append(index)
            else:
                groups.append((net, [index]))
        assert len(groups) <= 2, "a group holds at most two gate nets"
        pads = []
        for number, (net, indices) in enumerate(groups):
            if number == 0 and len(groups) == 2:
                pad_right = stripes[0].left - 0.25
                pads.append((net, indices, pad_right - 0.4, pad_right))
            else:
                pad_left = stripes[-1].right + 0.25
                pads.append((net, indices, pad_left, pad_left + 0.4))
        left = min([activ_left] + [pad[2] for pad in pads])
        right = max([activ_right] + [pad[3] for pad in pads])
        shift = x - left
        entry = {"cells": cells, "x": shift, "stripes": stripes, "fingers": fingers, "pads": pads,
                 "low": low, "high": high, "nets": item["stripes"], "left": x, "kind": "mos",
                 "depth": high - low}
        self.placed.append(entry)
        for box, net in zip(stripes, item["stripes"]):
            self.pins.setdefault(net, []).append(shift + box.center().x)
        for net, _, pad_left, pad_right in pads:
            self.pins.setdefault(net, []).append(shift + (pad_left + pad_right) / 2)
        return x + right - left

    def nets(self):
        return {net: xs for net, xs in self.pins.items() if net != self.supply}

    def pack(self, columns):
        """Track levels, nets that do not overlap sharing one; a net reaches over to its column."""
        spans = []
        for net, xs in self.nets().items():
            points = list(xs)
            if net in columns:
                points.append(columns[net])
            if len(points) < 2 and net not in columns:
                continue
            spans.append((min(points) - 0.4, max(points) + 0.4, net))
        levels = []
        self.level = {}
        self.span = {}
        for low, high, net in sorted(spans):
            for index, end in enumerate(levels):
                if end + GAP <= low:
                    levels[index] = high
                    break
            else:
                levels.append(high)
                index = len(levels) - 1
            self.level[net] = index
            self.span[net] = (low, high)
        self.levels = len(levels)
        return self.levels

    def reach(self):
        """Height on the track side, from the aligned edge to the outer track."""
        return 0.86 + 0.35 + self.levels * PITCH

    def draw(self, top, edge, strip_span=None):
        """Places the row with its aligned Activ edge at edge; returns the supply strip box."""
        drawing = self.drawing
        box, via = drawing.box, drawing.via
        side = self.side
        bar = (edge + 0.5, edge + 0.86) if side > 0 else (edge - 0.86, edge - 0.5)
        strip_near = edge - side * (self.depth + 0.8)
        width = WELL_TIE if self.well else TIE
        strip = sorted((strip_near, strip_near - side * width))
        self.track_y = {}
        for net, level in self.level.items():
            if side > 0:
                low = bar[1] + 0.35 + level * PITCH
            else:
                low = bar[0] - 0.35 - TRACK - level * PITCH
            self.track_y[net] = (low, low + TRACK)
            box(top, "Metal2", self.span[net][0], low, self.span[net][1], low + TRACK)

        def riser(x1, x2, start, net):
            if net != self.supply and net not in self.track_y:
                # a shared stripe of a stack, too small alone for M1.d
                box(top, "Metal1", x1, start - 0.5, x2, start + 0.5)
                return
            if net == self.supply:
                box(top, "Metal1", x1, min(start, strip[0] + 0.1), x2, max(start, strip[1] - 0.1))
                return
            low, high = self.track_y[net]
            box(top, "Metal1", x1, min(start, low), x2, max(start, high))
            centre = (x1 + x2) / 2
            via(top, "Via1", centre - 0.095, low + 0.105, centre + 0.095, high - 0.105)

        for entry in self.placed:
            shift = entry["x"]
            if entry["kind"] == "rppd":
                bbox = entry["bbox"]
                y = edge - bbox.top if side > 0 else edge - bbox.bottom
                drawing.place(top, entry["cell"], shift, y, rotation=entry["rotation"])
                for head, net in zip(sorted(entry["heads"], key=lambda b: b.left), entry["nets"]):
                    start = y + (head.top if (side > 0) == (net != self.supply) else head.bottom)
                    riser(shift + head.left, shift + head.right, start, net)
                continue

            y = edge - entry["high"] if side > 0 else edge - entry["low"]
            for cell, start in entry["cells"]:
                drawing.place(top, cell, shift + start, y)
            near = y + (entry["high"] if side > 0 else entry["low"])
            for stripe, net in zip(entry["stripes"], entry["nets"]):
                start = y + (stripe.top if (side > 0) == (net != self.supply) else stripe.bottom)
                riser(shift + stripe.left, shift + stripe.right, start, net)
            for net, indices, pad_left, pad_right in entry["pads"]:
                first, last = entry["fingers"][indices[0]], entry["fingers"][indices[-1]]
                for index in indices:
                    finger = entry["fingers"][index]
                    box(top, "GatPoly", shift + finger.left, near, shift + finger.right, bar[1] if side > 0 else bar[0])
                box(top, "GatPoly", shift + min(first.left, pad_left), bar[0], shift + max(last.right, pad_right), bar[1])
                drawing.poly_contact(top, shift + pad_left, bar[0], shift + pad_right, bar[1])
                centre = shift + (pad_left + pad_right) / 2
                riser(centre - 0.145, centre + 0.145, (bar[0] + bar[1]) / 2, net)

        low, high = strip_span or (self.left, self.right)
        drawing.tap(top, low, strip[0], high, strip[1], well=self.well)
        return strip

    def extent(self, edge):
        """Bottom and top of the row, strip and tracks included."""
        side = self.side
        width = WELL_TIE if self.well else TIE
        outer = edge - side * (self.depth + 0.8 + width)
        tracks = edge + side * self.reach()
        return min(outer, tracks), max(outer, tracks)


class Columns:
    """Metal3 columns, one a net, joining its tracks in every row; claimed places are kept apart."""

    def __init__(self, left, right):
        self.left, self.right = left, right
        self.x = {}
        self.taken = []

    def free(self, x, clearance=COLUMN_PITCH):
        return all(abs(x - other) >= clearance for other in self.taken)

    def claim(self, net, x):
        assert self.free(x), f"column of {net} at {x:.2f} is crowded"
        self.x[net] = x
        self.taken.append(x)

    def place(self, net, xs):
        target = sorted(xs)[len(xs) // 2]
        steps = int((self.right - self.left) / 0.02)
        for x in sorted((snap(self.left + 0.02 * step) for step in range(steps + 1)), key=lambda x: abs(x - target)):
            if self.free(x):
                self.claim(net, x)
                return x
        raise AssertionError(f"no room for the column of {net}")

    def reserve(self, x):
        self.taken.append(x)

    def spot(self, x, low, high, clearance):
        """A free place for a supply stack nearest x, inside low and high."""
        steps = int((high - low) / 0.02)
        for place in sorted((snap(low + 0.02 * step) for step in range(steps + 1)), key=lambda p: abs(p - x)):
            if self.free(place, clearance):
                self.taken.append(place)
                return place
        raise AssertionError("no room for a supply stack")


def join(drawing, top, rows, columns, net, ends=()):
    """The column of a net from its lowest track to its highest, or to the given y values."""
    x = columns.x[net]
    ys = list(ends)
    for row in rows:
        if net in row.track_y:
            low, high = row.track_y[net]
            drawing.via(top, "Via2", x - 0.2, low, x + 0.2, high)
            ys += [low, high]
    drawing.box(top, "Metal3", x - COLUMN / 2, min(ys), x + COLUMN / 2, max(ys))


def supply_stacks(drawing, top, columns, strip, high, low_x, high_x, count):
    """Via stacks from a Metal1 strip up to metal high, spread along it and clear of the columns."""
    places = []
    step = (high_x - low_x) / count
    for index in range(count):
        x = columns.spot(low_x + step * (index + 0.5), low_x, high_x, 1.3)
        drawing.stack(top, "Metal1", high, x - 0.4, strip[0], x + 0.4, strip[1])
        places.append(x)
    return places


# long devices in one well, ties below and tracks above
LONG_ROW = [
    mos("pmos", 0.3, 120.0, ["y"], ["gt", "good"]),
    mos("pmos", 0.3, 45.0, ["pb"], ["vdd", "timer"]),
    mos("pmos", 1.0, 30.0, ["pb"], ["vdd", "vbr"]),
]

# nmos mirror units of w=5u l=1u with end dummies, the resistor of the reference diode, the vbc unit
# with its own dummies, then the hold logic
DUMMY_N = mos("nmos", 5.0, 1.0, ["vss"], ["vss", "vss"])
DUMMY_NC = mos("nmos", 5.0, 4.0, ["vss"], ["vss", "vss"])
NMOS_ROW = [
    DUMMY_N,
    mos("nmos", 5.0, 1.0, ["vbi"], ["vss", "vbi"]),
    mos("nmos", 5.0, 1.0, ["vbn2"], ["vss", "vbn2"]),
    mos("nmos", 5.0, 1.0, ["vbg", "vbg"], ["vss", "iref", "vss"]),
    mos("nmos", 5.0, 1.0, ["vbg", "vbg"], ["vss", "sink", "pb"], parts=[1, 1]),
    mos("nmos", 5.0, 1.0, ["vbn1"], ["vss", "vbn1"]),
    mos("nmos", 5.0, 1.0, ["vbr"] * 8, ["vbn1", "vbr"] * 4 + ["vbn1"]),
    DUMMY_N,
    resistor(0.5, 1.0, 0, ["vbg", "iref"]),
    DUMMY_NC,
    mos("nmos", 5.0, 4.0, ["vbc"], ["vss", "vbc"]),
    DUMMY_NC,
    mos("nmos", 0.5, 0.13, ["test_en"], ["vss", "ten_b"]),
    mos("nmos", 1.0, 0.13, ["ten_b"], ["vss", "vbi"]),
    mos("nmos", 0.5, 4.0, ["vbn2"], ["vss", "good"]),
    mos("nmos", 1.0, 0.13, ["vss"], ["vss", "good"]),
    mos("nmos", 0.15, 1.0, ["good"], ["vss", "bad"]),
    mos("nmos", 0.15, 2.0, ["bad", "bad"], ["vss", "tdis", "timer"], parts=[1, 1]),
    mos("nmos", 0.15, 2.0, ["timer"], ["vss", "hold"]),
    mos("nmos", 0.3, 0.13, ["hold"], ["vss", "ready"]),
]

# pmos mirror units of w=1.3u l=2u with end dummies; the diode and the vbn1 source keep their own widths
DUMMY_P = mos("pmos", 1.3, 2.0, ["vdd"], ["vdd", "vdd"])
PMOS_ROW = [
    DUMMY_P,
    mos("pmos", 1.3, 2.0, ["pb"], ["vdd", "vbi_src"]),
    mos("pmos", 1.3, 2.0, ["pb"], ["vdd", "vbn2"]),
    mos("pmos", 1.3, 2.0, ["pb"], ["vdd", "iref"]),
    mos("pmos", 2.0, 2.0, ["pb"], ["vdd", "pb"]),
    mos("pmos", 1.9, 2.0, ["pb"], ["vdd", "vbn1"]),
    mos("pmos", 1.3, 2.0, ["pb"], ["vdd", "vbc"]),
    DUMMY_P,
    mos("pmos", 6.0, 8.0, ["pb"], ["vdd", "y"]),
    mos("pmos", 0.5, 4.0, ["pb"], ["vdd", "gt"]),
    mos("pmos", 1.0, 0.13, ["test_en"], ["vdd", "ten_b"]),
    mos("pmos", 2.0, 0.5, ["ten_b"], ["vbi_src", "vbi"]),
    mos("pmos", 0.15, 1.0, ["good"], ["vdd", "bad"]),
    mos("pmos", 0.15, 2.0, ["timer"], ["vdd", "hold"]),
    mos("pmos", 0.3, 0.13, ["hold"], ["vdd", "ready"]),
]

PORTS = ["iref", "test_en", "vbg", "vbn1", "vbn2", "vbr", "vbc", "vbi", "hold", "ready"]

# level resistor and timer capacitor
LEVEL_RES = (0.5, 200.0, 9)
CAP_SIZE = 45.0


def main(path):
    drawing = Drawing()
    top = drawing.cell("bias")
    box, stack = drawing.box, drawing.stack

    # level resistor along the bottom, heads at its left end
    res_w, res_l, res_b = LEVEL_RES
    level = drawing.pcell("rppd", w=res_w * 1e-6, l=res_l * 1e-6, b=res_b)
    turn = db.Trans(3, False, 0, 0)
    res_box = level.bbox().transformed(turn).to_dtype(drawing.layout.dbu)
    heads = sorted(shapes(drawing, level, "Metal1", turn), key=lambda b: b.bottom)
    res_x = MARGIN + 1.2 - res_box.left
    res_y = RAIL + 0.8 - res_box.bottom
    width = snap(res_x + res_box.right + MARGIN, 0.1)

    # rows, placed along x first so that the columns can be chosen
    long_row = Row(drawing, LONG_ROW, MARGIN + 0.4, +1, "vdd", well=True, gap=1.0)
    nmos_row = Row(drawing, NMOS_ROW, MARGIN + 0.6, +1, "vss")
    pmos_row = Row(drawing, PMOS_ROW, MARGIN + 0.6, -1, "vdd", well=True)
    rows = [long_row, nmos_row, pmos_row]
    assert long_row.right < width - MARGIN, f"long row ends at {long_row.right:.2f}"

    cap_x = width - MARGIN - CAP_SIZE - 0.6
    assert max(nmos_row.right, pmos_row.right) < cap_x - 6.0, "mirror rows run under the capacitor"

    columns = Columns(MARGIN + 0.5, width - MARGIN - 0.5)
    y_head = heads[-1]
    y_x = snap(res_x + y_head.left - 0.8)
    columns.claim("y", y_x)
    timer_x = snap(cap_x - 3.0)
    columns.claim("timer", timer_x)
    needed = {}
    for row in rows:
        for net, xs in row.nets().items():
            needed.setdefault(net, []).append(xs)
    for net in sorted(needed, key=lambda n: (-len(needed[n]), n)):
        if net in columns.x:
            continue
        if len(needed[net]) > 1 or net in PORTS:
            columns.place(net, [x for xs in needed[net] for x in xs])
    for row in rows:
        row.pack(columns.x)

    # rows from the bottom up
    long_bottom = res_y + res_box.top + 1.2
    long_edge = long_bottom + WELL_TIE + 0.8 + long_row.depth
    long_strip = long_row.draw(top, long_edge)
    box(top, "NWell", long_row.left - 0.6, long_strip[0] - 0.31, long_row.right + 0.6, long_edge + 0.6)

    nmos_bottom = long_edge + long_row.reach() + 1.2
    nmos_edge = nmos_bottom + TIE + 0.8 + nmos_row.depth
    nmos_strip = nmos_row.draw(top, nmos_edge)

    # the pmos row hangs from the top strap, whose height the capacitor may set
    pmos_lowest = nmos_edge + nmos_row.reach() + 0.6 + pmos_row.reach()
    pmos_span = pmos_row.depth + 0.8 + WELL_TIE + 0.9
    height = snap(max(pmos_lowest + pmos_span, 0.6 + CAP_SIZE + 0.6 + 0.6 + RAIL), 0.1)
    pmos_edge = height - pmos_span
    pmos_strip = pmos_row.draw(top, pmos_edge)
    box(top, "NWell", pmos_row.left - 0.6, pmos_edge - 0.6, pmos_row.right + 0.6, pmos_strip[1] + 0.31)

    # level resistor: head on y climbs to its column, the foot goes down to the tie strip
    drawing.place(top, level, res_x, res_y, rotation=3)
    foot = heads[0]
    head = y_head
    box(top, "Metal1", y_x - 0.4, res_y + head.bottom, res_x + head.right, res_y + head.top)
    drawing.landing(top, "Metal1", "Metal3", y_x, res_y + head.center().y)
    tie = (0.7, 1.3)
    box(top, "Metal1", res_x + foot.left, tie[1] - 0.1, res_x + foot.right, res_y + foot.top)
    drawing.tap(top, MARGIN, tie[0], width - MARGIN, tie[1])

    # timer capacitor over the right end of the long row, its bottom plate on the vss strap
    cap_y = 0.6
    capacitor = drawing.pcell("cmim", w=CAP_SIZE * 1e-6, l=CAP_SIZE * 1e-6)
    drawing.place(top, capacitor, cap_x, cap_y)
    island_y = nmos_edge + 2.0
    box(top, "TopMetal1", timer_x - 1.8, island_y - 1.3, cap_x + 10.0, island_y + 1.3)
    stack(top, "Metal5", "TopMetal1", timer_x - 1.6, island_y - 0.9, timer_x + 1.6, island_y + 0.9)
    stack(top, "Metal3", "Metal5", timer_x - 0.4, island_y - 0.4, timer_x + 0.4, island_y + 0.4)

    # columns, with the ports on the top edge
    for net in columns.x:
        ends = [height] if net in PORTS else []
        if net == "y":
            ends.append(res_y + head.center().y)
        if net == "timer":
            ends.append(island_y)
        join(drawing, top, rows, columns, net, ends)
        if net in PORTS:
            x = columns.x[net]
            drawing.port(top, "Metal3", net, x - COLUMN / 2, height - 1.0, x + COLUMN / 2, height)

    # supplies: vss strap on the bottom edge, vdd on the top, metal4 straps to the middle strips
    box(top, "Metal5", 0, 0, width, RAIL)
    box(top, "Metal5", 0, height - RAIL, width, height)
    supply_stacks(drawing, top, columns, tie, "Metal5", MARGIN, width - MARGIN, 12)
    top_strip = pmos_strip
    supply_stacks(drawing, top, columns, top_strip, "Metal5", pmos_row.left, pmos_row.right, 6)
    mirror_right = cap_x - 6.0
    for x in supply_stacks(drawing, top, columns, nmos_strip, "Metal4", nmos_row.left, min(nmos_row.right, mirror_right), 4):
        box(top, "Metal4", x - 0.4, 0, x + 0.4, nmos_strip[1])
        stack(top, "Metal4", "Metal5", x - 0.4, 0.4, x + 0.4, RAIL - 0.4)
    for x in supply_stacks(drawing, top, columns, long_strip, "Metal4", long_row.left, mirror_right, 4):
        box(top, "Metal4", x - 0.4, long_strip[0], x + 0.4, height)
        stack(top, "Metal4", "Metal5", x - 0.4, height - RAIL + 0.4, x + 0.4, height - 0.4)

    drawing.port(top, "Metal5", "vss", 0, 0, width, RAIL)
    drawing.port(top, "Metal5", "vdd", 0, height - RAIL, width, height)

    drawing.write(top, path)
    print(f"bias {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias.gds")
