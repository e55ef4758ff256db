import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from bias import (COLUMN, MARGIN, RAIL, WELL_TIE, Columns, Row, join, mos, snap,  # noqa: E402
                  supply_stacks)
from kit import Drawing  # noqa: E402

# current source alone at the left, then the gate drive and the steering pair on their shared tail
NMOS_ROW = [
    mos("nmos", 5.0, 8.0, ["vbi"], ["vss", "tail"], after=2.0),
    mos("nmos", 0.5, 0.13, ["test_en", "inject"], ["vss", "mid", "nand_out"], parts=[1, 1]),
    mos("nmos", 0.5, 0.13, ["nand_out"], ["vss", "steer"]),
    mos("nmos", 0.5, 0.13, ["steer", "nand_out"], ["outp", "tail", "vdd"], parts=[1, 1]),
]

PMOS_ROW = [
    mos("pmos", 0.5, 0.13, ["test_en", "inject"], ["vdd", "nand_out", "vdd"], parts=[1, 1]),
    mos("pmos", 1.0, 0.13, ["nand_out"], ["vdd", "steer"]),
]

PORTS = ["test_en", "inject", "outp", "vbi"]


def main(path):
    drawing = Drawing()
    top = drawing.cell("injector")
    box, stack = drawing.box, drawing.stack

    nmos_row = Row(drawing, NMOS_ROW, MARGIN + 0.6, +1, "vss")
    pmos_row = Row(drawing, PMOS_ROW, nmos_row.placed[1]["left"], -1, "vdd", well=True)
    rows = [nmos_row, pmos_row]
    width = snap(max(nmos_row.right, pmos_row.right) + MARGIN + 0.6, 0.1)

    columns = Columns(MARGIN + 0.5, width - MARGIN - 0.5)
    needed = {}
    for row in rows:
        for net, xs in row.nets().items():
            needed.setdefault(net, []).append(xs)
    for net in sorted(needed, key=lambda n: (-len(needed[n]), n)):
        if len(needed[net]) > 1 or net in PORTS + ["vdd"]:
            columns.place(net, [x for xs in needed[net] for x in xs])
    for row in rows:
        row.pack(columns.x)

    # nmos ties under the vss strap, the pmos ties under the vdd strap
    nmos_edge = 0.95 + 0.6 + 0.8 + nmos_row.depth
    nmos_strip = nmos_row.draw(top, nmos_edge, (MARGIN, width - MARGIN))
    pmos_span = pmos_row.depth + 0.8 + WELL_TIE + 0.9
    height = snap(nmos_edge + nmos_row.reach() + 0.6 + pmos_row.reach() + pmos_span, 0.1)
    pmos_edge = height - pmos_span
    pmos_strip = pmos_row.draw(top, pmos_edge, (MARGIN, width - MARGIN))
    box(top, "NWell", MARGIN - 0.31, pmos_edge - 0.6, width - MARGIN + 0.31, pmos_strip[1] + 0.31)

    for net, x in columns.x.items():
        ends = [height] if net in PORTS else []
        # the dummy switch drains to vdd, which comes down from the strap on a column of its own
        if net == "vdd":
            ends.append(height - RAIL / 2)
            stack(top, "Metal3", "Metal5", x - 0.4, height - RAIL + 0.4, x + 0.4, height - 0.4)
        join(drawing, top, rows, columns, net, ends)
        if net in PORTS:
            drawing.port(top, "Metal3", net, x - COLUMN / 2, height - 1.0, x + COLUMN / 2, height)

    box(top, "Metal5", 0, 0, width, RAIL)
    box(top, "Metal5", 0, height - RAIL, width, height)
    supply_stacks(drawing, top, columns, nmos_strip, "Metal5", MARGIN, width - MARGIN, 3)
    supply_stacks(drawing, top, columns, pmos_strip, "Metal5", MARGIN, width - MARGIN, 3)
    drawing.port(top, "Metal5", "vss", 0, 0, width, RAIL)
    drawing.port(top, "Metal5", "vdd", 0, height - RAIL, width, height)

    drawing.write(top, path)
    print(f"injector {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/injector.gds")
