"""The UNABAND macro: writes build/layout/unaband.gds and layout/unaband.png from the drawn leaves."""

import os

import klayout.db as db

from kit import check_grid, picture

HERE = os.path.dirname(os.path.abspath(__file__))
BUILD = os.path.join(HERE, "..", "build", "layout")
GDS = os.path.join(BUILD, "unaband.gds")
PNG = os.path.join(HERE, "unaband.png")

METAL = {1: (68, 20), 2: (69, 20), 3: (70, 20), 4: (71, 20)}
LABEL = {1: (68, 5), 2: (69, 5), 3: (70, 5), 4: (71, 5)}
VIA = {2: (69, 44), 3: (70, 44)}          # via2 joins met2 and met3, via3 met3 and met4
VIA_SIZE = {2: 200, 3: 200}

# All coordinates in nm, on the 5 nm grid.
RAIL = 4000                  # VDD and VSS rails on met4 along the long edges
EDGE = RAIL + 2000           # from the macro's edge to the leaves
TRACK, SPACE = 800, 800      # channel tracks on met4
STUB = 600                   # met3 risers from the pads to the tracks
CLEAR = 1500                 # a riser's clearance from the core's own met3
GAP = 3000                   # between the strip, the channel and the core

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("unaband")
shapes = {}


def box(layer, x0, y0, x1, y1):
    region = shapes.setdefault(layer, db.Region())
    region.insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(level, x, y):
    """A via with its landing pads on both metals (two cuts where a pad is 800 nm wide)."""
    half = VIA_SIZE[level] // 2
    for dx in (-200, 200):
        box(VIA[level], x + dx - half, y - half, x + dx + half, y + half)
    box(METAL[level], x - 400, y - 300, x + 400, y + 300)
    box(METAL[level + 1], x - 400, y - 300, x + 400, y + 300)


class Leaf:
    """A drawn leaf read from its GDS, with its port labels."""

    def __init__(self, name):
        path = os.path.join(BUILD, f"{name}.gds")
        if not os.path.exists(path):
            raise SystemExit(f"{path} is missing: make layout draws the leaves first")
        before = {cell.cell_index() for cell in layout.each_cell()}
        layout.read(path)
        cells = [cell for cell in layout.each_cell() if cell.cell_index() not in before and cell.name == name]
        if len(cells) != 1:
            raise SystemExit(f"{path} holds no cell {name}")
        self.cell = cells[0]
        self.box = self.cell.bbox()
        self.ports = {}
        for level, spec in LABEL.items():
            for shape in self.cell.shapes(layout.layer(*spec)).each():
                if shape.is_text():
                    self.ports[shape.text.string] = (level, shape.text.x, shape.text.y)
        self.origin = (0, 0)

    def place(self, x, y):
        """Puts the leaf's lower left corner at (x, y)."""
        self.origin = (x - self.box.left, y - self.box.bottom)
        top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(*self.origin)))

    def port(self, name):
        if name not in self.ports:
            raise SystemExit(f"{self.cell.name} has no port label {name}")
        level, x, y = self.ports[name]
        return level, x + self.origin[0], y + self.origin[1]

    def region(self, level):
        return db.Region(self.cell.begin_shapes_rec(layout.layer(*METAL[level]))).moved(*self.origin)

    @property
    def width(self):
        return self.box.width()

    @property
    def height(self):
        return self.box.height()


core = Leaf("unaband_core")
stage = Leaf("unaband_input")
bias = Leaf("unaband_bias")

# floorplan: the input stage and the bias in a strip under the core, one wiring channel between
NETS = ["IBF", "IBS", "INJ", "IB1", "VMID", "OUT", "VSS", "VDD"]
width = 2 * EDGE + max(core.width, stage.width + GAP + bias.width)
y_strip = 2000
stage.place(EDGE, y_strip)
bias.place(width - EDGE - bias.width, y_strip)
y_channel = y_strip + max(stage.height, bias.height) + GAP
track_y = {net: y_channel + TRACK // 2 + i * (TRACK + SPACE) for i, net in enumerate(NETS)}
y_core = y_channel + len(NETS) * (TRACK + SPACE) + GAP
core.place(EDGE, y_core)
height = y_core + core.height + 2000
spans = {net: [] for net in NETS}


def rise(net, x, y_pad, level=3):
    """A met3 riser from a pad at (x, y_pad) to the net's track, with a via3 onto it."""
    y = track_y[net]
    box(METAL[3], x - STUB // 2, min(y_pad, y), x + STUB // 2, max(y_pad, y))
    via(3, x, y)
    spans[net].append(x)


# leaf pads up to the channel
for leaf, ports in ((stage, {"INJ": "INJ", "IBF": "IBF", "IBS": "IBS", "VDD": "VDD", "VSS": "VSS"}),
                    (bias, {"IB1": "IB1", "IBF": "IBF", "IBS": "IBS", "VDD": "VDD", "VSS": "VSS"})):
    for port, net in ports.items():
        level, x, y = leaf.port(port)
        if level != 3:
            raise SystemExit(f"{leaf.cell.name}: port {port} is not on met3")
        rise(net, x, y)

# the core's ports from below: each riser lands by a via2 on the port's met2 track where the
# core has no met3 of its own nearby
core_met3 = core.region(3)
core_met2 = core.region(2)
taken = [x for xs in spans.values() for x in xs]


def core_riser(port, net):
    level, x_label, y_label = core.port(port)
    if level != 2:
        raise SystemExit(f"unaband_core: port {port} is not on met2")
    track = [p.bbox() for p in core_met2.merged().each() if p.bbox().contains(db.Point(x_label, y_label))]
    if not track:
        raise SystemExit(f"unaband_core: no met2 under the label {port}")
    left, right = track[0].left + 1000, track[0].right - 1000
    for x in range(left, right, 250):
        lane = db.Region(db.Box(x - STUB // 2 - CLEAR, track_y[net], x + STUB // 2 + CLEAR, y_label + 1000))
        if (lane & core_met3).is_empty() and all(abs(x - other) > STUB + CLEAR for other in taken):
            box(METAL[3], x - STUB // 2, track_y[net], x + STUB // 2, y_label + 300)
            box(VIA[2], x - 100, y_label - 100, x + 100, y_label + 100)
            box(METAL[2], x - 300, y_label - 300, x + 300, y_label + 300)
            via(3, x, track_y[net])
            spans[net].append(x)
            taken.append(x)
            return x
    raise SystemExit(f"unaband_core: no free column to reach {port}")


for port, net in (("IN", "INJ"), ("IB1", "IB1"), ("VMID", "VMID"), ("OUT", "OUT"), ("VSS", "VSS"), ("VDD", "VDD")):
    core_riser(port, net)

# rails and edge pins
box(METAL[4], 0, 0, RAIL, height)
box(METAL[4], width - RAIL, 0, width, height)
spans["VDD"].append(RAIL // 2)
spans["VSS"].append(width - RAIL // 2)

x_in = EDGE - 1000
via(3, x_in, track_y["VMID"])
box(METAL[3], 0, track_y["VMID"] - 400, x_in, track_y["VMID"] + 400)
spans["VMID"].append(x_in)
x_out = width - EDGE + 1000
via(3, x_out, track_y["OUT"])
box(METAL[3], x_out, track_y["OUT"] - 400, width, track_y["OUT"] + 400)
spans["OUT"].append(x_out)

level, x_pin, y_pin = stage.port("PIN")
box(METAL[3], 0, y_pin - 500, x_pin, y_pin + 500)
for port in ("TUNE0", "TUNE1", "TUNE2"):
    level, x, y = bias.port(port)
    box(METAL[3], x - 500, 0, x + 500, y)

# channel tracks, each from its leftmost to its rightmost riser
for net, xs in spans.items():
    box(METAL[4], min(xs) - 400, track_y[net] - TRACK // 2, max(xs) + 400, track_y[net] + TRACK // 2)

# pins, on the macro's edges
pins = [(3, "PIN", 300, y_pin), (3, "VMID", 300, track_y["VMID"]), (3, "OUT", width - 300, track_y["OUT"]),
        (4, "VDD", RAIL // 2, height - 1000), (4, "VSS", width - RAIL // 2, height - 1000)]
for port in ("TUNE0", "TUNE1", "TUNE2"):
    pins.append((3, port, bias.port(port)[1], 300))
for level, text, x, y in pins:
    top.shapes(layout.layer(*LABEL[level])).insert(db.Text(text, x, y))

# output
for spec, region in shapes.items():
    top.shapes(layout.layer(*spec)).insert(region.merged())
check_grid(shapes)
layout.write(GDS)

# picture, marked as made here
picture(GDS, PNG, 700, 1000, "layout/unaband.py")
bbox = top.dbbox()
print(f"unaband: {bbox.width():.2f} um x {bbox.height():.2f} um, {bbox.area():.0f} um2")
