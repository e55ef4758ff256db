"""SG13G2 layers, PCells and wiring shapes for the core's layout scripts. Sizes are in um."""

import atexit
import os
import shutil
import sys
import tempfile

import klayout.db as db

_PCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [_PCELLS, os.path.join(_PCELLS, "pycell4klayout-api", "source", "python")]
sys.modules.setdefault("pya", db)

# the kit's library writes each pcell's preprocessed source to a fixed name in the temp folder and
# deletes it after loading, so two layout scripts started at once remove each other's files; each
# script therefore loads the library from a temp folder of its own
tempfile.tempdir = tempfile.mkdtemp(prefix="pycells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

DBU = 0.001

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "Metal2": 10, "pSD": 14,
    "Via1": 19, "Via2": 29, "Metal3": 30, "NWell": 31, "Substrate": 40, "Via3": 49, "Metal4": 50,
    "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134,
}
PIN, TEXT = 2, 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# via cut size, cut space, and the enclosure of the metal below and above
VIA_RULES = {
    "Via1": (0.19, 0.22, 0.05, 0.05),
    "Via2": (0.19, 0.22, 0.05, 0.05),
    "Via3": (0.19, 0.22, 0.05, 0.05),
    "Via4": (0.19, 0.22, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
}
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20, "TopMetal1": 1.64}


def um(value):
    return int(round(value / DBU))


class Drawing:
    """One layout with the kit's technology, and the shape helpers that the block scripts share."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = "sg13g2"
        self._pcells = {}

    def cell(self, name):
        return self.layout.create_cell(name)

    def layer(self, name, purpose=0):
        return self.layout.layer(LAYERS[name], purpose)

    def pcell(self, device, **params):
        """A kit PCell, one variant for each set of parameters; lengths in metres as the kit wants."""
        key = (device, tuple(sorted(params.items())))
        if key not in self._pcells:
            cell = self.layout.create_cell(device, "SG13_dev", params)
            if cell is None:
                raise ValueError(f"the kit has no PCell {device} with {params}")
            self._pcells[key] = cell
        return self._pcells[key]

    def place(self, parent, child, x, y, rotation=0, mirror=False):
        trans = db.Trans(rotation, mirror, um(x), um(y))
        return parent.insert(db.CellInstArray(child.cell_index(), trans))

    def box(self, cell, layer, x1, y1, x2, y2, purpose=0):
        shape = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        cell.shapes(self.layer(layer, purpose)).insert(shape)
        return shape

    def via(self, cell, via, x1, y1, x2, y2):
        """An array of cuts of one via layer filling the box, with the metals above and below enclosing it."""
        size, space, below, above = VIA_RULES[via]
        index = VIAS.index(via)
        lower, upper = METALS[index], METALS[index + 1]
        count_x = max(1, int((abs(x2 - x1) + space) // (size + space)))
        count_y = max(1, int((abs(y2 - y1) + space) // (size + space)))
        if count_x > 3 and count_y > 3 and via != "TopVia1":
            # arrays of more than three rows and columns need 0.29 um (V1.b1 to V4.b1)
            space = 0.29
            count_x = max(1, int((abs(x2 - x1) + space) // (size + space)))
            count_y = max(1, int((abs(y2 - y1) + space) // (size + space)))
        span_x = count_x * size + (count_x - 1) * space
        span_y = count_y * size + (count_y - 1) * space
        left = (x1 + x2 - span_x) / 2
        bottom = (y1 + y2 - span_y) / 2
        for column in range(count_x):
            for row in range(count_y):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(cell, via, x, y, x + size, y + size)
        self.box(cell, lower, left - below, bottom - below, left + span_x + below, bottom + span_y + below)
        self.box(cell, upper, left - above, bottom - above, left + span_x + above, bottom + span_y + above)

    def stack(self, cell, low, high, x1, y1, x2, y2):
        """Vias from metal low up to metal high over one box."""
        for via in VIAS[METALS.index(low):METALS.index(high)]:
            self.via(cell, via, x1, y1, x2, y2)

    def port(self, cell, metal, name, x1, y1, x2, y2):
        """A port: a shape on the metal's pin purpose and a text of its name on the text purpose."""
        self.box(cell, metal, x1, y1, x2, y2)
        self.box(cell, metal, x1, y1, x2, y2, PIN)
        centre = db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))
        cell.shapes(self.layer(metal, TEXT)).insert(db.Text(name, centre))

    def write(self, cell, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        options = db.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        self.layout.write(path, options)

    def contacts(self, cell, x1, y1, x2, y2):
        """Contact cuts filling the box, centred, with no enclosure drawn."""
        size, space = 0.16, 0.18
        count_x = max(1, int((abs(x2 - x1) + space) // (size + space)))
        count_y = max(1, int((abs(y2 - y1) + space) // (size + space)))
        left = (x1 + x2 - count_x * size - (count_x - 1) * space) / 2
        bottom = (y1 + y2 - count_y * size - (count_y - 1) * space) / 2
        for column in range(count_x):
            for row in range(count_y):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(cell, "Cont", x, y, x + size, y + size)

    def poly_contact(self, cell, x1, y1, x2, y2):
        """A GatPoly pad with contacts and Metal1 over it."""
        self.box(cell, "GatPoly", x1, y1, x2, y2)
        self.contacts(cell, x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
        self.box(cell, "Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)

    def tap(self, cell, x1, y1, x2, y2, well=False):
        """A substrate tie (p+ in pSD), or with well a well tie (n+ in NWell), with contacts and Metal1."""
        self.box(cell, "Activ", x1, y1, x2, y2)
        self.contacts(cell, x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
        self.box(cell, "Metal1", x1, y1, x2, y2)
        if well:
            self.box(cell, "NWell", x1 - 0.31, y1 - 0.31, x2 + 0.31, y2 + 0.31)
        else:
            self.box(cell, "pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)

    def tap_ring(self, cell, x1, y1, x2, y2, width=0.6, well=False):
        """A closed ring of taps whose outer edge is the box."""
        self.tap(cell, x1, y1, x2, y1 + width, well)
        self.tap(cell, x1, y2 - width, x2, y2, well)
        self.tap(cell, x1, y1 + width, x1 + width, y2 - width, well)
        self.tap(cell, x2 - width, y1 + width, x2, y2 - width, well)

    def landing(self, cell, low, high, x, y):
        """A 2 by 2 via stack from metal low to metal high centred on a point, large enough for the area rules."""
        self.stack(cell, low, high, x - 0.4, y - 0.4, x + 0.4, y + 0.4)


def finger_pitch(length):
    """Distance between the gate fingers of a kit MOS PCell of gate length length."""
    return length + 0.38


def stripe_x(x, length, index):
    """Left edge of source or drain stripe index (even: source) of a MOS PCell placed at x."""
    return x + 0.07 + index * finger_pitch(length)


def gate_x(x, length, index):
    """Left edge of gate finger index of a MOS PCell placed at x."""
    return x + 0.34 + index * finger_pitch(length)


def activ_width(length, fingers):
    return fingers * finger_pitch(length) + 0.30


def pin_boxes(drawing, cell, metal):
    """The pin shapes that a PCell draws on one metal, in um, from the bottom up."""
    shapes = cell.shapes(drawing.layer(metal, PIN))
    return sorted((shape.dbox for shape in shapes.each()), key=lambda box: (box.bottom, box.left))
