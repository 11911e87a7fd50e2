"""Drawn link of UNABAND: writes build/layout/unaband_link.gds and layout/unaband_link.png."""

import os
from collections import defaultdict

from kit import LABEL, MIM_UNIT, SD, Drawing, picture

HERE = os.path.dirname(os.path.abspath(__file__))
GDS = os.path.join(HERE, "..", "build", "layout", "unaband_link.gds")
PNG = os.path.join(HERE, "unaband_link.png")

# All coordinates in nm, on the 5 nm grid.
UNIT_W, UNIT_L = 1000, 8000    # the matched unit
COLUMN = UNIT_L + 2 * SD + 400  # unit pitch across
MIM, MIM_GAP = MIM_UNIT, 2000  # capacitor unit and the space between units
MIM_PITCH = MIM + MIM_GAP
MID = MIM // 2
X_MIM, Y0 = 0, 0
X0 = X_MIM + 2 * MIM_PITCH + 4000

draw = Drawing()
box, cuts, cut, via2, labels = draw.box, draw.cuts, draw.cut, draw.via2, draw.labels
taps = []


# wiring: a channel holds one met2 track a net under a row of devices, which drop into it in met1;
# met1 lanes at the right-hand end join the channels, the tap strips and the pads' channel

class Channel:
    def __init__(self, y, nets):
        self.y = {net: y + 600 + k * 800 for k, net in enumerate(nets)}
        self.top = y + 400 + len(nets) * 800
        self.xs = defaultdict(list)

    def drop(self, net, x, y_from, width=290):
        y = self.y[net]
        box("met1", x - width // 2, y - 200, x + width // 2, y_from, net)
        cut("via1", x, y)
        self.xs[net].append(x)

    def connect(self, device):
        """The device's contacted stripes, and the middle gate of each contact bar, dropped here."""
        for x0, x1, net in device.sd:
            if net:
                self.drop(net, (x0 + x1) // 2, (device.y0 + device.y1) // 2)
        for run in device.bars():
            index = device.gates.index(run[len(run) // 2])
            self.drop(run[0][2], device.gate_x(index), device.head(run[0][3]), 300)

    def finish(self):
        for net, xs in self.xs.items():
            box("met2", min(xs) - 400, self.y[net] - 200, max(xs) + 400, self.y[net] + 200, net)


def tap(x0, x1, y):
    """p-tap strip under a row; its li1 goes on to the VSS lane with the lanes."""
    box("tap", x0, y, x1, y + 410)
    cuts("licon", x0 + 120, y + 120, x1 - 120, y + 290)
    box("li", x0 + 40, y + 120, x1 - 40, y + 290, "VSS")
    box("psdm", x0 - 125, y - 125, x1 + 125, y + 535)
    taps.append(y + 205)


def tie(x0, x1, y_tap, y_top):
    """li1 from a VSS stripe down onto the tap strip."""
    box("li", x0 + 80, y_tap + 120, x1 - 80, y_top, "VSS")


# the matched units: XD, XS and XC, and XB1 with them, in one common-centroid array of seven rows
# of seven, top row first, with a dummy at each end of every row. XD takes the centre and its two
# neighbours; XC sits on the diagonals two units out, so that the copy samples the array as
# XD and XS do; XB1 fills eight places spread about the centre.
ARRAY = ["SSSBSSS",
         "SCSSBCS",
         "SBSSSSS",
         "BSDDDSB",
         "SSSSSBS",
         "SCBSSCS",
         "SSSBSSS"]
GROUPS = {"D": "XD", "S": "XS", "C": "XC", "B": "XB1"}
# gate and drain of each group's units
TERMINALS = {"XD": ("IN", "D"), "XS": ("G", "D"), "XC": ("IN", "OUT"), "XB1": ("NB", "NB"), "dummy": ("VSS", "VSS")}
ROWS, COLUMNS = len(ARRAY), len(ARRAY[0]) + 2

names = {}
for r, line in enumerate(reversed(ARRAY)):
    for c in range(COLUMNS):
        names[r, c] = GROUPS[line[c - 1]] if 0 < c < COLUMNS - 1 else "dummy"
for group in GROUPS.values():
    places = [p for p, name in names.items() if name == group]
    dr = sum(r for r, _ in places) / len(places) - (ROWS - 1) / 2
    dc = sum(c for _, c in places) / len(places) - (COLUMNS - 1) / 2
    if dr or dc:
        raise SystemExit(f"{group} is off the array's centre by ({dc:g}, {dr:g}) units")

array_channels = []
y = Y0
for r in range(ROWS):
    channel = Channel(y, ["IN", "G", "D", "OUT", "NB"])
    y_tap = channel.top + 600
    y_row = y_tap + 910
    units = []
    for c in range(COLUMNS):
        gate, drain = TERMINALS[names[r, c]]
        units.append(draw.mos(X0 + c * COLUMN, y_row, UNIT_W, ["VSS", (UNIT_L, gate, "top"), drain], "nsdm"))
    for unit in units:
        for x0, x1, net in unit.sd:
            if net == "VSS":
                tie(x0, x1, y_tap, y_row + 500)
            else:
                channel.drop(net, (x0 + x1) // 2, y_row + 500)
    for run in draw.head_bars([unit.gates[0] for unit in units], units[0].head):
        unit = units[[u.gates[0] for u in units].index(run[len(run) // 2])]
        x, net = unit.gate_x(0), run[0][2]
        if net == "VSS":
            box("met1", x - 150, y_tap + 60, x + 150, unit.top_head, "VSS")
            cut("mcon", x, y_tap + 205)
        else:
            channel.drop(net, x, unit.top_head, 300)
    array_end = units[-1].x1
    tap(X0 - 600, array_end + 600, y_tap)
    array_channels.append(channel)
    y = units[0].top_head + 600

# top row: the slow gate's series resistors XF3..XF1 from G, the reference XB2 and the cascode XK,
# over their own channel, which also carries G and IB to the capacitor
top = Channel(y, ["IN", "D", "VMID", "NB", "IB", "G"])
y_tap = top.top + 600
y_row = y_tap + 910
resistors = draw.mos(X0, y_row, 420, ["G", (15000, "IB", "top"), None, (15000, "IB", "top"), None,
                                      (15000, "IB", "top"), "IN"], "nsdm")
reference = draw.mos(resistors.x1 + 1500, y_row, 5000, ["NB", (1000, "IB", "top"), "IB"], "nsdm")
parts = ["D"]
for k in range(4):
    parts += [(1000, "VMID", "top"), "IN" if k % 2 == 0 else "D"]
cascode = draw.mos(reference.x1 + 1500, y_row, 10000, parts, "nsdm")
if cascode.x1 > array_end:
    raise SystemExit("the top row runs past the array")
for device in (resistors, reference, cascode):
    top.connect(device)
tap(X0 - 600, array_end + 600, y_tap)
y_top_row = cascode.top_head + 165

# pads' channel and the met3 pads on the top edge, in the schematic's port order
pads_channel = Channel(y_top_row + 435, ["VSS", "VMID", "IN", "OUT", "IB"])
y_pad = pads_channel.top + 1600
x_pads = {net: X0 + 4000 + k * 8000 for k, net in enumerate(["VSS", "VMID", "IN", "OUT", "IB"])}
for net, x in x_pads.items():
    y = pads_channel.y[net]
    pads_channel.xs[net].append(x)
    via2(x, y, net)
    box("met3", x - 200, y, x + 200, y_pad, net)
    box("met3", x - 1200, y_pad - 1200, x + 1200, y_pad + 1200, net)
    labels.append((LABEL["met3"], net, x, y_pad))

# lanes
x_lanes = {net: array_end + 1500 + k * 1000 for k, net in enumerate(["VSS", "NB", "D", "G", "IN", "OUT", "IB", "VMID"])}
ys = defaultdict(list)
for channel in array_channels + [top, pads_channel]:
    for net in channel.y:
        if net in x_lanes and net in channel.xs:
            ys[net].append(channel.y[net])
            channel.xs[net].append(x_lanes[net])
            cut("via1", x_lanes[net], channel.y[net])
x = x_lanes["VSS"]
for y in taps:
    box("li", array_end, y - 85, x + 200, y + 85, "VSS")
    cuts("mcon", x - 150, y - 85, x + 150, y + 85)
    ys["VSS"].append(y)
for net, x in x_lanes.items():
    box("met1", x - 200, min(ys[net]) - 200, x + 200, max(ys[net]) + 200, net)

# capacitor XCF: five units in two columns of three rows, the top right place left free for the
# joins to G and IB. The bottom plates are one met3 sheet on IB; each top plate is reached
# by a cross of met4 over nine via3s, like the core's units, and the crosses are joined.
UNITS = [(0, 0), (0, 1), (1, 0), (1, 1), (2, 0)]


def mim(r, c):
    return X_MIM + 1000 + c * MIM_PITCH, Y0 + 1000 + r * MIM_PITCH


for r, c in UNITS:
    x, y = mim(r, c)
    draw.mim(x, y)
    if (r, c + 1) in UNITS:
        box("met4", x + MIM - 1350, y + MID - 250, x + MIM_PITCH + 1350, y + MID + 250)
    if (r + 1, c) in UNITS:
        box("met4", x + MID - 250, y + MIM - 1350, x + MID + 250, y + MIM_PITCH + 1350)
    box("met3", x - 1000, y - 1000, x + MIM + 1000, y + MIM + 1000, "IB")

# joins in the free place: IB's track onto a tab of the sheet, G's onto a met3 island that a
# met4 strap from the top left unit's cross reaches
x_free, y_free = mim(2, 1)[0] - 1000, mim(2, 1)[1] - 1000
for net in ("IB", "G"):
    if not y_free + 1000 < top.y[net] < y_free + MIM_PITCH - 1000:
        raise SystemExit(f"the top channel's {net} track misses the capacitor's free place")
y = top.y["IB"]
box("met3", x_free - 1000, y - 400, x_free + 1200, y + 400, "IB")
via2(x_free + 800, y, "IB")
top.xs["IB"].append(x_free + 800)
x_g, y = x_free + 3000, top.y["G"]
via2(x_g, y, "G")
top.xs["G"].append(x_g)
x, y_arm = mim(2, 0)[0] + MIM - 1350, mim(2, 0)[1] + MID
box("met3", x_g - 400, y - 200, x_g + 400, y + 1400, "G")
cut("via3", x_g, y + 1000)
box("met4", x_g - 400, min(y + 600, y_arm - 250), x_g + 400, max(y + 1400, y_arm + 250))
box("met4", x, y_arm - 250, x_g, y_arm + 250)

for channel in array_channels + [top, pads_channel]:
    channel.finish()

# checks: every wire has its net, no two nets come closer than the layer's spacing, every corner
# is on the grid, and the npc surrounds each contact on poly
draw.check()

# output
cell = draw.write(GDS, "unaband_link")

# picture, marked as made here
picture(GDS, PNG, 700, 420, "layout/link.py")
bbox = cell.dbbox()
print(f"unaband_link: {bbox.width():.2f} um x {bbox.height():.2f} um, {bbox.area():.0f} um2")
for net, x in x_pads.items():
    print(f"  {net}: met3 pad centred at ({x / 1000:.2f}, {y_pad / 1000:.2f}) um")
