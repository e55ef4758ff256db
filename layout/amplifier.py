import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from kit import Drawing, VIA_RULES, VIAS, METALS, um  # noqa: E402

# start-up hold switches (w, l in um)
HOLD_INVERTER_NMOS = (0.15, 1.0)
HOLD_INVERTER_PMOS = (0.15, 1.0)
HOLD_SWITCH_NMOS = (0.15, 0.3)
HOLD_SWITCH_PMOS = (0.3, 0.5)

STAGES = {
    "amplifier1": {
        "unit": 5.0, "feedback": 4.87, "pmos": (15.0, 3), "resistor": 18.0, "sink": 8.0,
        "left_input": "inp", "right_input": "inn",
    },
    "amplifier2": {
        "unit": 3.5, "feedback": 3.32, "pmos": (10.0, 2), "resistor": 28.0, "sink": 5.0,
        "left_input": "inn", "right_input": "inp",
    },
}

GRID = 0.005
RAIL = 2.4
PITCH = 0.65
WIRE = 0.3
ARRAY_COLUMNS = 6
ARRAY_ROWS = 7
CHANNEL = 4.0
# unit group at each active place, columns 1 to 4 and rows 1 to 5 of the array; row 3 holds the cf
# a and c are the nmos gates, b and d the pmos gates; a and b belong to the left ota
# the cin rows are mirror images with the otas exchanged, and each ota's cf pair straddles the centre,
# so a gradient moves both gains alike
PATTERN = ["bacd", "abdc", "cabd", "cdba", "dcab"]

PARTNERS = {"gn_p": "gn_n", "gp_p": "gp_n", "outp": "outn", "inp": "inn"}
PARTNERS.update({value: key for key, value in PARTNERS.items()})


def partner(net):
    """The net in the other ota's place; a shared net is its own partner."""
    return PARTNERS.get(net, net)


def mate(net):
    """The net of the bus drawn as the mirror image of a net's bus; hold and holdb straddle the centre line."""
    return {"hold": "holdb", "holdb": "hold"}.get(net, partner(net))


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Device:
    """A placed MOS PCell with its shapes in the parent's coordinates, strips and fingers in drawing order,
    which runs from right to left on a mirrored device."""

    def __init__(self, drawing, cell, kind, w, l, ng, x, y, rotation=0, mirror=False):
        self.mirror = mirror
        child = drawing.pcell(kind, w=w * 1e-6, l=l * 1e-6, ng=ng)
        trans = db.Trans(rotation, mirror, um(x), um(y))
        if cell is not None:
            cell.insert(db.CellInstArray(child.cell_index(), trans))

        def boxes(layer):
            found = sorted({(b.left, b.bottom, b.right, b.top) for b in (s.bbox() for s in child.shapes(drawing.layer(layer)).each())})
            placed = []
            for left, bottom, right, top in found:
                box = db.Box(left, bottom, right, top).transformed(trans)
                placed.append((box.left * 1e-3, box.bottom * 1e-3, box.right * 1e-3, box.top * 1e-3))
            return placed

        self.strips = boxes("Metal1")
        self.fingers = boxes("GatPoly")
        activ = boxes("Activ")
        self.activ = (min(b[0] for b in activ), min(b[1] for b in activ), max(b[2] for b in activ), max(b[3] for b in activ))
        self.poly = (min(b[0] for b in self.fingers), min(b[1] for b in self.fingers),
                     max(b[2] for b in self.fingers), max(b[3] for b in self.fingers))

    @property
    def even(self):
        return self.strips[0::2]

    @property
    def odd(self):
        return self.strips[1::2]


class Stage:
    """One amplifier cell being drawn, with its Metal2 wires, routing tracks and busses."""

    def __init__(self, name):
        self.name = name
        self.drawing = Drawing()
        self.cell = self.drawing.cell(name)
        self.metal2 = []
        self.tracks = {}
        self.busses = {}
        self.cuts = {}
        self.feedback = {}

    # shapes

    def box(self, layer, x1, y1, x2, y2):
        return self.drawing.box(self.cell, layer, snap(x1), snap(y1), snap(x2), snap(y2))

    def cut(self, via, x, y):
        """One via cut centred on a point, with the metals below and above enclosing it."""
        size, _, below, above = VIA_RULES[via]
        index = VIAS.index(via)
        x, y = snap(x), snap(y)
        half = size / 2
        low = max(below, 0.05)
        near = [(ox, oy) for ox, oy in self.cuts.setdefault(via, []) if abs(ox - x) < size + 0.23 and abs(oy - y) < size + 0.23]
        if near:
            # a cut this close would break the cut spacing, so the pads are joined to the one there instead
            ox, oy = near[0]
            for metal, margin in ((METALS[index], half + low), (METALS[index + 1], half + above)):
                self.box(metal, min(x, ox) - margin, min(y, oy) - margin, max(x, ox) + margin, max(y, oy) + margin)
            return
        self.cuts[via].append((x, y))
        self.box(via, x - half, y - half, x + half, y + half)
        self.box(METALS[index], x - half - low, y - half - low, x + half + low, y + half + low)
        self.box(METALS[index + 1], x - half - above, y - half - above, x + half + above, y + half + above)

    def climb(self, low, high, x, y):
        for via in VIAS[METALS.index(low):METALS.index(high)]:
            self.cut(via, x, y)
        for metal in METALS[METALS.index(low) + 1:METALS.index(high)]:
            self.box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def clear(self, net, x, y1, y2):
        # wires of one net either overlap or keep the spacing, because a narrower gap is a notch
        return all((other == net and abs(ox - x) < WIRE) or round(abs(ox - x), 4) >= WIRE + 0.22 or y1 >= oy2 + 0.5
                   or oy1 >= y2 + 0.5 for other, ox, oy1, oy2 in self.metal2)

    def free_x(self, net, y1, y2, around):
        """The nearest x to around where a Metal2 wire of net from y1 to y2 meets no other net or bus."""
        for step in range(400):
            for x in (around + step * 0.05, around - step * 0.05):
                low, high = min(y1, y2), max(y1, y2)
                if self.clear(net, snap(x), low, high) and not self.blocking(net, snap(x), low, high):
                    return snap(x)
        raise ValueError(f"{self.name}: no room for {net} near x={around}")

    def link(self, net, lower, upper, around):
        """Metal2 between the net's tracks in two bands."""
        y1, y2 = self.tracks[(lower, net)]["y"], self.tracks[(upper, net)]["y"]
        x = self.free_x(net, y1, y2, around)
        self.wire2(net, x, y1, y2)
        for band in (lower, upper):
            self.cut("Via2", x, self.tracks[(band, net)]["y"])
            self.tracks[(band, net)]["x"].append(x)

    def wire2(self, net, x, y1, y2):
        """A vertical Metal2 wire, checked against the others."""
        x, y1, y2 = snap(x), snap(min(y1, y2)), snap(max(y1, y2))
        if not self.clear(net, x, y1, y2):
            raise ValueError(f"{self.name}: metal2 of {net} at x={x} ({y1}..{y2}) meets another net")
        self.metal2.append((net, x, y1, y2))
        self.box("Metal2", x - WIRE / 2, y1 - 0.145, x + WIRE / 2, y2 + 0.145)

    # routing

    def band(self, name, y, rows, pitch=PITCH):
        """Horizontal tracks from the bottom up; a pair of partner nets in one row shares its height."""
        for index, row in enumerate(rows):
            for net in row if isinstance(row, tuple) else (row,):
                self.tracks[(name, net)] = {"y": snap(y + index * pitch), "x": []}
        return snap(y + len(rows) * pitch)

    def drop(self, net, x, y, band):
        """Via from Metal1 at a point, then Metal2 to the net's track in the band. A drop in the way of
        another net's bus is refused, since the busses keep their places and the drop has to move."""
        track = self.tracks[(band, net)]
        blocked = self.blocking(net, x, min(y, track["y"]), max(y, track["y"]))
        if blocked:
            raise ValueError(f"{self.name}: the drop of {net} at x={snap(x)} lies in the way of bus {blocked}")
        self.cut("Via1", x, y)
        self.wire2(net, x, y, track["y"])
        self.cut("Via2", x, track["y"])
        track["x"].append(snap(x))

    def bus(self, net, side, x):
        self.busses[(net, side)] = {"x": snap(x), "y": []}

    def span(self, net):
        """Heights between which the busses of a net and its partner will run, from the tracks declared."""
        nets = (net, mate(net))
        ys = [track["y"] for (_, other), track in self.tracks.items() if other in nets]
        ys += [y for (other, _), bus in self.busses.items() if other in nets for y in bus["y"]]
        return (min(ys), max(ys)) if ys else None

    def blocking(self, net, x, y1, y2):
        """The net of a bus whose column a Metal2 wire of net at x from y1 to y2 would cross, if any."""
        for (other, _), bus in self.busses.items():
            span = self.span(other)
            if other != net and span and round(abs(bus["x"] - x), 4) < WIRE + 0.22 and y1 < span[1] + 0.5 and span[0] < y2 + 0.5:
                return other
        return None

    def reach(self, net):
        """Heights that the busses of a net must reach: its used tracks and any extra points."""
        ys = [track["y"] for (_, other), track in self.tracks.items() if other == net and track["x"]]
        return ys + [y for (other, _), bus in self.busses.items() if other == net for y in bus["y"]]

    def settle(self):
        """Draw every bus at its own place over the heights of its net and its partner's."""
        for (net, side), bus in self.busses.items():
            mirror = snap(2 * self.middle - bus["x"])
            other = self.busses.get((mate(net), "right" if side == "left" else "left"))
            if other is None or abs(other["x"] - mirror) > GRID / 2:
                found = "none" if other is None else f"x={other['x']}"
                raise ValueError(f"{self.name}: bus {net} at x={bus['x']} needs {mate(net)} at x={mirror}, found {found}")
        for (net, side), bus in self.busses.items():
            ys = self.reach(net) + self.reach(mate(net))
            low, high = snap(min(ys)), snap(max(ys))
            if not self.clear(net, bus["x"], low, high):
                raise ValueError(f"{self.name}: a drop lies in the way of bus {net} at x={bus['x']}")
            self.wire2(net, bus["x"], low, high)
            bus["span"] = (low, high)

    def mirrored(self, extents, key):
        """The extent of a track widened to cover its partner's mirror image."""
        band, net = key
        left, right = extents[key]
        other = extents.get((band, partner(net)))
        if other is not None:
            left, right = min(left, 2 * self.middle - other[1]), max(right, 2 * self.middle - other[0])
        return left, right

    def finish_routing(self):
        extents = {}
        for (band, net), track in self.tracks.items():
            xs = list(track["x"])
            if not xs:
                continue
            for (other, _), bus in self.busses.items():
                if other == net and bus["span"][0] <= track["y"] <= bus["span"][1]:
                    xs.append(bus["x"])
                    self.cut("Via2", bus["x"], track["y"])
            extents[(band, net)] = (min(xs), max(xs))
        drawn = {}
        for key in extents:
            left, right = self.mirrored(extents, key)
            y = self.tracks[key]["y"]
            for (band, other), (other_left, other_right) in drawn.items():
                # 0.25 um of end on each track and the 0.21 um Metal3 space
                if band == key[0] and self.tracks[(band, other)]["y"] == y and left - 0.71 < other_right and other_left < right + 0.71:
                    raise ValueError(f"{self.name}: tracks of {key[1]} and {other} meet in band {band}")
            drawn[key] = (left, right)
            self.box("Metal3", left - 0.25, y - WIRE / 2, right + 0.25, y + WIRE / 2)

    # devices

    def mos(self, kind, w, l, ng, x, y, mirror=False, rotation=0):
        """Place a device with its Activ lower left at (x, y); mirrored about its own vertical axis."""
        probe = Device(self.drawing, None, kind, w, l, ng, 0, 0, rotation)
        if mirror:
            origin = x + probe.activ[2]
            return Device(self.drawing, self.cell, kind, w, l, ng, snap(origin), snap(y - probe.activ[1]), 2, True)
        return Device(self.drawing, self.cell, kind, w, l, ng, snap(x - probe.activ[0]), snap(y - probe.activ[1]), rotation)

    def gate(self, device, side, pad):
        """Poly bar joining the fingers beyond the Activ on one side, contacted at the left or right end."""
        left, bottom, right, top = device.poly
        if side == "top":
            y1, y2 = top, top + 0.36
        else:
            y1, y2 = bottom - 0.36, bottom
        activ = device.activ
        x = activ[0] - 0.55 if pad == "left" else activ[2] + 0.55
        self.box("GatPoly", min(left, x - 0.2), y1, max(right, x + 0.2), y2)
        yc = (y1 + y2) / 2
        self.box("Cont", x - 0.08, yc - 0.08, x + 0.08, yc + 0.08)
        self.box("Metal1", x - 0.18, yc - 0.18, x + 0.18, yc + 0.18)
        return snap(x), snap(yc)

    def bar(self, device, strips, side, gated):
        """Metal1 bar beyond the device joining the given strips; returns its box."""
        if side == "top":
            edge = max(s[3] for s in device.strips)
            if gated:
                edge = max(edge, device.poly[3] + 0.36)
            y1, y2 = edge + 0.25, edge + 0.55
            for strip in strips:
                self.box("Metal1", strip[0], strip[1], strip[2], y2)
        else:
            edge = min(s[1] for s in device.strips)
            if gated:
                edge = min(edge, device.poly[1] - 0.36)
            y1, y2 = edge - 0.55, edge - 0.25
            for strip in strips:
                self.box("Metal1", strip[0], y1, strip[2], strip[3])
        x1 = min(s[0] for s in strips)
        x2 = max(s[2] for s in strips)
        if x2 - x1 < 0.36:
            middle = (x1 + x2) / 2
            x1, x2 = middle - 0.18, middle + 0.18
        self.box("Metal1", x1, y1, x2, y2)
        return (snap(x1), snap(y1), snap(x2), snap(y2))

    def wired(self, kind, w, l, ng, x, y, gate_side, pad, even_side, mirror=False):
        """A device with its gate contact and two Metal1 bars; returns the device, gate point and bars."""
        device = self.mos(kind, w, l, ng, x, y, mirror=mirror)
        if mirror:
            pad = "right" if pad == "left" else "left"
        point = self.gate(device, gate_side, pad)
        odd_side = "bottom" if even_side == "top" else "top"
        even = self.bar(device, device.even, even_side, gate_side == even_side)
        odd = self.bar(device, device.odd, odd_side, gate_side == odd_side)
        return device, point, even, odd

    def row(self, kind, specs, left, right, level, gate_side, even_side, band, mirrors=None):
        """Devices spread evenly between left and right; each spec is key, w, l, ng, bottom, top and gate net.
        A key in mirrors is drawn as the mirror image of the device it names, about the row's centre. The
        gate contact goes to the right where a bus is in the way on the left."""
        mirrors = mirrors or {}
        widths = [Device(self.drawing, None, kind, w, l, ng, 0, 0).activ[2] for _, w, l, ng, *_ in specs]
        gap = (right - left - sum(widths)) / (len(specs) + 1)
        if gap < 1.6:
            raise ValueError(f"{self.name}: {kind} row short by {1.6 - gap:.2f} um a device")
        placed, gaps, x = {}, [], left + gap
        for (key, w, l, ng, bottom, top, gate), size in zip(specs, widths):
            gaps.append((x - gap, x))
            if key in mirrors:
                original, pad = placed[mirrors[key]][0], placed[mirrors[key]][-1]
                start = snap(left + right - original.activ[2])
                device, point, even, odd = self.wired(kind, w, l, ng, start, level, gate_side, pad, even_side, True)
            else:
                track = self.tracks[(band, gate)]["y"]
                pad = "right" if self.blocking(gate, snap(x) - 0.55, min(level, track), max(level, track)) else "left"
                device, point, even, odd = self.wired(kind, w, l, ng, snap(x), level, gate_side, pad, even_side)
            placed[key] = (device, point, even, odd, bottom, top, gate, pad)
            x += size + gap
        return placed, gaps

    def tap(self, kind, x1, y1, x2, y2):
        """A substrate (ptap) or well (ntap) tie with a row of contacts and Metal1 over it."""
        self.box("Activ", x1, y1, x2, y2)
        if kind == "ptap":
            self.box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        self.box("Metal1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
        horizontal = (x2 - x1) >= (y2 - y1)
        length = (x2 - x1) if horizontal else (y2 - y1)
        count = max(1, int((length - 0.3) // 0.5))
        start = ((x1 if horizontal else y1) + (x2 if horizontal else y2)) / 2 - (count - 1) * 0.25
        for index in range(count):
            along = snap(start + index * 0.5)
            across = snap(((y1 + y2) if horizontal else (x1 + x2)) / 2)
            cx, cy = (along, across) if horizontal else (across, along)
            self.box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


def outward(device, bar):
    """A via point 0.2 um inside the left end of a bar, or the right end on a mirrored device."""
    return bar[2] - 0.2 if device.mirror else bar[0] + 0.2


def inward(device, bar):
    return bar[0] + 0.2 if device.mirror else bar[2] - 0.2


def draw(name, unit, feedback, pmos, resistor, sink, left_input, right_input, least_height=0.0):
    stage = Stage(name)
    box, drop, cut, climb = stage.box, stage.drop, stage.cut, stage.climb
    gates = {"a": "gn_p", "b": "gp_p", "c": "gn_n", "d": "gp_n"}
    inputs = {"a": left_input, "b": left_input, "c": right_input, "d": right_input}
    outputs = {"a": "outp", "b": "outp", "c": "outn", "d": "outn"}

    # floorplan
    plate = unit + 1.2
    pitch_x = snap(plate + 1.0)
    pitch_y = snap(plate + CHANNEL)
    array_width = ARRAY_COLUMNS * pitch_x
    stack_pitch = 1.8
    stack_width = 3 * stack_pitch + 1.0
    row_half = 1.0 + 1.0 + stack_width + 2.2 + stack_width + 1.2 + 0.4
    inner = max(array_width / 2, row_half - 1.5) + 0.9
    # busses from the array outwards, the right half the mirror image of the left; every output bus
    # lies between two static lines, because a one-sided coupling from the hold edge reached the chain
    # as a differential step
    left_busses = ["gn_p", "gp_p", left_input, "vcas", "outp", "vrp"]
    width = snap(max(2 * (inner + len(left_busses) * 0.8 + 2.2), 64.0))
    middle = width / 2
    stage.middle = middle
    home = {}
    for index, net in enumerate(left_busses):
        offset = inner + index * 0.8
        stage.bus(net, "left", middle - offset)
        stage.bus(partner(net), "right", middle + offset)
        home[net], home[partner(net)] = "left", "right"
    # hold and holdb run as a mirror pair under the gap between the middle columns, away from the
    # outputs and from the gate bias lines of the resistors
    stage.bus("hold", "left", middle - 0.4)
    stage.bus("holdb", "right", middle + 0.4)

    # nmos row
    row_n = RAIL + 1.6
    ota_x = 2.5
    vss_points = []
    otas = {}
    for side in ("p", "n"):
        mirror = side == "n"
        x_n = ota_x if not mirror else 2 * middle - ota_x - 5.82
        dev_n, gate_n, even_n, odd_n = stage.wired("nmos", 20, 1, 4, x_n, row_n, "top", "left", "bottom", mirror)
        x_c = x_n + 1.0 if not mirror else x_n + 5.82 - 1.0 - 3.82
        dev_c, gate_c, even_c, odd_c = stage.wired("nmos", 20, 0.5, 4, x_c, row_n + 6.6, "top", "right", "bottom", mirror)
        box("Metal1", min(even_c[0], odd_n[0]), odd_n[1], max(even_c[2], odd_n[2]), even_c[3])
        otas[side] = (dev_n, gate_n, even_n, odd_n, gate_c, odd_c)
    band_1 = row_n + 13.4
    # the outputs lie below vrp, whose busses rise from this band over the output drops
    rows_1 = [("gn_p", "gn_n"), "vbn", ("outp", "outn"), "vcas", "hold", "vcb", "holdb", "vbr", "vrp"]
    top_1 = stage.band("b1", band_1, rows_1)
    rows_2 = [("outp", "outn"), "vrp", ("gp_p", "gp_n"), "vbr", ("gn_p", "gn_n"), "vbn"]
    top_2 = stage.band("b2", top_1 + 0.3, rows_2)
    for side in ("p", "n"):
        dev_n, gate_n, even_n, odd_n, gate_c, odd_c = otas[side]
        drop("gn_" + side, gate_n[0], gate_n[1], "b1")
        drop("vcas", gate_c[0], gate_c[1], "b1")
        drop("out" + side, (odd_c[0] + odd_c[2]) / 2, (odd_c[1] + odd_c[3]) / 2, "b1")
        for strip in dev_n.even:
            vss_points.append(((strip[0] + strip[2]) / 2, (even_n[1] + even_n[3]) / 2))

    # bias and hold devices, nmos
    specs = [("xksn_p", *HOLD_SWITCH_NMOS, 1, "vbn", "gn_p", "hold"),
             ("xmhn", *HOLD_INVERTER_NMOS, 1, "vss", "holdb", "hold"),
             ("xms", 1, sink, 1, "vss", "vrp", "vbn"),
             ("xmct", 1, 4, 1, "vcb", "vcas", "vcas"),
             ("xmcb", 1, 4, 1, "vss", "vcb", "vcb"),
             ("xksn_n", *HOLD_SWITCH_NMOS, 1, "vbn", "gn_n", "hold")]
    placed, gaps = stage.row("nmos", specs, ota_x + 5.82 + 1.2, 2 * middle - ota_x - 5.82 - 1.2, row_n + 6.6, "top", "bottom",
                             "b1", {"xksn_n": "xksn_p"})
    for key, (device, point, even, odd, bottom, top, gate, _) in placed.items():
        drop(gate, point[0], point[1], "b1")
        drop(top, inward(device, odd), (odd[1] + odd[3]) / 2, "b1")
        if bottom == "vss":
            vss_points.append((outward(device, even), (even[1] + even[3]) / 2))
        else:
            drop(bottom, outward(device, even), (even[1] + even[3]) / 2, "b1")
    for x, y in vss_points:
        cut("Via1", x, y)
        stage.wire2("vss", x, y, RAIL / 2)
        cut("Via2", x, RAIL / 2)

    # bias pins
    stage.pin_x = {}
    free = [snap((a + b - 0.75) / 2) for a, b in gaps[1:4]]
    for net, around in zip(["hold", "vbn", "vbr"], free):
        track = stage.tracks[("b1", net)]
        x = stage.free_x(net, 0.145, track["y"], around)
        stage.wire2(net, x, 0.145, track["y"])
        cut("Via2", x, track["y"])
        track["x"].append(snap(x))
        stage.pin_x[net] = snap(x)

    # substrate ties along the bottom
    stage.tap("ptap", 1.0, 0.7, width - 1.0, 1.7)
    for x in [2.0 + index * 6.0 for index in range(int((width - 4.0) // 6.0) + 1)]:
        if all(abs(x - other) > 1.2 for other in list(stage.pin_x.values()) + [p[0] for p in vss_points]):
            climb("Metal1", "Metal3", x, 1.2)

    # gate resistor row
    row_r = top_2 + 0.8
    length = resistor + 0.68
    stacks = [("rp_p", "pmos", "gp_p", "outp", "vrp"), ("rn_p", "nmos", "gn_p", "vbn", "vbr"),
              ("rn_n", "nmos", "gn_n", "vbn", "vbr"), ("rp_n", "pmos", "gp_n", "outn", "vrp")]
    offsets = {"rp_p": -(1.2 + 0.4 + stack_width + 2.2 + stack_width), "rn_p": -(1.2 + 0.4 + stack_width),
               "rn_n": 1.2 + 0.4, "rp_n": 1.2 + 0.4 + stack_width + 2.2}
    for key, kind, start, end, gate in stacks:
        x0 = middle + offsets[key]
        devices = [stage.mos(kind, 1, resistor, 1, x0 + index * stack_pitch, row_r, rotation=1) for index in range(4)]
        for index in range(3):
            low, high = devices[index], devices[index + 1]
            which = 0 if index % 2 == 0 else 1
            a, b = low.strips[which], high.strips[which]
            box("Metal1", a[0], a[1], b[2], a[3])
        mid = row_r + length / 2
        box("GatPoly", devices[0].poly[0], mid - 0.2, devices[-1].poly[2], mid + 0.2)
        for index in range(3):
            gx = (devices[index].activ[2] + devices[index + 1].activ[0]) / 2
            box("Cont", gx - 0.08, mid - 0.08, gx + 0.08, mid + 0.08)
        box("Metal1", devices[0].activ[0], mid - 0.15, devices[-1].activ[2], mid + 0.15)
        # the chain runs from the right on the n side, so that its drops mirror those of the p side
        chain = devices if key.endswith("_p") else devices[::-1]
        gx = (min(chain[0].activ[2], chain[1].activ[2]) + max(chain[0].activ[0], chain[1].activ[0])) / 2
        drop(gate, gx, mid, "b2")
        first, last = chain[0].strips[1], chain[-1].strips[1]
        drop(start, (first[0] + first[2]) / 2, (first[1] + first[3]) / 2, "b2")
        drop(end, (last[0] + last[2]) / 2, (last[1] + last[3]) / 2, "b2")
        if kind == "pmos":
            x1 = devices[0].activ[0] - 0.6
            x2 = devices[-1].activ[2] + 0.6
            box("pSD", x1 + 0.3, row_r - 0.3, x2 - 0.3, row_r + length + 0.3)
            tie = x1 - 1.3 if key == "rp_p" else x2 + 0.3
            box("NWell", min(x1, tie - 0.4), row_r - 0.6, max(x2, tie + 1.4), row_r + length + 0.6)
            stage.tap("ntap", tie, row_r, tie + 1.0, row_r + length)
            edge = 1.2 if key == "rp_p" else width - 1.2
            box("Metal1", min(edge, tie + 0.5) - 0.2, mid - 0.2, max(edge, tie + 0.5) + 0.2, mid + 0.2)
            climb("Metal1", "Metal4", edge, mid)
            stage.metal2.append(("vdd", snap(edge), mid - 0.2, mid + 0.2))
    stage.tap("ptap", middle - 0.4, row_r, middle + 0.4, row_r + length)
    x = stage.free_x("vss", RAIL / 2, row_r + 0.6, middle)
    box("Metal1", min(x, middle) - 0.2, row_r + 0.45, max(x, middle) + 0.2, row_r + 0.75)
    cut("Via1", x, row_r + 0.6)
    stage.wire2("vss", x, row_r + 0.6, RAIL / 2)
    cut("Via2", x, RAIL / 2)
    top_r = row_r + length
    for net in ("vbn", "vbr"):
        stage.link(net, "b1", "b2", stage.pin_x[net])

    # capacitor array
    array_x = middle - array_width / 2
    array_y = top_r + 1.6
    for row in range(ARRAY_ROWS - 1):
        bottoms = [] if row + 1 == 3 else [left_input, right_input]
        stage.band("c%d" % row, array_y + row * pitch_y + plate + 0.5, ["gn_p", "gp_p"] + bottoms + ["gp_n", "gn_n"], 0.6)
    # the cf bottom plates are joined on Metal5 along the channel below them, away from the gate tracks,
    # because track coupling from a gate to its output adds straight to cf; the outn plates pass under
    # the outp strip on Metal4 to a strip of their own
    channel = array_y + 2 * pitch_y + plate
    feedback_strips = {"outp": snap(channel + 3.2), "outn": snap(channel + 2.2)}
    underpass = snap(channel + 3.8)
    strips = {}
    for column in range(ARRAY_COLUMNS):
        for row in range(ARRAY_ROWS):
            active = 1 <= column <= 4 and 1 <= row <= 5
            group = PATTERN[row - 1][column - 1] if active else None
            size = feedback if active and row == 3 else unit
            cx = array_x + column * pitch_x + pitch_x / 2
            cy = array_y + row * pitch_y + plate / 2
            cap = stage.drawing.pcell("cmim", w=size * 1e-6, l=size * 1e-6)
            stage.drawing.place(stage.cell, cap, snap(cx - size / 2), snap(cy - size / 2))
            plate_top = cy + unit / 2 + 0.6
            tab = cx + 0.8
            box("TopMetal1", tab - 0.82, cy, tab + 0.82, plate_top + 1.29)
            if not active:
                box("Metal5", tab - 0.31, cy, tab + 0.31, plate_top + 0.97)
                cut("TopVia1", tab, plate_top + 0.66)
                continue
            cut("TopVia1", tab, plate_top + 0.66)
            cut("Via4", tab, plate_top + 0.66)
            target = stage.tracks[("c%d" % row, gates[group])]
            box("Metal4", tab - 0.15, min(plate_top + 0.66, target["y"]) - 0.2, tab + 0.15, max(plate_top + 0.66, target["y"]) + 0.2)
            cut("Via3", tab, target["y"])
            target["x"].append(snap(tab))
            bottom = cy - size / 2 - 0.3
            low = cx - 1.2
            if row == 3:
                net = outputs[group]
                strips.setdefault(net, []).append(low)
                if net == "outp":
                    box("Metal5", low - 0.3, feedback_strips[net] - 0.2, low + 0.3, bottom)
                    continue
                box("Metal5", low - 0.3, underpass - 0.145, low + 0.3, bottom)
                cut("Via4", low, underpass)
                box("Metal4", low - 0.15, feedback_strips[net] - 0.2, low + 0.15, underpass + 0.2)
                cut("Via4", low, feedback_strips[net])
                continue
            net = inputs[group]
            cut("Via4", low, bottom)
            target = stage.tracks[("c%d" % (row - 1), net)]
            box("Metal4", low - 0.15, target["y"] - 0.2, low + 0.15, bottom + 0.2)
            cut("Via3", low, target["y"])
            target["x"].append(snap(low))
    top_array = array_y + (ARRAY_ROWS - 1) * pitch_y + plate

    # dummy ring tied to vss on TopMetal1
    # a floating dummy plate is a node with no dc path, which stops the operating point of the extracted core
    gap, ring = 1.8, 2.0
    column_x = [array_x + column * pitch_x + pitch_x / 2 for column in range(ARRAY_COLUMNS)]
    row_y = [array_y + row * pitch_y + plate / 2 for row in range(ARRAY_ROWS)]
    plate_left = column_x[0] - unit / 2 - 0.02
    plate_right = column_x[-1] + unit / 2 + 0.02
    plate_bottom = row_y[0] - unit / 2 - 0.02
    tab_top = row_y[-1] + unit / 2 + 0.6 + 1.29
    ring_left, ring_right = plate_left - gap - ring, plate_right + gap + ring
    ring_bottom, ring_top = plate_bottom - gap - ring, tab_top + gap + ring
    box("TopMetal1", ring_left, ring_bottom, ring_left + ring, ring_top)
    box("TopMetal1", ring_right - ring, ring_bottom, ring_right, ring_top)
    box("TopMetal1", ring_left, ring_bottom, ring_right, ring_bottom + ring)
    box("TopMetal1", ring_left, ring_top - ring, ring_right, ring_top)
    for y in row_y:
        box("TopMetal1", ring_left, y - 1.0, column_x[0], y + 1.0)
        box("TopMetal1", column_x[-1], y - 1.0, ring_right, y + 1.0)
    for x in column_x:
        box("TopMetal1", x - 1.0, ring_bottom, x + 1.0, row_y[0])
        box("TopMetal1", x + 0.8 - 0.82, row_y[-1], x + 0.8 + 0.82, ring_top)
    for drop_x in (ring_left + ring / 2, ring_right - ring / 2):
        drop_y = ring_bottom + ring / 2
        climb("Metal4", "TopMetal1", drop_x, drop_y)
        box("Metal4", drop_x - 0.25, RAIL / 2 - 0.25, drop_x + 0.25, drop_y + 0.25)
        cut("Via3", drop_x, RAIL / 2)

    for net, xs in strips.items():
        stage.busses[(net, home[net])]["y"].append(feedback_strips[net])
        stage.feedback[net] = xs

    # pmos row
    band_3 = top_array + 1.8
    # the output and holdb drops come down over the vrp and gate busses, so they land above them
    rows_3 = ["vcas", ("gp_p", "gp_n"), "hold", "holdb", "vx", "vrp", ("outp", "outn")]
    top_3 = stage.band("b3", band_3, rows_3)
    row_p = max(top_3 + 1.6, least_height - (5.6 + 1.0 + 1.0 + RAIL))
    vdd_points = []
    pmos_width, pmos_fingers = pmos
    for side in ("p", "n"):
        mirror = side == "n"
        probe = Device(stage.drawing, None, "pmos", pmos_width, 1, pmos_fingers, 0, 0)
        span = probe.activ[2]
        x_p = ota_x if not mirror else 2 * middle - ota_x - span
        device, point, even, odd = stage.wired("pmos", pmos_width, 1, pmos_fingers, x_p, row_p, "bottom", "left", "top", mirror)
        drop("gp_" + side, point[0], point[1], "b3")
        drop("out" + side, (odd[0] + odd[2]) / 2, (odd[1] + odd[3]) / 2, "b3")
        for strip in device.even:
            vdd_points.append(((strip[0] + strip[2]) / 2, (even[1] + even[3]) / 2))
        otas[side] = device
    specs = [("xksp_p", *HOLD_SWITCH_PMOS, 1, "gp_p", "outp", "holdb"),
             ("xmhp", *HOLD_INVERTER_PMOS, 1, "holdb", "vdd", "hold"),
             ("xmcp", 1, 10, 1, "vcas", "vdd", "vx"),
             ("xmx", 1, 10, 1, "vx", "vdd", "vx"),
             ("xmr", 40, 1, 8, "vx", "vrp", "vrp"),
             ("xksp_n", *HOLD_SWITCH_PMOS, 1, "gp_n", "outn", "holdb")]
    start = otas["p"].activ[2] + 0.8
    placed, _ = stage.row("pmos", specs, start, 2 * middle - start, row_p + 2.0, "bottom", "top", "b3", {"xksp_n": "xksp_p"})
    for key, (device, point, odd, even, bottom, top, gate, _) in placed.items():
        drop(gate, point[0], point[1], "b3")
        drop(bottom, outward(device, even), (even[1] + even[3]) / 2, "b3")
        if top == "vdd":
            vdd_points.append((inward(device, odd), (odd[1] + odd[3]) / 2))
        else:
            drop(top, inward(device, odd), (odd[1] + odd[3]) / 2, "b3")
    height = snap(row_p + 5.6 + 1.0 + 1.0 + RAIL)
    box("NWell", 0.6, row_p - 1.9, width - 0.6, height - 0.5)
    stage.tap("ntap", 1.0, height - 1.9, width - 1.0, height - 0.9)
    for x, y in vdd_points:
        cut("Via1", x, y)
        stage.wire2("vdd", x, y, height - RAIL / 2)
        cut("Via2", x, height - RAIL / 2)
    for x in [2.0 + index * 6.0 for index in range(int((width - 4.0) // 6.0) + 1)]:
        if all(abs(x - p[0]) > 1.2 for p in vdd_points):
            climb("Metal1", "Metal3", x, height - 1.4)

    # rails and edge straps
    box("Metal3", 0, 0, width, RAIL)
    box("Metal3", 0, height - RAIL, width, height)
    for edge in (1.2, width - 1.2):
        box("Metal4", edge - 0.5, row_r, edge + 0.5, height - 0.3)
        cut("Via3", edge, height - 1.2)

    # ports
    port = stage.drawing.port
    cell = stage.cell
    port(cell, "Metal3", "vss", 0, 0, width, RAIL)
    port(cell, "Metal3", "vdd", 0, height - RAIL, width, height)
    for net, x in stage.pin_x.items():
        port(cell, "Metal2", net, x - 0.15, 0, x + 0.15, 1.0)
    # signal pins
    # the pins sit at the same heights in both stages, so that the stages line up in a row, and the
    # two wires that cross the cell take the outer tracks, so that the short ones keep them apart
    crossing = [right_input, left_input, "outn", "outp"]
    heights = {net: snap(row_r + 3.6 + index * 2 * PITCH) for index, net in enumerate(crossing)}
    stage.pins = {"inp": (0, snap(row_r + 1.0)), "inn": (0, snap(row_r + 2.3)),
                  "outp": (width, snap(row_r + 1.0)), "outn": (width, snap(row_r + 2.3))}
    jogs = {"inp": 2.4, "inn": 1.6, "outp": width - 2.4, "outn": width - 1.6}
    for net, y in heights.items():
        stage.busses[(net, home[net])]["y"].append(y)
    stage.settle()
    ends = {net: stage.busses[(net, home[net])]["x"] for net in stage.feedback}
    extents = {("cf", net): (min(xs + [ends[net]]), max(xs + [ends[net]])) for net, xs in stage.feedback.items()}
    for net, bus in ends.items():
        left, right = stage.mirrored(extents, ("cf", net))
        y = feedback_strips[net]
        box("Metal5", left - 0.3, y - 0.2, right + 0.3, y + 0.2)
        climb("Metal2", "Metal5", bus, y)
    # one wire of each pair crosses the cell to reach its bus, so the other runs on to its partner's
    # bus as well, and both load their nets alike
    for net, jog in jogs.items():
        y, (edge, pin) = heights[net], stage.pins[net]
        bus = stage.busses[(net, home[net])]["x"]
        far = stage.busses[(partner(net), "right" if home[net] == "left" else "left")]["x"]
        box("Metal3", min(bus, far, jog) - 0.2, y - 0.15, max(bus, far, jog) + 0.2, y + 0.15)
        cut("Via2", bus, y)
        cut("Via2", jog, y)
        stage.wire2(net, jog, pin, y)
        port(cell, "Metal2", net, min(edge, jog - 0.15), pin - 0.15, max(edge, jog + 0.15), pin + 0.15)
    stage.finish_routing()
    stage.size = (width, height)
    return stage


if __name__ == "__main__":
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    # both stages are drawn to one height, so that their rails run straight through a row
    height = max(draw(name, **values).size[1] for name, values in STAGES.items())
    for name, values in STAGES.items():
        stage = draw(name, **values, least_height=height)
        print(f"{name}: {stage.size[0]:.2f} x {stage.size[1]:.2f} um")
        stage.drawing.write(stage.cell, os.path.join(root, "build", "gds", f"{name}.gds"))
