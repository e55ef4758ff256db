import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, activ_width, gate_x, stripe_x  # noqa: E402

# tail and output NMOS
TAIL_W, TAIL_L, TAIL_FINGERS = 15.0, 4.0, 3
OUT_W, OUT_L = 2.0, 2.0

# input pair in unit devices: A on inp, B on inn, D a dummy
PAIR_W, PAIR_L = 3.0, 2.0
PAIR_ORDER = "DBABBD"

# PMOS loads and output sources from left to right: width, gate net, drain net
LOADS = [
    (2.0, "db", "dc"),
    (2.0, "da", "da"),
    (2.8, "db", "da"),
    (2.8, "da", "db"),
    (2.0, "db", "db"),
    (2.0, "da", "dout"),
]
LOAD_L = 2.0

RAIL = 2.5
RING = 0.6
TRACK = 0.4
GAP = 1.2


def main(path):
    drawing = Drawing()
    top = drawing.cell("comparator")
    box, via, landing = drawing.box, drawing.via, drawing.landing

    tracks = {}

    def track(name, x1, x2, low, high):
        """A horizontal Metal2 track, kept by name so that the risers can be checked against it."""
        box(top, "Metal2", x1, low, x2, high)
        tracks[name] = (x1, x2)

    def riser(*names):
        """Centre of the span that the tracks share, where a Metal3 riser can join them all."""
        low = max(tracks[name][0] for name in names)
        high = min(tracks[name][1] for name in names)
        assert high - low >= 0.7, f"tracks {names} share no place for a riser"
        return round((low + high) / 2, 2)

    def stripe_via(x, span):
        via(top, "Via1", x - 0.015, span[0] + 0.105, x + 0.175, span[1] - 0.105)

    def gate_bar(x, length, fingers, y_activ, bar_low, bar_high):
        """Finger extensions from the Activ edge to a poly bar joining every finger."""
        for index in range(fingers):
            left = gate_x(x, length, index)
            box(top, "GatPoly", left, y_activ, left + length, bar_low if bar_low < y_activ else bar_high)
        box(top, "GatPoly", gate_x(x, length, 0), bar_low, gate_x(x, length, fingers - 1) + length, bar_high)

    def gate_pad(x, length, bar_low, bar_high):
        """Contact pad in the middle of the first finger; returns the pad centre."""
        centre = gate_x(x, length, 0) + length / 2
        drawing.poly_contact(top, centre - 0.5, bar_low, centre + 0.5, bar_high)
        return centre

    # columns shared by the input row and the PMOS row, wide enough for the bottom row too
    ring_left = 2.0
    left = ring_left + RING + 1.0
    columns = max(len(PAIR_ORDER), len(LOADS))
    widest = max(activ_width(PAIR_L, 1), activ_width(LOAD_L, 1))
    bottom_row = 2 * activ_width(OUT_L, 1) + activ_width(TAIL_L, TAIL_FINGERS) + 2 * GAP
    column = max(widest + 1.0, (bottom_row - widest) / (columns - 1))
    column = math.ceil(column / 0.02 - 1e-6) * 0.02
    content_right = left + (columns - 1) * column + widest
    ring_right = content_right + 1.0 + RING
    width = ring_right + 1.6

    # bottom row: output diode, tail, output NMOS, gates on a bar below
    row_n = 4.2
    n_bar = (row_n - 0.86, row_n - 0.5)
    out_diode_x = left
    tail_x = out_diode_x + activ_width(OUT_L, 1) + GAP
    out_x = content_right - activ_width(OUT_L, 1)
    assert tail_x + activ_width(TAIL_L, TAIL_FINGERS) + GAP <= out_x + 1e-9

    output = drawing.pcell("nmos", w=OUT_W * 1e-6, l=OUT_L * 1e-6, ng=1)
    tail = drawing.pcell("nmos", w=TAIL_W * 1e-6, l=TAIL_L * 1e-6, ng=TAIL_FINGERS)
    drawing.place(top, output, out_diode_x, row_n)
    drawing.place(top, tail, tail_x, row_n)
    drawing.place(top, output, out_x, row_n)

    ring_bottom = 1.0
    for x, length, fingers in ((out_diode_x, OUT_L, 1), (tail_x, TAIL_L, TAIL_FINGERS), (out_x, OUT_L, 1)):
        gate_bar(x, length, fingers, row_n, *n_bar)
        for index in range(0, fingers + 1, 2):
            source = stripe_x(x, length, index)
            box(top, "Metal1", source, ring_bottom + RING, source + 0.16, row_n)

    # tail drains onto cs, gate down to the vbn pin
    cs_tail = (row_n + 2.3, row_n + 2.3 + TRACK)
    tail_drains = [stripe_x(tail_x, TAIL_L, index) for index in range(1, TAIL_FINGERS + 1, 2)]
    track("cs tail", tail_x, tail_x + activ_width(TAIL_L, TAIL_FINGERS), *cs_tail)
    for x in tail_drains:
        stripe_via(x, cs_tail)
    vbn_x = gate_pad(tail_x, TAIL_L, *n_bar)
    via(top, "Via1", vbn_x - 0.095, n_bar[0] + 0.085, vbn_x + 0.095, n_bar[1] - 0.085)
    box(top, "Metal2", vbn_x - 0.2, 0, vbn_x + 0.2, n_bar[1] - 0.04)

    # output diode: gate to drain in Metal1, dc up on Metal3 and across on Metal4 to the output gate
    diode_gate = gate_pad(out_diode_x, OUT_L, *n_bar)
    diode_drain = stripe_x(out_diode_x, OUT_L, 1)
    box(top, "Metal1", diode_drain, n_bar[0] + 0.02, diode_drain + 0.16, row_n)
    box(top, "Metal1", diode_gate, n_bar[0] + 0.02, diode_drain + 0.16, n_bar[1] - 0.02)
    dc_x = diode_drain + 0.08
    n_mid = sum(n_bar) / 2
    landing(top, "Metal1", "Metal3", dc_x, row_n + 1.0)
    landing(top, "Metal3", "Metal4", dc_x, n_mid)
    out_gate = gate_pad(out_x, OUT_L, *n_bar)
    landing(top, "Metal1", "Metal4", out_gate, n_mid)
    box(top, "Metal4", dc_x - 0.35, n_mid - 0.35, out_gate + 0.35, n_mid + 0.35)
    dout_x = stripe_x(out_x, OUT_L, 1) + 0.08
    landing(top, "Metal1", "Metal3", dout_x, row_n + 1.0)

    # middle tie strip between the NMOS rows
    row_n_top = row_n + max(TAIL_W / TAIL_FINGERS, OUT_W)
    strip = (row_n_top + 0.8, row_n_top + 0.8 + RING)
    drawing.tap(top, ring_left + RING, strip[0], ring_right - RING, strip[1])

    # input row, gates on a bar above, tracks for cs, db and da over the Activ
    row_i = strip[1] + 0.8
    pair_x = [left + index * column for index in range(len(PAIR_ORDER))]
    unit = drawing.pcell("nmos", w=PAIR_W * 1e-6, l=PAIR_L * 1e-6, ng=1)
    i_bar = (row_i + PAIR_W + 0.5, row_i + PAIR_W + 0.86)
    cs_pair = (row_i + 0.3, row_i + 0.3 + TRACK)
    drain_pair = {"B": (row_i + 1.3, row_i + 1.3 + TRACK), "A": (row_i + 2.3, row_i + 2.3 + TRACK)}
    gate_pair = {"B": (i_bar[1] + 0.35, i_bar[1] + 0.35 + TRACK), "A": (i_bar[1] + 1.15, i_bar[1] + 1.15 + TRACK)}
    for x, name in zip(pair_x, PAIR_ORDER):
        drawing.place(top, unit, x, row_i)
        gate_bar(x, PAIR_L, 1, row_i + PAIR_W, *i_bar)
        centre = gate_pad(x, PAIR_L, *i_bar)
        source, drain = stripe_x(x, PAIR_L, 0), stripe_x(x, PAIR_L, 1)
        if name == "D":
            for stripe in (source, drain):
                box(top, "Metal1", stripe, strip[1], stripe + 0.16, row_i)
            box(top, "Metal1", source, row_i + PAIR_W, source + 0.16, i_bar[1] - 0.02)
            box(top, "Metal1", source, i_bar[0] + 0.02, centre + 0.48, i_bar[1] - 0.02)
            continue
        stripe_via(source, cs_pair)
        stripe_via(drain, drain_pair[name])
        low, high = gate_pair[name]
        box(top, "Metal1", centre - 0.145, i_bar[0] + 0.02, centre + 0.145, high)
        via(top, "Via1", centre - 0.095, low + 0.105, centre + 0.095, high - 0.105)

    active = [x for x, name in zip(pair_x, PAIR_ORDER) if name != "D"]
    track("cs pair", active[0] - 0.2, active[-1] + 0.4, *cs_pair)

    # the drain tracks reach over the load drains of their net, where the risers go up
    load_x = [left + index * column for index in range(len(LOADS))]
    for name, net in (("A", "da"), ("B", "db")):
        members = [x for x, kind in zip(pair_x, PAIR_ORDER) if kind == name]
        drains = [stripe_x(x, PAIR_L, 1) for x in members]
        drains += [stripe_x(x, LOAD_L, 1) for x, load in zip(load_x, LOADS) if load[2] == net]
        drains.sort()
        track(f"drain {name}", drains[0] - 0.6, drains[-1] + 0.6, *drain_pair[name])
        gates = [gate_x(x, PAIR_L, 0) + PAIR_L / 2 for x in members]
        track(f"gate {name}", 0, gates[-1] + 0.3, *gate_pair[name])
    ring_top = gate_pair["A"][1] + 0.4 + RING
    drawing.tap_ring(top, ring_left, ring_bottom, ring_right, ring_top, RING)

    # cs from the tail up to the pair sources
    cs_x = riser("cs tail", "cs pair")
    box(top, "Metal3", cs_x - 0.35, sum(cs_tail) / 2 - 0.35, cs_x + 0.35, sum(cs_pair) / 2 + 0.35)
    via(top, "Via2", cs_x - 0.3, cs_tail[0], cs_x + 0.3, cs_tail[1])
    via(top, "Via2", cs_x - 0.3, cs_pair[0], cs_x + 0.3, cs_pair[1])

    # PMOS row in its own well, gates on a bar below, sources up to the well ties
    well_bottom = ring_top + 1.2
    tie_bottom = well_bottom + 0.5
    row_p = tie_bottom + RING + 3.2
    p_bar = (row_p - 0.86, row_p - 0.5)
    gate_load = {"db": (p_bar[0] - 1.55, p_bar[0] - 1.55 + TRACK), "da": (p_bar[0] - 0.75, p_bar[0] - 0.75 + TRACK)}
    drain_load = {"da": (row_p + 0.3, row_p + 0.3 + TRACK), "db": (row_p + 1.3, row_p + 1.3 + TRACK)}
    tie_top = row_p + max(load[0] for load in LOADS) + 1.2 + RING
    spans = {"gate": {}, "drain": {}}
    direct = {}
    for x, (w, gate_net, drain_net) in zip(load_x, LOADS):
        device = drawing.pcell("pmos", w=w * 1e-6, l=LOAD_L * 1e-6, ng=1)
        drawing.place(top, device, x, row_p)
        gate_bar(x, LOAD_L, 1, row_p, *p_bar)
        centre = gate_pad(x, LOAD_L, *p_bar)
        low, high = gate_load[gate_net]
        box(top, "Metal1", centre - 0.145, low, centre + 0.145, p_bar[1] - 0.02)
        via(top, "Via1", centre - 0.095, low + 0.105, centre + 0.095, high - 0.105)
        spans["gate"].setdefault(gate_net, []).append(centre)
        source, drain = stripe_x(x, LOAD_L, 0), stripe_x(x, LOAD_L, 1)
        box(top, "Metal1", source, row_p + w, source + 0.16, tie_top - RING)
        if drain_net in drain_load:
            stripe_via(drain, drain_load[drain_net])
            spans["drain"].setdefault(drain_net, []).append(drain)
        else:
            direct[drain_net] = drain + 0.08
            landing(top, "Metal1", "Metal3", drain + 0.08, row_p + 1.0)
    for net, (low, high) in gate_load.items():
        xs = spans["gate"][net]
        track(f"gate {net}", xs[0] - 0.3, xs[-1] + 0.3, low, high)
    for net, (low, high) in drain_load.items():
        xs = spans["drain"][net]
        track(f"drain {net}", xs[0] - 0.6, xs[-1] + 0.6, low, high)
    drawing.tap_ring(top, ring_left, tie_bottom, ring_right, tie_top, RING, well=True)
    box(top, "NWell", ring_left - 0.5, well_bottom, ring_right + 0.5, tie_top + 0.5)

    # da and db from the pair drains up through the load gates to the load drains
    da_x = riser("drain A", "gate da", "drain da")
    db_x = riser("drain B", "gate db", "drain db")
    assert abs(da_x - db_x) > 1.0
    for net, x, pair_track in (("da", da_x, drain_pair["A"]), ("db", db_x, drain_pair["B"])):
        box(top, "Metal3", x - 0.35, sum(pair_track) / 2 - 0.35, x + 0.35, sum(drain_load[net]) / 2 + 0.35)
        for low, high in (pair_track, gate_load[net], drain_load[net]):
            via(top, "Via2", x - 0.3, low, x + 0.3, high)

    # dc and dout straight up between the rows
    box(top, "Metal3", dc_x - 0.35, n_mid - 0.35, dc_x + 0.35, row_p + 1.35)
    box(top, "Metal3", dout_x - 0.35, row_n + 0.65, dout_x + 0.35, row_p + 1.35)
    for net, x in (("dc", dc_x), ("dout", dout_x)):
        box(top, "Metal3", min(x, direct[net]) - 0.35, row_p + 0.65, max(x, direct[net]) + 0.35, row_p + 1.35)

    # supply rails and their taps
    height = tie_top + 1.4
    box(top, "Metal3", 0, 0, width, RAIL)
    box(top, "Metal3", 0, height - RAIL, width, height)
    for x in (ring_left + 1.2, (ring_left + ring_right) / 2 + 2.0, ring_right - 1.2):
        assert abs(x - vbn_x) > 1.2
        drawing.stack(top, "Metal1", "Metal3", x - 0.5, ring_bottom + 0.1, x + 0.5, ring_bottom + RING - 0.1)
        drawing.stack(top, "Metal1", "Metal3", x - 0.5, tie_top - RING + 0.1, x + 0.5, tie_top - 0.1)

    # ports
    dout_pin = (row_n + 0.8, row_n + 0.8 + TRACK)
    box(top, "Metal2", dout_x, dout_pin[0], width, dout_pin[1])
    port = drawing.port
    port(top, "Metal3", "vss", 0, 0, width, RAIL)
    port(top, "Metal3", "vdd", 0, height - RAIL, width, height)
    port(top, "Metal2", "inp", 0, gate_pair["A"][0], 1.0, gate_pair["A"][1])
    port(top, "Metal2", "inn", 0, gate_pair["B"][0], 1.0, gate_pair["B"][1])
    port(top, "Metal2", "vbn", vbn_x - 0.2, 0, vbn_x + 0.2, 1.0)
    port(top, "Metal2", "dout", width - 1.0, dout_pin[0], width, dout_pin[1])

    drawing.write(top, path)
    print(f"comparator {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator.gds")
