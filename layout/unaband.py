"""The UNABAND macro: writes build/layout/unaband.gds and layout/unaband.png from the drawn leaves."""

import os

from macro import EDGE, GAP, Macro

PNG = os.path.join(os.path.dirname(os.path.abspath(__file__)), "unaband.png")

macro = Macro("unaband")
core = macro.leaf("unaband_core")
stage = macro.leaf("unaband_input")
bias = macro.leaf("unaband_bias")

# floorplan: the input stage and the bias in a strip under the core, one wiring channel between
NETS = ["IBF", "IBS", "INJ", "IB1", "VMID", "OUT", "VSS", "VDD"]
width = 2 * EDGE + max(core.width, stage.width + GAP + bias.width)
y_strip = 2000
stage.place(EDGE, y_strip)
bias.place(width - EDGE - bias.width, y_strip)
y_channel = y_strip + max(stage.height, bias.height) + GAP
y_core = macro.channel(y_channel, NETS) + GAP
core.place(EDGE, y_core)
height = y_core + core.height + 2000

# leaf pads up to the channel; the bias's IBA and IBB, which only the fourth-order filter uses,
# rise to VDD as the schematic ties them
macro.pads(stage, {"INJ": "INJ", "IBF": "IBF", "IBS": "IBS", "VDD": "VDD", "VSS": "VSS"})
macro.pads(bias, {"IB1": "IB1", "IBF": "IBF", "IBS": "IBS", "IBA": "VDD", "IBB": "VDD", "VDD": "VDD", "VSS": "VSS"})

# the core's ports from below
for port, net in (("IN", "INJ"), ("IB1", "IB1"), ("VMID", "VMID"), ("OUT", "OUT"), ("VSS", "VSS"), ("VDD", "VDD")):
    macro.core_riser(core, port, net)

# rails, edge straps and pins
macro.edges(width, height, stage, bias, "left")

macro.write(PNG, (700, 1000), "layout/unaband.py")
