# ==============================================================================
# gain_block.py    layout of the Darlington-cascode gain block
# ==============================================================================
import atexit
import math
import os
import shutil
import sys
import tempfile
from types import SimpleNamespace

try:
    import klayout.db as db
except ImportError:
    sys.exit("gain_block.py: no klayout module in this Python, run it with $PYTHON_EXE")

if not os.environ.get("PDK_ROOT"):
    sys.exit("gain_block.py: PDK_ROOT is not set")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

# The kit's PCell library writes and deletes fixed file names in the temporary
# folder as it loads, so two layouts drawn at once break each other. Each run
# gets a temporary folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="gain_block_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/gain_block.gds"

# ------------------------------------------------------------------------------
# Devices, sizes as in circuit/*.spice
# ------------------------------------------------------------------------------
# A cap_cmim above the kit's 5625 um2 per device (MIM.g) is drawn as two plates
# in parallel with the same total area, which LVS merges back into one device.
# Rshift is drawn as two halves in series, folded so that both of its ends
# come back to the bias strip, and LVS merges them in the same way.

DEVICES = [
    # device    PCell      parameters
    ("Q1a",     "npn13G2", "Nx=10"),
    ("Q1b",     "npn13G2", "Nx=10"),
    ("Rs1",     "rsil",    "w=2u     l=0.6u"),
    ("Rc1",     "rsil",    "w=3u     l=78.6u"),
    ("Rd1",     "rsil",    "w=4u     l=8u"),
    ("Cc1",     "cmim",    "w=82u    l=82u"),
    ("Rs1hf",   "rsil",    "w=4u     l=1u"),
    ("Cs1hf",   "cmim",    "w=25u    l=25u"),
    ("R1",      "rppd",    "w=4u     l=3.43u"),
    ("Q2a",     "npn13G2", "Nx=10"),
    ("Q2b",     "npn13G2", "Nx=10"),
    ("Q2c",     "npn13G2", "Nx=10"),
    ("Q2d",     "npn13G2", "Nx=10"),
    ("Q2e",     "npn13G2", "Nx=10"),
    ("Re2a",    "rsil",    "w=3.5u   l=6.28u"),
    ("Re2b",    "rsil",    "w=3.5u   l=6.28u"),
    ("Re2c",    "rsil",    "w=3.5u   l=6.28u"),
    ("Re2d",    "rsil",    "w=3.5u   l=6.28u"),
    ("Re2e",    "rsil",    "w=3.5u   l=6.28u"),
    ("Re2",     "rppd",    "w=100u   l=0.9u"),
    ("Q3a",     "npn13G2", "Nx=10"),
    ("Q3b",     "npn13G2", "Nx=10"),
    ("Rtop",    "rppd",    "w=2u     l=4.5u"),
    ("Rbot",    "rppd",    "w=2u     l=14.2u"),
    ("Cb3a",    "cmim",    "w=82u    l=82u"),
    ("Cb3b",    "cmim",    "w=82u    l=82u"),
    ("Rs3a",    "rsil",    "w=4u     l=6.3u"),
    ("Cs3a",    "cmim",    "w=17.7u  l=17.7u"),
    ("Rs3b",    "rsil",    "w=4u     l=6.3u"),
    ("Cs3b",    "cmim",    "w=17.7u  l=17.7u"),
    ("Rf",      "rppd",    "w=4u     l=3.9u"),
    ("Cf",      "cmim",    "w=1.8u   l=1.8u"),
    ("Cfb",     "cmim",    "w=105u   l=105u"),
    ("Rout",    "rsil",    "w=20u    l=17u"),
    ("Rsi",     "rsil",    "w=1u     l=4u"),
    ("Csi",     "cmim",    "w=10.3u  l=10.3u"),
    ("Rso",     "rsil",    "w=1u     l=2.43u"),
    ("Cso",     "cmim",    "w=9.9u   l=9.9u"),
    ("Q1r",     "npn13G2", "Nx=1"),
    ("Rc1r",    "rppd",    "w=0.5u   l=6.01u"),
    ("Rb1r",    "rppd",    "w=0.5u   l=155u"),
    ("R1r",     "rppd",    "w=0.5u   l=8.98u"),
    ("Q2r",     "npn13G2", "Nx=1"),
    ("Re2r",    "rsil",    "w=0.5u   l=122.5u"),
    ("Mshift",  "nmosHV",  "w=40u    l=0.45u  ng=4"),
    ("Rshift",  "rhigh",   "w=0.5u   l=300u"),
    ("Rb",      "rppd",    "w=0.5u   l=7.5u"),
    ("Cref",    "cmim",    "w=81.6u  l=81.6u"),
    ("Minvp",   "pmosHV",  "w=2u     l=0.45u  ng=1"),
    ("Minvn",   "nmosHV",  "w=1u     l=0.45u  ng=1"),
    ("Mshunt",  "nmosHV",  "w=1u     l=0.45u  ng=1"),
    ("Mchg",    "pmosHV",  "w=4u     l=0.45u  ng=1"),
    ("Mdis",    "nmosHV",  "w=1u     l=0.45u  ng=1"),
    ("Rdly",    "rppd",    "w=0.5u   l=160u"),
    ("Cdly",    "cmim",    "w=44u    l=44u"),
    ("Mb1p",    "pmosHV",  "w=2u     l=0.45u  ng=1"),
    ("Mb1n",    "nmosHV",  "w=1u     l=0.45u  ng=1"),
    ("Mb2p",    "pmosHV",  "w=8u     l=0.45u  ng=1"),
    ("Mb2n",    "nmosHV",  "w=4u     l=0.45u  ng=1"),
    ("Mfoot",   "nmosHV",  "w=100u   l=0.45u  ng=10"),
    ("Menp",    "pmosHV",  "w=2u     l=0.45u  ng=1"),
    ("Menn",    "nmosHV",  "w=1u     l=0.45u  ng=1"),
    ("Mgp",     "pmosHV",  "w=8u     l=0.45u  ng=1"),
    ("Mgn",     "nmosHV",  "w=1u     l=0.45u  ng=1"),
    ("Rramp",   "rhigh",   "w=0.5u   l=115u"),
    ("Cramp",   "cmim",    "w=40u    l=40u"),
    ("Mhead",   "pmosHV",  "w=1000u  l=0.45u  ng=10"),
    ("Mkeep",   "nmosHV",  "w=1u     l=2u     ng=1"),
]

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

GRID     = 0.005
METAL    = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
TEXT     = {1: (8, 25), 2: (10, 25), 5: (67, 25), 6: (126, 25)}
CUT      = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
CUT_SIZE = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}
CUT_GAP  = {1: 0.29, 2: 0.29, 3: 0.29, 4: 0.29, 5: 0.42}
CUT_EDGE = {1: 0.05, 2: 0.05, 3: 0.05, 4: 0.05, 5: 0.42}
POLY     = (5, 0)
CONTACT  = (6, 0)
NWELL    = (31, 0)
THICKOX  = (44, 0)

PITCH_HBT   = 23.35     # Nx=10 devices side by side, pSD edges abutting
PLATE_GAP   = 1.2       # MIM to MIM inside one split capacitor
MIM_MARGIN  = 0.6       # Metal5 around the MIM (MIM.c)
MIM_MAX     = 5625.0    # um2 per MIM device (MIM.g)

# Current density, SG13G2 Process Specification, section 2.15
DENSITY_MA_UM = {1: 1.0, 2: 2.0, 3: 2.0, 4: 2.0, 5: 2.0, 6: 15.0}
CUT_MA        = {1: 0.4, 2: 0.4, 3: 0.4, 4: 0.4, 5: 1.4}

# DC currents at ff_hot, where they are highest, from the schematic's operating point
CURRENT_MA = {
    "c1":   4.1,     # Rc1 and the Q1 collectors
    "c2":   19.5,    # Q2 collectors into the Q3 emitters, 3.9 mA a device
    "c3":   19.5,    # Q3 collectors through Rout
    "e1":   3.9,     # Q1 emitters into R1
    "vcc":  5.5,     # on-chip supply: header, divider, replica, inverter
    "feed": 4.3,     # Rc1 and Rc1r below the header
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("gain_block")


def snap(value):
    return round(value / GRID) * GRID


def params(name):
    for device, pcell, text in DEVICES:
        if device == name:
            values = {}
            for item in text.split():
                key, value = item.split("=")
                values[key] = int(value) if key in ("Nx", "ng") else value
            return pcell, values
    raise KeyError(f"device {name} is not in the table")


def microns(value):
    return float(value.rstrip("u"))


def size(name, key):
    return microns(params(name)[1][key])


def plate_count(name):
    return math.ceil(size(name, "w") * size(name, "l") / MIM_MAX)


def shape(layer, x1, y1, x2, y2):
    if x2 - x1 < GRID or y2 - y1 < GRID:
        raise ValueError(f"empty shape on {layer}: {x1} {y1} {x2} {y2}")
    box = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    top.shapes(layout.layer(*layer)).insert(box)


def metal(level, x1, y1, x2, y2):
    shape(METAL[level], x1, y1, x2, y2)


def cuts(level, x1, y1, x2, y2):
    size, gap, edge = CUT_SIZE[level], CUT_GAP[level], CUT_EDGE[level]
    width, height = x2 - x1 - 2 * edge, y2 - y1 - 2 * edge
    columns = int((width + gap + 1e-6) // (size + gap))
    rows = int((height + gap + 1e-6) // (size + gap))
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for via{level} in {x1} {y1} {x2} {y2}")
    left = x1 + (x2 - x1 - columns * size - (columns - 1) * gap) / 2
    bottom = y1 + (y2 - y1 - rows * size - (rows - 1) * gap) / 2
    left, bottom = snap(left), snap(bottom)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + gap)
            y = bottom + row * (size + gap)
            shape(CUT[level], x, y, x + size, y + size)
    return columns * rows


def stack(x1, y1, x2, y2, low, high):
    """Metal from low to high over one box, with its cuts; returns the fewest cuts of a level."""
    for level in range(low, high + 1):
        metal(level, x1, y1, x2, y2)
    counts = [cuts(level, x1, y1, x2, y2) for level in range(low, high)]
    return min(counts) if counts else 0


def rated(net, level, width, cut_count=None, share=1.0):
    """Fails the drawing where a strap or its cuts are too small for its share of the net's current."""
    current = share * CURRENT_MA[net]
    if width * DENSITY_MA_UM[level] < current:
        raise ValueError(f"{net}: {width:.2f} um of Metal{level} carries at most "
                         f"{width * DENSITY_MA_UM[level]:.1f} mA, not {current} mA")
    if cut_count is not None and cut_count * CUT_MA[min(level, 5)] < current:
        raise ValueError(f"{net}: {cut_count} cuts above Metal{level} carry less than {current} mA")


def rated_cuts(net, cut_count):
    if cut_count * min(CUT_MA.values()) < CURRENT_MA[net]:
        raise ValueError(f"{net}: {cut_count} cuts carry less than {CURRENT_MA[net]} mA")


def label(level, text, x, y):
    top.shapes(layout.layer(*TEXT[level])).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


class Part:
    """One PCell instance with its pin shapes in top-cell coordinates."""

    def __init__(self, name, x, y, pcell=None, values=None, turn=0):
        if pcell is None:
            pcell, values = params(name)
        self.name = name
        self.cell = layout.create_cell(pcell, "SG13_dev", values)
        if self.cell is None:
            raise RuntimeError(f"PCell {pcell} did not draw {name}")
        self.x, self.y = snap(x), snap(y)
        self.trans = db.DTrans(turn, False, db.DVector(self.x, self.y))
        top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))

    def boxes(self, layer):
        found = []
        index = layout.find_layer(*layer)
        if index is None:
            return found
        shapes = self.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if not shapes.shape().is_text():
                box = shapes.shape().dbbox().transformed(shapes.dtrans())
                found.append(box.transformed(self.trans))
            shapes.next()
        return found


class Hbt(Part):
    def __init__(self, name, x, y):
        super().__init__(name, x, y)
        strips = sorted(self.boxes(METAL[1]), key=lambda box: box.width())[-2:]
        self.collector = max(strips, key=lambda box: box.bottom)
        self.base = min(strips, key=lambda box: box.bottom)
        self.emitter = self.boxes(METAL[2])[0]
        self.bbox = self.cell.dbbox().moved(db.DVector(self.x, self.y))


class Resistor(Part):
    """Resistor body with its lower left corner at (x, y), along x when lying."""

    def __init__(self, name, x, y, lying=False, pieces=1):
        pcell, values = params(name)
        values = dict(values, b=0)
        if pieces > 1:
            values["l"] = f"{microns(values['l']) / pieces:g}u"
        self.width = microns(values["w"])
        self.length = microns(values["l"])
        if lying:
            super().__init__(name, x + self.length, y, pcell, values, turn=1)
            self.bottom, self.top = sorted(self.boxes(METAL[1]), key=lambda box: box.left)
        else:
            super().__init__(name, x, y, pcell, values)
            self.bottom, self.top = sorted(self.boxes(METAL[1]), key=lambda box: box.bottom)


class Mos(Part):
    """Strips and gates in order across the fingers, left to right or, when turned, bottom to top."""

    def __init__(self, name, x, y, turn=0):
        super().__init__(name, x, y, turn=turn)
        across = (lambda box: box.bottom) if turn % 2 else (lambda box: box.left)
        self.strips = sorted(self.boxes(METAL[1]), key=across)
        self.gates = sorted(self.boxes(POLY), key=across)


def capacitor_width(name, plate_width=None):
    plates = plate_count(name)
    if plate_width is None:
        plate_width = size(name, "w") / plates
    return 2 * MIM_MARGIN + plates * plate_width + (plates - 1) * PLATE_GAP


def capacitor_height(name, plate_width):
    plates = plate_count(name)
    return 2 * MIM_MARGIN + math.floor(size(name, "w") * size(name, "l") / plates / plate_width * 100) / 100


def capacitor(name, x, y, plate_width=None):
    """Draws the plates of one cap_cmim from the lower left corner of its Metal5."""
    width, length = size(name, "w"), size(name, "l")
    plates = plate_count(name)
    if plate_width is None:
        plate_width = width / plates
    plate_length = math.floor(width * length / plates / plate_width * 100) / 100
    area = plates * plate_width * plate_length
    if abs(area - width * length) > 0.002 * width * length or area / plates > MIM_MAX:
        raise ValueError(f"{name}: {plates} plates of {plate_width} x {plate_length} um "
                         f"for {width * length:.1f} um2")
    step = plate_width + PLATE_GAP
    plate_box = db.DBox()
    for plate in range(plates):
        part = Part(name, x + MIM_MARGIN + plate * step, y + MIM_MARGIN, "cmim",
                    {"w": f"{plate_width:.2f}u", "l": f"{plate_length:.2f}u"})
        for box in part.boxes(METAL[6]):
            plate_box += box
    top_plates[name] = plate_box
    right = x + capacitor_width(name, plate_width)
    upper = y + 2 * MIM_MARGIN + plate_length
    if plates > 1:
        # TopMetal1 across the plate gap
        shape(METAL[6], x + MIM_MARGIN + 0.4, y + MIM_MARGIN + 0.05,
              right - MIM_MARGIN - 0.4, upper - MIM_MARGIN - 0.05)
    return db.DBox(x, y, right, upper)


top_plates = {}


def column_plate(first, second, height):
    """Plate width that stacks two split capacitors into one column of this height."""
    plates = plate_count(first)
    if plate_count(second) != plates:
        raise ValueError(f"{first} and {second} need the same number of plates to share a column")
    total = sum(size(name, "w") * size(name, "l") / plates for name in (first, second))
    return math.ceil(total / (height - 4 * MIM_MARGIN - COLUMN_GAP) * 100) / 100


def hbt_collector(hbt, top_edge):
    """Via1 row along the collector strip and a Metal2 strap above it."""
    strip = hbt.collector
    metal(2, strip.left, strip.bottom, strip.right, top_edge)
    cuts(1, strip.left + 0.2, strip.bottom, strip.right - 0.2, strip.top)


def hbt_emitter(hbt):
    """Via2 array over the emitter plate and Metal3 above it."""
    plate = hbt.emitter
    metal(3, plate.left, plate.bottom, plate.right, plate.top)
    cuts(2, plate.left, plate.bottom, plate.right, plate.top)


def gate_contact(x_center, y_bottom):
    """Poly pad with one contact and its Metal1, above y_bottom."""
    shape(POLY, x_center - 0.225, y_bottom, x_center + 0.225, y_bottom + 0.6)
    shape(CONTACT, x_center - 0.08, y_bottom + 0.3, x_center + 0.08, y_bottom + 0.46)
    metal(1, x_center - 0.18, y_bottom + 0.2, x_center + 0.18, y_bottom + 0.56)
    return db.DBox(x_center - 0.18, y_bottom + 0.2, x_center + 0.18, y_bottom + 0.56)


# ------------------------------------------------------------------------------
# Floorplan of one half
# ------------------------------------------------------------------------------
# Three columns: Cb3a over Cfb on the left, the transistors with Cc1 under them
# in the core, Cb3b over Cref on the right. The output current runs
# straight up the core: gnd strap, Re2, ballasts, Q2 row, c2 bus, Q3 pair,
# Rout, out. The bias strip sits in the core beside Cc1.

HEIGHT     = 159.2
COLUMN_GAP = 2.0
GAP_LEFT   = 5.0
GAP_RIGHT  = 4.5
CORE_WIDTH = 124.5
BIAS_X     = 89.0      # bias strip from the core's left edge
RE2R_ROOM  = 1.2       # Re2r lies between Re2 and the ballasts


class Half(SimpleNamespace):
    """Rows, columns and drawn shapes of one half."""

    def add(self, **shapes):
        self.__dict__.update(shapes)


def frame(x0, y0):
    """Rows and columns of one half whose Cfb corner is at (x0, y0)."""
    half = Half(x0=x0, y0=y0, top=y0 + HEIGHT)
    half.left_plate = column_plate("Cb3a", "Cfb", HEIGHT)
    half.right_plate = column_plate("Cb3b", "Cref", HEIGHT)
    half.X0 = snap(x0 + capacitor_width("Cfb", half.left_plate) + GAP_LEFT)
    half.X1 = half.X0 + CORE_WIDTH
    half.XR = half.X1 + GAP_RIGHT
    half.XC = half.X0 + 4.35 + 2 * PITCH_HBT + 8.325      # row centre, under the Q2c emitters
    half.Y2 = half.top - 39.4                               # Q2 row
    half.Y3 = half.Y2 + 15.0                                # Q3 pair
    half.YB = half.Y2 - 4.2 - size("Re2a", "l")             # ballasts, EXTBlock 0.31 under the Q2 pSD
    half.YR = half.YB - 2.45 - RE2R_ROOM                    # Re2
    half.Y1 = half.YR - 7.35                                # Q1 row
    half.re2r_y = half.YR + 2.1                             # Re2r, between Re2 and the ballasts
    # Band tracks under Q1, top to bottom: b1r (Metal3), e1r and c1r (Metal2),
    # c2r (Metal3), ref (Metal4). A track turns down to the right of every
    # lower track on the same metal, so that none crosses another.
    half.track_b1r = (half.Y1 - 5.2, half.Y1 - 4.4)
    half.track_e1r = (half.Y1 - 6.3, half.Y1 - 5.7)
    half.track_c1r = (half.Y1 - 7.4, half.Y1 - 6.8)
    half.track_c2r = (half.Y1 - 8.6, half.Y1 - 7.8)
    half.track_ref = (half.Y1 - 14.4, half.Y1 - 13.6)
    # replica slots beside the devices that they copy
    half.q1r_x = half.XC + 12.55
    half.q2r_x = half.X0 + 4.35 + 4 * PITCH_HBT + 23.75
    # Q2r's lines run down inside its own outline, right of its emitter plate.
    half.lane_e1r = (half.q2r_x + 1.2, half.q2r_x + 2.0)
    half.lane_c2r = (half.q2r_x + 2.3, half.q2r_x + 3.1)
    # Metal4 lanes from the power switch up through the rows to the divider
    half.lane_vcc = (half.X0 + BIAS_X + 23.5, half.X0 + BIAS_X + 26.5)
    half.lane_foot = (half.X0 + BIAS_X + 27.5, half.X0 + BIAS_X + 29.5)
    return half


# ------------------------------------------------------------------------------
# Darlington pair: Q2 row, ballasts, Re2, gnd strap, Q1 pair, Cc1
# ------------------------------------------------------------------------------

def darlington_pair(half):
    X0, XC, Y1, Y2, YB, YR = half.X0, half.XC, half.Y1, half.Y2, half.YB, half.YR

    q2 = [Hbt(f"Q2{letter}", X0 + 4.35 + index * PITCH_HBT, Y2) for index, letter in enumerate("abcde")]
    re2 = Resistor("Re2", XC - size("Re2", "w") / 2, YR)
    ballasts = [Resistor(f"Re2{letter}", q.emitter.center().x - size("Re2a", "w") / 2, YB)
                for q, letter in zip(q2, "abcde")]

    # c2 bus, each side carries half the current into the Q3 emitters
    bus_bottom = q2[0].collector.bottom
    c2_bus = db.DBox(q2[0].collector.left, bus_bottom, q2[-1].collector.right, Y2 + 7.0)
    metal(3, c2_bus.left, c2_bus.bottom, c2_bus.right, c2_bus.top)
    rated("c2", 3, c2_bus.height(), share=0.5)

    # Q2 base line
    e1_line = db.DBox(q2[0].base.left, Y2 - 2.6, q2[-1].base.right, Y2 - 1.5)
    metal(2, e1_line.left, e1_line.bottom, e1_line.right, e1_line.top)

    for q, ballast in zip(q2, ballasts):
        hbt_collector(q, Y2 + 3.0)
        cuts(2, q.collector.left, q.collector.bottom, q.collector.right, Y2 + 3.0)
        hbt_emitter(q)
        metal(1, q.base.left, e1_line.bottom, q.base.right, q.base.top)
        cuts(1, q.base.left, e1_line.bottom, q.base.right, e1_line.top)
        # ballast to emitter, 5 um wide to clear the Metal3 beside it
        pad = db.DBox(ballast.x - 0.75, ballast.top.bottom, ballast.x + ballast.width + 0.75, Y2 - 2.95)
        stack(pad.left, pad.bottom, pad.right, pad.top, 1, 3)
        metal(3, pad.left, pad.bottom, pad.right, q.emitter.top)
        # ballast to e2
        metal(1, ballast.x - 1.0, re2.top.bottom, ballast.x + ballast.width + 1.0, ballast.bottom.top)

    e2_strip = db.DBox(re2.top.left, re2.top.bottom, re2.top.right, ballasts[0].bottom.top)
    metal(1, e2_strip.left, e2_strip.bottom, e2_strip.right, e2_strip.top)
    stack(e2_strip.left, e2_strip.bottom, e2_strip.right, e2_strip.top, 1, 2)

    # The Re2 return stack skips Metal4 where the e1 riser passes up.
    riser = (XC - 20.0, XC)
    gnd_strap = db.DBox(re2.bottom.left, YR - 2.2, re2.bottom.right, re2.bottom.top)
    metal(1, gnd_strap.left, gnd_strap.bottom, gnd_strap.right, gnd_strap.top)
    stack(gnd_strap.left, gnd_strap.bottom, gnd_strap.right, gnd_strap.top, 1, 3)
    riser_lane = (riser[0] - 1.6, riser[1] + 1.6)
    for x1, x2 in ((gnd_strap.left, riser_lane[0]), (riser_lane[1], gnd_strap.right)):
        stack(x1, gnd_strap.bottom, x2, gnd_strap.top, 3, 5)
    gnd_m5 = db.DBox(half.cb3a.right - 1.0, YR - 2.85, half.cb3b.left + 1.0, YR + 0.65)
    metal(5, gnd_m5.left, gnd_m5.bottom, gnd_m5.right, gnd_m5.top)
    metal(5, gnd_m5.left, half.cfb.top + 1.0, gnd_strap.left + 2.0, gnd_m5.top)
    metal(5, gnd_strap.right - 2.0, half.cfb.top + 1.0, gnd_m5.right, gnd_m5.top)

    # Q1 pair and its collector feed
    q1b = Hbt("Q1b", XC - 32.05, Y1)
    q1a = Hbt("Q1a", q1b.x - PITCH_HBT, Y1)
    rs1hf = Resistor("Rs1hf", XC + 3.5, Y1 + 0.2)
    rd1 = Resistor("Rd1", XC + 17.6, Y1 - 2.3, lying=True)
    rc1 = Resistor("Rc1", XC + 16.5, Y1 - 6.0 - 0.33 - size("Rc1", "l"))

    c1_top = Y1 + 3.7
    for q in (q1a, q1b):
        hbt_collector(q, c1_top)
        hbt_emitter(q)
    c1_riser = db.DBox(rc1.x - 0.75, rc1.top.bottom, rc1.x + 3.75, rd1.bottom.bottom)
    c1_bus = db.DBox(q1a.collector.left, q1a.collector.bottom, c1_riser.right, c1_top)
    metal(2, c1_bus.left, c1_bus.bottom, c1_bus.right, c1_bus.top)
    rated("c1", 2, c1_bus.height())
    cuts(1, rs1hf.top.left, rs1hf.top.bottom, rs1hf.top.right, rs1hf.top.top + 0.3)
    metal(1, rs1hf.top.left, rs1hf.top.bottom, rs1hf.top.right, rs1hf.top.top + 0.3)
    c1_pad = db.DBox(rd1.bottom.left - 1.0, rd1.bottom.bottom, rd1.bottom.right, rd1.bottom.top)
    metal(1, c1_pad.left, c1_pad.bottom, c1_pad.right, c1_pad.top)
    metal(2, c1_pad.left, c1_pad.bottom, c1_pad.right, c1_top)
    cuts(1, c1_pad.left, c1_pad.bottom, c1_pad.right, c1_pad.top)

    # Rc1 runs down under Cc1. Its feed rises on Metal1 across the replica
    # tracks and turns to Metal2 above them.
    metal(1, c1_riser.left, c1_riser.bottom, c1_riser.right, c1_riser.top)
    rated("c1", 1, c1_riser.width())
    riser_cuts = cuts(1, c1_riser.left, half.track_b1r[0], c1_riser.right, c1_riser.top)
    metal(2, c1_riser.left, half.track_b1r[0], c1_riser.right, c1_top)
    rated("c1", 2, c1_riser.width(), riser_cuts)

    # c1 snubber over Q1b
    cs1hf = capacitor("Cs1hf", XC - 26.2, Y1 - 10.7)
    s1_pad = db.DBox(rs1hf.bottom.left, rs1hf.bottom.bottom - 1.6, rs1hf.bottom.right, rs1hf.bottom.top)
    stack(s1_pad.left, s1_pad.bottom, s1_pad.right, s1_pad.top, 1, 6)
    shape(METAL[6], top_plates["Cs1hf"].right - 2.0, s1_pad.bottom, s1_pad.right, s1_pad.top)

    # The TopMetal1 gnd bar is parted around the Cs1hf top plate.
    keep_out = (top_plates["Cs1hf"].left - 1.7, top_plates["Cs1hf"].right + 1.7)
    for x1, x2 in ((gnd_strap.left, keep_out[0]), (keep_out[1], gnd_strap.right)):
        stack(x1, gnd_m5.bottom, x2, gnd_m5.top, 5, 6)
    label(6, "gnd", keep_out[1] + 1.0, (gnd_m5.bottom + gnd_m5.top) / 2)

    # The Q1 emitters feed a Metal4 strip over the pair, which turns up as a
    # 20 um riser into a Metal4 sheet over the ballasts and Q2 bases, fed from
    # its centre. The sheet lands on the base line between the ballast straps
    # and stops short of the vcc lane.
    metal(3, q1a.emitter.left, q1a.emitter.bottom, riser[1], q1a.emitter.top)
    cuts(3, q1b.emitter.right + 0.3, q1a.emitter.bottom, riser[1], q1a.emitter.top)
    e1_strip = db.DBox(q1a.emitter.left, Y1 - 2.7, riser[0], c1_top)
    metal(4, e1_strip.left, e1_strip.bottom, e1_strip.right, e1_strip.top)
    for q in (q1a, q1b):
        cuts(3, q.emitter.left, q.emitter.bottom, q.emitter.right, q.emitter.top)
    e1_sheet = db.DBox(e1_line.left, YB - 0.5, half.lane_vcc[0] - 0.7, Y2 + 0.6)
    metal(4, riser[0], q1a.emitter.bottom, riser[1], e1_sheet.bottom)
    metal(4, e1_sheet.left, e1_sheet.bottom, e1_sheet.right, e1_sheet.top)
    straps = [q.emitter.center().x for q in q2]
    gaps = [(e1_line.left, straps[0] - 2.9)]
    gaps += [(left + 2.9, right - 2.9) for left, right in zip(straps, straps[1:])]
    for x1, x2 in gaps:
        middle_x = (x1 + x2) / 2
        width = min(x2 - x1, 8.0)
        stack(middle_x - width / 2, e1_line.bottom, middle_x + width / 2, e1_line.top, 2, 4)

    # Q1 bases, strapped from the middle of the pair through Rs1
    middle = (q1a.base.right + q1b.base.left) / 2
    rs1 = Resistor("Rs1", middle - size("Rs1", "w") / 2, Y1 - 4.8)
    base_bar = db.DBox(q1a.base.left, Y1 - 2.7, q1b.base.right, q1a.base.top)
    metal(1, base_bar.left, base_bar.bottom, base_bar.right, base_bar.top)
    metal(1, rs1.x, rs1.top.bottom, rs1.x + rs1.width, base_bar.bottom)
    base_drop = db.DBox(middle - 1.5, Y1 - 10.0, middle + 1.5, Y1 - 5.2)
    stack(base_drop.left, base_drop.bottom, base_drop.right, base_drop.top, 1, 6)
    metal(1, rs1.x, base_drop.top, rs1.x + rs1.width, rs1.bottom.top)

    # R1 pull-down
    r1 = Resistor("R1", XC - 20.8, Y1 - 7.8)
    stack(r1.top.left, r1.top.bottom, r1.top.right, r1.top.top + 0.85, 1, 3)
    metal(3, r1.top.left, r1.top.bottom, r1.top.right, q1b.emitter.top)
    rated("e1", 3, r1.top.width())
    gnd_r1 = db.DBox(r1.bottom.left, r1.bottom.bottom - 1.2, r1.bottom.right, r1.bottom.top)
    stack(gnd_r1.left, gnd_r1.bottom, gnd_r1.right, gnd_r1.top, 1, 5)

    cc1 = capacitor("Cc1", X0 + 3.0, half.y0 + 0.8)
    metal(5, gnd_r1.left, cc1.top - 1.0, gnd_r1.right, gnd_r1.top)

    # cd1 strap to Cc1
    cd1_drop = db.DBox(rd1.top.left, rd1.top.bottom, rd1.top.left + 1.93, rd1.top.top)
    stack(cd1_drop.left, cd1_drop.bottom, cd1_drop.right, cd1_drop.top, 1, 6)
    cd1_plate = top_plates["Cc1"]
    shape(METAL[6], cd1_plate.right - 6.0, cd1_plate.top - 1.0, cd1_plate.right, cd1_drop.top)

    # Cc1 return
    metal(5, cs1hf.left, cc1.top - 1.0, cs1hf.right, cs1hf.bottom + 1.0)
    metal(5, XC + 30.0, cc1.top - 2.0, XC + 36.0, gnd_m5.bottom + 1.0)

    # Rc1 supply end, for the header's feed from the power switch. It reaches
    # down the feed riser for more Via1 rows into the head.
    feed_rc1 = db.DBox(rc1.x, rc1.bottom.bottom - 5.0, rc1.x + rc1.width, rc1.bottom.top)
    metal(1, feed_rc1.left, feed_rc1.bottom, feed_rc1.right, feed_rc1.top)
    rated_cuts("c1", stack(feed_rc1.left, feed_rc1.bottom, feed_rc1.right, feed_rc1.top, 1, 4))

    half.add(q2=q2, re2=re2, ballasts=ballasts, c2_bus=c2_bus, e1_line=e1_line, riser=riser,
             gnd_strap=gnd_strap, gnd_m5=gnd_m5, q1a=q1a, q1b=q1b, rs1=rs1, base_bar=base_bar,
             base_drop=base_drop, cc1=cc1, rc1=rc1, feed_rc1=feed_rc1, rd1=rd1, cs1hf=cs1hf,
             e2_strip=e2_strip, e1_sheet=e1_sheet)


# ------------------------------------------------------------------------------
# Cascode: Q3 pair, c2 feed, Cb3 straps and divider
# ------------------------------------------------------------------------------

def cascode(half):
    XC, Y3 = half.XC, half.Y3
    cb3a, cb3b = half.cb3a, half.cb3b

    q3a = Hbt("Q3a", XC - PITCH_HBT / 2 - 8.325, Y3)
    q3b = Hbt("Q3b", XC + PITCH_HBT / 2 - 8.325, Y3)
    for q in (q3a, q3b):
        hbt_collector(q, Y3 + 4.93)
        hbt_emitter(q)
    # The c2 sheet is split at the row centre, where a joined sheet would be
    # wide metal against the Q2c emitter (M3.f).
    lane = (XC - 3.2, XC + 3.2)
    metal(3, q3a.emitter.left, half.c2_bus.bottom, lane[0], q3a.emitter.top)
    metal(3, lane[1], half.c2_bus.bottom, q3b.emitter.right, q3b.emitter.top)
    metal(2, q3a.collector.left - 5.0, q3a.collector.bottom, q3b.collector.right, Y3 + 4.93)

    # The b3 bar widens the Q3 base strips downwards, inside the devices.
    b3_bar = db.DBox(q3a.bbox.left - 3.0, Y3 - 2.7, q3b.bbox.right + 3.0, q3a.base.top)
    metal(1, b3_bar.left, b3_bar.bottom, b3_bar.right, b3_bar.top)

    drop_a = db.DBox(q3a.bbox.left - 3.0, Y3 - 2.5, q3a.bbox.left - 0.4, Y3 + 0.2)
    drop_b = db.DBox(q3b.bbox.right + 0.4, Y3 - 2.5, q3b.bbox.right + 3.0, Y3 + 0.2)
    b3_strap = (Y3 - 13.0, Y3 + 3.0)
    metal(1, drop_a.left, drop_a.bottom, q3a.base.left + 0.3, q3a.base.top)
    metal(1, q3b.base.right - 0.3, drop_b.bottom, drop_b.right, q3b.base.top)
    # A third drop between the pair feeds both base strips from their inner
    # ends, and one TopMetal1 bar joins the three drops and both Cb3 plates.
    drop_c = db.DBox(XC - 2.0, b3_bar.bottom, XC + 2.0, Y3 + 0.2)
    for drop in (drop_a, drop_b, drop_c):
        stack(drop.left, drop.bottom, drop.right, drop.top, 1, 6)
    shape(METAL[6], cb3a.right - 1.0, b3_strap[0], cb3b.left + 1.0, b3_strap[1])

    rs3b = Resistor("Rs3b", drop_b.right + 1.0, Y3 - 1.6)
    rbot = Resistor("Rbot", drop_b.right + 7.0, Y3 - 1.8)
    rtop = Resistor("Rtop", drop_b.right + 11.0, Y3 - 1.8)
    metal(1, drop_b.left, rbot.bottom.bottom, rtop.bottom.right, rs3b.bottom.top)

    # b3 dampers
    cs3b = capacitor("Cs3b", rs3b.x + rs3b.width + 0.6, half.top - 19.2)
    s3b_pad = db.DBox(rs3b.top.left, rs3b.top.bottom, rs3b.top.right, rs3b.top.top + 1.6)
    stack(s3b_pad.left, s3b_pad.bottom, s3b_pad.right, s3b_pad.top, 1, 6)
    shape(METAL[6], s3b_pad.left, s3b_pad.bottom, top_plates["Cs3b"].left + 2.0, s3b_pad.top)
    rs3a = Resistor("Rs3a", drop_a.left - 9.1, q3a.base.bottom + 0.16)
    metal(1, rs3a.x, q3a.base.bottom, b3_bar.left, q3a.base.top)
    cs3a = capacitor("Cs3a", XC - 31.0, half.top - 19.2)
    s3a_pad = db.DBox(rs3a.top.left, rs3a.top.bottom, rs3a.top.right, rs3a.top.top + 1.7)
    stack(s3a_pad.left, s3a_pad.bottom, s3a_pad.right, s3a_pad.top, 1, 6)
    shape(METAL[6], s3a_pad.left, s3a_pad.bottom, top_plates["Cs3a"].left + 2.0, s3a_pad.top)

    half.add(q3a=q3a, q3b=q3b, b3_bar=b3_bar, b3_strap=b3_strap, drop_a=drop_a, drop_b=drop_b,
             rs3a=rs3a, rs3b=rs3b, rbot=rbot, rtop=rtop, cs3a=cs3a, cs3b=cs3b)


# ------------------------------------------------------------------------------
# Feedback: Rout, Rf, Cf, port dampers, Cfb and the base route
# ------------------------------------------------------------------------------

def feedback(half):
    X0, XC, Y1, Y3 = half.X0, half.XC, half.Y1, half.Y3
    cfb, cb3a, cb3b = half.cfb, half.cb3a, half.cb3b
    q3a, q3b = half.q3a, half.q3b

    rout = Resistor("Rout", XC - 10.0, Y3 + 5.0)
    pad = db.DBox(rout.bottom.left, rout.bottom.bottom - 1.0, rout.bottom.right, rout.bottom.top)
    metal(1, pad.left, pad.bottom, pad.right, pad.top)
    metal(2, pad.left, q3a.collector.bottom, pad.right, pad.top)
    rated("c3", 2, pad.width(), cuts(1, pad.left, pad.bottom, pad.right, pad.top))
    out_pad = db.DBox(rout.top.left, rout.top.bottom, rout.top.right, rout.top.top + 1.5)
    stack(out_pad.left, out_pad.bottom, out_pad.right, out_pad.top, 1, 5)
    # The output current needs over 50 TopVia1, so Metal5 and TopMetal1 reach
    # down over Rout.
    stack(out_pad.left, out_pad.top - 5.5, out_pad.right, out_pad.top, 5, 6)
    label(6, "out", XC, out_pad.center().y)

    # Rf and Cf
    rf = Resistor("Rf", rout.x + rout.width + 1.0, Y3 + 5.9)
    metal(1, rf.bottom.left, rf.bottom.bottom - 1.0, rf.bottom.right, rf.bottom.top)
    metal(2, rf.bottom.left, q3b.collector.bottom, rf.bottom.right, rf.bottom.top)
    cuts(1, rf.bottom.left, rf.bottom.bottom - 1.0, rf.bottom.right, rf.bottom.top)
    in_pad = db.DBox(rf.top.left, rf.top.bottom, rf.top.right, rf.top.top + 1.0)
    stack(in_pad.left, in_pad.bottom, in_pad.right, in_pad.top, 1, 4)
    in_route = db.DBox(cfb.right + 1.0, Y3 + 9.7, rf.x + rf.width + 7.4, Y3 + 10.9)
    metal(4, in_route.left, in_route.bottom, in_route.right, in_route.top)
    metal(4, in_pad.left, in_pad.bottom, in_pad.right, in_route.top)

    c3_drop = db.DBox(rf.x + rf.width + 1.0, Y3 + 6.0, rf.x + rf.width + 4.5, Y3 + 8.4)
    metal(2, c3_drop.left, q3b.collector.bottom, c3_drop.right, c3_drop.top)
    stack(c3_drop.left, c3_drop.bottom, c3_drop.right, c3_drop.top, 2, 6)
    cf = capacitor("Cf", c3_drop.right + 0.5, Y3 + 7.9)
    shape(METAL[6], c3_drop.left, c3_drop.bottom, top_plates["Cf"].right, top_plates["Cf"].top)
    metal(4, in_route.right - 1.0, in_route.bottom, cf.right, in_route.top)
    cuts(4, cf.left, in_route.bottom, cf.right, in_route.top)

    cso = capacitor("Cso", out_pad.right + 6.0, half.top - 12.5)
    rso = Resistor("Rso", out_pad.right + 3.0, rout.top.bottom - 2.5)
    metal(2, out_pad.right - 1.0, rso.top.bottom, rso.top.right, out_pad.top)
    cuts(1, rso.top.left, rso.top.bottom, rso.top.right, rso.top.top + 0.6)
    metal(1, rso.top.left, rso.top.bottom, rso.top.right, rso.top.top + 0.6)
    so_pad = db.DBox(rso.bottom.left - 0.6, rso.bottom.bottom - 1.4, rso.bottom.right + 0.6, rso.bottom.top)
    stack(so_pad.left, so_pad.bottom, so_pad.right, so_pad.top, 1, 6)
    shape(METAL[6], so_pad.left, so_pad.bottom, cso.left + 2.0, so_pad.top)
    metal(5, cso.left, cso.bottom, cb3b.left + 1.0, cso.top)

    # in trunk to the Cfb bottom plate
    in_lane = db.DBox(cfb.right + 1.0, cfb.top - 12.0, cfb.right + 3.0, in_route.top)
    metal(4, in_lane.left, in_lane.bottom, in_lane.right, in_lane.top)
    metal(5, cfb.right - 1.0, in_lane.bottom, in_lane.right, in_lane.bottom + 9.0)
    cuts(4, in_lane.left, in_lane.bottom, in_lane.right, in_lane.bottom + 9.0)
    label(5, "in", cfb.left + MIM_MARGIN / 2, cfb.center().y)

    # input damper
    csi = capacitor("Csi", X0 + 1.0, half.top - 11.8)
    rsi = Resistor("Rsi", csi.right + 1.5, in_route.top + 1.25)
    si_pad = db.DBox(rsi.top.left - 0.6, rsi.top.bottom, rsi.top.right + 0.6, rsi.top.top + 1.4)
    stack(si_pad.left, si_pad.bottom, si_pad.right, si_pad.top, 1, 6)
    shape(METAL[6], csi.right - 2.0, si_pad.bottom, si_pad.right, si_pad.top)
    stack(rsi.bottom.left, rsi.bottom.bottom - 1.0, rsi.bottom.right, rsi.bottom.top, 1, 4)
    metal(4, rsi.bottom.left, in_route.bottom, rsi.bottom.right, rsi.bottom.top)
    metal(5, cb3a.right - 1.0, csi.bottom, csi.left + 1.0, csi.top)

    metal(5, csi.right - 1.0, si_pad.top + 0.9, half.cs3a.left + 1.0, csi.top)

    # Base route: TopMetal1 from the Cfb top plate to the drop under Rs1, as tall
    # as the Cc1 plate and the gnd bar allow, with a second drop at the core's
    # edge for Rb. It joins the Cfb plate below the Cb3a plate.
    base_drop = half.base_drop
    base_route = db.DBox(X0 - 4.0, top_plates["Cc1"].top + 1.75, base_drop.right, Y1 + 2.8)
    shape(METAL[6], base_route.left, base_route.bottom, base_route.right, base_route.top)
    shape(METAL[6], cfb.right - 2.0, base_route.bottom, base_route.left + 1.0, cb3a.bottom - 1.0)
    rb_drop = db.DBox(X0 + 0.5, base_drop.bottom, X0 + 3.5, base_drop.top)
    stack(rb_drop.left, rb_drop.bottom, rb_drop.right, rb_drop.top, 1, 6)

    half.add(rout=rout, rf=rf, in_route=in_route, rb_drop=rb_drop, cf=cf, c3_drop=c3_drop,
             base_route=base_route)


# ------------------------------------------------------------------------------
# Signal path of one half
# ------------------------------------------------------------------------------

def signal_path(x0, y0):
    """Darlington pair, cascode and feedback of one half, Cfb's lower left corner at (x0, y0)."""
    half = frame(x0, y0)

    half.cfb = capacitor("Cfb", x0, y0, half.left_plate)
    half.cb3a = capacitor("Cb3a", x0, half.cfb.top + COLUMN_GAP, half.left_plate)
    # Cb3b tops the right column over the bias strip's Cref.
    cb3b_y = y0 + capacitor_height("Cref", half.right_plate) + COLUMN_GAP
    half.cb3b = capacitor("Cb3b", half.XR, cb3b_y, half.right_plate)

    darlington_pair(half)
    cascode(half)
    feedback(half)
    return half


# ------------------------------------------------------------------------------
# Replica: Q1r in the Q1 row, Q2r at the end of the Q2 row, Re2r along the
# ballasts, Rb at the base route, and their lines into the bias strip
# ------------------------------------------------------------------------------

def replica(bx, by, half):
    X1, Y1, Y2 = half.X1, half.Y1, half.Y2
    track_b1r, track_e1r, track_c1r = half.track_b1r, half.track_e1r, half.track_c1r
    track_c2r, track_ref = half.track_c2r, half.track_ref
    lane_e1r, lane_c2r = half.lane_e1r, half.lane_c2r

    line_c2r = (bx + 12.7, bx + 13.7)
    line_c1r = (bx + 17.5, bx + 18.5)
    line_ref = (bx + 19.5, bx + 20.5)
    line_e1r = (bx + 22.0, bx + 23.0)
    lane_b1r = (X1 + 2.0, X1 + 3.2)

    # Q1r and its columns down to the band
    q1r = Hbt("Q1r", half.q1r_x, Y1)
    column = (q1r.x - 2.45, q1r.x - 1.45)
    metal(1, column[0], q1r.base.bottom, q1r.base.left, q1r.base.top)
    metal(1, column[0], track_b1r[0], column[1], q1r.base.top)
    stack(column[0], track_b1r[0], column[1], track_b1r[1], 1, 3)
    e1r_column = (q1r.emitter.left + 0.1, q1r.emitter.right - 0.1)
    metal(2, e1r_column[0], track_e1r[0], e1r_column[1], q1r.emitter.top)
    column = (q1r.x + 1.6, q1r.x + 2.4)
    metal(1, q1r.collector.right, q1r.collector.bottom, column[1], q1r.collector.top)
    metal(1, column[0], track_c1r[0], column[1], q1r.collector.top)
    cuts(1, column[0], track_c1r[0], column[1], track_c1r[1])

    # Q2r at the end of the Q2 row
    q2r = Hbt("Q2r", half.q2r_x, Y2)
    e1r_pad = db.DBox(lane_e1r[0], q2r.base.bottom - 0.36, lane_e1r[1], q2r.base.top)
    metal(1, q2r.base.right, q2r.base.bottom, lane_e1r[1], q2r.base.top)
    stack(e1r_pad.left, e1r_pad.bottom, e1r_pad.right, e1r_pad.top, 1, 2)
    metal(2, lane_e1r[0], track_e1r[0], lane_e1r[1], e1r_pad.top)
    c2r_pad = db.DBox(lane_c2r[0], q2r.collector.bottom, lane_c2r[1], q2r.collector.top + 0.36)
    metal(1, q2r.collector.right, q2r.collector.bottom, lane_c2r[1], q2r.collector.top)
    stack(c2r_pad.left, c2r_pad.bottom, c2r_pad.right, c2r_pad.top, 1, 2)
    metal(2, lane_c2r[0], track_c2r[0], lane_c2r[1], c2r_pad.top)
    stack(lane_c2r[0], track_c2r[0], lane_c2r[1], track_c2r[1], 2, 3)

    # Re2r lies between Re2 and the ballasts, from the gnd strap to Q2r.
    re2r = Resistor("Re2r", q2r.emitter.center().x - 0.45 - size("Re2r", "l"), half.re2r_y, lying=True)
    e2r = db.DBox(q2r.emitter.left + 0.1, re2r.top.bottom, q2r.emitter.right - 0.1, q2r.emitter.top)
    metal(1, e2r.left, re2r.top.bottom, e2r.right, re2r.top.top)
    cuts(1, e2r.left, re2r.top.bottom, e2r.right, re2r.top.top)
    metal(2, e2r.left, e2r.bottom, e2r.right, e2r.top)
    ground = half.gnd_strap
    metal(1, re2r.bottom.right - 0.8, ground.bottom, re2r.bottom.right, re2r.bottom.top)
    metal(1, re2r.bottom.right - 0.8, ground.bottom, ground.left + 0.5, ground.bottom + 1.2)

    # Rb beside the base route
    rb = Resistor("Rb", half.X0 + 6.5, Y1 - 13.4)
    metal(1, half.rb_drop.right - 0.5, rb.top.bottom, rb.top.right, rb.top.top)

    # Replica resistors in the bias strip
    rc1r = Resistor("Rc1r", bx + 17.75, by + 42.0)
    r1r = Resistor("R1r", bx + 22.25, by + 38.0)

    metal(3, line_c2r[0], track_c2r[0], lane_c2r[1], track_c2r[1])
    metal(2, q1r.x + 1.6, track_c1r[0], line_c1r[1], track_c1r[1])
    metal(2, line_c1r[0], rc1r.top.bottom, line_c1r[1], track_c1r[1])
    stack(rc1r.top.left, rc1r.top.bottom, rc1r.top.right, rc1r.top.top + 0.6, 1, 2)
    metal(2, e1r_column[0], track_e1r[0], lane_e1r[1], track_e1r[1])
    metal(2, line_e1r[0], r1r.top.bottom, line_e1r[1], track_e1r[1])
    stack(r1r.top.left, r1r.top.bottom, r1r.top.right, r1r.top.top + 0.6, 1, 2)
    stack(r1r.bottom.left, r1r.bottom.bottom - 0.9, r1r.bottom.right, r1r.bottom.top, 1, 5)

    # ref net
    stack(rb.bottom.left, rb.bottom.bottom - 0.9, rb.bottom.right, rb.bottom.top, 1, 4)
    metal(4, rb.bottom.left, track_ref[0], line_ref[1], track_ref[1])
    stack(line_ref[0], track_ref[0], line_ref[1], track_ref[1], 2, 4)
    metal(2, line_ref[0], by + 0.4, line_ref[1], track_ref[1])

    cref = capacitor("Cref", half.XR, by, half.right_plate)
    rb1r = Resistor("Rb1r", X1 + 1.0, by + 1.6)
    stack(rb1r.bottom.left, rb1r.bottom.bottom - 0.9, rb1r.bottom.right, rb1r.bottom.top, 1, 2)
    ref_line = db.DBox(line_ref[0], by + 0.4, X1 + 3.8, by + 1.4)
    metal(2, ref_line.left, ref_line.bottom, ref_line.right, ref_line.top)
    ref_drop = db.DBox(X1 + 1.8, by + 8.0, X1 + 3.9, by + 11.0)
    stack(ref_drop.left, ref_drop.bottom, ref_drop.right, ref_drop.top, 2, 6)
    metal(2, ref_drop.left, ref_line.bottom, ref_drop.left + 1.0, ref_drop.top)
    shape(METAL[6], ref_drop.left, ref_drop.bottom, cref.left + 2.0, ref_drop.top)
    label(2, "iref", line_ref[0] + 0.5, by + 0.9)

    # b1r up to Rb1r
    metal(3, q1r.x - 2.45, track_b1r[0], lane_b1r[1], track_b1r[1])
    stack(lane_b1r[0], track_b1r[0], lane_b1r[1], track_b1r[1], 3, 4)
    stack(rb1r.top.left, rb1r.top.bottom, rb1r.top.right, rb1r.top.top + 0.6, 1, 4)
    metal(4, rb1r.top.left, rb1r.top.bottom, lane_b1r[1], rb1r.top.top + 0.6)
    metal(4, lane_b1r[0], track_b1r[0], lane_b1r[1], rb1r.top.top + 0.6)

    # Level shift: Mshift in the strip, its gate from the b1r track
    mshift = Mos("Mshift", bx + 3.0, by + 60.0)
    gates = mshift.gates
    shape(POLY, gates[0].left, gates[0].top, bx + 8.415, gates[0].top + 0.4)
    b1r_gate = gate_contact(bx + 8.19, gates[0].top)
    via_up(b1r_gate, 3)
    metal(3, b1r_gate.left, b1r_gate.bottom, b1r_gate.right, track_b1r[1])
    Part("ptap", bx + 0.6, by + 62.0, "ptap1", {})
    stack(bx + 0.74, by + 62.09, bx + 1.24, by + 62.69, 1, 5)

    # Mshift drains to ref above the gate bar, sources to c2r below
    drains, sources = mshift.strips[1::2], mshift.strips[0::2]
    ref_bar = db.DBox(drains[0].left, by + 71.2, drains[-1].right, by + 72.0)
    for strip in drains:
        metal(1, strip.left, strip.top, strip.right, ref_bar.bottom)
    stack(ref_bar.left, ref_bar.bottom, ref_bar.right, ref_bar.top, 1, 4)
    metal(4, ref_bar.left, ref_bar.bottom, line_ref[1], ref_bar.top)
    stack(line_ref[0], ref_bar.bottom, line_ref[1], ref_bar.top, 2, 4)
    c2r_bar = db.DBox(sources[0].left, by + 58.4, sources[-1].right, by + 59.2)
    for strip in sources:
        metal(1, strip.left, c2r_bar.top, strip.right, strip.bottom)
    stack(c2r_bar.left, c2r_bar.bottom, c2r_bar.right, c2r_bar.top, 1, 3)
    metal(3, c2r_bar.left, c2r_bar.bottom, line_c2r[1], c2r_bar.top)

    # Rshift lies under the power switch in two halves, joined at their left
    # ends. The c2r line runs down past the foot bar on Metal2.
    halves = [Resistor("Rshift", bx - 131.5, by + y, lying=True, pieces=2) for y in (-23.0, -24.5)]
    upper, lower = halves
    metal(1, upper.bottom.left, lower.bottom.bottom, upper.bottom.right, upper.bottom.top)
    metal(3, line_c2r[0], by + 20.6, line_c2r[1], track_c2r[1])
    stack(line_c2r[0], by + 20.6, line_c2r[1], by + 21.6, 2, 3)
    metal(2, line_c2r[0], lower.top.bottom, line_c2r[1], by + 21.6)
    c2r_end = db.DBox(lower.top.left, lower.top.bottom, lower.top.right + 0.5, lower.top.top)
    stack(c2r_end.left, c2r_end.bottom, c2r_end.right, c2r_end.top, 1, 2)
    metal(2, line_c2r[0], c2r_end.bottom, c2r_end.right, c2r_end.top)
    ref_end = db.DBox(upper.top.left, upper.top.bottom, upper.top.right + 0.5, upper.top.top)
    stack(ref_end.left, ref_end.bottom, ref_end.right, ref_end.top, 1, 2)

    return SimpleNamespace(q1r=q1r, q2r=q2r, re2r=re2r, rc1r=rc1r, r1r=r1r, mshift=mshift,
                           cref=cref, line_ref=line_ref, ref_end=ref_end)


# ------------------------------------------------------------------------------
# Power switch: foot switch, enable logic, collector header and its ramp
# ------------------------------------------------------------------------------
# Devices are placed from the strip's lower left corner. The foot switch stays
# in the strip. The header, its gate drive and the delayed-off enable take a
# row under the whole cell: Cdly under the left column, Cramp under the right
# one, the header from Cdly to under Rc1's supply end, and the logic between
# the header and Cramp, P devices over N devices with their gates joined in a
# band between. Left of the replica lines the strip is free from 25 um up to
# Mshift.
# Mhead is turned, so its fingers lie along the row. It is placed from the
# lower right corner of its active area.

SWITCH = {
    # device    x         y        turn
    "Mfoot":  (1.0,     8.0,     0),
    "Mhead":  (-17.0,   -12.0,   1),
    "Mkeep":  (-15.0,   -9.0,    0),
    "Mchg":   (2.0,     -8.6,    0),
    "Mdis":   (2.0,     -18.0,   0),
    "Mb1p":   (6.0,     -6.6,    0),
    "Mb1n":   (6.0,     -18.0,   0),
    "Mb2p":   (10.0,    -12.6,   0),
    "Mb2n":   (10.0,    -18.0,   0),
    "Mshunt": (19.5,    -18.0,   0),
    "Menp":   (23.0,    -6.6,    0),
    "Menn":   (23.0,    -18.0,   0),
    "Minvp":  (27.0,    -6.6,    0),
    "Minvn":  (27.0,    -18.0,   0),
    "Mgp":    (31.5,    -12.6,   0),
    "Mgn":    (31.5,    -18.0,   0),
}

CAP_ROW     = 22.2      # Cramp, from its lower edge to the strip's
PLATE_ROW   = 19.0      # plate length of Cramp
DELAY_ROW   = 24.7      # Cdly, from its lower edge to the strip's
DELAY_PLATE = 22.5      # plate length of Cdly
COLUMN_STEP = 2.0       # header columns, drain and source in turn
COLUMN_SIDE = 1.0       # header column width
GATE_BAND   = -13.9     # joined gates of the logic, contact pads from here


def tab(strip, side):
    """Metal1 tab beside a source or drain strip with a Via1 column; returns the Metal2 column."""
    if side > 0:
        metal(1, strip.right, strip.bottom, strip.right + 0.7, strip.top)
        column = (strip.right + 0.25, strip.right + 0.7)
    else:
        metal(1, strip.left - 0.7, strip.bottom, strip.left, strip.top)
        column = (strip.left - 0.7, strip.left - 0.25)
    cuts(1, column[0], strip.bottom, column[1], strip.top)
    return column


def band_contact(device_p, device_n):
    """Joins the gates of one logic column with poly and puts a contact in the band."""
    gate = (device_n or device_p).gates[0]
    bottom = device_n.gates[0].top if device_n else GATE_BAND
    top = device_p.gates[0].bottom if device_p else GATE_BAND + 0.6
    shape(POLY, gate.left, bottom, gate.right, top)
    return gate_contact(gate.center().x, GATE_BAND)


def via_up(contact, level):
    """Via stack from a contact's Metal1 pad up to the given level, each pad long enough for M2.d."""
    stack(contact.left, contact.bottom, contact.right, contact.top, 1, level)
    for metal_level in range(2, level + 1):
        metal(metal_level, contact.left, contact.bottom - 0.1, contact.right, contact.top + 0.1)


def power_switch(bx, by, half, bias):
    cc1 = half.cc1
    vcc_lane, foot_lane = half.lane_vcc, half.lane_foot
    line_ref = bias.line_ref

    devices = {name: Mos(name, bx + dx, by + dy, turn) for name, (dx, dy, turn) in SWITCH.items()}
    mfoot, mhead, mkeep = devices["Mfoot"], devices["Mhead"], devices["Mkeep"]
    mchg, mdis, mb1p, mb1n = (devices[name] for name in ("Mchg", "Mdis", "Mb1p", "Mb1n"))
    mb2p, mb2n, mshunt = devices["Mb2p"], devices["Mb2n"], devices["Mshunt"]
    minvp, minvn, mgp, mgn = (devices[name] for name in ("Minvp", "Minvn", "Mgp", "Mgn"))
    menp, menn = devices["Menp"], devices["Menn"]
    shape(THICKOX, bx + 0.4, by + 5.2, bx + 12.3, by + 19.4)

    # Foot switch sources and substrate taps
    sources = mfoot.strips[0::2]
    for strip in sources:
        metal(1, strip.left, by + 7.3, strip.right, strip.bottom)
    gnd_bar = db.DBox(sources[0].left, by + 6.2, bx + 10.3, by + 7.3)
    stack(gnd_bar.left, gnd_bar.bottom, gnd_bar.right, gnd_bar.top, 1, 5)
    for x in (bx + 1.5, bx + 5.5, bx + 9.5):
        Part("ptap", x, by + 3.6, "ptap1", {})
        metal(1, x + 0.14, by + 3.69, x + 0.64, gnd_bar.bottom)
    # The Metal5 sheet is split in two to stay under the 30 um width that needs
    # slits (Slt.c).
    metal(5, cc1.right - 1.0, by + 3.0, bx + 17.0, cc1.top - 1.2)
    metal(5, bx + 17.0, by + 3.0, bx + 21.0, by + 8.0)
    metal(5, bx + 21.0, by + 3.0, half.X1 + 0.8, cc1.top - 1.2)
    metal(5, half.X1 + 0.8, by + 12.0, half.XR + 1.0, bias.cref.top - 1.0)

    # foot comb
    rbot = half.rbot
    drains = mfoot.strips[1::2]
    for strip in drains:
        metal(1, strip.left, strip.top, strip.right, by + 18.7)
    foot_bar = db.DBox(drains[0].left, by + 18.7, drains[-1].right, by + 19.6)
    stack(foot_bar.left, foot_bar.bottom, foot_bar.right, foot_bar.top, 1, 3)
    metal(3, foot_bar.left, foot_bar.bottom, foot_lane[1], foot_bar.top)
    stack(foot_lane[0], foot_bar.bottom, foot_lane[1], foot_bar.top, 3, 4)
    metal(4, foot_lane[0], foot_bar.bottom, foot_lane[1], rbot.top.top + 0.9)
    # The foot runs to its lane on Metal3, under the Metal4 vcc lane, so the two
    # divider resistors may have either length.
    stack(rbot.top.left, rbot.top.bottom, rbot.top.right, rbot.top.top + 0.9, 1, 3)
    metal(3, rbot.top.left, rbot.top.bottom, foot_lane[1], rbot.top.top + 0.9)
    stack(foot_lane[0], rbot.top.bottom, foot_lane[1], rbot.top.top + 0.9, 3, 4)

    # ------------------------------------------------------------------
    # Header row
    # ------------------------------------------------------------------
    # Cdly runs the full height of the row, which keeps it narrow enough for
    # the header beside it.
    cap_y = by - CAP_ROW
    cdly = capacitor("Cdly", half.x0 + 2.9, by - DELAY_ROW, round(size("Cdly", "w") ** 2 / DELAY_PLATE, 2))
    cramp = capacitor("Cramp", half.XR, cap_y, round(size("Cramp", "w") ** 2 / PLATE_ROW, 2))
    rdly = Resistor("Rdly", half.x0 + 2.0, by - 21.4, lying=True)
    rramp = Resistor("Rramp", cramp.right + 1.04 - size("Rramp", "l"), by - 21.4, lying=True)

    # Header bars, the feed bar above the fingers and the vcc bar below
    strips = mhead.strips
    sources, drains = strips[0::2], strips[1::2]
    fingers = db.DBox(strips[0].left, strips[0].bottom - 0.07, strips[0].right, strips[-1].top + 0.07)
    feed_bar = db.DBox(fingers.left, by - 2.9, bx - 8.66, by - 0.5)
    rated("feed", 2, feed_bar.height(),
          stack(feed_bar.left, feed_bar.bottom, feed_bar.right, feed_bar.top, 1, 4))
    # The bar widens upwards under the Cc1 plate, where Metal2 to Metal4 are
    # free, because any drop in it adds to the 7 ohm of the header.
    for level in (2, 3, 4):
        metal(level, feed_bar.left, feed_bar.top, feed_bar.right, by + 4.5)
    vcc_bar = db.DBox(fingers.left, by - 16.6, fingers.right, by - 14.4)
    stack(vcc_bar.left, vcc_bar.bottom, vcc_bar.right, vcc_bar.top, 1, 5)
    vcc_plate = db.DBox(vcc_bar.left, vcc_bar.bottom, vcc_bar.right, by - 1.0)
    metal(5, vcc_plate.left, vcc_plate.bottom, vcc_plate.right, vcc_plate.top)
    rated("vcc", 5, vcc_plate.height())
    label(5, "vcc", vcc_plate.center().x, vcc_plate.center().y)

    # Header columns across the fingers, drains up into the feed bar and
    # sources down into the vcc bar. Each strip gets a Metal1 pad under its
    # Via1 row because the PCell's strips are too narrow for Via1.
    count = int((fingers.width() - COLUMN_STEP + COLUMN_SIDE) // (2 * COLUMN_STEP))
    start = fingers.center().x - (2 * COLUMN_STEP * (count - 1) + COLUMN_STEP) / 2
    for index in range(2 * count):
        left = start + index * COLUMN_STEP - COLUMN_SIDE / 2
        right = left + COLUMN_SIDE
        own = drains if index % 2 == 0 else sources
        vias = 0
        for strip in own:
            middle = strip.center().y
            metal(1, left, middle - 0.145, right, middle + 0.145)
            vias += cuts(1, left, middle - 0.145, right, middle + 0.145)
        if own is drains:
            column = db.DBox(left, drains[0].center().y - 0.145, right, feed_bar.bottom)
        else:
            column = db.DBox(left, vcc_bar.top, right, sources[-1].center().y + 0.145)
        stack(column.left, column.bottom, column.right, column.top, 2, 3)
        share = 1.0 / count
        rated("feed", 2, column.width(), vias, share)
        rated("feed", 1, strips[0].height(), share=share / len(own))

    # Header gates joined at the right end, contact beside the gate stack
    gates = mhead.gates
    bar_left = gates[0].right
    shape(POLY, bar_left, gates[0].bottom, bar_left + 0.4, gates[-1].top)
    head_gate = gate_contact(bar_left + 0.625, by - 7.6)
    # one ntap row along the header, within 20 um of every finger (LU.a)
    ntap = Part("ntap", fingers.right - 1.0, by - 18.0, "ntap1", {"w": "1u", "l": "98u"}, turn=1)
    tap_metal = ntap.boxes(METAL[1])[0]
    metal(1, tap_metal.left, tap_metal.bottom, tap_metal.right, vcc_bar.bottom)
    shape(NWELL, fingers.left - 0.62, by - 18.3, fingers.right + 0.62, by - 2.78)

    # Feed to Rc1 and up to Rc1r
    feed_rc1, rc1r = half.feed_rc1, bias.rc1r
    # The riser is a full via stack below the Rc1 landing, so its metals
    # share the current before the landing's own Via1 rows.
    riser = db.DBox(bx - 14.66, feed_bar.top, feed_bar.right, feed_rc1.top)
    for level in (2, 3, 4):
        metal(level, riser.left, riser.bottom, riser.right, riser.top)
    rated("feed", 2, riser.width(), stack(riser.left, riser.bottom, riser.right, feed_rc1.bottom - 0.3, 1, 4))
    feed_lane = (bx + 14.3, bx + 16.5)
    trunk = db.DBox(feed_rc1.left, feed_rc1.bottom, feed_lane[1], feed_rc1.bottom + 3.0)
    metal(4, trunk.left, trunk.bottom, trunk.right, trunk.top)
    rated("feed", 4, trunk.height())
    metal(4, feed_lane[0], trunk.bottom, feed_lane[1], rc1r.bottom.top)
    rated("feed", 4, feed_lane[1] - feed_lane[0])
    stack(rc1r.bottom.left, rc1r.bottom.bottom - 0.9, rc1r.bottom.right, rc1r.bottom.top, 1, 4)
    metal(4, feed_lane[0], rc1r.bottom.bottom - 0.9, rc1r.bottom.right, rc1r.bottom.top)

    # Mkeep holds feed low, its source on the logic's gnd bar
    metal(1, mkeep.strips[1].left, mkeep.strips[1].top, mkeep.strips[1].right, feed_bar.bottom)
    keep_gate = gate_contact(mkeep.gates[0].center().x, mkeep.gates[0].bottom - 0.6)

    # gate net: header gate, Mkeep, a TopMetal1 line to Mgp and the Cramp plate
    left_stack = db.DBox(bx - 11.06, by - 8.0, bx - 9.36, by - 6.3)
    via_up(head_gate, 2)
    metal(2, head_gate.left, head_gate.bottom, left_stack.right, head_gate.top)
    metal(1, keep_gate.left, keep_gate.bottom, left_stack.left, keep_gate.top)
    metal(1, left_stack.left, keep_gate.bottom, left_stack.right, left_stack.top)
    cuts(1, left_stack.left, left_stack.bottom, left_stack.right, left_stack.top)
    stack(left_stack.left, left_stack.bottom, left_stack.right, left_stack.top, 2, 6)
    shape(METAL[6], left_stack.left, left_stack.bottom, top_plates["Cramp"].left + 2.0, left_stack.top)

    # ------------------------------------------------------------------
    # Logic
    # ------------------------------------------------------------------
    logic_p = [mchg, mb1p, mb2p, menp, minvp, mgp]
    logic_n = [mdis, mb1n, mb2n, mshunt, menn, minvn, mgn]
    shape(NWELL, mchg.x - 0.62, by - 13.22, mgp.x + 1.75, by - 3.98)
    shape(THICKOX, bx + 0.85, by - 18.6, mgp.x + 2.5, by - 3.98)

    # vcc: P sources up to short bars under a Metal5 strap from the header
    # plate to the vcc lane and the Cramp plate
    strap = db.DBox(vcc_plate.right, by - 3.9, cramp.left + 1.0, by - 1.0)
    metal(5, strap.left, strap.bottom, strap.right, strap.top)
    rated("vcc", 5, strap.height())
    # Menp's source shares one via stack with Minvp's, which also lands on
    # the vcc lane.
    for device in logic_p:
        strip = device.strips[0]
        metal(1, strip.left, strip.top, strip.right, by - 4.2)
        if device is menp:
            continue
        left = menp.strips[0].left - 0.4 if device is minvp else strip.left - 0.4
        stack(left, by - 4.2, strip.right + 0.45, by - 2.6, 1, 5)
    logic_tap = Part("ntap", bx + 16.5, by - 5.6, "ntap1", {"w": "1u", "l": "1u"})
    tap_metal = logic_tap.boxes(METAL[1])[0]
    stack(tap_metal.left, by - 4.2, tap_metal.right, by - 2.6, 1, 5)
    metal(1, tap_metal.left, tap_metal.top, tap_metal.right, by - 4.2)
    rtop = half.rtop
    vcc_top = rtop.top.top + 0.9
    metal(4, vcc_lane[0], strap.bottom, vcc_lane[1], vcc_top)
    rated("vcc", 4, vcc_lane[1] - vcc_lane[0])
    cuts(4, vcc_lane[0], by - 2.5, vcc_lane[1], strap.top)
    stack(rtop.top.left, rtop.top.bottom, rtop.top.right, vcc_top, 1, 4)
    metal(4, rtop.top.left, rtop.top.bottom, vcc_lane[1], vcc_top)

    # gnd: N sources down to one bar, which rises beside the header into the
    # Cc1 return plate. Cdly's plate joins it on Metal4 across the header.
    logic_gnd = db.DBox(mkeep.strips[0].left, by - 19.2, mgn.x + 4.5, by - 18.4)
    metal(1, logic_gnd.left, logic_gnd.bottom, logic_gnd.right, logic_gnd.top)
    metal(1, mkeep.strips[0].left, logic_gnd.top, mkeep.strips[0].right, mkeep.strips[0].bottom)
    for device in logic_n:
        strip = device.strips[1] if device is mdis else device.strips[0]
        metal(1, strip.left, logic_gnd.top, strip.right, strip.bottom)
    for x in (bx - 0.46, bx + 14.24, bx + 35.2):
        Part("ptap", x, by - 18.0, "ptap1", {})
        metal(1, x + 0.14, logic_gnd.top, x + 0.64, by - 17.31)
    gnd_riser = db.DBox(bx - 7.66, logic_gnd.bottom, bx - 5.66, by + 2.0)
    stack(gnd_riser.left, logic_gnd.bottom, gnd_riser.right, logic_gnd.top, 1, 4)
    for level in (2, 3, 4):
        metal(level, gnd_riser.left, gnd_riser.bottom, gnd_riser.right, gnd_riser.top)
    stack(gnd_riser.left, cc1.bottom, gnd_riser.right, gnd_riser.top, 4, 5)
    gnd_line = db.DBox(cdly.right - 0.2, by - 12.0, gnd_riser.right, by - 10.3)
    metal(4, gnd_line.left, gnd_line.bottom, gnd_line.right, gnd_line.top)
    metal(5, cdly.right - 1.0, gnd_line.bottom, cdly.right + 2.2, gnd_line.top)
    cuts(4, cdly.right + 0.2, gnd_line.bottom, cdly.right + 2.2, gnd_line.top)

    # en, on Metal1 in the band, to the inverter alone
    en_inv = band_contact(minvp, minvn)
    en_pin = db.DBox(en_inv.left, en_inv.bottom, en_inv.right + 1.6, en_inv.top)
    metal(1, en_pin.left, en_pin.bottom, en_pin.right, en_pin.top)
    label(1, "en", en_pin.right - 0.4, en_pin.center().y)

    # disable, on Metal3 along the band
    disable = tab(minvp.strips[1], 1)
    tab(minvn.strips[1], 1)
    metal(2, disable[0], minvn.strips[1].bottom, disable[1], minvp.strips[1].top)
    dis_chg = band_contact(mchg, mdis)
    dis_shunt = band_contact(None, mshunt)
    for contact in (dis_chg, dis_shunt):
        via_up(contact, 3)
    cuts(2, disable[0], dis_chg.bottom, disable[1], dis_chg.top)
    metal(3, dis_chg.left, dis_chg.bottom, disable[1], dis_chg.top)
    via_up(band_contact(menp, menn), 3)

    # enable, the pin buffered inside the vcc domain, to the header gate drive.
    # Its gate falls with vcc in a supply dip, where the pin may stay high.
    enable = tab(menp.strips[1], 1)
    tab(menn.strips[1], 1)
    metal(2, enable[0], menn.strips[1].bottom, enable[1], menp.strips[1].top)
    en_drive = band_contact(mgp, mgn)
    via_up(en_drive, 4)
    enable_line = db.DBox(enable[0], by - 11.0, en_drive.right, by - 10.4)
    stack(enable[0], enable_line.bottom, enable[1], enable_line.top, 2, 4)
    metal(4, enable_line.left, enable_line.bottom, enable_line.right, enable_line.top)
    metal(4, en_drive.left, en_drive.bottom, en_drive.right, enable_line.top)

    # ref from the shunt drain and the Rshift end
    ref_column = tab(mshunt.strips[1], 1)
    ref_end = bias.ref_end
    metal(2, ref_end.left, ref_end.bottom, ref_column[1], ref_end.top)
    metal(2, ref_column[0], ref_end.bottom, ref_column[1], by + 1.4)

    # hold: Mchg drain, Mb1 gates, Cdly and Rdly
    hold = tab(mchg.strips[1], 1)
    hold_line = db.DBox(cdly.right + 0.9, by - 20.4, hold[1], by - 19.9)
    metal(2, hold[0], hold_line.bottom, hold[1], mchg.strips[1].top)
    hold_gate = band_contact(mb1p, mb1n)
    metal(1, hold[0], hold_gate.bottom, hold_gate.right, hold_gate.top)
    cuts(1, hold[0], hold_gate.bottom, hold[1], hold_gate.top)
    metal(3, hold_line.left, hold_line.bottom, hold_line.right, hold_line.top)
    cuts(2, hold[0], hold_line.bottom, hold[1], hold_line.top)
    hold_stack = db.DBox(cdly.right + 0.9, by - 20.4, cdly.right + 2.6, by - 18.7)
    stack(hold_stack.left, hold_stack.bottom, hold_stack.right, hold_stack.top, 3, 6)
    shape(METAL[6], top_plates["Cdly"].right - 2.0, hold_stack.bottom, hold_stack.right, hold_stack.top)
    hold_end = db.DBox(half.x0 + 0.3, by - 21.0, half.x0 + 1.9, by - 19.3)
    metal(1, hold_end.left, rdly.bottom.bottom, hold_end.right, hold_end.top)
    stack(hold_end.left, hold_end.bottom, hold_end.right, hold_end.top, 1, 6)
    shape(METAL[6], hold_end.left, hold_end.bottom, top_plates["Cdly"].left + 2.0, hold_end.top)

    # sink: Mdis drain to the far end of Rdly
    sink = tab(mdis.strips[0], -1)
    sink_end = db.DBox(rdly.top.left, rdly.top.bottom, rdly.top.right + 0.5, rdly.top.top)
    stack(sink_end.left, sink_end.bottom, sink_end.right, sink_end.top, 1, 2)
    metal(2, sink_end.left, sink_end.bottom, sink[1], sink_end.top)
    metal(2, sink[0], sink_end.bottom, sink[1], mdis.strips[0].top)

    # hold_n: Mb1 drains to the Mb2 gates
    hold_n = tab(mb1p.strips[1], 1)
    tab(mb1n.strips[1], 1)
    metal(2, hold_n[0], mb1n.strips[1].bottom, hold_n[1], mb1p.strips[1].top)
    hold_n_gate = band_contact(mb2p, mb2n)
    metal(1, hold_n[0], hold_n_gate.bottom, hold_n_gate.right, hold_n_gate.top)
    cuts(1, hold_n[0], hold_n_gate.bottom, hold_n[1], hold_n_gate.top)

    # late: Mb2 drains up to the foot switch gates
    late = tab(mb2p.strips[1], 1)
    tab(mb2n.strips[1], 1)
    gates = mfoot.gates
    shape(POLY, gates[0].left, gates[0].top, late[1], gates[0].top + 0.4)
    late_foot = gate_contact((late[0] + late[1]) / 2, gates[0].top)
    cuts(1, late_foot.left, late_foot.bottom, late_foot.right, late_foot.top)
    metal(2, late[0], mb2n.strips[1].bottom, late[1], late_foot.top)

    # gate and pull from Mgp and Mgn, Rramp's far end on the Cramp plate
    gate_column = tab(mgp.strips[1], 1)
    metal(2, gate_column[0], mgp.strips[1].bottom, gate_column[1], mgp.strips[1].top)
    right_stack = db.DBox(mgp.x + 2.94, by - 8.0, mgp.x + 4.64, by - 6.3)
    metal(2, gate_column[0], right_stack.bottom, right_stack.left, right_stack.top)
    stack(right_stack.left, right_stack.bottom, right_stack.right, right_stack.top, 2, 6)
    pull = tab(mgn.strips[1], 1)
    pull_end = db.DBox(rramp.bottom.left - 0.5, rramp.bottom.bottom, rramp.bottom.right, rramp.bottom.top)
    stack(pull_end.left, pull_end.bottom, pull_end.right, pull_end.top, 1, 3)
    metal(3, pull_end.left, pull_end.bottom, pull[1], pull_end.top)
    metal(2, pull[0], pull_end.bottom, pull[1], mgn.strips[1].top)
    cuts(2, pull[0], pull_end.bottom, pull[1], pull_end.top)
    gate_end = db.DBox(rramp.top.left - 0.1, by - 21.0, rramp.top.left + 1.5, by - 19.3)
    metal(1, gate_end.left, rramp.top.bottom, gate_end.right, gate_end.top)
    stack(gate_end.left, gate_end.bottom, gate_end.right, gate_end.top, 1, 6)
    shape(METAL[6], top_plates["Cramp"].right - 2.0, gate_end.bottom, gate_end.right, gate_end.top)


# ------------------------------------------------------------------------------
# Bias of one half
# ------------------------------------------------------------------------------

def bias(bx, by, half):
    """Replica and power switch, the strip's lower left corner at (bx, by)."""
    lines = replica(bx, by, half)
    power_switch(bx, by, half, lines)
    return lines


# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------

single = signal_path(0.0, 0.0)
bias(single.X0 + BIAS_X, 0.0, single)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
