import atexit
import itertools
import os
import shutil
import sys
import tempfile

import klayout.db as db

# The kit's PCell library writes each module it preprocesses to the temporary folder under a fixed
# name and removes it once loaded, so layouts built at once (a planted fault's copy beside the
# project) must not share that folder.
tempfile.tempdir = tempfile.mkdtemp(prefix="tdc_channel_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT, "python"),
             os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]
import pya  # noqa: E402,F401  the kit's PCell library imports pya
import sg13g2_pycell_lib  # noqa: E402,F401

STDCELL_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref",
                           "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "tdc_channel.gds")

# device sizes: model, total w (um), l (um), fingers; as in the schematic
SIZES = {
    "xint.xmi1": ("pmos", 35.4, 8, 118),
    "xint.xmi1c": ("pmos", 59, 0.5, 118),
    "xint.xmsc": ("pmos", 4, 0.13, 2),
    "xint.xmsd": ("pmos", 4, 0.13, 2),
    "xint.xmr1": ("nmosHV", 2, 0.45, 1),
    "xint.xmr2": ("nmosHV", 8, 0.45, 1),
    "xint.xmdump": ("nmos", 1, 2.5, 1),
    "xint.cap": ("cmim", 14.7, 14.7, 1),
    "xrs.xmb": ("pmos", 3.9, 8, 13),
    "xrs.xmbc": ("pmos", 6.5, 0.5, 13),
    "xrs.xmt": ("pmos", 1.2, 8, 4),
    "xrs.xgs": ("pmos", 0.3, 8, 1),
    "xrs.xgnd": ("nmos", 0.5, 4, 1),
    "xrs.xgf": ("nmos", 1, 2, 1),
    "xrs.ladder_leg": ("pmos", 4, 16, 1),
    "xrs.ladder_series": ("pmos", 8, 16, 2),
    "xrs.bit": ("nmos", 0.3, 0.13, 1),
    "xrs.xmso": ("nmos", 2, 0.13, 1),
    "xrs.xmsd": ("nmos", 0.5, 0.13, 1),
    "xcmp.xtail1": ("pmos", 5.4, 8, 18),
    "xcmp.xtail2": ("pmos", 5.4, 8, 18),
    "xcmp.xcut": ("pmos", 4, 0.13, 1),
    "xcmp.first_half": ("pmos", 5, 0.5, 1),
    "xcmp.second_half": ("pmos", 2.5, 1, 1),
    "xcmp.xtail": ("pmos", 0.8, 0.2, 1),
    "xcmp.input_half": ("pmos", 5, 0.25, 2),
    "xcmp.latch_p": ("pmos", 1, 0.3, 1),
    "xcmp.latch_n": ("nmos", 1, 0.3, 1),
    "xcmp.reset": ("nmos", 0.3, 0.13, 1),
    "xcmp.load": ("pmos", 3, 1, 1),
}

# preamplifier loads: rppd w 0.5 um, bends, length a leg (um); each bend adds about 1.18 um, so
# 16 legs of 25.14 um extract as 420 um and 20 legs of 25.38 um as 530 um
RESISTORS = {
    "xcmp.load1": (15, 25.14),
    "xcmp.load2": (19, 25.38),
}

# capacitor array
CAP_PITCH = 16.2
CAP_UNITS = 8
# the array's two middle rows and columns; C1's four units sit where they cross
CAP_CENTRE = (CAP_UNITS // 2 - 1, CAP_UNITS // 2)

# routing pitches
STUB_PITCH = 0.45
TRACK_PITCH = 0.6
RISER_PITCH = 0.7
ROW_GAP = 0.8

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT = {"Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25), "TopMetal2": (134, 25)}


def nm(value):
    return 5 * int(round(value * 200))


class Pin:
    def __init__(self, net, x0, x1, y, layer, fixed=False, side=None):
        self.net, self.x0, self.x1, self.y, self.layer = net, x0, x1, y, layer
        self.fixed, self.side = fixed, side
        self.x = None
        self.channel = None

    def moved(self, dx, dy):
        return Pin(self.net, self.x0 + dx, self.x1 + dx, self.y + dy, self.layer, self.fixed, self.side)


class Block:
    """A placed group of shapes with its pins, drawn at an offset."""

    def __init__(self, width, height, draw, pins, well=None):
        self.width, self.height, self.draw, self.pins, self.well = width, height, draw, pins, well


class Channel:
    def __init__(self, x0, x1):
        self.x0, self.x1 = x0, x1
        self.from_below, self.from_above = [], []
        self.below, self.above = [], []
        self.nets = {}
        self.y0 = self.y1 = None


class Chip:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("tdc_channel")
        self.ly.read(STDCELL_GDS)
        self.layer = {name: self.ly.layer(*spec) for name, spec in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layer[layer]).insert(
            db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def label(self, layer, text, x, y):
        self.top.shapes(self.ly.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
            if cell is None:
                raise RuntimeError(f"PCell {name} {params} failed")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        trans = db.Trans(rotation, mirror, nm(x), nm(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def via(self, kind, x, y):
        half = 0.095
        self.box(kind, x - half, y - half, x + half, y + half)


CHIP = None


# mos block: a-terminals on a metal1 bar below, b-terminals on a metal2 bar across, gate bar above
def mos(model, w, l, ng, gate, a, b, b_side=None):
    wf = round(w / ng, 3)
    pitch = l + 0.38
    active = ng * pitch + 0.3
    width = max(active, 4 * STUB_PITCH + 0.45)
    strips = [k * pitch + 0.15 for k in range(ng + 1)]
    gates = [k * pitch + 0.34 + l / 2 for k in range(ng)]
    hv = model.endswith("HV")
    pmos_device = model.startswith("pmos")

    def draw(x, y):
        chip = CHIP
        chip.place(chip.pcell(model, w=f"{w}u", l=f"{l}u", ng=ng), x, y)
        left = min(0.34, gates[0] - 0.15)
        right = max(gates[-1] + l / 2, gates[-1] + 0.15)
        chip.box("GatPoly", x + left, y + wf + 0.1, x + right, y + wf + 0.55)
        for g in gates:
            chip.box("Cont", x + g - 0.08, y + wf + 0.32, x + g + 0.08, y + wf + 0.48)
        chip.box("Metal1", x, y + wf + 0.25, x + width, y + wf + 0.55)
        for k, s in enumerate(strips):
            if k % 2 == 0:
                chip.box("Metal1", x + s - 0.08, y - 0.45, x + s + 0.08, y)
            else:
                chip.box("Metal1", x + s - 0.16, y + wf / 2 - 0.15, x + s + 0.16, y + wf / 2 + 0.15)
                chip.via("Via1", x + s, y + wf / 2)
        chip.box("Metal1", x, y - 0.75, x + width, y - 0.45)
        chip.box("Metal2", x, y + wf / 2 - 0.15, x + width, y + wf / 2 + 0.15)
        if hv:
            chip.box("ThickGateOx", x - 1.1, y - 1.2, x + width + 1.1, y + wf + 1.0)

    pins = [Pin(gate, 0.2, width - 0.2, wf + 0.40, "Metal1", side="up"),
            Pin(a, 0.2, width - 0.2, -0.60, "Metal1", side="down"),
            Pin(b, 0.2, width - 0.2, wf / 2, "Metal2", side=b_side)]
    block = Block(width, wf + 0.55 + 0.75, lambda x, y: draw(x, y + 0.75),
                  [p.moved(0, 0.75) for p in pins], "NWell" if pmos_device else None)
    return block


def device(key, gate, a, b, b_side=None):
    model, w, l, ng = SIZES[key]
    return mos(model, w, l, ng, gate, a, b, b_side)


# bent rppd with both contacts at its foot, pins found from its metal1 contact shapes
def resistor(key, a, b):
    bends, leg = RESISTORS[key]
    chip = CHIP
    cell = chip.pcell("rppd", w="0.5u", l=f"{leg}u", b=bends, ps="0.18u")
    box = cell.bbox()
    x0, y0 = box.left / 1000, box.bottom / 1000
    contacts = sorted(db.Region(cell.begin_shapes_rec(chip.layer["Metal1"])).each(), key=lambda p: p.bbox().left)
    if len(contacts) != 2 or bends % 2 == 0:
        raise RuntimeError(f"{key}: expected two contacts at the foot")
    pins = []
    for net, contact in zip((a, b), contacts):
        centre = contact.bbox().center()
        px, py = nm(centre.x / 1000 - x0) / 1000, nm(centre.y / 1000 - y0) / 1000
        pins.append(Pin(net, px, px, py, "Metal1", fixed=True, side="down"))

    def draw(x, y):
        chip.place(cell, x - x0, y - y0)

    return Block(box.width() / 1000, box.height() / 1000, draw, pins)


# ties
def tap(kind, net):
    size = 1.0

    def draw(x, y):
        CHIP.place(CHIP.pcell(kind, w=f"{size}u", l=f"{size}u"), x, y)

    return Block(size, size, draw, [Pin(net, 0.35, 0.65, 0.5, "Metal1")],
                 "NWell" if kind == "ntap1" else None)


# standard cell with pins found from its metal1 pin shapes
def stdcell(name, nets):
    chip = CHIP
    cell = chip.ly.cell(name)
    pin_layer = chip.ly.layer(8, 2)
    text_layer = chip.ly.layer(8, 25)
    shapes = db.Region(cell.begin_shapes_rec(pin_layer))
    pins = []
    for text in cell.shapes(text_layer).each():
        port = text.text_string
        if port not in nets or port in ("VDD", "VSS"):
            continue
        point = text.text.trans.disp
        shape = db.Region([p for p in shapes.each() if p.inside(db.Point(point.x, point.y))
                           or p.bbox().contains(db.Point(point.x, point.y))])
        spot = None
        for dx, dy in ((105, 145), (145, 105)):
            core = shape.sized(-dx, -dy, 2)
            if not core.is_empty():
                poly = max(core.each(), key=lambda p: p.area())
                box = poly.bbox()
                spot = box.center()
                break
        if spot is None:
            raise RuntimeError(f"no via spot on {name}.{port}")
        px, py = nm(spot.x / 1000) / 1000, nm(spot.y / 1000) / 1000
        pins.append(Pin(nets[port], px, px, py, "Metal1", fixed=True))
    width = cell.bbox().width() / 1000 - 0.48

    def draw(x, y):
        chip.place(cell, x, y)

    return Block(width, 3.78, draw, pins), nets


def stdrow(cells, vdd, vss, spacer="sg13g2_fill_2"):
    """Cells abutted left to right with a two-site filler between them, rails pinned at both ends."""
    chip = CHIP
    blocks = []
    for name, nets in cells:
        block, _ = stdcell(name, nets)
        blocks.append((name, block))
    fill = chip.ly.cell(spacer)
    fill_width = 0.96
    width = sum(b.width for _, b in blocks) + fill_width * (len(blocks) + 1)

    def draw(x, y):
        cursor = x
        chip.place(fill, cursor, y)
        cursor += fill_width
        for _, block in blocks:
            block.draw(cursor, y)
            cursor += block.width
            chip.place(fill, cursor, y)
            cursor += fill_width

    pins = []
    cursor = fill_width
    for _, block in blocks:
        pins += [p.moved(cursor, 0) for p in block.pins]
        cursor += block.width + fill_width
    pins += [Pin(vss, 0.3, width - 0.3, 0.0, "Metal1", side="down"),
             Pin(vdd, 0.3, width - 0.3, 3.78, "Metal1", side="up"),
             Pin(vss, 0.3, width - 0.3, 0.0, "Metal1", side="down"),
             Pin(vdd, 0.3, width - 0.3, 3.78, "Metal1", side="up")]
    return Block(width, 3.78, draw, pins)


# common-centroid source row: 0.3/8 pmos fingers in columns of two, drains at the column ends,
# the shared source across the middle and one poly sheet for the gate
def source_row(groups, gate, source, spare):
    _, _, l, _ = SIZES["xint.xmi1"]
    spare_net, spare_count = spare
    column_pitch = 0.51
    total = sum(count for _, count in groups)
    active = 2 * ((total + 3) // 4)
    columns = active + 2
    # point-symmetric slot pairs from the centre outwards, dealt in proportion to each group
    pairs = []
    for column in sorted(range(1, columns // 2), key=lambda c: -c):
        mirror = columns - 1 - column
        pairs += [((column, "top"), (mirror, "bottom")), ((column, "bottom"), (mirror, "top"))]
    wanted = {net: count / 2 for net, count in groups}
    dealt = {net: 0 for net, _ in groups}
    remaining = {net: count for net, count in groups}
    assignment = {}
    for index, pair in enumerate(pairs):
        open_groups = [net for net in wanted if remaining[net] > 0]
        if not open_groups:
            for slot in pair:
                assignment[slot] = source
            continue
        net = max(open_groups, key=lambda n: wanted[n] * (index + 1) / len(pairs) - dealt[n])
        dealt[net] += 1
        for slot in pair:
            if remaining[net] > 0:
                assignment[slot] = net
                remaining[net] -= 1
            else:
                assignment[slot] = source
    if any(remaining.values()):
        raise RuntimeError(f"source row left fingers {remaining}")
    # the open slots are the spare fingers
    open_slots = [slot for slot, net in assignment.items() if net == source]
    if len(open_slots) != spare_count:
        raise RuntimeError(f"source row has {len(open_slots)} open slots for {spare_count} spare fingers")
    for slot in open_slots:
        assignment[slot] = spare_net
    # end dummies: drains, source and gate all on the gate net, so the comparison drops them
    for column in (0, columns - 1):
        assignment[(column, "top")] = gate
        assignment[(column, "bottom")] = gate
    height = 17.06
    width = columns * column_pitch
    last = (columns - 1) * column_pitch

    def draw(x, y):
        chip = CHIP
        unit = chip.pcell("pmos", w="0.6u", l=f"{l}u", ng=2)
        for column in range(columns):
            cx = x + column * column_pitch
            chip.place(unit, cx + 0.3, y, rotation=1)
            for end in (0.15, height - 0.15):
                chip.box("Metal1", cx, y + end - 0.18, cx + 0.3, y + end + 0.18)
        for cx in (x, x + last):
            chip.box("Metal1", cx, y + 0.15, cx + 0.3, y + height - 0.15)
        chip.box("GatPoly", x - 1.3, y + 0.34, x + width - 0.2, y + 8.34)
        chip.box("GatPoly", x - 1.3, y + 8.72, x + width - 0.2, y + 16.72)
        chip.box("GatPoly", x - 1.3, y + 0.34, x - 0.55, y + 16.72)
        chip.box("Cont", x - 1.005, y + 3.92, x - 0.845, y + 4.08)
        chip.box("Metal1", x - 1.1, y + 3.6, x - 0.75, y + 4.4)
        chip.box("Metal1", x + column_pitch, y + 8.38, x + last - 0.21, y + 8.68)
        chip.via("Via1", x + last - 0.51 + 0.15, y + 8.53)
        chip.box("Metal2", x + last - 0.51 + 0.05, y + 8.38, x + width + 1.0, y + 8.68)
        strip = chip.pcell("ntap1", w=f"{width + 1.0:.2f}u", l="1u")
        chip.place(strip, x, y - 2.0)
        chip.place(strip, x, y + height + 1.0)
        # flush with the row's well box, which reaches 0.6 past the block; a step there is an NBL.b notch
        chip.box("NWell", x - 1.8, y - 2.4, x + width + 2.0, y + height + 2.4)

    pins = []
    for (column, end), net in sorted(assignment.items()):
        yy = 0.15 if end == "bottom" else height - 0.15
        cx = column * column_pitch + 0.15
        pins.append(Pin(net, cx, cx, yy, "Metal1", fixed=True, side="down" if end == "bottom" else "up"))
    pins.append(Pin(gate, -0.925, -0.925, 4.0, "Metal1", fixed=True, side="down"))
    pins.append(Pin(source, width + 0.6, width + 0.6, 8.53, "Metal2", fixed=True, side="up"))
    pins.append(Pin(source, width + 0.6, width + 0.6, -1.5, "Metal1", fixed=True, side="down"))
    pins.append(Pin(source, width + 0.6, width + 0.6, height + 1.5, "Metal1", fixed=True, side="up"))
    block = Block(width + 3.2, height, lambda x, y: draw(x + 1.8, y), [p.moved(1.8, 0) for p in pins], "NWell")
    block.assignment = assignment
    block.columns = columns
    return block


# capacitor array: 6 x 6 core of c1 and c2 units inside a ring of dummies shorted to vss
# C2's 33rd unit takes a ring place beside the core's middle, which moves C2's centroid by
# about a tenth of a pitch.
def cap_role(i, j):
    last = CAP_UNITS - 1
    centre = CAP_CENTRE
    if (i, j) == (0, centre[0]):
        return "c2"
    if i in (0, last) or j in (0, last):
        return "dummy"
    if i in centre and j in centre:
        return "c1"
    return "c2"


def cap_origin(i, j):
    return i * CAP_PITCH + 0.6, j * CAP_PITCH + 0.6


def cap_array(chip):
    unit = chip.pcell("cmim", w=f"{SIZES['xint.cap'][1]}u", l=f"{SIZES['xint.cap'][2]}u")
    side = SIZES["xint.cap"][1]
    last = CAP_UNITS - 1
    centre = CAP_CENTRE

    for i in range(CAP_UNITS):
        for j in range(CAP_UNITS):
            x, y = cap_origin(i, j)
            chip.place(unit, x, y)
            # bottom plates joined on metal5; gaps kept so no plate needs a slit. The plates are
            # 15.9 um wide with 0.3 um between them, and the kit asks 0.6 um beside a line wider
            # than 10 um over a run of more than 10 um, so each 3.5 um bridge splits its gap into
            # runs of 2.6 and 9.8 um
            if i < last:
                chip.box("Metal5", x + side + 0.5, y + 2.0, x + CAP_PITCH - 0.5, y + 5.5)
            if j < last:
                chip.box("Metal5", x + 2.0, y + side + 0.5, x + 5.5, y + CAP_PITCH - 0.5)
            kind = cap_role(i, j)
            if kind != "dummy":
                if i < last and cap_role(i + 1, j) == kind:
                    chip.box("TopMetal1", x + side - 0.42, y + 5.0, x + CAP_PITCH + 0.42, y + 9.7)
                if j < last and cap_role(i, j + 1) == kind:
                    chip.box("TopMetal1", x + 5.0, y + side - 0.42, x + 9.7, y + CAP_PITCH + 0.42)
                continue
            # dummy top plate to its own bottom plate, outside the mim
            if i == 0:
                tm, m5, via = (x - 3.0, y + 5.0, x + 1.0, y + 9.7), (x - 3.0, y + 5.0, x, y + 9.7), (x - 2.0, y + 7.35)
            elif i == last:
                tm, m5, via = (x + side - 1.0, y + 5.0, x + side + 3.0, y + 9.7), (x + side, y + 5.0, x + side + 3.0, y + 9.7), (x + side + 2.0, y + 7.35)
            elif j == 0:
                tm, m5, via = (x + 5.0, y - 3.0, x + 9.7, y + 1.0), (x + 5.0, y - 3.0, x + 9.7, y), (x + 7.35, y - 2.0)
            else:
                tm, m5, via = (x + 5.0, y + side - 1.0, x + 9.7, y + side + 3.0), (x + 5.0, y + side, x + 9.7, y + side + 3.0), (x + 7.35, y + side + 2.0)
            chip.box("TopMetal1", *tm)
            chip.box("Metal5", *m5)
            chip.box("TopVia1", via[0] - 0.21, via[1] - 0.21, via[0] + 0.21, via[1] + 0.21)

    c1_unit = cap_origin(centre[1], centre[1])
    c2_unit = cap_origin(last - 1, 2)
    return {
        "right": CAP_UNITS * CAP_PITCH - 0.3 + 3.0,
        "top": CAP_UNITS * CAP_PITCH - 0.3 + 3.0,
        "c1": (c1_unit[0] + side / 2, c1_unit[1] + side / 2),
        "c2": (c2_unit[0] + side / 2, c2_unit[1] + side / 2),
        "vss": (CAP_UNITS * CAP_PITCH - 0.3, cap_origin(last, last - 1)[1] + 3.0),
    }


# thick-metal drop from the array to a metal5 riser
def drop(chip, start, x, net):
    sx, sy = start
    chip.box("TopVia2", sx - 0.45, sy - 0.45, sx + 0.45, sy + 0.45)
    chip.box("TopMetal2", sx - 1.0, sy - 1.0, x + 1.0, sy + 1.0)
    chip.box("TopVia2", x - 0.45, sy - 0.45, x + 0.45, sy + 0.45)
    chip.box("TopMetal1", x - 0.95, sy - 0.95, x + 0.95, sy + 0.95)
    chip.box("TopVia1", x - 0.21, sy - 0.21, x + 0.21, sy + 0.21)
    chip.box("Metal5", x - 0.31, sy - 0.31, x + 0.31, sy + 0.31)


# comparator: two rows of devices around a channel of its own, drawn as mirror images about the
# tail's column, so that on and op (and p and q) see the same wiring. The clock and every net of the
# rest of the channel stay out of it.
COMPARATOR_PITCH = 3.05
SLOTS = (0.205, 0.665, 1.125, 1.585, 2.045)
# Tracks bottom up. Each of on, op, p and q lies between vss and vdda and none beside its
# partner, because side by side on and op held 4.2 fF, which the latch must overcome as it
# regenerates. The clock has vss beside it, because the output latch's outb held 6.5 fF to it.
COMPARATOR_TRACKS = ("ckb", "VSS", "outb", "x", "VSS", "on", "VDDA", "op", "VSS", "p", "VDDA", "q", "VDDA")

# (column, device, gate, a, b, slots of gate, a and b); a-terminals of the nmos leave the block
COMPARATOR_NMOS = [
    (0, "xcmp.reset", "ckb", "VSS", "p", (0,), (4,), (2,)),
    (1, "xcmp.latch_n", "op", "VSS", "on", (2,), (4,), (0,)),
    (2, "xcmp.reset", "ckb", "VSS", "on", (0,), (1,), (3,)),
    (3, "xcmp.reset", "ckb", "VSS", "x", (2,), (1, 3), (0, 4)),
    (4, "xcmp.reset", "ckb", "VSS", "op", (4,), (3,), (1,)),
    (5, "xcmp.latch_n", "on", "VSS", "op", (2,), (0,), (4,)),
    (6, "xcmp.reset", "ckb", "VSS", "q", (4,), (0,), (2,)),
]
# each column's pmos bottom up; the input pair is a quad crossed between columns 2 and 4, and its
# gates leave the block upwards
COMPARATOR_PMOS = [
    (0, [("xcmp.load", "p", "VDDA", "VDDA", (2,), (0,), (0,))]),
    (1, [("xcmp.latch_p", "op", "p", "on", (2,), (4,), (0,))]),
    (2, [("xcmp.input_half", "c2", "x", "p", (0,), (1,), (2,)),
         ("xcmp.input_half", "c1", "x", "q", (1,), (1,), (3,))]),
    (3, [("xcmp.xtail", "ckb", "VDDA", "x", (2,), (1, 3), (0, 4))]),
    (4, [("xcmp.input_half", "c1", "x", "q", (4,), (3,), (2,)),
         ("xcmp.input_half", "c2", "x", "p", (3,), (3,), (1,))]),
    (5, [("xcmp.latch_p", "on", "q", "op", (2,), (0,), (4,))]),
    (6, [("xcmp.load", "q", "VDDA", "VDDA", (2,), (4,), (4,))]),
]
COMPARATOR_OUTSIDE = {"VSS", "VDDA", "c1", "c2", "ckc", "ramp", "CMP", "sn", "rb"}


class Stub:
    """A metal3 stub from a pin to the channel of the comparator, or out of the block."""

    def __init__(self, net, x, y, layer, side, pad, nearest=False):
        self.net, self.x, self.y, self.layer, self.side, self.pad = net, x, y, layer, side, pad
        self.nearest = nearest


def comparator():
    chip = CHIP
    pitch = COMPARATOR_PITCH
    bottom_height = 3.78
    tracks = [bottom_height + 1.2 + k * TRACK_PITCH for k in range(len(COMPARATOR_TRACKS))]
    top_y = tracks[-1] + 1.6

    # stdcells: each gate of the output latch beside the latch half whose output it reads, which
    # keeps on and op short
    left = stdrow([("sg13g2_nand3_1", {"Y": "outb", "A": "rb", "B": "CMP", "C": "ramp"}),
                   ("sg13g2_nand2_1", {"Y": "rb", "A": "on", "B": "ramp"})], "VDDA", "VSS")
    right = stdrow([("sg13g2_nand2_1", {"Y": "sn", "A": "op", "B": "ramp"}),
                    ("sg13g2_nand2_1", {"Y": "CMP", "A": "sn", "B": "outb"}),
                    ("sg13g2_inv_1", {"Y": "ckb", "A": "ckc"})], "VDDA", "VSS")
    columns_x = left.width + 1.75 + 1.8
    axis = columns_x + 3 * pitch + 1.125
    tap_left, tap_right = columns_x - 1.8, columns_x + 6 * pitch + 2.25 + 0.8
    right_x = tap_right + 1.8
    op_x = right_x + next(p.x0 for p in right.pins if p.net == "op")
    on_x = next(p.x0 for p in left.pins if p.net == "on")
    left_x = nm(2 * axis - on_x - op_x) / 1000
    if left_x + left.width > tap_left - 0.8:
        raise RuntimeError("comparator: the reset gate's row overlaps its tap")
    shift = -min(left_x, 0.0)
    columns_x, axis, tap_left, tap_right = columns_x + shift, axis + shift, tap_left + shift, tap_right + shift
    left_x, right_x = left_x + shift, right_x + shift

    stubs, placed = [], []

    def column(index):
        return columns_x + index * pitch

    def terminals(block, x, y, nets, slots, sides):
        gate, a, b = block.pins
        pads = ("up", "down", None)
        for pin, net, picks, side, pad in zip((gate, a, b), nets, slots, sides, pads):
            for slot in picks:
                stubs.append(Stub(net, nm(x + SLOTS[slot]) / 1000, y + pin.y, pin.layer, side, pad))

    # nmos, tops level with the stdcells
    for index, key, gate, a, b, gate_slots, a_slots, b_slots in COMPARATOR_NMOS:
        block = device(key, gate, a, b)
        x, y = column(index), bottom_height - block.height
        placed.append((block, x, y))
        terminals(block, x, y, (gate, a, b), (gate_slots, a_slots, b_slots), ("up", "down", "up"))

    # pmos, stacked from the row's foot
    for index, stack in COMPARATOR_PMOS:
        y = top_y
        for key, gate, a, b, gate_slots, a_slots, b_slots in stack:
            block = device(key, gate, a, b)
            x = column(index)
            placed.append((block, x, y))
            gate_side = "up" if gate in COMPARATOR_OUTSIDE else "down"
            terminals(block, x, y, (gate, a, b), (gate_slots, a_slots, b_slots), (gate_side, "down", "down"))
            y += block.height + 1.6
    top_height = max(block.height + y - top_y for block, _, y in placed if y >= top_y)

    # taps carry vss and vdda into the channel and out of the block
    for kind, net, y in (("ptap1", "VSS", 1.4), ("ntap1", "VDDA", top_y + 1.0)):
        for x in (tap_left, tap_right):
            block = tap(kind, net)
            placed.append((block, x, y))
            # the vdda tap stops at its nearest track, clear of the vss tap's stub below it
            for side in ("up", "down"):
                stubs.append(Stub(net, x + 0.5, y + 0.5, "Metal1", side, side, nearest=net == "VDDA"))

    # stdcells: rails out at their end fillers, on, op, ckb and outb into the channel
    for row, x in ((left, left_x), (right, right_x)):
        placed.append((row, x, 0.0))
        for pin in row.pins:
            if pin.net in ("VSS", "VDDA"):
                continue
            side = "down" if pin.net in COMPARATOR_OUTSIDE else "up"
            stubs.append(Stub(pin.net, x + pin.x0, pin.y, pin.layer, side, side))
        stubs.append(Stub("VSS", x + 0.48, 0.0, "Metal1", "down", "down"))
        stubs.append(Stub("VDDA", x + row.width - 0.48, bottom_height, "Metal1", "down", "down"))

    width = right_x + right.width
    height = top_y + top_height

    # which stubs stay inside, and the track each one ends on
    levels = {}
    for level, net in enumerate(COMPARATOR_TRACKS):
        levels.setdefault(net, []).append(level)
    inside, outside = [], []
    for stub in stubs:
        rising = stub.y < tracks[0]
        if stub.net in levels and (stub.side == "up") == rising:
            picks = levels[stub.net]
            if stub.nearest:
                picks = [min(picks)] if rising else [max(picks)]
            stub.end = tracks[max(picks)] if rising else tracks[min(picks)]
            # the tracks that the stub passes, each joined to it by a via
            stub.levels = [level for level in picks
                           if min(stub.y, stub.end) - 1e-6 <= tracks[level] <= max(stub.y, stub.end) + 1e-6]
            inside.append(stub)
        elif stub.net in COMPARATOR_OUTSIDE and stub.side != ("up" if rising else "down"):
            outside.append(stub)
        else:
            raise RuntimeError(f"comparator: stub of {stub.net} at {stub.x:.3f} leads nowhere")

    # no two nets' stubs side by side over the same height
    spans = [(s.net, s.x, min(s.y, s.end), max(s.y, s.end)) for s in inside]
    spans += [(s.net, s.x, 0.0, s.y) if s.side == "down" else (s.net, s.x, s.y, height) for s in outside]
    for (net_a, xa, low_a, high_a), (net_b, xb, low_b, high_b) in itertools.combinations(spans, 2):
        if net_a != net_b and abs(xa - xb) < STUB_PITCH - 1e-6 and low_a < high_b + 0.3 and low_b < high_a + 0.3:
            raise RuntimeError(f"comparator: stubs of {net_a} and {net_b} collide near x {xa:.3f}")

    # trunks over every stub that reaches them; ckb spans both stdcell rows alike
    reach = {}
    for stub in inside:
        for level in stub.levels:
            reach.setdefault(level, []).append(stub.x)
    clock = [s.x for s in inside if s.net == "ckb"]
    reach[COMPARATOR_TRACKS.index("ckb")] += [2 * axis - min(clock)]

    def draw(x, y):
        for block, bx, by in placed:
            block.draw(x + bx, y + by)
        wells = [(bx, block) for block, bx, by in placed if by >= top_y and block.well == "NWell"]
        chip.box("NWell", x + min(bx for bx, _ in wells) - 0.6, y + top_y - 0.45,
                 x + max(bx + block.width for bx, block in wells) + 0.6, y + top_y + top_height + 0.45)
        for stub in inside:
            sx, sy, end = x + stub.x, y + stub.y, y + stub.end
            if stub.layer == "Metal1":
                chip.via("Via1", sx, sy)
                if stub.pad == "up":
                    chip.box("Metal2", sx - 0.1, sy - 0.145, sx + 0.1, sy + 0.575)
                else:
                    chip.box("Metal2", sx - 0.1, sy - 0.575, sx + 0.1, sy + 0.145)
            chip.via("Via2", sx, sy)
            chip.box("Metal3", sx - 0.1, min(sy, end) - 0.145, sx + 0.1, max(sy, end) + 0.145)
            for level in stub.levels:
                chip.via("Via3", sx, y + tracks[level])
        for level, xs in reach.items():
            chip.box("Metal4", x + min(xs) - 0.2, y + tracks[level] - 0.15, x + max(xs) + 0.2, y + tracks[level] + 0.15)

    pins = [Pin(s.net, s.x, s.x, s.y, s.layer, fixed=True, side=s.side) for s in outside]
    block = Block(width, height, draw, pins)
    block.axis = axis
    return block


class Row:
    def __init__(self, columns, x0, well=None, gap=ROW_GAP):
        self.columns = [c if isinstance(c, list) else [c] for c in columns]
        self.x0, self.well, self.gap = x0, well, gap
        self.placed = []
        cursor = x0
        self.height = 0.0
        for column in self.columns:
            width = max(b.width for b in column)
            stack = 0.0
            for block in column:
                self.placed.append((block, cursor, stack))
                stack += block.height + 1.6
            self.height = max(self.height, stack - 1.6)
            cursor += width + gap
        self.x1 = cursor - gap
        self.y = None


def allocate(pin, taken_lists, span, opposite=()):
    def free(x):
        for other_x, other_net, _, _ in opposite:
            if other_net == pin.net and 1e-6 < abs(other_x - x) < STUB_PITCH:
                return False
        for taken in taken_lists:
            for other_x, other_net, low, high in taken:
                close = abs(other_x - x) < STUB_PITCH - 1e-6
                if close and (other_net != pin.net or abs(other_x - x) > 1e-6) \
                        and low < span[1] + 0.5 and span[0] < high + 0.5:
                    return False
        return True

    if pin.fixed:
        x = nm(pin.x0) / 1000
        if not free(x):
            raise RuntimeError(f"fixed pin of {pin.net} at {pin.x0:.2f} collides")
        return x
    steps = int((pin.x1 - pin.x0) / 0.05) + 1
    for k in range(steps):
        x = nm(pin.x0 + k * 0.05) / 1000
        if free(x):
            return x
    raise RuntimeError(f"no room for a stub of {pin.net} in {pin.x0:.2f}..{pin.x1:.2f}")


# The comparator clock runs from the front end's and3_1 past the whole right strip. An empty track
# on each side of its trunks and 1.1 um on each side of its riser keep its load at 30 fF; at 0.3
# and 0.4 um from both supplies it held 63 fF, and its slower edge lengthened every evaluation.
CLEARED = {"ckc"}


# The comparator clock's track sorts between the supplies, because in its alphabetical place
# beside chgb it held 8.7 fF to that steering gate, which every evaluation would kick.
def track_key(net):
    return "VDDA~" if net == "ckc" else net


# a stub from below must end under a stub from above at the same place
def track_order(channel):
    lower = {net: set() for net in channel.nets}
    for x_low, net_low in channel.below:
        for x_high, net_high in channel.above:
            if net_low != net_high and abs(x_low - x_high) < STUB_PITCH - 1e-6:
                lower[net_high].add(net_low)
    order = []
    pending = sorted(channel.nets, key=track_key)
    while pending:
        ready = [net for net in pending if not (lower[net] - set(order))]
        if not ready:
            raise RuntimeError(f"cyclic stubs in a channel among {pending}")
        order.append(ready[0])
        pending.remove(ready[0])
    return order


def build(chip, rows, channels_x, array):
    # pins to channels: channel k lies below row k, channel k + 1 above it
    nrows = len(rows)
    channels = [Channel(*channels_x[k]) for k in range(nrows + 1)]
    row_pins = []
    for r, row in enumerate(rows):
        pins = []
        for block, bx, by in row.placed:
            for pin in block.pins:
                placed = pin.moved(bx, by)
                side = pin.side
                placed.forced = side is not None
                if side is None:
                    side = "up" if placed.y > row.height / 2 else "down"
                placed.side = side
                placed.channel = r + 1 if side == "up" else r
                pins.append(placed)
        row_pins.append(pins)

    # stub positions, fixed pins first
    row_taken = [[] for _ in rows]
    order = [(r, pin) for r, pins in enumerate(row_pins) for pin in pins]
    middle = {id(pin): abs(pin.y - rows[r].height / 2) for r, pin in order}
    for r, pin in sorted(order, key=lambda item: (not item[1].fixed, -middle[id(item[1])], item[1].x0)):
        sides = [pin.side] if pin.forced else [pin.side, "down" if pin.side == "up" else "up"]
        for attempt, side in enumerate(sides):
            channel = r + 1 if side == "up" else r
            span = (pin.y, rows[r].height) if side == "up" else (0.0, pin.y)
            try:
                same = channels[channel].from_below if side == "up" else channels[channel].from_above
                other = channels[channel].from_above if side == "up" else channels[channel].from_below
                x = allocate(pin, [row_taken[r], same], span, other)
                break
            except RuntimeError:
                if attempt == len(sides) - 1:
                    raise
        pin.x, pin.side, pin.channel = nm(x) / 1000, side, channel
        row_taken[r].append((pin.x, pin.net) + span)
        (channels[channel].from_below if side == "up" else channels[channel].from_above).append(
            (pin.x, pin.net, -1e9, 1e9))
        channels[channel].below.append((pin.x, pin.net)) if side == "up" else channels[channel].above.append((pin.x, pin.net))
        channels[channel].nets.setdefault(pin.net, []).append(pin.x)

    # drops from the array join the channel above the array
    top_channel = next(k for k in range(nrows + 1) if channels_x[k][0] == 0.0)

    # heights, bottom up
    y = 0.0
    for k in range(nrows + 1):
        channel = channels[k]
        slots, place = 0, {}
        for net in track_order(channel):
            if net in CLEARED and slots:
                slots += 1
            place[net] = slots
            slots += 2 if net in CLEARED else 1
        if place and max(place, key=place.get) in CLEARED:
            slots -= 1
        floor = y
        if k == top_channel:
            # the trunks may run on metal4 under the array's vss bottom plates; only the row above must clear it
            floor = max(y, array["top"] + 2.0 - (max(slots - 1, 0) * TRACK_PITCH + 2.8))
        channel.y0 = floor + 1.2
        channel.tracks = {net: channel.y0 + slot * TRACK_PITCH for net, slot in place.items()}
        channel.y1 = channel.y0 + max(slots - 1, 0) * TRACK_PITCH + 1.6
        y = channel.y1
        if k < nrows:
            rows[k].y = y
            y += rows[k].height
    total_height = y

    # risers for nets in more than one channel, and for the array nets
    spans = {}
    for k, channel in enumerate(channels):
        for net in channel.nets:
            spans.setdefault(net, []).append(channel.tracks[net])
    risers = {}
    # The comparator's outside nets rise left of it, so no riser crosses its channel. Vdda keeps
    # the clock's riser from ramp's, the steering switch's gate, and c1 and c2 rise clear of all
    # three, because beside the clock's riser ramp held 16 fF to ckc and C1 7 fF.
    special = {"VSS": 133.4, "ckc": 134.8, "VDDA": 136.2, "ramp": 137.1, "CMP": 138.2, "c1": 139.4, "c2": 140.1}
    next_x = 140.8
    for net in sorted(spans, key=lambda n: (n not in special, n)):
        if len(spans[net]) < 2 and net not in special:
            continue
        if net in special:
            risers[net] = special[net]
        else:
            risers[net] = next_x
            next_x += RISER_PITCH

    # draw rows
    for r, row in enumerate(rows):
        for block, bx, by in row.placed:
            block.draw(bx, row.y + by)
        wells = [(bx, by, block) for block, bx, by in row.placed if block.well == "NWell"]
        if wells:
            x0 = min(bx for bx, _, _ in wells) - 0.6
            x1 = max(bx + b.width for bx, _, b in wells) + 0.6
            chip.box("NWell", x0, row.y - 0.45, x1, row.y + row.height + 0.45)

    # stubs and vias
    for r, pins in enumerate(row_pins):
        for pin in pins:
            py = rows[r].y + pin.y
            ty = channels[pin.channel].tracks[pin.net]
            if pin.layer == "Metal1":
                chip.via("Via1", pin.x, py)
                if pin.side == "up":
                    chip.box("Metal2", pin.x - 0.1, py - 0.145, pin.x + 0.1, py + 0.575)
                else:
                    chip.box("Metal2", pin.x - 0.1, py - 0.575, pin.x + 0.1, py + 0.145)
            chip.via("Via2", pin.x, py)
            chip.box("Metal3", pin.x - 0.1, min(py, ty) - 0.145, pin.x + 0.1, max(py, ty) + 0.145)
            chip.via("Via3", pin.x, ty)

    # trunks
    for channel in channels:
        for net, xs in channel.nets.items():
            ty = channel.tracks[net]
            xs = list(xs)
            if net in risers:
                xs.append(risers[net])
            x0, x1 = min(xs) - 0.2, max(xs) + 0.2
            if x1 - x0 < 0.6:
                x0, x1 = (x0 + x1) / 2 - 0.3, (x0 + x1) / 2 + 0.3
            chip.box("Metal4", x0, ty - 0.15, x1, ty + 0.15)
            if net in risers:
                chip.via("Via4", risers[net], ty)

    # array drops and the risers
    ends = {net: list(ys) for net, ys in spans.items()}
    drop(chip, array["c1"], risers["c1"], "c1")
    drop(chip, array["c2"], risers["c2"], "c2")
    ends["c1"].append(array["c1"][1])
    ends["c2"].append(array["c2"][1])
    vx, vy = array["vss"]
    chip.box("Metal5", vx - 0.5, vy - 1.5, risers["VSS"] + 0.15, vy + 1.5)
    ends["VSS"].append(vy)
    for net, x in risers.items():
        ys = ends[net]
        chip.box("Metal5", x - 0.15, min(ys) - 0.25, x + 0.15, max(ys) + 0.25)
    return channels, risers, total_height


def main():
    global CHIP
    chip = CHIP = Chip()
    array = cap_array(chip)
    right = 134.0

    def dev(key, gate, a, b):
        return device(key, gate, a, b)

    def half(key, parts, gate, a, b):
        model, w, l, ng = SIZES[key]
        counts = [ng // parts + (1 if k < ng % parts else 0) for k in range(parts)]
        return [mos(model, round(w * c / ng, 3), l, c, gate, a, b) for c in counts]

    ptap = lambda: tap("ptap1", "VSS")
    ntap = lambda: tap("ntap1", "VDDA")

    # right strip, bottom up
    bits = []
    for k in range(6):
        bits += [dev("xrs.bit", f"on{k}", f"o{k}", "sum"), dev("xrs.bit", f"off{k}", f"o{k}", "VSS")]
    switch_nmos = Row([ptap(), dev("xrs.xmso", "ramp", "sum", "c2"), dev("xrs.xmsd", "rampb", "sum", "VSS"), ptap(),
                       dev("xrs.xgnd", "nsk", "VSS", "nsk"), dev("xrs.xgnd", "nsk", "VSS", "lg"),
                       dev("xrs.xgf", "VBC", "lg", "VDDA"), ptap()],
                      right)
    bit_nmos = Row([ptap()] + bits[:6] + [ptap()] + bits[6:] + [ptap()], right)
    trim_cells = stdrow([("sg13g2_inv_1", {"Y": "pdb", "A": "PD"})]
                        + [cell for k in range(5, -1, -1)
                           for cell in (("sg13g2_nand2_1", {"Y": f"off{k}", "A": f"T{k}", "B": "pdb"}),
                                        ("sg13g2_inv_1", {"Y": f"on{k}", "A": f"off{k}"}))],
                        "VDDA", "VSS")
    front_a = stdrow([("sg13g2_nor2_1", {"Y": "rstn", "A": "CLR", "B": "PD"}),
                      ("sg13g2_dfrbp_1", {"Q": "evq", "CLK": "EVT", "D": "ARM", "RESET_B": "rstn"}),
                      ("sg13g2_or2_1", {"X": "calhold", "A": "CALGO", "B": "calq"}),
                      ("sg13g2_dfrbp_1", {"Q": "calq", "CLK": "CLK", "D": "calhold", "RESET_B": "rstn"}),
                      ("sg13g2_nor2_1", {"Y": "begn", "A": "evq", "B": "calq"})], "VDDD", "VSS")
    front_b = stdrow([("sg13g2_dfrbp_1", {"Q": "endq", "Q_N": "endqn", "CLK": "CLK", "D": "SYNC", "RESET_B": "rstn"}),
                      ("sg13g2_inv_1", {"Y": "BEG", "A": "begn"}),
                      ("sg13g2_inv_1", {"Y": "rst1", "A": "BEG"}),
                      ("sg13g2_nand2_1", {"Y": "chgb", "A": "BEG", "B": "endqn"}),
                      ("sg13g2_inv_1", {"Y": "chg", "A": "chgb"}),
                      ("sg13g2_buf_1", {"X": "ramp", "A": "endq"}),
                      ("sg13g2_buf_1", {"X": "rampb", "A": "endqn"}),
                      ("sg13g2_inv_1", {"Y": "cmpn", "A": "CMP"}),
                      ("sg13g2_and3_1", {"X": "ckc", "A": "CLK", "B": "endq", "C": "cmpn"})], "VDDD", "VSS")
    # above the array: front end and the capacitor switches in one row
    front_row = Row([ptap(), front_a, front_b, ptap(), dev("xint.xmdump", "VDDA", "idump", "VSS"),
                                        ptap(), dev("xint.xmr1", "rst1", "VSS", "c1"),
                                        dev("xint.xmr2", "rampb", "VSS", "c2"), ptap()],
                    0.0, gap=2.0)

    right_rows = [Row([comparator()], 139.0), switch_nmos, bit_nmos, Row([trim_cells], right)]

    # top band, bottom up
    cascodes = half("xint.xmi1c", 4, "VBCS", "si1", "xi1")
    # 136 slots in point-symmetric pairs; two i1 fingers take the slots that the odd groups leave
    sources = source_row([("si1", SIZES["xint.xmi1"][3] - 2), ("sb", SIZES["xrs.xmb"][3]), ("n5", SIZES["xrs.xmt"][3]),
                          ("nsk", SIZES["xrs.xgs"][3])],
                         "VBP", "VDDA", ("si1", 2))
    source_band = Row([ntap(), cascodes[0], ntap(), cascodes[1], ntap(), cascodes[2], ntap(), cascodes[3], ntap(),
                       device("xint.xmsc", "chgb", "xi1", "c1"), device("xint.xmsd", "chg", "xi1", "idump"), ntap(),
                       device("xrs.xmbc", "VBCS", "sb", "sum"), ntap(), sources],
                      0.0)
    ladder = [("n5", "o5", "leg"), ("n5", "n4", "series"), ("n4", "o4", "leg"), ("n4", "n3", "series"),
              ("n3", "o3", "leg"), ("n3", "n2", "series"), ("n2", "o2", "leg"), ("n2", "n1", "series"),
              ("n1", "o1", "leg"), ("n1", "n0", "series"), ("n0", "o0", "leg"), ("n0", "VSS", "leg")]
    # the ladder in two rows, msb half below, so neither is wider than the array
    ladder_rows = []
    for part in (ladder[:6], ladder[6:]):
        blocks = [ntap()]
        for a, b, kind in part:
            # a tap beside every device keeps each finger within the latch-up rule's 20 um of a tie
            blocks.append(device(f"xrs.ladder_{kind}", "lg", a, b, b_side="down"))
            blocks.append(ntap())
        ladder_rows.append(Row(blocks, 0.0))

    rows = right_rows + [front_row, source_band] + ladder_rows
    width_right = max(r.x1 for r in rows) + 1.0
    channels_x = []
    for k in range(len(rows) + 1):
        full = k >= len(right_rows)
        channels_x.append((0.0 if full else right - 1.0, width_right))
    channels, risers, height = build(chip, rows, channels_x, array)

    # port labels on the risers, or on the trunk where a port needs none
    ports = ["EVT", "CLK", "ARM", "CALGO", "SYNC", "CLR", "PD", "T0", "T1", "T2", "T3", "T4", "T5",
             "VBP", "VBC", "VBCS", "BEG", "CMP", "VDDA", "VDDD", "VSS"]
    for port in ports:
        if port in risers:
            ys = [c.tracks[port] for c in channels if port in c.tracks]
            chip.label("Metal5", port, risers[port], ys[0])
            continue
        channel = next(c for c in channels if port in c.tracks)
        chip.label("Metal4", port, channel.nets[port][0], channel.tracks[port])

    for cell in list(chip.ly.top_cells()):
        if cell.cell_index() != chip.top.cell_index():
            cell.prune_cell()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    chip.ly.write(OUTPUT)
    bbox = chip.top.bbox()
    print(f"tdc_channel: {bbox.width() / 1000:.1f} x {bbox.height() / 1000:.1f} um, {OUTPUT}")


if __name__ == "__main__":
    main()
