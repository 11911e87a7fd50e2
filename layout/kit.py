"""What the layout scripts share: the kit's layers and cut sizes, the 5 nm grid, a drawing with
its devices (Drawing, Mos), the nets' spacing, grid and npc checks and the picture of a drawn cell."""

import os
import struct
import zlib
from collections import defaultdict

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# sky130 drawing layers (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
}
# pin labels: text on a metal's layer, datatype 5
LABEL = {name: (LAYERS[name][0], 5) for name in ("met1", "met2", "met3", "met4")}
# cut size and the space between cuts, in nm
CUTS = {"licon": (170, 170), "mcon": (170, 190), "via1": (150, 170), "via2": (200, 200),
        "via3": (200, 200), "via4": (800, 800)}
# the least space between two shapes of one layer, in nm, for the nets' spacing check
SPACE = {"li": 170, "met1": 140, "met2": 140, "met3": 300}

# device rows, in nm
SD, OPEN = 330, 300            # contacted and bare source/drain lengths
ENDCAP, HEAD = 130, 350        # poly past the diffusion; gate contact row from the diffusion edge
LOW = 1050                     # a second gate contact row, below the first
MIM_UNIT = 23200               # the MIM capacitor unit, 1.09 pF
NPC_LICON = 100                # npc round a contact on poly (licon.15)


def save(layout, gds):
    """Writes the GDS without the time of writing, so that the same drawing gives the same file
    and a sign-off run's record of its inputs still matches after the layout is drawn again."""
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(gds, options)


def grid(value):
    """Down to the 5 nm grid."""
    return int(value) // 5 * 5


def cut_array(name, x0, y0, x1, y1):
    """Cuts of the layer name spread evenly over a box: each cut's corners (x0, y0, x1, y1)."""
    size, space = CUTS[name]
    nx, ny = max(1, (x1 - x0 + space) // (size + space)), max(1, (y1 - y0 + space) // (size + space))
    ox = x0 + grid((x1 - x0 - nx * size - (nx - 1) * space) / 2)
    oy = y0 + grid((y1 - y0 - ny * size - (ny - 1) * space) / 2)
    return [(ox + i * (size + space), oy + j * (size + space), ox + i * (size + space) + size,
             oy + j * (size + space) + size) for i in range(nx) for j in range(ny)]


def cut_at(name, x, y):
    """One cut of the layer name centred on (x, y): its corners."""
    half = CUTS[name][0] // 2
    return x - half, y - half, x + half, y + half


def check_spacing(wires, space=SPACE):
    """Stop if a wire has no net, or two nets on one layer come closer than space (SPACE unless
    given); wires maps a layer to {net: db.Region}, a net of None for a shape drawn without one."""
    problems = []
    for layer, nets in sorted(wires.items()):
        if None in nets:
            problems.append(f"{layer} without a net")
        names = sorted(net for net in nets if net is not None)
        merged = {net: nets[net].merged() for net in names}
        for i, a in enumerate(names):
            near = merged[a].sized(space[layer] - 5)
            for b in names[i + 1:]:
                touch = near & merged[b]
                if not touch.is_empty():
                    problems.append(f"{layer}: {a} near {b} at {touch.bbox()}")
    if problems:
        raise SystemExit("nets too close:\n" + "\n".join(problems[:20]))


def check_grid(shapes):
    """Stop if any corner of the drawn shapes (a dict of db.Region) is off the 5 nm grid."""
    off_grid = [name for name, region in shapes.items() for polygon in region.each()
                for point in polygon.each_point_hull() if point.x % 5 or point.y % 5]
    if off_grid:
        raise SystemExit(f"off the 5 nm grid: {sorted(set(off_grid))}")


def check_npc(shapes):
    """Stop if a licon on poly is not inside the npc by NPC_LICON all round (the kit's licon.15,
    which the sign-off's DRC deck does not hold outside the core area)."""
    poly_licon = shapes["licon"] & shapes["poly"]
    short = poly_licon.sized(NPC_LICON) - shapes["npc"].merged()
    if not short.is_empty():
        raise SystemExit(f"npc less than {NPC_LICON} nm round a poly contact at {short.bbox()}")


def picture(gds, png, width, height, script):
    """The cell in gds drawn with the kit's layer colours into png, marked as made by script."""
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    with open(png, "rb") as file:
        data = file.read()
    text = f"Comment\0Made by {script} from build/layout/{os.path.basename(gds)}".encode()
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    with open(png, "wb") as file:
        file.write(data[:-12] + chunk + data[-12:])


class Drawing:
    """The shapes of one cell by layer, the wires of each net on the spaced layers (net None for a
    wire drawn without one) and the labels, each (layer, text, x, y)."""

    def __init__(self):
        self.shapes = defaultdict(db.Region)
        self.wires = defaultdict(lambda: defaultdict(db.Region))
        self.labels = []

    def box(self, name, x0, y0, x1, y1, net=None):
        shape = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.shapes[name].insert(shape)
        if name in SPACE:
            self.wires[name][net].insert(shape)

    def cuts(self, name, x0, y0, x1, y1):
        for corners in cut_array(name, x0, y0, x1, y1):
            self.box(name, *corners)

    def cut(self, name, x, y):
        self.box(name, *cut_at(name, x, y))

    def mim(self, x, y):
        """One MIM capacitor unit with its lower left corner at (x, y): the top plate (capm)
        joined by two rows of five via3 to a metal-4 cross on its centre lines."""
        mid = MIM_UNIT // 2
        self.box("capm", x, y, x + MIM_UNIT, y + MIM_UNIT)
        for k in range(5):
            self.cut("via3", x + mid, y + 1600 + k * 5000)
            self.cut("via3", x + 1600 + k * 5000, y + mid)
        self.box("met4", x + mid - 250, y + 1350, x + mid + 250, y + MIM_UNIT - 1350)
        self.box("met4", x + 1350, y + mid - 250, x + MIM_UNIT - 1350, y + mid + 250)

    def via1(self, x, y, net):
        """A via1 with its met1 and met2 pads."""
        self.cut("via1", x, y)
        self.box("met1", x - 130, y - 160, x + 130, y + 160, net)
        self.box("met2", x - 160, y - 130, x + 160, y + 130, net)

    def via2(self, x, y, net):
        """A via2 with its met2 and met3 pads."""
        self.cut("via2", x, y)
        self.box("met2", x - 200, y - 200, x + 200, y + 200, net)
        self.box("met3", x - 200, y - 200, x + 200, y + 200, net)

    def mos(self, x, y, w, parts, implant, top_head=None):
        return Mos(self, x, y, w, parts, implant, top_head)

    def head_bars(self, gates, head):
        """li and met1 over the gate contacts, one bar for each run of gates on one net."""
        runs = []
        for gate in gates:
            if runs and runs[-1][-1][2:] == gate[2:]:
                runs[-1].append(gate)
            else:
                runs.append([gate])
        for run in runs:
            x0, x1, net, side = run[0][0], run[-1][1], run[0][2], run[0][3]
            y = head(side)
            self.box("li", x0, y - 165, x1, y + 165, net)
            self.cuts("mcon", x0 + 100, y - 85, x1 - 100, y + 85)
            self.box("met1", x0, y - 145, x1, y + 145, net)
        return runs

    def check(self):
        """Stop on nets too close, a corner off the grid or a poly contact short of npc."""
        check_spacing(self.wires)
        check_grid(self.shapes)
        check_npc(self.shapes)

    def write(self, gds, name, trans=None):
        """The cell into gds, each layer merged, the implants' narrow gaps filled, and moved by
        trans if given. Returns the cell, which the drawing keeps."""
        self.layout = layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for layer, region in self.shapes.items():
            if layer in ("npc", "nsdm", "psdm"):
                region = region.sized(200).sized(-200)
            region = region.merged()
            cell.shapes(layout.layer(*LAYERS[layer])).insert(region.transformed(trans) if trans else region)
        for spec, text, x, y in self.labels:
            point = trans * db.Point(x, y) if trans else db.Point(x, y)
            cell.shapes(layout.layer(*spec)).insert(db.Text(text, point.x, point.y))
        os.makedirs(os.path.dirname(gds), exist_ok=True)
        save(layout, gds)
        return cell


class Mos:
    """Gates on one diffusion, drawn into a Drawing. parts alternate source/drain nets (None: bare)
    and gates (length, net, side of the gate contact: "top", "bottom" or "low", below "bottom").
    Source/drain contacts are met1 stripes."""

    def __init__(self, drawing, x, y, w, parts, implant, top_head=None):
        self.drawing = drawing
        self.y0, self.y1 = y, y + w
        self.top_head, self.bottom_head = top_head or self.y1 + HEAD, self.y0 - HEAD
        self.sd, self.gates = [], []
        for part in parts:
            if isinstance(part, tuple):
                self.gates.append((x, x + part[0], *part[1:]))
                x += part[0]
            else:
                self.sd.append((x, x + (SD if part else OPEN), part))
                x += SD if part else OPEN
        self.x0, self.x1 = self.sd[0][0], x
        box, cuts = drawing.box, drawing.cuts
        box("diff", self.x0, self.y0, self.x1, self.y1)
        box(implant, self.x0 - 125, self.y0 - 125, self.x1 + 125, self.y1 + 125)
        for x0, x1, net in self.sd:
            if net:
                cuts("licon", x0 + 80, self.y0 + 100, x1 - 80, self.y1 - 100)
                box("li", x0 + 80, self.y0 + 20, x1 - 80, self.y1 - 20, net)
                cuts("mcon", x0 + 80, self.y0 + 110, x1 - 80, self.y1 - 110)
                box("met1", x0 + 20, self.y0 + 80, x1 - 20, self.y1 - 80, net)
        for x0, x1, net, side in self.gates:
            head = self.head(side)
            box("poly", x0, min(head - 165, self.y0 - ENDCAP), x1, max(head + 165, self.y1 + ENDCAP))
            contacts = cut_array("licon", x0 + 80, head - 85, x1 - 80, head + 85)
            for corners in contacts:
                box("licon", *corners)
            # npc 20 nm past the poly, and NPC_LICON round the contacts: under 330 nm a gate's
            # one contact sits nearer its edges than 80 nm, so the npc reaches past the 20 nm
            box("npc", min(x0 - 20, contacts[0][0] - NPC_LICON), head - 185,
                max(x1 + 20, contacts[-1][2] + NPC_LICON), head + 185)

    def head(self, side):
        return {"top": self.top_head, "bottom": self.bottom_head, "low": self.y0 - LOW}[side]

    def pins(self, net):
        return [(x0 + x1) // 2 for x0, x1, name in self.sd if name == net]

    def gate_x(self, index):
        return grid(sum(self.gates[index][:2]) / 2)

    def bars(self):
        return self.drawing.head_bars(self.gates, self.head)

    def gate_drop(self, index, y, width=300):
        """met1 from the gate's contact bar over its middle to y, with a via1 there."""
        x, net, side = self.gate_x(index), self.gates[index][2], self.gates[index][3]
        self.drawing.box("met1", x - width // 2, self.head(side), x + width // 2, y, net)
        self.drawing.via1(x, y, net)
