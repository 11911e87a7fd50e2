"""What the layout scripts share: the kit's layers and cut sizes, the 5 nm grid, the grid check
and the picture of a drawn cell."""

import os
import struct
import zlib

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# sky130 drawing layers (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
}
# cut size and the space between cuts, in nm
CUTS = {"licon": (170, 170), "mcon": (170, 190), "via1": (150, 170), "via2": (200, 200),
        "via3": (200, 200), "via4": (800, 800)}
# the least space between two shapes of one layer, in nm, for the nets' spacing check
SPACE = {"li": 170, "met1": 140, "met2": 140, "met3": 300}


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


def check_spacing(wires):
    """Stop if a wire has no net, or two nets on one layer come closer than SPACE; wires maps a
    layer to {net: db.Region}, a net of None for a shape drawn without one."""
    problems = []
    for layer, nets in sorted(wires.items()):
        if None in nets:
            problems.append(f"{layer} without a net")
        names = sorted(net for net in nets if net is not None)
        merged = {net: nets[net].merged() for net in names}
        for i, a in enumerate(names):
            near = merged[a].sized(SPACE[layer] - 5)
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
