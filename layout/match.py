import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, activ_width, gate_x, stripe_x  # noqa: E402

SERIES = 15.0
TRIM_W, TRIM_L, TRIM_FINGERS = 43.2, 1.0, 4
BYPASS = 60.0
BYPASS_GAP = 3.0

# metal5 enclosure of a mim, and the room between the rfg plate and the vss plate
PLATE = 0.6
CLEARANCE = 3.0
RING = 0.6


def main(path):
    drawing = Drawing()
    top = drawing.cell("match")
    box, stack = drawing.box, drawing.stack

    series = drawing.pcell("cmim", w=SERIES * 1e-6, l=SERIES * 1e-6)
    bypass = drawing.pcell("cmim", w=BYPASS * 1e-6, l=BYPASS * 1e-6)
    trim = drawing.pcell("pmos", w=TRIM_W * 1e-6, l=TRIM_L * 1e-6, ng=TRIM_FINGERS)
    height = 2 * BYPASS + BYPASS_GAP + 2 * PLATE

    # series capacitor in the top left corner, its bottom plate (rfg) reaching the top edge
    series_x = 2.0
    series_y = height - PLATE - SERIES
    drawing.place(top, series, series_x, series_y)

    # trim under the series capacitor, its gate bar below the plate so that rfg climbs straight into it
    finger = TRIM_W / TRIM_FINGERS
    bar_top = series_y + 1.0
    bar_bottom = bar_top - 0.36
    trim_x = 4.4
    trim_y = bar_top - 0.86 - finger
    drawing.place(top, trim, trim_x, trim_y)
    gates = [gate_x(trim_x, TRIM_L, index) for index in range(TRIM_FINGERS)]
    for x in gates:
        box(top, "GatPoly", x, trim_y + finger, x + TRIM_L, bar_top)
    drawing.poly_contact(top, gates[0], bar_bottom, gates[-1] + TRIM_L, bar_top)
    stack(top, "Metal1", "Metal5", gates[0] + 0.16, bar_bottom, gates[-1] + TRIM_L - 0.16, bar_top)

    # well tie ring (body on vss), then the substrate tie ring outside the well
    activ_right = trim_x + activ_width(TRIM_L, TRIM_FINGERS)
    well_ring = (trim_x - 1.0 - RING, trim_y - 1.0 - RING, activ_right + 1.0 + RING, bar_top + 1.0 + RING)
    drawing.tap_ring(top, *well_ring, RING, well=True)
    well = (well_ring[0] - 0.5, well_ring[1] - 0.5, well_ring[2] + 0.5, well_ring[3] + 0.5)
    box(top, "NWell", *well)
    substrate_ring = (well[0] - 1.2 - RING, well[1] - 1.2 - RING, well[2] + 1.2 + RING, well[3] + 1.2 + RING)
    drawing.tap_ring(top, *substrate_ring, RING)

    # sources and drains down to the well ring, the two rings joined below the device
    for index in range(TRIM_FINGERS + 1):
        x = stripe_x(trim_x, TRIM_L, index)
        box(top, "Metal1", x, well_ring[1] + RING, x + 0.16, trim_y)
    box(top, "Metal1", trim_x, substrate_ring[1], activ_right, well_ring[1] + RING)

    # bypass array, bottom plates merged on metal5 (vss) and top plates on one topmetal1 plate (vbg)
    bypass_x = max(series_x + SERIES, substrate_ring[2] - PLATE) + PLATE + CLEARANCE + PLATE
    pitch = BYPASS + BYPASS_GAP
    for column in range(2):
        for row in range(2):
            drawing.place(top, bypass, bypass_x + column * pitch, PLATE + row * pitch)
    bypass_right = bypass_x + pitch + BYPASS
    width = bypass_right + PLATE
    box(top, "Metal5", bypass_x - PLATE, 0, width, height)
    box(top, "TopMetal1", bypass_x + 0.39, PLATE + 0.39, bypass_right - 0.39, height - PLATE - 0.39)

    # trim's vss over to the bypass plate on metal5
    stack(top, "Metal1", "Metal5", substrate_ring[0] + 1.0, substrate_ring[1] + 0.05, substrate_ring[2] - 1.0,
          substrate_ring[1] + RING - 0.05)
    box(top, "Metal5", substrate_ring[0] + 0.8, substrate_ring[1] - 1.4, bypass_x, substrate_ring[1] + RING)

    # ports
    port = drawing.port
    middle = series_y + SERIES / 2
    port(top, "TopMetal1", "rfin", 0, middle - 2.0, series_x + 1.0, middle + 2.0)
    port(top, "Metal5", "rfg", series_x, height - 1.0, series_x + SERIES, height)
    centre = (bypass_x + bypass_right) / 2
    port(top, "TopMetal1", "vbg", centre - 5.0, height - 2.0, centre + 5.0, height)
    port(top, "Metal5", "vss", bypass_x - PLATE, 0, width, 2.0)

    drawing.write(top, path)
    print(f"match {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/match.gds")
