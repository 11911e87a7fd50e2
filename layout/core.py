"""Drawn core of UNABAND: writes build/layout/unaband_core.gds and layout/unaband_core.png."""

import os
from collections import defaultdict

import klayout.db as db

from kit import HEAD, LABEL, MIM_UNIT, Drawing, check_grid, check_npc, grid, picture

HERE = os.path.dirname(os.path.abspath(__file__))
GDS = os.path.join(HERE, "..", "build", "layout", "unaband_core.gds")
PNG = os.path.join(HERE, "unaband_core.png")

# All coordinates in nm, on the 5 nm grid.
UNIT, GAP = MIM_UNIT, 2000     # MIM unit and the space between units
PITCH = UNIT + GAP
X0 = 3000

draw = Drawing()
box, cuts, cut, shapes, labels = draw.box, draw.cuts, draw.cut, draw.shapes, draw.labels


# devices

def head_bar(first, last, y, metal=True):
    """li1 (and met1) strap over the gate contacts from gate first to gate last."""
    x0, x1 = first[0], last[1]
    box("li", x0, y - 165, x1, y + 165)
    if metal:
        cuts("mcon", x0 + 100, y - 85, x1 - 100, y + 85)
        box("met1", x0, y - 145, x1, y + 145)


def tap(x0, y0, x1, y1, contacts=None):
    box("tap", x0, y0, x1, y1)
    cx0, cy0, cx1, cy1 = contacts or (x0, y0, x1, y1)
    cuts("licon", cx0 + 120, cy0 + 120, cx1 - 120, cy1 - 120)
    if cy1 - cy0 < cx1 - cx0:
        box("li", cx0 + 40, cy0 + 120, cx1 - 40, cy1 - 120)
    else:
        box("li", cx0 + 120, cy0 + 40, cx1 - 120, cy1 - 40)


# wiring: each row drops met1 into the channel below it, a channel holds one met2 track
# a net, and met3 risers join the channels and climb to the capacitor array

class Channel:
    def __init__(self, y, nets, power=()):
        self.y, self.width, self.xs = {}, {}, defaultdict(list)
        y += 400
        for net in nets:
            self.width[net] = 1000 if net in power else 400
            self.y[net] = y + self.width[net] // 2
            y += self.width[net] + 400
        self.top = y

    def drop(self, net, x, y_from, width=290):
        y = self.y[net]
        box("met1", x - width // 2, y - 200, x + width // 2, y_from)
        cut("via1", x, y)
        self.xs[net].append(x)

    def finish(self):
        for net, xs in self.xs.items():
            half = self.width[net] // 2
            box("met2", min(xs) - 400, self.y[net] - half, max(xs) + 400, self.y[net] + half)

    def label(self, net, text=None):
        labels.append((LABEL["met2"], text or net, min(self.xs[net]), self.y[net]))

    def port(self, net, x):
        """The net's track runs on to x at the cell's left edge, where the label sits."""
        self.xs[net].append(x)
        labels.append((LABEL["met2"], net, x, self.y[net]))


def riser(net, x, channels, y_top=None):
    ys = [channel.y[net] for channel in channels if net in channel.y]
    box("met3", x - 250, min(ys) - 250, x + 250, y_top or max(ys) + 250)
    for channel in channels:
        if net in channel.y:
            cut("via2", x, channel.y[net])
            channel.xs[net].append(x)


def ptap_row(x0, x1, y, channel):
    tap(x0, y, x1, y + 410)
    box("psdm", x0 - 125, y - 125, x1 + 125, y + 535)
    cut("mcon", x0 + 485, y + 205)
    channel.drop("VSS", x0 + 485, y + 350)


def place(x, y, specs, implant, channel, gap=400, top_head=None):
    """Devices (width, parts) side by side from x; every contacted source/drain drops into the channel."""
    row = []
    for w, parts in specs:
        row.append(draw.mos(x, y, w, parts, implant, top_head))
        x = row[-1].x1 + gap
    for device in row:
        for x0, x1, net in device.sd:
            if net:
                channel.drop(net, (x0 + x1) // 2, y + 200)
    return row


def gate_drop(channel, device, index=0):
    channel.drop(device.gates[index][2], device.gate_x(index), device.top_head, 300)


# the sinks: every sink of the core is a count of MB's 2/16 unit, so all 20 units form one group
# of three rows of seven with a dummy at each end. XMS3 and XMZN have odd counts, so the centre
# unit is a dummy and each of the two takes one unit in the middle row and a mirrored pair in
# the outer rows; every other device is in pairs about the centre.
DRAIN = {"XMB": "IB1", "XMS1": "IN", "XCV2.XMS": "IN", "XMS3": "NC", "XMZN": "ZR", "XBUF.XMBC": "VBC", "dummy": "VSS"}
SINKS = [["XBUF.XMBC", "XMS1", "XMS3", "XMS3", "XMZN", "XMB", "XCV2.XMS"],
         ["XMS1", "XMZN", "XMB", "dummy", "XMB", "XMS3", "XMS1"],
         ["XCV2.XMS", "XMB", "XMS3", "XMS3", "XMZN", "XMS1", "XBUF.XMBC"]]


def sink_row(names, channel):
    names = ["dummy", *names, "dummy"]
    y_tap = channel.top + 600
    gates = ["VSS" if name == "dummy" else "IB1" for name in names]
    specs = [(2000, ["VSS", (16000, gate, "top"), DRAIN[name]]) for name, gate in zip(names, gates)]
    row = place(X0, y_tap + 910, specs, "nsdm", channel)

    # one gate strap for each run of units on the same gate net
    first = 0
    for n in range(1, len(row) + 1):
        if n == len(row) or gates[n] != gates[first]:
            head_bar(row[first].gates[0], row[n - 1].gates[0], row[0].top_head)
            gate_drop(channel, row[(first + n - 1) // 2])
            first = n
    ptap_row(X0 - 1000, row[-1].x1 + 1000, y_tap, channel)
    return list(zip(names, row))


sink_channels, sink_units = [], []
y = 1000
for names in SINKS:
    channel = Channel(y, ["VSS", "IN", "NC", "ZR", "VBC", "IB1"], power=["VSS"])
    units = sink_row(names, channel)
    sink_channels.append(channel)
    sink_units += units
    y = units[0][1].top_head + 1200

# common centroid: each sink's units centred on the group's centre unit
centre = sink_units[len(sink_units) // 2][1]
for name in sorted(set(DRAIN) - {"dummy"}):
    mine = [device for unit, device in sink_units if unit == name]
    dx = sum(device.gate_x(0) for device in mine) / len(mine) - centre.gate_x(0)
    dy = sum(device.y0 for device in mine) / len(mine) - centre.y0
    if abs(dx) > 2 or abs(dy) > 2:
        raise SystemExit(f"{name} is off the sink group's centre by ({dx:.0f}, {dy:.0f}) nm")

# p-row in one n-well inside an n-tap ring, n-row beside it, both over one channel. The schematic
# carries every finger as drawn, since the kit's models are binned by the finger's W and vary
# with it inside a bin. The loop nodes E, ZIN and D take the tracks nearest the rows, for short
# drops, with VBC between E and ZIN, which swing in antiphase.
ch1 = Channel(y, ["VSS", "IN", "VMID", "NO", "PO", "OUT", "N0", "N1", "N2", "NC", "ZR", "E",
                 "VBC", "ZIN", "D", "D1", "VDD"], power=["VSS", "VDD"])
y_ring = ch1.top + 800
y_row = y_ring + 1110

# the output mirror, XPO in the middle of XPOUT's six fingers
parts = ["OUT"]
for drain in ("VDD", "OUT", "VDD", "PO", "VDD", "OUT", "VDD", "OUT"):
    parts += [(2000, "PO", "top"), drain]
output = place(X0, y_row, [(10000, parts)], "psdm", ch1)[0]
head_bar(output.gates[0], output.gates[-1], output.top_head)
gate_drop(ch1, output, 3)

# the lead zero's diode XMZP and the cascode bias diode XBUF.XMPC
specs = [(2000, ["VDD", (2000, "ZR", "top"), "ZR"]), (1000, ["VDD", (12000, "VBC", "top"), "VBC"])]
diodes = place(output.x1 + 2000, y_row, specs, "psdm", ch1, 2000)
for device in diodes:
    head_bar(device.gates[0], device.gates[0], device.top_head)
    gate_drop(ch1, device)

# the buffer's mirror, each branch in two fingers with its cascode stacked on it: c and c' as
# C1 C2 C2 C1, C0 beside. The nodes between mirror and cascode are contacted and tied, since
# a branch's two fingers would otherwise be two series pairs where the schematic has one.
specs = [(w, ["VDD", (1500, "ZIN", "top"), inner, (500, "VBC", "bottom"), drain])
         for w, inner, drain in ((10000, "N0", "ZIN"), (13100, "N1", "NC"), (10500, "N2", "NO"),
                                 (10500, "N2", "NO"), (13100, "N1", "NC"), (10000, "N0", "ZIN"))]
stacks = place(diodes[-1].x1 + 2000, y_row, specs, "psdm", ch1, 600, y_row + 13100 + HEAD)
head_bar(stacks[0].gates[0], stacks[-1].gates[0], stacks[0].top_head)
gate_drop(ch1, stacks[0])
x = stacks[-1].x1 + 500
head_bar(stacks[0].gates[1], (x, x + 165), stacks[0].bottom_head, metal=False)
cut("mcon", x, stacks[0].bottom_head)
ch1.drop("VBC", x, stacks[0].bottom_head + 145)

# mirror a: conveyor 2's diode XCV2.XMP1 (B) and output XMP2 (C) as B C C B on one diffusion,
# conveyor 1's diode XMP1 (A) outside them, and a dummy at each end
specs = [(6250, ["VDD", (2000, "VDD", "top"), "VDD", (2000, "D1", "top"), "D1"]),
         (6250, ["D", (2000, "D", "top"), "VDD", (2000, "D", "top"), "E", (2000, "D", "top"), "VDD", (2000, "D", "top"), "D"]),
         (6250, ["D1", (2000, "D1", "top"), "VDD", (2000, "VDD", "top"), "VDD"])]
mirror_a = place(x + 1500, y_row, specs, "psdm", ch1)
for device, index in ((mirror_a[0], 0), (mirror_a[0], 1), (mirror_a[2], 0), (mirror_a[2], 1)):
    head_bar(device.gates[index], device.gates[index], device.top_head)
    gate_drop(ch1, device, index)
head_bar(mirror_a[1].gates[0], mirror_a[1].gates[-1], mirror_a[1].top_head)
gate_drop(ch1, mirror_a[1], 1)

# n-tap ring around the p-row's well
x_left, x_right = X0 - 1500, mirror_a[-1].x1 + 1500
y_top = max(device.top_head for device in [output, *stacks, *mirror_a, *diodes]) + 165 + 600
for x0, y0, x1, y1 in ((x_left, y_ring, x_right, y_ring + 410), (x_left, y_top, x_right, y_top + 410),
                       (x_left, y_ring, x_left + 410, y_top + 410), (x_right - 410, y_ring, x_right, y_top + 410)):
    side = x1 - x0 == 410
    tap(x0, y0, x1, y1, (x0, y_ring + 410, x1, y_top) if side else None)
    box("nsdm", x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    if side:
        box("li", x0 + 120, y0 + 120, x1 - 120, y1 - 120)
box("nwell", x_left - 180, y_ring - 180, x_right + 180, y_top + 590)
cut("mcon", x_left + 700, y_ring + 205)
ch1.drop("VDD", x_left + 700, y_ring + 350)

# n-row: the followers (A B B A), mirror b as N2 N1 N1 N2 with E in the middle and a dummy at
# each end, and the output-gain mirror
y_tap = ch1.top + 600
y_row = y_tap + 910
parts = ["D1", (1000, "NC", "top"), "IN", (1000, "VMID", "top"), "D", (1000, "VMID", "top"), "IN", (1000, "NC", "top"), "D1"]
followers = place(x_right + 3000, y_row, [(10000, parts)], "nsdm", ch1)[0]
for first, last in ((0, 0), (1, 2), (3, 3)):
    head_bar(followers.gates[first], followers.gates[last], followers.top_head)
for index in (0, 1, 3):
    gate_drop(ch1, followers, index)

specs = [(1000, ["VSS", (8000, "VSS", "top"), "VSS"]),
         (1000, ["ZIN", (8000, "E", "top"), "VSS", (8000, "E", "top"), "E", (8000, "E", "top"), "VSS", (8000, "E", "top"), "ZIN"]),
         (1000, ["VSS", (8000, "VSS", "top"), "VSS"])]
mirror_b = place(followers.x1 + 2000, y_row, specs, "nsdm", ch1)
for device in mirror_b:
    head_bar(device.gates[0], device.gates[-1], device.top_head)
    gate_drop(ch1, device, len(device.gates) // 2)

specs = [(4000, ["VSS", (8000, "NO", "top"), "NO"]), (3720, ["VSS", (8000, "NO", "top"), "PO"])]
output_n = place(mirror_b[-1].x1 + 2000, y_row, specs, "nsdm", ch1, top_head=y_row + 4000 + HEAD)
head_bar(output_n[0].gates[0], output_n[1].gates[0], output_n[0].top_head)
gate_drop(ch1, output_n[0])

ptap_row(followers.x0 - 1000, output_n[-1].x1 + 1000, y_tap, ch1)

# risers, each near its net's pins
channels = [ch1, *sink_channels]
x_riser = {"NC": 80000, "VBC": 104000, "IB1": 110000, "ZR": 118000, "VSS": grid(output_n[-1].x1 + 2500)}
for net in ["VBC", "IB1"]:
    riser(net, x_riser[net], channels)

# capacitor array: C1's two units at the centre of C2's fifty, a ring of dummies around them.
# Each top plate is reached by a cross of met4 over nine via3s: Magic counts met4 over a MIM
# as overlap onto the bottom plate, so full met4 pads would add 4 % to every unit.
y_zr = y_top + 1590
y_in = y_zr + 1500
y_nc = y_in + 2500
ax, ay = 0, y_nc + 3000
corners = {(1, 1), (1, 8), (7, 1), (7, 8)}


def role(r, c):
    if r in (0, 8) or c in (0, 9) or (r, c) in corners:
        return "dummy"
    return {(4, 4): "C1A", (4, 5): "C1B"}.get((r, c), "C2")


def capm(r, c):
    return ax + 1000 + c * PITCH, ay + 1000 + r * PITCH


MID = UNIT // 2
for r in range(9):
    for c in range(10):
        x, y = capm(r, c)
        draw.mim(x, y)
        if role(r, c) == "dummy":
            # top plate to the sheet just outside the unit, away from the array
            dx, dy = (-1, 0) if c == 0 else (1, 0) if c == 9 else (0, -1) if r in (0, 1) else (0, 1)
            cx, cy = x + MID, y + MID
            ex, ey = cx + dx * (MID + 800), cy + dy * (MID + 800)
            box("met4", min(cx, ex) - 500 * (dx == 0), min(cy, ey) - 500 * (dy == 0),
                max(cx, ex) + 500 * (dx == 0), max(cy, ey) + 500 * (dy == 0))
            for k in (-200, 200):
                cut("via3", ex - dx * 300 + k * (dx == 0), ey - dy * 300 + k * (dy == 0))
        if role(r, c) == "C2":
            if role(r, c + 1) == "C2":
                box("met4", x + UNIT - 1350, y + MID - 250, x + PITCH + 1350, y + MID + 250)
            if role(r + 1, c) == "C2":
                box("met4", x + MID - 250, y + UNIT - 1350, x + MID + 250, y + PITCH + 1350)

# bottom plates: one VSS sheet, with C1B's plate an island on the lead zero's node ZR
x, y = capm(4, 5)
sheet = db.Region(db.Box(ax, ay, ax + 2000 + 10 * PITCH - GAP, ay + 2000 + 9 * PITCH - GAP))
sheet -= db.Region(db.Box(x - 1400, y - 1400, x + UNIT + 1400, y + UNIT + 1400))
sheet += db.Region(db.Box(x - 140, y - 600, x + UNIT + 140, y + UNIT + 140))
shapes["met3"] += sheet
cut("via2", x + 1000, y - 360)
box("met2", x + 750, y_zr - 200, x + 1250, y - 110)
box("met2", x_riser["ZR"] - 400, y_zr - 200, x + 1250, y_zr + 200)
riser("ZR", x_riser["ZR"], channels, y_zr + 250)
cut("via2", x_riser["ZR"], y_zr)

# C1's top plates to NC on met5, down the middle
x, y = capm(4, 4)
x_mid, y_mid = x + PITCH - GAP // 2, y + MID
box("met4", x + UNIT - 1350, y_mid - 1600, x + PITCH + 1350, y_mid + 1600)
cuts("via4", x_mid - 400, y_mid - 1400, x_mid + 400, y_mid + 1400)
box("met5", x_mid - 800, y_nc - 800, x_mid + 800, y_mid + 1600)
box("met5", x_riser["NC"] - 800, y_nc - 800, x_mid + 800, y_nc + 800)
cut("via4", x_riser["NC"], y_nc)
box("met4", x_riser["NC"] - 700, y_nc - 700, x_riser["NC"] + 700, y_nc + 700)
cut("via3", x_riser["NC"], y_nc)
riser("NC", x_riser["NC"], channels, y_nc + 250)

# C2's top plates to IN, down between two bottom dummies
x, y = capm(1, 4)
x_gap = x - GAP // 2
box("met4", x_gap - 500, y_in - 500, x_gap + 500, y + MID + 250)
cut("via3", x_gap, y_in)
riser("IN", x_gap, channels, y_in + 250)
riser("VSS", x_riser["VSS"], channels, ay + 500)

# ports at the left edge, each with its own column clear of met3 for a riser from below, and
# conveyor 1's mirror node D1 for the start-up bench's probe
for channel, net, x in ((sink_channels[0], "VSS", 1000), (sink_channels[0], "IN", 2000), (sink_channels[0], "IB1", 3000),
                        (ch1, "VMID", 4000), (ch1, "OUT", 5000), (ch1, "VDD", 6000)):
    channel.port(net, x)
ch1.label("D1")
for channel in channels:
    channel.finish()

# output
check_grid(shapes)
check_npc(shapes)
cell = draw.write(GDS, "unaband_core")

# picture, marked as made here
picture(GDS, PNG, 700, 800, "layout/core.py")
bbox = cell.dbbox()
print(f"unaband_core: {bbox.width():.2f} um x {bbox.height():.2f} um, {bbox.area():.0f} um2")
