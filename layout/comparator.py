import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, activ_width, gate_x, pin_boxes, stripe_x  # noqa: E402

# NMOS row from left to right: name, width, length, gate, drain, source
NMOS_ROW = [
    ("m9", 1.0, 1.0, "dc", "dc", "vss"),
    ("mb", 1.0, 4.0, "vbn", "pbias", "vss"),
    ("ms", 1.0, 4.0, "r", "d", "vss"),
    ("mf", 2.0, 1.0, "d", "sb", "r"),
    ("mt", 10.0, 4.0, "vbn", "cs", "vss"),
    ("mx", 5.0, 4.0, "vbn", "sb", "vss"),
    ("m10", 1.0, 1.0, "dc", "dout", "vss"),
]

# tracks above the NMOS row, from the row up; sb keeps static neighbours, away from the dc swing
NMOS_TRACKS = ["vbn", "sb", "d", "r", "dc"]

# input pair in unit devices: A on inp and sa, B on inn and sb, D a dummy
PAIR_W, PAIR_L = 3.0, 2.0
PAIR_ORDER = "DABBAD"

# PMOS row from left to right: name, width, length, gate, drain; the last six sit in the pair's columns,
# with the two output devices at the ends, so that da and db reach over the same span
PMOS_ROW = [
    ("mpd", 1.0, 4.0, "pbias", "pbias"),
    ("mpm", 1.0, 4.0, "pbias", "d"),
    ("m8", 1.0, 1.0, "db", "dc"),
    ("m6", 2.8, 1.4, "db", "db"),
    ("m5", 3.26, 1.4, "da", "db"),
    ("m4", 3.26, 1.4, "db", "da"),
    ("m3", 2.8, 1.4, "da", "da"),
    ("m7", 1.0, 1.0, "da", "dout"),
]
PAIR_COLUMNS = 6

# hold devices right of the output devices: the nmos pulls dout low, the pmos cuts m7's source
HOLD_NMOS = (1.0, 0.13)
HOLD_PMOS = (1.0, 0.13)

# rppd source resistors (sa and sb to cs) and the offset resistor (r to vss): width, length, bends
SOURCE_RES = (1.0, 20.75, 4)
OFFSET_RES = (0.5, 77.5, 4)

RAIL = 2.5
RING = 0.6
TRACK = 0.4
PITCH = 0.7
GAP = 1.2
CLEARANCE = 1.0


def snap(value, grid=0.01):
    return round(round(value / grid) * grid, 3)


def main(path):
    drawing = Drawing()
    top = drawing.cell("comparator")
    box, via, landing = drawing.box, drawing.via, drawing.landing
    tracks = {}
    risers = []

    def track(name, x1, x2, low):
        box(top, "Metal2", x1, low, x2, low + TRACK)
        tracks[name] = (x1, x2, low, low + TRACK)

    def via1(x, low):
        """One Via1 cut centred on x over a track whose bottom is low."""
        via(top, "Via1", x - 0.095, low + 0.105, x + 0.095, low + TRACK - 0.105)

    def via2(x, name):
        low, high = tracks[name][2:]
        via(top, "Via2", x - 0.3, low, x + 0.3, high)

    def pick(names, centre=None):
        """A riser place inside every named track, clear of the risers so far, nearest the middle."""
        low = max(tracks[name][0] for name in names) + 0.35
        high = min(tracks[name][1] for name in names) - 0.35
        centre = (low + high) / 2 if centre is None else centre
        steps = int((high - low) / 0.02) + 1
        for x in sorted((snap(low + 0.02 * step) for step in range(steps)), key=lambda x: abs(x - centre)):
            if all(abs(x - other) >= CLEARANCE for other in risers):
                risers.append(x)
                return x
        raise AssertionError(f"no room for a riser on {names}")

    def claim(x):
        assert all(abs(x - other) >= CLEARANCE for other in risers), f"riser at {x:.2f} is crowded"
        risers.append(x)
        return x

    def gate_pad(x, length, bar):
        """A contact pad in the middle of a single finger; returns its centre."""
        centre = gate_x(x, length, 0) + length / 2
        half = min(1.0, length - 0.4) / 2
        drawing.poly_contact(top, centre - half, bar[0], centre + half, bar[1])
        return centre

    # columns: the pair and the PMOS loads share them, on the right
    ring_left = 2.0
    left = ring_left + RING + 1.0
    extra = PMOS_ROW[:-PAIR_COLUMNS]
    loads = PMOS_ROW[-PAIR_COLUMNS:]
    widest = max([activ_width(PAIR_L, 1)] + [activ_width(row[2], 1) for row in loads])
    column = math.ceil((widest + CLEARANCE) / 0.02 - 1e-6) * 0.02
    extra_x = []
    x = left
    for _, _, length, _, _ in extra:
        extra_x.append(x)
        x += activ_width(length, 1) + GAP
    pair_span = (len(PAIR_ORDER) - 1) * column + widest
    nmos_span = sum(activ_width(row[2], 1) for row in NMOS_ROW) + GAP * (len(NMOS_ROW) - 1)
    content_right = snap(max(x + (PAIR_COLUMNS - 1) * column + widest, left + pair_span, left + nmos_span))
    column_x = [content_right - widest - (len(PAIR_ORDER) - 1 - index) * column for index in range(len(PAIR_ORDER))]
    pair_x = column_x
    load_x = extra_x + column_x[-PAIR_COLUMNS:]
    hold_x = content_right + GAP
    ring_right = hold_x + activ_width(HOLD_NMOS[1], 1) + 1.0 + RING

    # NMOS row, tops aligned under the tracks, sources down to the ring
    ring_bottom = 1.0
    tallest = max(row[1] for row in NMOS_ROW)
    n_top = snap(ring_bottom + RING + 0.8 + tallest)
    n_bar = (n_top + 0.5, n_top + 0.86)
    n_level = {net: n_bar[1] + 0.35 + index * PITCH for index, net in enumerate(NMOS_TRACKS)}

    nmos = []
    x = left
    for index, (name, w, length, gate, drain, source) in enumerate(NMOS_ROW):
        if index == len(NMOS_ROW) - 1:
            x = content_right - activ_width(length, 1)
        nmos.append((x, w, length, gate, drain, source))
        x += activ_width(length, 1) + GAP

    pins = {}
    direct = {}
    for x, w, length, gate, drain, source in nmos:
        cell = drawing.pcell("nmos", w=w * 1e-6, l=length * 1e-6, ng=1)
        bottom = n_top - w
        drawing.place(top, cell, x, bottom)
        finger = gate_x(x, length, 0)
        box(top, "GatPoly", finger, n_top, finger + length, n_bar[1])
        centre = gate_pad(x, length, n_bar)
        box(top, "Metal1", centre - 0.145, n_bar[0] + 0.02, centre + 0.145, n_level[gate] + TRACK)
        via1(centre, n_level[gate])
        pins.setdefault(gate, []).append(centre)
        for stripe, net in ((stripe_x(x, length, 1), drain), (stripe_x(x, length, 0), source)):
            if net == "vss":
                box(top, "Metal1", stripe, ring_bottom + RING, stripe + 0.16, bottom)
            elif net in n_level:
                box(top, "Metal1", stripe, n_top, stripe + 0.16, n_level[net] + TRACK)
                via1(stripe + 0.08, n_level[net])
                pins.setdefault(net, []).append(stripe + 0.08)
            else:
                direct[net] = (stripe + 0.08, bottom + w / 2)
                landing(top, "Metal1", "Metal3", stripe + 0.08, bottom + w / 2)

    # offset resistor beside the rings, its foot on r and its head on vss
    res_w, res_l, res_b = OFFSET_RES
    offset = drawing.pcell("rppd", w=res_w * 1e-6, l=res_l * 1e-6, b=res_b)
    offset_foot, offset_head = pin_boxes(drawing, offset, "Metal1")
    offset_x, offset_y = ring_right + 2.0, 4.5
    offset_foot_x = offset_x + offset_foot.center().x
    pins["r"].append(offset_foot_x)

    # dc and d rise straight from their tracks to the PMOS drains above
    for name, _, length, _, drain in PMOS_ROW:
        if drain in ("dc", "d"):
            x = load_x[[row[0] for row in PMOS_ROW].index(name)]
            pins[drain].append(stripe_x(x, length, 1) + 0.08)

    for net in NMOS_TRACKS:
        xs = pins[net]
        track(f"n {net}", min(xs) - 0.3, max(xs) + 0.3, n_level[net])

    # middle tie strip, then the pair row with four tracks over its Activ
    strip = (n_level[NMOS_TRACKS[-1]] + TRACK + 0.5, n_level[NMOS_TRACKS[-1]] + TRACK + 0.5 + RING)
    drawing.tap(top, ring_left + RING, strip[0], ring_right - RING, strip[1])
    row_i = strip[1] + 0.8
    i_level = {"sb": row_i + 0.2, "da": row_i + 0.9, "db": row_i + 1.6, "sa": row_i + 2.3}
    i_bar = (row_i + PAIR_W + 0.5, row_i + PAIR_W + 0.86)
    i_gate = {"B": i_bar[1] + 0.35, "A": i_bar[1] + 0.35 + PITCH}
    unit = drawing.pcell("nmos", w=PAIR_W * 1e-6, l=PAIR_L * 1e-6, ng=1)
    sources = {"A": "sa", "B": "sb"}
    drains = {"A": "da", "B": "db"}
    pair_pins = {}
    for x, kind in zip(pair_x, PAIR_ORDER):
        drawing.place(top, unit, x, row_i)
        finger = gate_x(x, PAIR_L, 0)
        box(top, "GatPoly", finger, row_i + PAIR_W, finger + PAIR_L, i_bar[1])
        centre = gate_pad(x, PAIR_L, i_bar)
        source, drain = stripe_x(x, PAIR_L, 0), stripe_x(x, PAIR_L, 1)
        if kind == "D":
            for stripe in (source, drain):
                box(top, "Metal1", stripe, strip[1], stripe + 0.16, row_i)
            box(top, "Metal1", source, row_i + PAIR_W, source + 0.16, i_bar[1] - 0.02)
            box(top, "Metal1", source, i_bar[0] + 0.02, centre, i_bar[1] - 0.02)
            continue
        via1(source + 0.08, i_level[sources[kind]])
        via1(drain + 0.08, i_level[drains[kind]])
        box(top, "Metal1", centre - 0.145, i_bar[0] + 0.02, centre + 0.145, i_gate[kind] + TRACK)
        via1(centre, i_gate[kind])
        pair_pins.setdefault(sources[kind], []).append(source + 0.08)
        pair_pins.setdefault(drains[kind], []).append(drain + 0.08)
        pair_pins.setdefault(kind, []).append(centre)
    for kind in "AB":
        track(f"gate {kind}", 0, max(pair_pins[kind]) + 0.3, i_gate[kind])
    ring_top = i_gate["A"] + TRACK + 0.4 + RING
    drawing.tap_ring(top, ring_left, ring_bottom, ring_right, ring_top, RING)

    # PMOS row in its own well, gates on a bar below, sources up to the well ties
    well_bottom = ring_top + 1.2
    tie_bottom = well_bottom + 0.5
    row_p = tie_bottom + RING + 3.2
    p_bar = (row_p - 0.86, row_p - 0.5)
    p_gate = {"db": p_bar[0] - 1.55, "da": p_bar[0] - 0.85}
    p_drain = {"db": row_p + 0.3, "da": row_p + 1.0}
    tie_top = row_p + max(row[1] for row in PMOS_ROW) + 1.2 + RING
    load_pins = {}
    pbias = []
    for x, (name, w, length, gate, drain) in zip(load_x, PMOS_ROW):
        cell = drawing.pcell("pmos", w=w * 1e-6, l=length * 1e-6, ng=1)
        drawing.place(top, cell, x, row_p)
        finger = gate_x(x, length, 0)
        box(top, "GatPoly", finger, p_bar[0], finger + length, row_p)
        source, drain_x = stripe_x(x, length, 0), stripe_x(x, length, 1)
        if name == "m7":
            pull_up = (source, row_p + w)
        else:
            box(top, "Metal1", source, row_p + w, source + 0.16, tie_top - RING)
        if gate in p_gate:
            centre = gate_pad(x, length, p_bar)
            box(top, "Metal1", centre - 0.145, p_gate[gate], centre + 0.145, p_bar[1] - 0.02)
            via1(centre, p_gate[gate])
            load_pins.setdefault(f"gate {gate}", []).append(centre)
        else:
            pbias.append((x, length))
        if drain in p_drain:
            via1(drain_x + 0.08, p_drain[drain])
            load_pins.setdefault(f"drain {drain}", []).append(drain_x + 0.08)
        else:
            landing(top, "Metal1", "Metal3", drain_x + 0.08, row_p + w / 2)
            direct[f"p {drain}"] = (drain_x + 0.08, row_p + w / 2)

    # the mirror's gates share one bar, contacted once and tied to the diode's drain
    (diode_x, diode_l), (mirror_x, mirror_l) = pbias
    box(top, "GatPoly", gate_x(diode_x, diode_l, 0), p_bar[0], gate_x(mirror_x, mirror_l, 0) + mirror_l, p_bar[1])
    centre = gate_pad(diode_x, diode_l, p_bar)
    diode_drain = stripe_x(diode_x, diode_l, 1)
    box(top, "Metal1", diode_drain, p_bar[0] + 0.02, diode_drain + 0.16, row_p)
    box(top, "Metal1", centre, p_bar[0] + 0.02, diode_drain + 0.16, p_bar[1] - 0.02)

    for name, low in list(p_gate.items()):
        xs = load_pins[f"gate {name}"]
        track(f"gate {name}", min(xs) - 0.3, max(xs) + 0.3, low)
    for name, low in p_drain.items():
        xs = load_pins[f"drain {name}"]
        track(f"drain {name}", min(xs) - 0.6, max(xs) + 0.6, low)

    # pair tracks reach over the loads of their net, where the risers go up
    for net in ("da", "db"):
        xs = pair_pins[net] + load_pins[f"drain {net}"]
        track(f"i {net}", min(xs) - 0.6, max(xs) + 0.6, i_level[net])
    drawing.tap_ring(top, ring_left, tie_bottom, ring_right, tie_top, RING, well=True)
    box(top, "NWell", ring_left - 0.5, well_bottom, ring_right + 0.5, tie_top + 0.5)

    # risers: straight ones from single drains first, then those between tracks
    for net in ("dc", "dout", "pbias", "d", "cs"):
        claim(direct[net][0] if net in direct else direct[f"p {net}"][0])
    da_x = pick(["i da", "gate da", "drain da"])
    db_x = pick(["i db", "gate db", "drain db"])
    for net, x in (("da", da_x), ("db", db_x)):
        box(top, "Metal3", x - 0.35, i_level[net], x + 0.35, p_drain[net] + TRACK)
        for name in (f"i {net}", f"gate {net}", f"drain {net}"):
            via2(x, name)

    # sa and sb from the pair sources, sb also from the NMOS row
    sb_span = pair_pins["sb"] + [min(tracks["n sb"][:2]) + 0.35, max(tracks["n sb"][:2]) - 0.35]
    track("i sb", min(sb_span) - 0.35, max(sb_span) + 0.35, i_level["sb"])
    track("i sa", min(pair_pins["sa"]) - 0.6, max(pair_pins["sa"]) + 0.6, i_level["sa"])
    sb_x = pick(["i sb", "n sb"])
    sa_x = pick(["i sa"])

    # straight risers between the rows, with a jog where the columns differ
    for net, start, end in (("dc", n_level["dc"], "p dc"), ("dout", None, "p dout"),
                            ("pbias", None, "p pbias"), ("d", n_level["d"], "p d")):
        x_top, y_top = direct[end]
        x_bottom = direct[net][0] if net in direct else x_top
        y_bottom = start if start is not None else direct[net][1]
        box(top, "Metal3", x_bottom - 0.35, y_bottom - 0.35, x_bottom + 0.35, y_top + 0.35)
        box(top, "Metal3", min(x_bottom, x_top) - 0.35, y_top - 0.35, max(x_bottom, x_top) + 0.35, y_top + 0.35)
        if start is not None:
            via2(x_bottom, f"n {net}")

    # hold devices beside the output devices, their gates on one metal4 riser from the hold pin
    gate = gate_x(hold_x, HOLD_NMOS[1], 0) + HOLD_NMOS[1] / 2
    hold_n = drawing.pcell("nmos", w=HOLD_NMOS[0] * 1e-6, l=HOLD_NMOS[1] * 1e-6, ng=1)
    hold_bottom = n_top - HOLD_NMOS[0]
    drawing.place(top, hold_n, hold_x, hold_bottom)
    box(top, "GatPoly", gate - HOLD_NMOS[1] / 2, n_top, gate + HOLD_NMOS[1] / 2, n_bar[1])
    drawing.poly_contact(top, gate - 0.25, n_bar[0], gate + 0.25, n_bar[1])
    source, drain = stripe_x(hold_x, HOLD_NMOS[1], 0), stripe_x(hold_x, HOLD_NMOS[1], 1)
    box(top, "Metal1", source, ring_bottom + RING, source + 0.16, hold_bottom)
    dout_y = direct["dout"][1]
    via(top, "Via1", drain + 0.08 - 0.095, dout_y - 0.095, drain + 0.08 + 0.095, dout_y + 0.095)

    hold_p = drawing.pcell("pmos", w=HOLD_PMOS[0] * 1e-6, l=HOLD_PMOS[1] * 1e-6, ng=1)
    drawing.place(top, hold_p, hold_x, row_p)
    box(top, "GatPoly", gate - HOLD_PMOS[1] / 2, p_bar[0], gate + HOLD_PMOS[1] / 2, row_p)
    drawing.poly_contact(top, gate - 0.25, p_bar[0], gate + 0.25, p_bar[1])
    source, drain = stripe_x(hold_x, HOLD_PMOS[1], 0), stripe_x(hold_x, HOLD_PMOS[1], 1)
    box(top, "Metal1", source, row_p + HOLD_PMOS[0], source + 0.16, tie_top - RING)
    jumper = row_p + max(HOLD_PMOS[0], 1.0) + 0.8
    for x in (pull_up[0], drain):
        box(top, "Metal1", x, row_p + 0.5, x + 0.16, jumper + 0.2)
        via1(x + 0.08, jumper - TRACK / 2)
    box(top, "Metal2", pull_up[0] - 0.07, jumper - TRACK / 2, drain + 0.23, jumper + TRACK / 2)

    hold_port_y = RAIL + 1.0
    box(top, "Metal2", gate - 0.2, 0, gate + 0.2, hold_port_y)
    landing(top, "Metal2", "Metal4", gate, hold_port_y)
    for level in (n_bar, p_bar):
        landing(top, "Metal1", "Metal4", gate, (level[0] + level[1]) / 2)
    box(top, "Metal4", gate - 0.3, hold_port_y, gate + 0.3, (p_bar[0] + p_bar[1]) / 2)

    # source resistors above the well, feet on sa and sb, heads joined on cs
    res_w, res_l, res_b = SOURCE_RES
    source_res = drawing.pcell("rppd", w=res_w * 1e-6, l=res_l * 1e-6, b=res_b)
    foot, head = pin_boxes(drawing, source_res, "Metal1")
    res_y = tie_top + 3.0
    res_pitch = source_res.dbbox().width() + 1.0
    cs_x, cs_y = direct["cs"]
    head_y = res_y + head.top + 0.8
    heads = []
    for index, (net, riser_x) in enumerate((("sa", sa_x), ("sb", sb_x))):
        x = ring_left + 3.0 + index * res_pitch
        drawing.place(top, source_res, x, res_y)
        foot_x = x + foot.center().x
        lane = res_y - 1.0 - index * 1.0
        box(top, "Metal1", x + foot.left, lane - 0.4, x + foot.right, res_y + foot.top)
        landing(top, "Metal1", "Metal4", foot_x, lane)
        landing(top, "Metal3", "Metal4", riser_x, lane)
        box(top, "Metal4", foot_x - 0.35, lane - 0.35, riser_x + 0.35, lane + 0.35)
        box(top, "Metal3", riser_x - 0.35, i_level[net], riser_x + 0.35, lane)
        via2(riser_x, f"i {net}")
        head_x = x + head.center().x
        box(top, "Metal1", x + head.left, res_y + head.bottom, x + head.right, head_y + 0.4)
        landing(top, "Metal1", "Metal3", head_x, head_y)
        heads.append(head_x)
    via2(sb_x, "n sb")
    box(top, "Metal3", sb_x - 0.35, n_level["sb"], sb_x + 0.35, i_level["sb"])
    box(top, "Metal3", cs_x - 0.35, direct["cs"][1] - 0.35, cs_x + 0.35, head_y + 0.35)
    box(top, "Metal3", min(heads + [cs_x]) - 0.35, head_y - 0.35, max(heads + [cs_x]) + 0.35, head_y + 0.35)

    # offset resistor: r from its track down to the foot, the head to vss beside it
    drawing.place(top, offset, offset_x, offset_y)
    foot_y = offset_y - 1.0
    box(top, "Metal1", offset_x + offset_foot.left, foot_y - 0.4, offset_x + offset_foot.left + 0.8,
        offset_y + offset_foot.top)
    landing(top, "Metal1", "Metal3", offset_foot_x, foot_y)
    box(top, "Metal3", offset_foot_x - 0.35, foot_y, offset_foot_x + 0.35, n_level["r"] + TRACK)
    via2(offset_foot_x, "n r")
    strap_x = offset_x + offset.dbbox().right + 1.0
    head_top = offset_y + offset_head.top
    box(top, "Metal1", offset_x + offset_head.left, offset_y + offset_head.bottom, strap_x + 0.4, head_top)
    box(top, "Metal1", strap_x - 0.4, head_top - 0.8, strap_x + 0.4, head_top)
    landing(top, "Metal1", "Metal3", strap_x, head_top - 0.4)
    width = strap_x + 1.4
    height = max(head_y, head_top) + 3.0

    # rails, ring taps and the vdd strap to the well ties
    box(top, "Metal3", strap_x - 0.35, 0, strap_x + 0.35, head_top)
    box(top, "Metal3", 0, 0, width, RAIL)
    box(top, "Metal3", 0, height - RAIL, width, height)
    vbn_x = min(pins["vbn"])
    for x in (ring_left + 1.2, (ring_left + ring_right) / 2, ring_right - 0.95):
        assert abs(x - vbn_x) > 1.2 and abs(x - gate) > 0.95
        drawing.stack(top, "Metal1", "Metal3", x - 0.5, ring_bottom + 0.1, x + 0.5, ring_bottom + RING - 0.1)
    drawing.stack(top, "Metal1", "Metal3", ring_left + 0.1, tie_bottom + RING, ring_left + RING - 0.1,
                  tie_top - RING)
    box(top, "Metal3", ring_left, tie_bottom + RING, ring_left + 1.4, height - RAIL)

    # ports
    box(top, "Metal2", vbn_x - 0.2, 0, vbn_x + 0.2, n_level["vbn"])
    dout_x, dout_y = direct["dout"]
    box(top, "Metal2", dout_x, dout_y - 0.2, width, dout_y + 0.2)
    port = drawing.port
    port(top, "Metal3", "vss", 0, 0, width, RAIL)
    port(top, "Metal3", "vdd", 0, height - RAIL, width, height)
    port(top, "Metal2", "inp", 0, i_gate["A"], 1.0, i_gate["A"] + TRACK)
    port(top, "Metal2", "inn", 0, i_gate["B"], 1.0, i_gate["B"] + TRACK)
    port(top, "Metal2", "vbn", vbn_x - 0.2, 0, vbn_x + 0.2, 1.0)
    port(top, "Metal2", "dout", width - 1.0, dout_y - 0.2, width, dout_y + 0.2)
    port(top, "Metal2", "hold", gate - 0.2, 0, gate + 0.2, 1.0)

    drawing.write(top, path)
    print(f"comparator {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator.gds")
