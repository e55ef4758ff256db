import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, activ_width, finger_pitch, gate_x, pin_boxes, stripe_x  # noqa: E402

# input pair, in units of two fingers, with a single-finger dummy at each end
FINGER_W = 5.0
GATE_L = 1.0
ORDER = "ABBAABBA"

# loads and filter caps
RES_W, RES_L, RES_BENDS = 1.0, 61.0, 4
CAP_SIZE = 14.0

RAIL = 2.5
RING = 0.6


def main(path):
    drawing = Drawing()
    top = drawing.cell("detector")
    box, via, stack = drawing.box, drawing.via, drawing.stack

    unit = drawing.pcell("nmos", w=2 * FINGER_W * 1e-6, l=GATE_L * 1e-6, ng=2)
    dummy = drawing.pcell("nmos", w=FINGER_W * 1e-6, l=GATE_L * 1e-6, ng=1)
    resistor = drawing.pcell("rppd", w=RES_W * 1e-6, l=RES_L * 1e-6, b=RES_BENDS)
    capacitor = drawing.pcell("cmim", w=CAP_SIZE * 1e-6, l=CAP_SIZE * 1e-6)

    # pair row, origin at the left dummy's Activ; neighbours share their source stripes
    ring_left, ring_bottom = 2.0, 1.0
    row_x = ring_left + RING + 1.0
    row_y = ring_bottom + RING + 1.0
    pitch = finger_pitch(GATE_L)
    units_x = [row_x + pitch + index * 2 * pitch for index in range(len(ORDER))]
    right_dummy_x = units_x[-1] + 2 * pitch
    row_right = right_dummy_x + activ_width(GATE_L, 1)
    ring_right = row_right + 1.0 + RING

    drawing.place(top, dummy, row_x, row_y)
    for x in units_x:
        drawing.place(top, unit, x, row_y)
    drawing.place(top, dummy, right_dummy_x, row_y)

    # horizontal tracks, drains over the Activ and gates above the poly bar
    row_top = row_y + FINGER_W
    drain_track = {"A": (row_top - 1.7, row_top - 1.2), "B": (row_y + 1.2, row_y + 1.7)}
    bar_bottom, bar_top = row_top + 0.5, row_top + 0.86
    gate_track = {"A": (row_top + 2.0, row_top + 2.4), "B": (row_top + 1.2, row_top + 1.6)}
    ring_top = row_top + 3.6
    drawing.tap_ring(top, ring_left, ring_bottom, ring_right, ring_top, RING)

    # sources and dummies down to the ring
    sources = [stripe_x(x, GATE_L, index) for x in units_x for index in (0, 2)]
    sources += [stripe_x(row_x, GATE_L, 0), stripe_x(right_dummy_x, GATE_L, 1)]
    for x in sorted(set(round(value, 3) for value in sources)):
        box(top, "Metal1", x, ring_bottom + RING, x + 0.16, row_y)
    for x, outer in ((row_x, stripe_x(row_x, GATE_L, 0)), (right_dummy_x, stripe_x(right_dummy_x, GATE_L, 1))):
        gate = gate_x(x, GATE_L, 0)
        box(top, "GatPoly", gate, row_top, gate + GATE_L, bar_top)
        drawing.poly_contact(top, gate, bar_bottom, gate + GATE_L, bar_top)
        box(top, "Metal1", outer, row_top, outer + 0.16, bar_top - 0.02)
        box(top, "Metal1", min(outer, gate + 0.02), bar_bottom + 0.02, max(outer + 0.16, gate + GATE_L - 0.02),
            bar_top - 0.02)

    # gates up to their tracks, drains onto theirs
    for x, name in zip(units_x, ORDER):
        for index in range(2):
            gate = gate_x(x, GATE_L, index)
            box(top, "GatPoly", gate, row_top, gate + GATE_L, bar_top)
        box(top, "GatPoly", gate_x(x, GATE_L, 0), bar_bottom, gate_x(x, GATE_L, 1) + GATE_L, bar_top)
        drain = stripe_x(x, GATE_L, 1) + 0.08
        drawing.poly_contact(top, drain - 0.53, bar_bottom, drain + 0.53, bar_top)
        low, high = gate_track[name]
        box(top, "Metal1", drain - 0.145, bar_bottom + 0.02, drain + 0.145, high)
        via(top, "Via1", drain - 0.095, low + 0.105, drain + 0.095, high - 0.105)
        low, high = drain_track[name]
        via(top, "Via1", drain - 0.095, low + 0.105, drain + 0.095, high - 0.105)

    # cell outline from the parts
    res_x = ring_left + 6.0
    res_pitch = 10.0
    res_y = 24.0
    foot, head = pin_boxes(drawing, resistor, "Metal1")
    cap_x = res_x + res_pitch + 8.0
    cap_y = ring_top + 3.0
    cap_pitch = CAP_SIZE + 5.2
    width = cap_x + CAP_SIZE + 1.6
    height = res_y + head.top + 4.0

    # supply rails
    box(top, "Metal3", 0, 0, width, RAIL)
    box(top, "Metal3", 0, height - RAIL, width, height)
    for x in (ring_left + 1.5, (ring_left + ring_right) / 2, ring_right - 1.5):
        stack(top, "Metal1", "Metal3", x - 0.5, ring_bottom + 0.1, x + 0.5, ring_bottom + RING - 0.1)

    # drain tracks out to the right edge, gate tracks to the left
    drain_left = stripe_x(units_x[0], GATE_L, 1) - 0.2
    for name, (low, high) in drain_track.items():
        box(top, "Metal2", drain_left, low, width, high)
    box(top, "Metal2", 0, gate_track["A"][0], stripe_x(units_x[ORDER.rindex("A")], GATE_L, 1) + 0.3, gate_track["A"][1])
    box(top, "Metal2", 0.8, gate_track["B"][0], stripe_x(units_x[ORDER.rindex("B")], GATE_L, 1) + 0.3, gate_track["B"][1])
    box(top, "Metal2", 0.8, 0, 1.2, gate_track["B"][1])

    # filter caps, stacked, with the bottom plates down to vss and the top plates down to the drain tracks
    box(top, "Metal5", cap_x + 10.0, 0.3, cap_x + CAP_SIZE + 0.6, cap_y + cap_pitch)
    stack(top, "Metal3", "Metal5", cap_x + 10.2, 0.5, cap_x + CAP_SIZE + 0.4, RAIL - 0.5)
    for index, name in enumerate(("A", "B")):
        y = cap_y + index * cap_pitch
        drawing.place(top, capacitor, cap_x, y)
        island_x = cap_x + 1.0 + 4.5 * index
        island_y = y + CAP_SIZE + 1.6
        box(top, "TopMetal1", island_x, y + 10.0, island_x + 4.0, island_y + 2.0)
        stack(top, "Metal5", "TopMetal1", island_x + 0.2, island_y, island_x + 3.8, island_y + 1.8)
        stack(top, "Metal3", "Metal5", island_x + 0.7, island_y + 0.3, island_x + 3.3, island_y + 1.5)
        low, high = drain_track[name]
        riser = island_x + 1.5
        box(top, "Metal3", riser, low, riser + 1.0, island_y + 0.5)
        via(top, "Via2", riser, low, riser + 1.0, high)

    # loads, foot to the drain track, head up to vdd
    for index, name in enumerate(("A", "B")):
        x = res_x + index * res_pitch
        drawing.place(top, resistor, x, res_y)
        foot_x, foot_y = x + foot.left, res_y + foot.top
        box(top, "Metal1", foot_x, foot_y - 1.47, foot_x + foot.width(), foot_y)
        stack(top, "Metal1", "Metal3", foot_x + 0.08, foot_y - 1.37, foot_x + 0.88, foot_y - 0.57)
        low, high = drain_track[name]
        box(top, "Metal3", foot_x + 0.03, low, foot_x + 0.93, foot_y - 0.57)
        via(top, "Via2", foot_x + 0.03, low, foot_x + 0.93, high)
        head_x, head_y = x + head.left, res_y + head.bottom
        box(top, "Metal1", head_x, head_y, head_x + head.width(), head_y + 1.6)
        stack(top, "Metal1", "Metal3", head_x + 0.08, head_y + 0.6, head_x + 0.88, head_y + 1.5)
        box(top, "Metal3", head_x, head_y + 0.6, head_x + head.width(), height - RAIL)

    # ports
    port = drawing.port
    port(top, "Metal3", "vss", 0, 0, width, RAIL)
    port(top, "Metal3", "vdd", 0, height - RAIL, width, height)
    port(top, "Metal2", "rfg", 0, gate_track["A"][0], 1.0, gate_track["A"][1])
    port(top, "Metal2", "vbg", 0.8, 0, 1.2, 1.0)
    port(top, "Metal2", "outp", width - 1.0, drain_track["A"][0], width, drain_track["A"][1])
    port(top, "Metal2", "outn", width - 1.0, drain_track["B"][0], width, drain_track["B"][1])

    drawing.write(top, path)
    print(f"detector {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/detector.gds")
