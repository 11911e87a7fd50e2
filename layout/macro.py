"""What the macros' scripts share: drawn leaves placed from their GDS, a channel of met4 tracks
with met3 risers from the leaves' pads and the core's ports, rails, pins and the output."""

import os
from collections import defaultdict

import klayout.db as db

from kit import CUTS, LABEL as KIT_LABEL, LAYERS, SPACE, check_grid, check_spacing, picture, save

HERE = os.path.dirname(os.path.abspath(__file__))
BUILD = os.path.join(HERE, "..", "build", "layout")

METAL = {n: LAYERS[f"met{n}"] for n in (1, 2, 3, 4)}
LABEL = {n: KIT_LABEL[f"met{n}"] for n in (1, 2, 3, 4)}
VIA = {n: LAYERS[f"via{n}"] for n in (2, 3)}          # via2 joins met2 and met3, via3 met3 and met4
VIA_SIZE = {n: CUTS[f"via{n}"][0] for n in (2, 3)}

# All coordinates in nm, on the 5 nm grid.
RAIL = 4000                  # VDD and VSS rails on met4 along the long edges
EDGE = RAIL + 2000           # from the macro's edge to the leaves
TRACK, TRACK_SPACE = 800, 800  # channel tracks on met4
STUB = 600                   # met3 risers from the pads to the tracks
CLEAR = 1500                 # a riser's clearance from the core's own met3
GAP = 3000                   # between the leaves and the channel

# the least space on the macro's own metals, in nm
MACRO_SPACE = {"met3": SPACE["met3"], "met4": 300}


def read_leaf(layout, name):
    """The leaf's cell read into layout from build/layout, and its port labels by name."""
    path = os.path.join(BUILD, f"{name}.gds")
    if not os.path.exists(path):
        raise SystemExit(f"{path} is missing: make layout draws the leaves first")
    before = {cell.cell_index() for cell in layout.each_cell()}
    layout.read(path)
    cells = [cell for cell in layout.each_cell() if cell.cell_index() not in before and cell.name == name]
    if len(cells) != 1:
        raise SystemExit(f"{path} holds no cell {name}")
    ports = {}
    for level, spec in LABEL.items():
        for shape in cells[0].shapes(layout.layer(*spec)).each():
            if shape.is_text():
                ports[shape.text.string] = (level, shape.text.x, shape.text.y)
    return cells[0], ports


class Macro:
    """One macro cell: its leaves, its own shapes by layer (and by net on met3 and met4, for the
    spacing check), the channel's tracks and the x of every riser on each track."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.shapes = {}
        self.wires = defaultdict(lambda: defaultdict(db.Region))
        self.track_y = {}
        self.spans = defaultdict(list)
        self.taken = []
        self.labels = []
        self.cells = {}

    def box(self, level, x0, y0, x1, y1, net=None, layer=None):
        spec = layer or METAL[level]
        shape = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.shapes.setdefault(spec, db.Region()).insert(shape)
        if layer is None and level in (3, 4):
            self.wires[f"met{level}"][net].insert(shape)

    def via(self, level, x, y, net):
        """A via with its landing pads on both metals (two cuts where a pad is 800 nm wide)."""
        half = VIA_SIZE[level] // 2
        for dx in (-200, 200):
            self.box(None, x + dx - half, y - half, x + dx + half, y + half, layer=VIA[level])
        self.box(level, x - 400, y - 300, x + 400, y + 300, net)
        self.box(level + 1, x - 400, y - 300, x + 400, y + 300, net)

    def leaf(self, name):
        return Leaf(self, name)

    def channel(self, y, nets):
        """Tracks for nets from y up; returns the channel's top."""
        for i, net in enumerate(nets):
            self.track_y[net] = y + TRACK // 2 + i * (TRACK + TRACK_SPACE)
        return y + len(nets) * (TRACK + TRACK_SPACE)

    def rise(self, net, x, y_pad):
        """A met3 riser from a pad at (x, y_pad) to the net's track, with a via3 onto it."""
        y = self.track_y[net]
        self.box(3, x - STUB // 2, min(y_pad, y), x + STUB // 2, max(y_pad, y), net)
        self.via(3, x, y, net)
        self.spans[net].append(x)
        self.taken.append(x)

    def pads(self, leaf, ports):
        """Risers from the leaf's met3 pads, ports mapping each port to its net."""
        for port, net in ports.items():
            level, x, y = leaf.port(port)
            if level != 3:
                raise SystemExit(f"{leaf.cell.name}: port {port} is not on met3")
            self.rise(net, x, y)

    def core_riser(self, core, port, net):
        """A met3 riser from the net's track onto the core's met2 port track by a via2, in the
        first column along the port's track that is clear of the core's own met3 and of other
        risers."""
        level, x_label, y_label = core.port(port)
        if level != 2:
            raise SystemExit(f"{core.cell.name}: port {port} is not on met2")
        track = [p.bbox() for p in core.region(2).merged().each() if p.bbox().contains(db.Point(x_label, y_label))]
        if not track:
            raise SystemExit(f"{core.cell.name}: no met2 under the label {port}")
        core_met3 = core.region(3)
        y = self.track_y[net]
        above = y_label > y
        left, right = track[0].left + 1000, track[0].right - 1000
        for x in range(left, right, 250):
            lane = db.Box(x - STUB // 2 - CLEAR, y, x + STUB // 2 + CLEAR, y_label + (1000 if above else -1000))
            if (db.Region(lane) & core_met3).is_empty() and all(abs(x - other) > STUB + CLEAR for other in self.taken):
                self.box(3, x - STUB // 2, y, x + STUB // 2, y_label + (300 if above else -300), net)
                self.box(None, x - 100, y_label - 100, x + 100, y_label + 100, layer=VIA[2])
                self.box(2, x - 300, y_label - 300, x + 300, y_label + 300)
                self.via(3, x, y, net)
                self.spans[net].append(x)
                self.taken.append(x)
                return x
        raise SystemExit(f"{core.cell.name}: no free column to reach {port}")

    def edge(self, net, x_via, x_edge):
        """The net's track carried on met3 from a via3 at x_via to the macro's edge at x_edge."""
        y = self.track_y[net]
        self.via(3, x_via, y, net)
        self.box(3, min(x_via, x_edge), y - 400, max(x_via, x_edge), y + 400, net)
        self.spans[net].append(x_via)

    def rails(self, width, height):
        """VDD's rail on the left edge, VSS's on the right, both on met4, joined to their tracks."""
        self.box(4, 0, 0, RAIL, height, "VDD")
        self.box(4, width - RAIL, 0, width, height, "VSS")
        self.spans["VDD"].append(RAIL // 2)
        self.spans["VSS"].append(width - RAIL // 2)

    def edges(self, width, height, stage, bias, pin_side):
        """The rails, VMID and OUT carried to the left and right edges, PIN to the edge on
        pin_side, the TUNE pins down to the bottom edge, the tracks, and each pin's label."""
        self.rails(width, height)
        self.edge("VMID", EDGE - 1000, 0)
        self.edge("OUT", width - EDGE + 1000, width)
        _, x_pin, y_pin = stage.port("PIN")
        x_edge = 0 if pin_side == "left" else width
        self.box(3, min(x_edge, x_pin), y_pin - 500, max(x_edge, x_pin), y_pin + 500, "PIN")
        tune = [(port, *bias.port(port)[1:]) for port in ("TUNE0", "TUNE1", "TUNE2")]
        for port, x, y in tune:
            self.box(3, x - 500, 0, x + 500, y, port)
        self.tracks()

        self.pin(3, "PIN", 300 if pin_side == "left" else width - 300, y_pin)
        self.pin(3, "VMID", 300, self.track_y["VMID"])
        self.pin(3, "OUT", width - 300, self.track_y["OUT"])
        self.pin(4, "VDD", RAIL // 2, height - 1000)
        self.pin(4, "VSS", width - RAIL // 2, height - 1000)
        for port, x, _ in tune:
            self.pin(3, port, x, 300)

    def tracks(self):
        """Each track from its leftmost to its rightmost riser."""
        for net, xs in self.spans.items():
            y = self.track_y[net]
            self.box(4, min(xs) - 400, y - TRACK // 2, max(xs) + 400, y + TRACK // 2, net)

    def pin(self, level, text, x, y):
        self.labels.append((level, text, x, y))

    def write(self, png, size, script):
        """Checks the macro's own shapes, writes build/layout/<name>.gds and its picture."""
        check_spacing(self.wires, MACRO_SPACE)
        for level, text, x, y in self.labels:
            self.top.shapes(self.layout.layer(*LABEL[level])).insert(db.Text(text, x, y))
        for spec, region in self.shapes.items():
            self.top.shapes(self.layout.layer(*spec)).insert(region.merged())
        check_grid(self.shapes)
        gds = os.path.join(BUILD, f"{self.name}.gds")
        save(self.layout, gds)
        picture(gds, png, *size, script)
        bbox = self.top.dbbox()
        print(f"{self.name}: {bbox.width():.2f} um x {bbox.height():.2f} um, {bbox.area():.0f} um2")


class Leaf:
    """A drawn leaf read from its GDS, with its port labels, placed once in the macro. A leaf that
    is placed twice is read once."""

    def __init__(self, macro, name):
        self.macro = macro
        if name not in macro.cells:
            macro.cells[name] = read_leaf(macro.layout, name)
        self.cell, self.ports = macro.cells[name]
        self.trans = db.Trans()
        self.box = self.cell.bbox()

    def place(self, x, y, rotation=0, mirror=False):
        """Puts the leaf, turned by rotation quarter turns and mirrored about the x axis first if
        asked, with its lower left corner at (x, y)."""
        turn = db.Trans(rotation, mirror, 0, 0)
        moved = self.cell.bbox().transformed(turn)
        self.trans = db.Trans(rotation, mirror, x - moved.left, y - moved.bottom)
        self.box = self.cell.bbox().transformed(self.trans)
        self.macro.top.insert(db.CellInstArray(self.cell.cell_index(), self.trans))

    def port(self, name):
        if name not in self.ports:
            raise SystemExit(f"{self.cell.name} has no port label {name}")
        level, x, y = self.ports[name]
        point = self.trans * db.Point(x, y)
        return level, point.x, point.y

    def region(self, level):
        return db.Region(self.cell.begin_shapes_rec(self.macro.layout.layer(*METAL[level]))).transformed(self.trans)

    @property
    def width(self):
        return self.box.width()

    @property
    def height(self):
        return self.box.height()
