"""Drawn input stage of UNABAND: writes build/layout/unaband_input.gds and layout/unaband_input.png."""

import os
from collections import defaultdict

import klayout.db as db

from kit import HEAD, LABEL, LOW, Drawing, grid, picture

HERE = os.path.dirname(os.path.abspath(__file__))
GDS = os.path.join(HERE, "..", "build", "layout", "unaband_input.gds")
PNG = os.path.join(HERE, "unaband_input.png")

# All coordinates in nm, on the 5 nm grid. The cell is drawn with its rows along x and turned by
# 90 degrees at the end, so that PIN's side (drawn at the top) becomes the left edge and the other
# ports' side (drawn at the right) becomes the top edge.
X0 = 2000

draw = Drawing()
box, cuts, cut, labels = draw.box, draw.cuts, draw.cut, draw.labels


# wiring: a channel holds one met2 track a net; met1 drops join the rows above and below it to
# their tracks, and met1 lanes at the right end join the channels and the pads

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
        box("met1", x - width // 2, min(y - 200, y_from), x + width // 2, max(y + 200, y_from), net)
        if all(abs(x - other) >= 500 for other in self.xs[net]):
            cut("via1", x, y)
        self.xs[net].append(x)

    def finish(self):
        for net, xs in self.xs.items():
            half = self.width[net] // 2
            box("met2", min(xs) - 400, self.y[net] - half, max(xs) + 400, self.y[net] + half, net)


# devices

def stripe(part):
    return part is None or len(part) == 2


def mos(x, y, w, parts, implant, top=None):
    """A Mos whose source/drain parts are (net, channel) or None: each contacted one drops into its
    channel."""
    device = draw.mos(x, y, w, [part[0] if part and stripe(part) else part for part in parts], implant, top)
    for (x0, x1, _), part in zip(device.sd, [part for part in parts if stripe(part)]):
        if part:
            net, channel = part
            channel.drop(net, (x0 + x1) // 2, device.y1 - 80 if channel.y[net] < device.y0 else device.y0 + 80)
    return device


def head_bar(gates, y, net, channel, drops, reach=None):
    """li1 over the gate contacts of gates; an mcon and a met1 drop into channel at each x of drops."""
    x0 = min([g[0] for g in gates] + ([reach] if reach is not None else []))
    x1 = max([g[1] for g in gates] + ([reach] if reach is not None else []))
    box("li", x0, y - 165, x1, y + 165, net)
    for x in drops:
        cut("mcon", x, y)
        channel.drop(net, x, y + 145 if channel.y[net] < y else y - 145, 300)


def middle(gate):
    return grid((gate[0] + gate[1]) / 2)


def tap(x0, y0, x1, y1, net, contacts=None):
    box("tap", x0, y0, x1, y1)
    cx0, cy0, cx1, cy1 = contacts or (x0, y0, x1, y1)
    cuts("licon", cx0 + 120, cy0 + 120, cx1 - 120, cy1 - 120)
    if y1 - y0 < x1 - x0:
        box("li", x0 + 40, y0 + 120, x1 - 40, y1 - 120, net)
    else:
        box("li", x0 + 120, y0 + 40, x1 - 120, y1 - 40, net)


def ptap_row(x0, x1, y, lane):
    """p-tap strip from x0 to x1, its li1 carried on to the VSS lane."""
    tap(x0, y, x1, y + 410, "VSS")
    box("psdm", x0 - 125, y - 125, x1 + 125, y + 535)
    box("li", x1 - 200, y + 120, lane + 200, y + 290, "VSS")
    cuts("mcon", lane - 150, y + 120, lane + 150, y + 290)
    return y + 205


def lanes_and_pads(channels, order, pads, taps, x_lane):
    """met1 lanes at x_lane and on, one a net, joining its tracks, taps and pad strap."""
    xs = {net: x_lane + k * 1000 for k, net in enumerate(order)}
    ys = defaultdict(list)
    for channel in channels:
        for net in channel.y:
            if net in xs:
                ys[net].append(channel.y[net])
                channel.xs[net].append(xs[net])
                cut("via1", xs[net], channel.y[net])
    for net, y in taps:
        ys[net].append(y)
        cuts("mcon", xs[net] - 150, y - 85, xs[net] + 150, y + 85)
    x_edge = xs[order[-1]] + 3000
    for net, y in pads.items():
        ys[net].append(y)
        cut("via1", xs[net], y)
        box("met2", xs[net] - 200, y - 200, x_edge - 300, y + 200, net)
        cuts("via2", x_edge - 1700, y - 150, x_edge - 500, y + 150)
        box("met3", x_edge - 2000, y - 1000, x_edge, y + 1000, net)
        labels.append((LABEL["met3"], net, x_edge - 1000, y))
    for net, x in xs.items():
        box("met1", x - 200, min(ys[net]) - 200, x + 200, max(ys[net]) + 200, net)


# row heights first: the channels are fixed before the rows drop into them
ch0 = Channel(1000, ["VSS", "KN", "INJ", "ND"], power=["VSS"])
y1 = ch0.top + 1200
y_tap2 = y1 + 8000 + 600
y2 = y_tap2 + 410 + 500
ch2 = Channel(y2 + 5000 + HEAD + 165 + 300,
              ["VDD", "PGF", "PR3", "PR2", "PR1", "PG", "KN", "IBS", "ND"], power=["VDD"])
y_ring3 = ch2.top + 400
y3 = y_ring3 + 410 + 600 + LOW + 165
y_ring3_top = y3 + 5000 + HEAD + 165 + 600
ch3 = Channel(y_ring3_top + 410 + 400, ["VDD", "B", "VSS", "IBS", "IBF", "PG"], power=["VDD"])
y_tap4 = ch3.top + 400
y4 = y_tap4 + 410 + 300 + HEAD + 165
pin = Channel(y4 + 10000 + HEAD + 165 + 200, ["PIN"])

# row 1: the output diode and its copy as one group of units, the copy between the diode's units,
# dummies at the ends; the detector beside, its gate on ND too
GROUP = ["dummy", "XND", "XND", "XNC", "XND", "dummy"]
DRAIN = {"XND": "ND", "XNC": "INJ", "dummy": "VSS"}
WIDTH = {"XND": 8000, "XNC": 8320, "dummy": 8000}
units = []
x = X0
for name in GROUP:
    gate_net = "VSS" if name == "dummy" else "ND"
    units.append(mos(x, y1, WIDTH[name], [("VSS", ch0), (16000, gate_net, "bottom"), (DRAIN[name], ch0)], "nsdm"))
    x = units[-1].x1 + 400
detector = mos(x + 1000, y1, 2000, [("VSS", ch0), (16000, "ND", "bottom"), ("KN", ch0)], "nsdm")
for unit in (units[0], units[-1]):
    head_bar([unit.gates[0]], y1 - HEAD, "VSS", ch0, [middle(unit.gates[0])])
head_bar([u.gates[0] for u in units[1:-1]], y1 - HEAD, "ND", ch0, [middle(units[1].gates[0]), middle(units[4].gates[0])])
head_bar([detector.gates[0]], y1 - HEAD, "ND", ch0, [middle(detector.gates[0])])

# row 3 first in x: the pfets set where row 2's devices go. The reference and the load are one
# group of units, XPD at the third and eighth pair of ten so that both centroids meet.
PAIRS = ["XPB", "XPB", "XPD", "XPB", "XPB", "XPB", "XPB", "XPD", "XPB", "XPB"]
parts = [("VDD", ch3), (1750, "VDD", "top"), ("VDD", ch3)]
for name in PAIRS:
    gate = (1750, "PG", "low") if name == "XPD" else (1750, "PGF", "bottom")
    drain = ("PG", ch2) if name == "XPD" else ("B", ch3)
    parts += [gate, drain, gate, ("VDD", ch3)]
parts += [(1750, "VDD", "top"), ("VDD", ch3)]
top3 = y3 + 5000 + HEAD
group = mos(X0, y3, 2000, parts, "psdm", top3)
pull_up = mos(group.x1 + 1000, y3, 2000, [("KN", ch2), (7000, "PG", "low"), ("VDD", ch3)], "psdm", top3)
parts = [("ND", ch2)]
for k in range(4):
    parts += [(1000, "VSS", "top"), ("IBS" if k % 2 == 0 else "ND", ch2)]
fold = mos(pull_up.x1 + 1000, y3, 5000, parts, "psdm", top3)
x_filter = fold.x1 + 1500
parts = [("PG", ch2)]
for net in ("PR1", "PR2", "PR3", "PGF"):
    parts += [(15000, "VSS", "top"), (net, ch2)]
filter_p = mos(x_filter, y3, 420, parts, "psdm", top3)

dummies = [g for g in group.gates if g[2] == "VDD"]
for gate in dummies:
    head_bar([gate], top3, "VDD", ch3, [middle(gate)])
loads = [g for g in group.gates if g[2] == "PGF"]
head_bar(loads, y3 - HEAD, "PGF", ch2, [middle(loads[0]), middle(loads[-1])])
references = [g for g in group.gates if g[2] == "PG"] + [pull_up.gates[0]]
head_bar(references, y3 - LOW, "PG", ch2, [middle(references[0]), middle(pull_up.gates[0])])
head_bar(fold.gates, top3, "VSS", ch3, [middle(fold.gates[0]), middle(fold.gates[3])])
head_bar(filter_p.gates, top3, "VSS", ch3, [middle(g) for g in filter_p.gates])

# n-tap ring around row 3's well
x_left, x_right = X0 - 1500, filter_p.x1 + 1500
y_ring3_end = y_ring3_top + 410
for left, bottom, right, upper in ((x_left, y_ring3, x_right, y_ring3 + 410), (x_left, y_ring3_top, x_right, y_ring3_end),
                                   (x_left, y_ring3, x_left + 410, y_ring3_end), (x_right - 410, y_ring3, x_right, y_ring3_end)):
    side = right - left == 410
    tap(left, bottom, right, upper, "VDD", (left, y_ring3 + 410, right, y_ring3_top) if side else None)
    box("nsdm", left - 125, bottom - 125, right + 125, upper + 125)
box("nwell", x_left - 180, y_ring3 - 180, x_right + 180, y_ring3_top + 590)

# row 2: the load gate's capacitor, the kicker under the fold and the filter's nfet halves
# under their pfet halves, all into ch2
top2 = y2 + 5000 + HEAD
parts = [("PGF", ch2)]
for _ in range(4):
    parts += [(10000, "VDD", "top"), ("PGF", ch2)]
capacitor = mos(X0, y2, 5000, parts, "nsdm", top2)
head_bar(capacitor.gates, top2, "VDD", ch2, [middle(g) for g in capacitor.gates])
kicker = mos(fold.x0, y2, 1000, [("IBS", ch2), (1000, "KN", "top"), ("VDD", ch2)], "nsdm", top2)
head_bar([kicker.gates[0]], top2, "KN", ch2, [kicker.x1 + 500], reach=kicker.x1 + 650)
parts = [("PG", ch2)]
for net in ("PR1", "PR2", "PR3", "PGF"):
    parts += [(15000, "VDD", "top"), (net, ch2)]
filter_n = mos(x_filter, y2, 420, parts, "nsdm", top2)
head_bar(filter_n.gates, top2, "VDD", ch2, [middle(g) for g in filter_n.gates])

# row 4, under PIN's edge: M1 and the booster M3 beside the load's group, so that B stays short,
# then the PIN sink M2 and the IBF diode on one gate line with the reference's series pair
top4 = y4 + 10000 + HEAD
common = mos(X0 + 1000, y4, 2000, [("IBS", ch3), (500, "B", "bottom"), ("PIN", pin)], "nsdm", top4)
head_bar([common.gates[0]], y4 - HEAD, "B", ch3, [common.x0 - 500], reach=common.x0 - 650)
booster = mos(common.x1 + 1200, y4, 10000, [("VSS", ch3), (300, "PIN", "top"), ("B", ch3), (300, "PIN", "top"),
                                             ("VSS", ch3)], "nsdm", top4)
head_bar(booster.gates, top4, "PIN", pin, [middle(g) for g in booster.gates])
sink = mos(booster.x1 + 1200, y4, 8000, [("PIN", pin), (16000, "IBF", "bottom"), ("VSS", ch3), (16000, "IBF", "bottom"),
                                         ("IBF", ch3)], "nsdm", top4)
series = mos(sink.x1 + 1000, y4, 8000, [("PG", ch3), (16000, "IBF", "bottom"), None, (16000, "IBF", "bottom"),
                                        ("VSS", ch3)], "nsdm", top4)
head_bar(sink.gates + series.gates, y4 - HEAD, "IBF", ch3, [middle(g) for g in sink.gates + series.gates])

# p-taps, lanes, pads
x_end = max(units[-1].x1, detector.x1, x_right, filter_n.x1, series.x1) + 1000
x_lane = x_end + 1500
taps = [("VSS", ptap_row(X0 - 1000, x_end, y_tap2, x_lane)), ("VSS", ptap_row(X0 - 1000, x_end, y_tap4, x_lane))]
box("li", x_right - 300, y_ring3 + 120, x_lane + 1000 + 200, y_ring3 + 290, "VDD")
taps.append(("VDD", y_ring3 + 205))
pads = {"INJ": y1 + 2500, "VSS": y2 + 2500, "VDD": y3 + 2500, "IBS": y4 + 2500, "IBF": y4 + 7000}
lanes_and_pads([ch0, ch2, ch3], ["VSS", "VDD", "KN", "ND", "IBS", "PG", "IBF", "INJ"], pads, taps, x_lane)
for channel in (ch0, ch2, ch3, pin):
    channel.finish()

# PIN's pad straight above its track, at the edge
x_pin = grid((min(pin.xs["PIN"]) + max(pin.xs["PIN"])) / 2)
y_pin = pin.y["PIN"]
cuts("via2", x_pin - 700, y_pin - 150, x_pin + 700, y_pin + 150)
box("met3", x_pin - 1000, y_pin - 300, x_pin + 1000, y_pin + 1700, "PIN")
labels.append((LABEL["met3"], "PIN", x_pin, y_pin + 700))


# checks: no two nets closer than their metal's spacing, everything on the 5 nm grid, the npc
# round each contact on poly
draw.check()

# output, turned so that PIN's side is the left edge, with the origin at the lower left
turn = db.Trans(db.Trans.R90)
bounds = db.Region()
for region in draw.shapes.values():
    bounds += region
frame = bounds.transformed(turn).bbox()
move = db.Trans(-frame.left, -frame.bottom) * turn
cell = draw.write(GDS, "unaband_input", move)
ports = {text: move * db.Point(x, y) for _, text, x, y in labels}

# picture, marked as made here
picture(GDS, PNG, 500, 900, "layout/input.py")
bbox = cell.dbbox()
print(f"unaband_input: {bbox.width():.2f} um x {bbox.height():.2f} um, {bbox.area():.0f} um2")
for text, point in sorted(ports.items()):
    print(f"  {text:4s} pad centre ({point.x / 1000:.2f}, {point.y / 1000:.2f}) um, met3")
