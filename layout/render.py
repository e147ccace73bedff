import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
png = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "doc", "core_layout.png")
width = int(sys.argv[2]) if len(sys.argv) > 2 else 900
cell = sys.argv[3] if len(sys.argv) > 3 else "core"
gds = os.path.join(root, "build", "layout", cell + ".gds")

# GDS layer, fill colour and dither pattern, drawn bottom up
styles = [
    ((64, 18), 0xC8B4F0, 1, "dnwell"),
    ((64, 20), 0xF0E0A0, 1, "nwell"),
    ((65, 20), 0x40B040, 2, "diff"),
    ((65, 44), 0x90D090, 2, "tap"),
    ((66, 20), 0xE03030, 5, "poly"),
    ((67, 20), 0x8080FF, 9, "li1"),
    ((68, 20), 0x3060E0, 3, "met1"),
    ((69, 20), 0xE070E0, 3, "met2"),
    ((70, 20), 0x40C0C0, 3, "met3"),
    ((89, 44), 0xA06020, 5, "capm"),
    ((71, 20), 0x909090, 3, "met4"),
    ((72, 20), 0xD0A040, 3, "met5"),
]

if not os.path.isfile(gds):
    sys.exit(f"render: no layout at {gds}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, False)
layout = view.cellview(index).layout()
top = layout.top_cell()
if top is None or top.bbox().empty():
    sys.exit(f"render: {gds} holds no drawn cell")

for (number, datatype), colour, dither, name in styles:
    node = lay.LayerPropertiesNode()
    node.source = f"{name} {number}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = dither
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()

box = top.dbbox()
height = max(1, int(width * box.height() / box.width()))
view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
print(f"{png}: {width} x {height} pixels, {os.path.getsize(png)} bytes")
