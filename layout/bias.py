"""Drawn bias of UNABAND: writes build/layout/unaband_bias.gds and layout/unaband_bias.png."""

import os
from collections import defaultdict

from kit import HEAD, LABEL, SD, Drawing, grid, picture

HERE = os.path.dirname(os.path.abspath(__file__))
GDS = os.path.join(HERE, "..", "build", "layout", "unaband_bias.gds")
PNG = os.path.join(HERE, "unaband_bias.png")

# unit counts, as the schematic's m=
MIRROR = {"XM1": 7, "XM2": 56}
TUNE = {"XB0": 7, "XT0": 3, "XT1": 6, "XT2": 12}
SWITCHES = {"XW0": 3, "XW1": 6, "XW2": 12, "XWB": 7}
CASCODES = 56
COPIES = {"XP0": 10, "XP1": 10, "XPF": 10, "XPS": 25, "XPA": 13, "XPB": 8}
LOOP = {"XM3": 8, "XM4": 8}

# terminals: source, gate, drain
UNIT_NETS = {"XM1": ("VSS", "NB", "NB"), "XM2": ("RS", "NB", "NK"), "XB0": ("VSS", "NB", "DB"),
             "XT0": ("VSS", "NB", "DT0"), "XT1": ("VSS", "NB", "DT1"), "XT2": ("VSS", "NB", "DT2"),
             "dummy": ("VSS", "VSS", "VSS")}
SWITCH_NETS = {"XW0": ("DT0", "G0"), "XW1": ("DT1", "G1"), "XW2": ("DT2", "G2"), "XWB": ("DB", "VC")}
DRAINS = {"XP0": "PI", "XP1": "IB1", "XPF": "IBF", "XPS": "IBS", "XPA": "IBA", "XPB": "IBB", "XM3": "PB", "XM4": "NB",
          "dummy": "VDD"}
OUTPUTS = ["IB1", "IBF", "IBS", "IBA", "IBB"]

# All coordinates in nm, on the 5 nm grid.
UNIT_W, UNIT_L = 9000, 8000    # the mirror unit
COLUMN, ROW = 9060, 10910      # unit pitch across and up
SLOT = 900                     # bus pitch over a row of devices
GATE_L = 3500                  # pfet finger length
COPY_W, FINGER = 14300, 17875  # the copies' finger width and the loop mirror's

draw = Drawing()
box, cuts, cut, via1, via2, labels = draw.box, draw.cuts, draw.cut, draw.via1, draw.via2, draw.labels
Mos, head_bars = draw.mos, draw.head_bars


def riser(net, x, y0, y1):
    box("met1", x - 200, y0, x + 200, y1, net)


def bus(net, y, x0, x1):
    box("met2", x0, y - 200, x1, y + 200, net)


# devices

def tap(x0, y0, x1, y1, net):
    box("tap", x0, y0, x1, y1)
    cuts("licon", x0 + 120, y0 + 120, x1 - 120, y1 - 120)
    box("li", x0 + 40, y0 + 120, x1 - 40, y1 - 120, net)
    box("psdm" if net == "VSS" else "nsdm", x0 - 125, y0 - 125, x1 + 125, y1 + 125)


def tie(x, y, net):
    """A riser's mcon onto a tap strip's li."""
    cut("mcon", x, y)
    box("li", x - 200, y - 170, x + 200, y + 170, net)


# wiring: a channel holds met2 tracks between two rows of devices; each contacted source/drain
# and each gate drop of the rows reaches its net's track in met1. A drop from below must meet its
# track under the track of any other net that drops from above at the same place.

class Channel:
    def __init__(self, y, slots, apart=()):
        self.y, self.slots, self.top = y, slots, y + 400 + slots * 800
        self.apart = {frozenset(pair) for pair in apart}
        self.points = []
        self.slot = {}

    def track(self, net):
        return self.y + 600 + self.slot[net] * 800

    def drop(self, net, x, y_end, width=290, via="via1"):
        self.points.append((net, x, y_end, width, via))

    def connect(self, device, side, last=False):
        """The device's stripes, and one gate of each contact bar (its middle or last), dropped to
        their tracks."""
        edge = device.y1 if side == "below" else device.y0
        for x0, x1, net in device.sd:
            if net:
                self.drop(net, (x0 + x1) // 2, edge - 80 if side == "below" else edge + 80)
        for run in device.bars():
            index = device.gates.index(run[-1] if last else run[len(run) // 2])
            x, width = device.gate_x(index), 260 if run[0][1] - run[0][0] < 1000 else 300
            box("met1", x - width // 2, device.head(run[0][3]), x + width // 2, edge, run[0][2])
            self.drop(run[0][2], x, edge, width)
        return device

    def finish(self):
        span = {}
        for net, x, *_ in self.points:
            low, high = span.get(net, (x, x))
            span[net] = (min(low, x), max(high, x))
        below = [p for p in self.points if p[2] is not None and p[2] < self.y]
        above = [p for p in self.points if p[2] is not None and p[2] > self.top]
        higher = defaultdict(set)
        for a in below:
            for b in above:
                if a[0] != b[0] and abs(a[1] - b[1]) < (a[3] + b[3]) // 2 + 140:
                    higher[a[0]].add(b[0])
        pending = set(span)
        while pending:
            ready = [n for n in pending if not any(n in higher[m] for m in pending)]
            if not ready:
                raise SystemExit(f"channel at {self.y}: crossing drops among {sorted(pending)}")
            for net in sorted(ready, key=lambda n: span[n]):
                slot = max([self.slot[m] + 1 for m in self.slot if net in higher[m]], default=0)
                while any(span[m][0] - 800 < span[net][1] and span[net][0] - 800 < span[m][1] and
                          (self.slot[m] == slot or abs(self.slot[m] - slot) == 1 and {m, net} in self.apart)
                          for m in self.slot):
                    slot += 1
                self.slot[net] = slot
            pending -= set(ready)
        if max(self.slot.values()) >= self.slots:
            raise SystemExit(f"channel at {self.y} needs {max(self.slot.values()) + 1} tracks")
        for net, (x0, x1) in span.items():
            bus(net, self.track(net), x0 - 300, x1 + 300)
        for net, x, y_end, width, via in self.points:
            y = self.track(net)
            if y_end is not None:
                box("met1", x - width // 2, min(y_end, y - 200), x + width // 2, max(y_end, y + 200), net)
            (via1 if via == "via1" else via2)(x, y, net)


def common_centroid(rows, cols, counts, order=None, dummies=()):
    """Positions of each group's units: pairs point-symmetric about the centre, each group's pairs
    spread evenly over the free pairs, in the given order or the smaller groups first. The odd
    units take the centre, then share the pairs nearest to it. Places in dummies, and their
    mirrors, are kept for dummies."""
    cells = [(r, c) for r in range(rows) for c in range(cols)]

    def mirror(p):
        return rows - 1 - p[0], cols - 1 - p[1]

    def distance(p):
        return (2 * p[0] - rows + 1) ** 2 + (2 * p[1] - cols + 1) ** 2

    names = order or sorted(counts, key=lambda n: (counts[n], n))
    singles = [name for name in names if counts[name] % 2]
    place = {}
    for p in dummies:
        place[p] = place[mirror(p)] = "dummy"
    if rows % 2 and cols % 2:
        place[rows // 2, cols // 2] = singles.pop(0) if singles else "dummy"
    free = [p for p in cells if p < mirror(p) and p not in place]
    shared = sorted(free, key=distance)[:(len(singles) + 1) // 2]
    free = [p for p in free if p not in shared]
    for p in shared:
        place[p] = singles.pop(0)
        place[mirror(p)] = singles.pop(0) if singles else "dummy"
    for name in names:
        pairs = counts[name] // 2
        for p in [free[int((k + 0.5) * len(free) / pairs)] for k in range(pairs)]:
            free.remove(p)
            place[p] = place[mirror(p)] = name
    for p in free:
        place[p] = place[mirror(p)] = "dummy"
    return place


# floor plan: the resistor up the left edge, the two unit arrays in one set of rows beside it,
# the start-up and switch drivers along the bottom (TUNE pins), the cascodes and pfets on top
X_RES = 1000
X_LEFT = {"RS": 12700, "VSS": 13500, "NK": 14300, "NB": 15100}
X_ARRAY = 15900
X_BOTTOM = 16300
X_PFET = 2600
X_EDGE = {"VSS": 800, "NB": 1600}

# bottom: n-row (gate contacts below), channel, p-row in its well (gate contacts above)
Y_BOTTOM_TAP = 400
ybn = 1600
# VC has no bias current while the supply ramps, and the start-up detector reads it: its tracks
# keep away from the nets that the ramp pulls up, or their coupling holds VC high and delays the
# kick (startup_2n missed at ss_cold with VC beside VDD, PB and PI)
RAMPED = [("VC", net) for net in ("VDD", "PB", "PI")]
cb = Channel(ybn + 420 + 400, 13, RAMPED)

x = X_BOTTOM
bottom_n = []
for k in range(3):
    bottom_n.append(Mos(x, ybn, 420, [f"G{k}B", (500, f"TUNE{k}", "bottom"), "VSS", (500, f"G{k}B", "bottom"), f"G{k}"], "nsdm"))
    x = bottom_n[-1].x1 + 1200
x_tune = [grid((d.x0 + d.x1) / 2) for d in bottom_n]
kickers = []
for gate, drain in (("ST", "PB"), ("ST", "PI")):
    kickers.append(Mos(x + 600, ybn, 420, ["VSS", (4000, gate, "bottom"), drain], "nsdm"))
    x = kickers[-1].x1
replica_switch = Mos(x + 400, ybn, 420, ["VR", (2000, "VC", "bottom"), "VC"], "nsdm")
x = replica_switch.x1 + 800

fingers = [name for name in SWITCHES for _ in range(SWITCHES[name])]
parts = [SWITCH_NETS[fingers[0]][0]]
for i, name in enumerate(fingers):
    parts += [(2000, SWITCH_NETS[name][1], "bottom"), "PI" if i % 2 == 0 else SWITCH_NETS[name][0]]
    if i % 2 and i + 1 < len(fingers) and SWITCH_NETS[fingers[i + 1]][0] != SWITCH_NETS[name][0]:
        raise SystemExit(f"switch finger {i + 1} shares its source with another group")
switches = Mos(x, ybn, 420, parts, "nsdm")
x = switches.x1 + 800
detector = Mos(x, ybn, UNIT_W, ["ST", (UNIT_L, "NB", "bottom"), "VSS", (UNIT_L, "NB", "bottom"), "ST"], "nsdm")
replica_unit = Mos(detector.x1 + 400, ybn, UNIT_W, ["VSS", (UNIT_L, "VR", "bottom"), "VR"], "nsdm")
bottom_n += [*kickers, replica_switch, switches, detector, replica_unit]

for device in bottom_n:
    cb.connect(device, "below")
x_bottom_end = replica_unit.x1

# p-row: the input inverters over their n-devices, then the start-up detector's pull-up
ybp = cb.top + 400
top_head = ybp + 840 + HEAD
bottom_p = []
for k, xn in enumerate(bottom_n[:3]):
    bottom_p.append(Mos(xn.x0, ybp, 840, [f"G{k}B", (500, f"TUNE{k}", "top"), "VDD"], "psdm", top_head))
    bottom_p.append(Mos(bottom_p[-1].x1 + 300, ybp, 840, ["VC", (500, f"G{k}B", "top"), f"G{k}"], "psdm", top_head))
pullup = Mos(switches.x0 + 6000, ybp, 420, ["VDD", (15000, "VC", "top"), None, (15000, "VC", "top"), None,
                                            (15000, "VC", "top"), "ST"], "psdm", top_head)
bottom_p.append(pullup)
for device in bottom_p:
    cb.connect(device, "above")

y_ntap = top_head + 165 + 700
x_well0 = bottom_p[0].x0 - 1000

# arrays: the mirror (M1, M2) and the TUNE units in one set of rows, sharing the dummy column between them
y_array = y_ntap + 410 + 180 + 800
mirror_map = common_centroid(7, 9, MIRROR)
tune_map = common_centroid(7, 4, TUNE)
names = {}
for r in range(9):
    for c in range(16):
        names[r, c] = "dummy"
for (r, c), name in mirror_map.items():
    names[r + 1, c + 1] = name
for (r, c), name in tune_map.items():
    names[r + 1, c + 11] = name
array_end = X_ARRAY + 15 * COLUMN + UNIT_L + 2 * SD

# right-hand risers: the TUNE units' drains down to the switches, and the nets that pass from
# the bottom to the pfets. Their place is fixed so that the cell's width, and with it the macro's
# TUNE pins, stay put; the pfets end 600 nm short of them.
x0_right = 162120
pfet_end = x0_right + 3600 - 600
if x0_right < array_end + 800:
    raise SystemExit("the right-hand risers cross the unit arrays")
X_RIGHT = {net: x0_right + k for net, k in (("DB", 0), ("DT0", 800), ("DT1", 1600), ("DT2", 2400), ("VC", 3600),
                                            ("VSS", 4800), ("PI", 5600), ("PB", 6400), ("VDD", 7200))}
SLOTS_ARRAY = {"VSS": 0, "NB": 1, "RS": 2, "NK": 3, "DB": 2, "DT0": 3, "DT1": 4, "DT2": 5}

rows_y = []
for r in range(9):
    y_tap = y_array + r * ROW
    y0 = y_tap + 910
    rows_y.append((y_tap, y0))
    tap(X_LEFT["VSS"] - 400, y_tap, array_end + 500, y_tap + 410, "VSS")
    tie(X_LEFT["VSS"], y_tap + 205, "VSS")
    units = []
    for c in range(16):
        source, gate, drain = UNIT_NETS[names[r, c]]
        units.append(Mos(X_ARRAY + c * COLUMN, y0, UNIT_W, [source, (UNIT_L, gate, "top"), drain], "nsdm"))
    points = defaultdict(list)
    for unit in units:
        for x0, x1, net in unit.sd:
            points[net].append((x0 + x1) // 2)
            via1((x0 + x1) // 2, y0 + 1000 + SLOTS_ARRAY[net] * SLOT, net)
    for run in head_bars([u.gates[0] for u in units], units[0].head):
        unit = next(u for u in units if u.gates[0] == run[len(run) // 2])
        unit.gate_drop(0, y0 + 1000 + SLOTS_ARRAY[run[0][2]] * SLOT)
        points[run[0][2]].append(unit.gate_x(0))
    for net, xs in points.items():
        y = y0 + 1000 + SLOTS_ARRAY[net] * SLOT
        for ends in (X_LEFT, X_RIGHT):
            if net in ends:
                xs.append(ends[net])
                via1(ends[net], y, net)
        bus(net, y, min(xs) - 300, max(xs) + 300)
y_array_top = rows_y[-1][1] + UNIT_W + HEAD + 165

# resistor: seven segments of res_high_po, the outer two dummies, in series RS, R1, ..., VSS
SEGMENT_W, SEGMENT_L, HEAD_L = 690, 111500, 2100
pitch_r = SEGMENT_W + 1000
y_res = Y_BOTTOM_TAP + 410 + 1000 + 200
y_body0, y_body1 = y_res + HEAD_L, y_res + HEAD_L + SEGMENT_L
y_res_top = y_body1 + HEAD_L
ends = {1: ("R1", "RS"), 2: ("R1", "R2"), 3: ("R3", "R2"), 4: ("R3", "R4"), 5: ("VSS", "R4"), 0: ("VSS", "VSS"), 6: ("VSS", "VSS")}
for i in range(7):
    x = X_RES + i * pitch_r
    box("poly", x, y_res, x + SEGMENT_W, y_res_top)
    box("polyres", x, y_body0, x + SEGMENT_W, y_body1)
    box("licon", x + 250, y_res + 80, x + 440, y_body0 - 20)
    box("licon", x + 250, y_body1 + 20, x + 440, y_res_top - 80)
    box("li", x, y_res, x + SEGMENT_W, y_body0 + 60, ends[i][0])
    box("li", x, y_body1 - 60, x + SEGMENT_W, y_res_top, ends[i][1])
x_res_end = X_RES + 6 * pitch_r + SEGMENT_W
box("rpm", X_RES - 290, y_res - 200, x_res_end + 290, y_res_top + 200)
box("psdm", X_RES - 110, y_res - 110, x_res_end + 110, y_res_top + 110)
box("npc", X_RES - 95, y_res - 95, x_res_end + 95, y_res_top + 95)
for i, end in ((1, 0), (2, 1), (3, 0), (4, 1)):
    x, y = X_RES + i * pitch_r, y_res if end == 0 else y_res_top - 1000
    box("li", x, y, x + pitch_r + SEGMENT_W, y + 1000, ends[i][end])

# the dummies and the grounded end to the tap strips below and above
y_res_tap = y_res_top + 200 + 1000
tap(X_RES - 400, y_res_tap, X_LEFT["VSS"] + 400, y_res_tap + 410, "VSS")
tie(X_LEFT["VSS"], y_res_tap + 205, "VSS")
for i in (0, 5, 6):
    x = X_RES + i * pitch_r
    box("li", x, Y_BOTTOM_TAP + 120, x + SEGMENT_W, y_res + 500, "VSS")
for i in (0, 6):
    x = X_RES + i * pitch_r
    box("li", x, y_res_top - 500, x + SEGMENT_W, y_res_tap + 290, "VSS")

# RS from the first segment's top to its riser
x = X_RES + pitch_r
y_rs = y_res_top - 1200
cuts("mcon", x + 200, y_res_top - 1800, x + 490, y_res_top - 200)
box("met1", x + 150, y_res_top - 1850, x + 540, y_res_top - 150, "RS")
box("met1", x + 150, y_rs - 250, X_LEFT["RS"] + 200, y_rs + 250, "RS")

# bottom tap strip, under the resistor and the bottom n-row
tap(X_RES - 400, Y_BOTTOM_TAP, x_bottom_end + 600, Y_BOTTOM_TAP + 410, "VSS")
tie(X_LEFT["VSS"], Y_BOTTOM_TAP + 205, "VSS")

# top channel: the cascodes of M2 over it, the pfets above them
ct = Channel(max(y_array_top, y_res_tap + 410) + 600, 5, RAMPED)
y_cascode = ct.top + 400
parts = ["NK"]
for k in range(CASCODES):
    parts += [(2000, "VC", "top"), "PB" if k % 2 == 0 else "NK"]
cascodes = ct.connect(Mos(X_BOTTOM + 200, y_cascode, 420, parts, "nsdm"), "above", last=True)
y_cascode_tap = cascodes.top_head + 165 + 700
tap(X_EDGE["VSS"] - 400, y_cascode_tap, cascodes.x1 + 600, y_cascode_tap + 410, "VSS")
tie(X_EDGE["VSS"], y_cascode_tap + 205, "VSS")

# pfets, in one n-well: the copies of PI in three rows of 14.3/3.5 um fingers (COPY_W), and the
# loop mirror of PB (M3, M4 and XVC) in two rows of 17.875/3.5 um fingers against the right-hand
# risers. Tap strips lie below, between and above the rows, so no p-diffusion is 15 um or more
# from a tap. R0 and R1 take their gate contacts below, R2 above, and the rows keep one pitch so
# that R1 lies on the centre of the copies. The loop's lower row L0 stands level with R0, its
# upper row L1 ends level with R2.
y_well = y_cascode_tap + 410 + 800
y_pfet_tap = y_well + 400
y_r0 = y_pfet_tap + 410 + 1200
y_t1 = y_r0 + COPY_W + 600
y_r1 = y_t1 + 410 + 1200
y_t2 = y_r1 + COPY_W + 600
y_r2 = y_t2 + 410 + 1200
y_l1 = y_r2 + COPY_W - FINGER


def pfet_row(x, y, names, gate, side, end=None):
    """Pairs of fingers around their drain, with a dummy finger at each end, or a last finger of
    its own (end) in place of the right-hand dummy."""
    parts = ["VDD", (GATE_L, "VDD", side), "VDD"]
    for name in names:
        parts += [(GATE_L, gate, side), DRAINS[name], (GATE_L, gate, side), "VDD"]
    parts += [(GATE_L, gate, side), end] if end else [(GATE_L, "VDD", side), "VDD"]
    return Mos(x, y, FINGER, parts, "psdm")


# The copies: every finger has a drain of its own at one end of a diffusion of two fingers that
# share their source, so each finger sees the same diffusion ends and neighbours whichever copy
# it belongs to, and odd counts fit as well as even ones. Each row is 13 such pairs between two
# dummy fingers, and the common centroid runs over the 3 x 26 fingers, two more than the copies
# need: the middle row's outermost fingers are dummies too. IBB, IBA and PI take their places
# first, so that each of them is spread evenly over the whole array; the odd IBA and IBS share
# the middle pair.
ISLAND_GAP = 300
COPY_COLUMNS = 26
copy_map = common_centroid(3, COPY_COLUMNS, COPIES, ["XPB", "XPA", "XP0", "XP1", "XPF", "XPS"], [(1, 0)])


def copy_row(y, names, side):
    """One row of copy fingers in pairs on a shared source, with a dummy finger at each end."""
    def finger(name):
        return GATE_L, "VDD" if name == "dummy" else "PI", side

    row = [Mos(X_PFET, y, COPY_W, ["VDD", (GATE_L, "VDD", side), "VDD"], "psdm")]
    for left, right in zip(names[::2], names[1::2]):
        row.append(Mos(row[-1].x1 + ISLAND_GAP, y, COPY_W,
                       [DRAINS[left], finger(left), "VDD", finger(right), DRAINS[right]], "psdm"))
    row.append(Mos(row[-1].x1 + ISLAND_GAP, y, COPY_W, ["VDD", (GATE_L, "VDD", side), "VDD"], "psdm"))
    return row


copies = [copy_row(y, [copy_map[r, c] for c in range(COPY_COLUMNS)], side)
          for r, (y, side) in enumerate(((y_r0, "bottom"), (y_r1, "bottom"), (y_r2, "top")))]
x_copies = copies[0][-1].x1
loop_pairs = common_centroid(1, sum(LOOP.values()) // 4, {name: n // 4 for name, n in LOOP.items()})
loop_names = [loop_pairs[0, c] for c in range(sum(LOOP.values()) // 4)]
x_loop = pfet_end - (sum(LOOP.values()) // 2 + 2) * (GATE_L + SD) - SD
if x_loop < x_copies + 1000:
    raise SystemExit("the loop mirror runs into the copies")
loop_low = pfet_row(x_loop, y_r0, loop_names, "PB", "bottom", "VC")
loop_high = pfet_row(x_loop, y_l1, loop_names, "PB", "top")

# the loop's two rows joined stripe to stripe across their tap strip
y_loop_tap = grid((loop_low.y1 + loop_high.y0 - 410) / 2)
for (x0, x1, net), (_, _, other) in zip(loop_low.sd, loop_high.sd):
    if net == other:
        box("met1", x0 + 20, loop_low.y1 - 80, x1 - 20, loop_high.y0 + 80, net)
        if net == "VDD":
            tie((x0 + x1) // 2, y_loop_tap + 205, "VDD")

# buses: one level over each row, a bus a net that the row holds. The lowest level, over R0 and
# L0, also carries the loop's nets to the risers and NB to the left edge. Each output's pad strap
# (met3) and PI's strap between the copies and the loop join the levels.
x_pads = {net: X_PFET + 12000 + k * 15000 for k, net in enumerate(OUTPUTS + ["VDD"])}
x_straps = dict(x_pads, PI=grid((x_copies + x_loop) / 2))
held = [[net for net in OUTPUTS if any(device.pins(net) for device in row)] for row in copies]
levels = [(y_r0 + 1000, SLOT, [copies[0], [loop_low]], ["VDD", "PI", "PB", "VC", "NB"] + held[0]),
          (y_r1 + 1000, SLOT, [copies[1]], ["VDD", "PI"] + held[1]),
          (y_r2 + COPY_W - 1000, -SLOT, [copies[2]], held[2] + ["VDD", "PI"]),
          (y_l1 + FINGER - 1000, -SLOT, [[loop_high]], ["PB", "VDD"])]
y_bus = {}
for k, (y_first, step, rows, nets) in enumerate(levels):
    points = defaultdict(list)
    for row in rows:
        gates = [gate for device in row for gate in device.gates]
        for run in head_bars(gates, row[0].head):
            gate = run[len(run) // 2]
            device = next(device for device in row if gate in device.gates)
            index = device.gates.index(gate)
            device.gate_drop(index, y_first + nets.index(gate[2]) * step)
            points[gate[2]].append(device.gate_x(index))
        for device in row:
            for x0, x1, net in device.sd:
                if net in nets:
                    via1((x0 + x1) // 2, y_first + nets.index(net) * step, net)
                    points[net].append((x0 + x1) // 2)
    for net in nets:
        y_bus[k, net] = y = y_first + nets.index(net) * step
        xs = points[net] + ([x_straps[net]] if net in x_straps and k < 3 else [])
        for ends in (X_EDGE, X_RIGHT):
            if net in ends and k == 0:
                xs.append(ends[net])
                via1(ends[net], y, net)
        bus(net, y, min(xs) - 300, max(xs) + 300)
y_low_bus = {net: y for (k, net), y in y_bus.items() if k == 0}

# n-well taps: the copies' VDD stripes tie the strips above R0 and R1, the riser the strips
# below, above and in the loop
for row, y_tap in ((copies[0], y_t1), (copies[1], y_t2)):
    for x in [x for device in row for x in device.pins("VDD")]:
        box("met1", x - 145, row[0].y1 - 80, x + 145, y_tap + 350, "VDD")
        tie(x, y_tap + 205, "VDD")
    tap(X_PFET - 400, y_tap, x_copies + 400, y_tap + 410, "VDD")
y_top_tap = copies[2][0].top_head + 165 + 700
for y, x0 in ((y_pfet_tap, X_PFET - 400), (y_loop_tap, x_loop - 400), (y_top_tap, X_PFET - 400)):
    tap(x0, y, X_RIGHT["VDD"] + 400, y + 410, "VDD")
    tie(X_RIGHT["VDD"], y + 205, "VDD")
y_top = y_top_tap + 410 + 600
box("nwell", X_PFET - 1000, y_well, X_RIGHT["VDD"] + 1000, y_top)

# n-well of the bottom p-row, its tap strip to the VDD riser
tap(x_well0 + 600, y_ntap, X_RIGHT["VDD"] + 400, y_ntap + 410, "VDD")
tie(X_RIGHT["VDD"], y_ntap + 205, "VDD")
box("nwell", x_well0, ybp - 800, X_RIGHT["VDD"] + 1000, y_ntap + 410 + 300)

# risers
y_pad = y_top - 1200
for net, x in X_LEFT.items():
    ys = [y0 + 1000 + SLOTS_ARRAY[net] * SLOT for _, y0 in rows_y[1:-1]]
    if net == "RS":
        riser(net, x, min(ys) - 200, y_rs + 250)
        continue
    low = {"VSS": Y_BOTTOM_TAP, "NB": cb.y}.get(net, min(ys) - 200)
    riser(net, x, low, ct.top)
    ct.drop(net, x, None)
    if net in ("VSS", "NB"):
        cb.drop(net, x, None)
for net, x in X_EDGE.items():
    riser(net, x, ct.y, y_pad + 200 if net == "VSS" else y_low_bus[net] + 200)
    ct.drop(net, x, None)
for net, x in X_RIGHT.items():
    if net == "VSS":
        top = y_low_bus["VC"] + 200
    elif net in SLOTS_ARRAY:
        top = rows_y[-2][1] + 1000 + SLOTS_ARRAY[net] * SLOT + 200
    else:
        top = y_top_tap + 410 if net == "VDD" else y_low_bus[net] + 200
    riser(net, x, cb.y, top)
    cb.drop(net, x, None)
    if net in ("VC", "PB"):
        ct.drop(net, x, None)

# pads: met3 on the cell's edges, each strapped to its net
pads = {}
for net, x in zip(["TUNE0", "TUNE1", "TUNE2"], x_tune):
    pads[net] = (x, 1200)
    cb.drop(net, x, None, via="via2")
pads["VSS"] = (1200, y_pad)
for net, x in x_pads.items():
    pads[net] = (x, y_pad)
for net, (x, y) in pads.items():
    box("met3", x - 1200, y - 1200, x + 1200, y + 1200, net)
    labels.append((LABEL["met3"], net, x, y))
for net, x in x_straps.items():
    ys = [y_bus[k, net] for k in range(3) if (k, net) in y_bus]
    box("met3", x - 200, min(ys), x + 200, y_pad if net in pads else max(ys), net)
    for y in ys:
        via2(x, y, net)
via1(X_EDGE["VSS"], y_pad, "VSS")
via2(X_EDGE["VSS"], y_pad, "VSS")

cb.finish()
ct.finish()
for net in ("TUNE0", "TUNE1", "TUNE2"):
    x, y = pads[net]
    box("met3", x - 200, y, x + 200, cb.track(net), net)

# checks: every wire has its net, no two nets come closer than the layer's spacing, every corner
# is on the grid, and the npc surrounds each contact on poly
draw.check()

# output
cell = draw.write(GDS, "unaband_bias")

# picture, marked as made here
picture(GDS, PNG, 700, 700, "layout/bias.py")
bbox = cell.dbbox()
print(f"unaband_bias: {bbox.width():.2f} um x {bbox.height():.2f} um, {bbox.area():.0f} um2")
for net, (x, y) in pads.items():
    print(f"  {net}: met3 pad centred at ({x / 1000:.2f}, {y / 1000:.2f}) um")
