"""The fourth-order UNABAND macro: writes build/layout/unaband4.gds and layout/unaband4.png from the
drawn leaves, the core placed twice."""

import os

from macro import EDGE, GAP, Macro

PNG = os.path.join(os.path.dirname(os.path.abspath(__file__)), "unaband4.png")

macro = Macro("unaband4")
core1 = macro.leaf("unaband_core")
core2 = macro.leaf("unaband_core")
stage = macro.leaf("unaband_input")
bias = macro.leaf("unaband_bias")
link = macro.leaf("unaband_link")

# Floor plan: the two cores in one column about a wiring channel, core 2 mirrored, so that their
# device rows face each other across it and see one gradient; the sections' f0 match is set by
# those rows. Beside them the bias under the channel and the link and the input stage over it,
# those two turned so that their pads face the channel too.
NETS = ["IBF", "IBS", "IBL", "INJ", "IBA", "OUT1", "IN2", "IBB", "VMID", "OUT", "VSS", "VDD"]
x_side = EDGE + core1.width + GAP
width = x_side + max(bias.width, link.width + GAP + stage.width) + EDGE
y_core2 = 2000
core2.place(EDGE, y_core2, mirror=True)
y_channel = y_core2 + core2.height + GAP
bias.place(x_side, y_channel - GAP - bias.height)
y_above = macro.channel(y_channel, NETS) + GAP
core1.place(EDGE, y_above)
link.place(x_side, y_above, rotation=2)
stage.place(width - EDGE - stage.width, y_above, rotation=2)
height = max(core1.box.top, link.box.top, stage.box.top) + 2000
if bias.box.bottom < y_core2:
    raise SystemExit("the bias runs below the macro's floor")

# leaf pads to the channel
macro.pads(bias, {"IB1": "IBL", "IBF": "IBF", "IBS": "IBS", "IBA": "IBA", "IBB": "IBB", "VDD": "VDD", "VSS": "VSS"})
macro.pads(link, {"IB": "IBL", "IN": "OUT1", "OUT": "IN2", "VMID": "VMID", "VSS": "VSS"})
macro.pads(stage, {"INJ": "INJ", "IBF": "IBF", "IBS": "IBS", "VDD": "VDD", "VSS": "VSS"})

# the cores' ports: core 1's from below, core 2's from above
for core, ports in ((core1, {"IN": "INJ", "IB1": "IBA", "OUT": "OUT1"}), (core2, {"IN": "IN2", "IB1": "IBB", "OUT": "OUT"})):
    for port, net in dict(ports, VMID="VMID", VSS="VSS", VDD="VDD").items():
        macro.core_riser(core, port, net)

# rails, edge straps and pins
macro.edges(width, height, stage, bias, "right")

macro.write(PNG, (1000, 1000), "layout/unaband4.py")
