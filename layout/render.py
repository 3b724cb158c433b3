# Layout picture

import struct
import zlib

import pya

# Layers shown, with their colours (GDS layer, datatype, colour)
LAYERS = [
    (64, 18, 0x604020, "deep n-well"),
    (64, 20, 0x806000, "n-well"),
    (65, 20, 0x00a000, "diffusion"),
    (66, 20, 0xd00000, "poly"),
    (66, 13, 0xff80ff, "poly resistor"),
    (67, 20, 0x8080ff, "li"),
    (68, 20, 0x4040ff, "metal1"),
    (69, 20, 0xff00ff, "metal2"),
    (70, 20, 0x00c0c0, "metal3"),
]

gds = globals()["gds"]
png = globals()["png"]
width = int(globals().get("width", "900"))
scale = float(globals().get("scale", "0"))

view = pya.LayoutView()
view.load_layout(gds, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.clear_layers()
for layer, datatype, colour, name in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)

# Whole cell, or a close-up given as -rd window=x1,y1,x2,y2 in um
view.max_hier()
if "window" in globals():
    x1, y1, x2, y2 = (float(v) for v in globals()["window"].split(","))
    box = pya.DBox(x1, y1, x2, y2)
else:
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(1, 1)
if scale > 0:
    width = int(scale * box.width())
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)

# Name the generator in a text chunk after the PNG header
with open(png, "rb") as stream:
    data = stream.read()
text = b"Comment\0Written by layout/render.py from " + gds.encode() + b" (make layout)"
chunk = struct.pack(">I", len(text)) + b"tEXt" + text
chunk += struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xFFFFFFFF)
header_end = 8 + 25  # signature and IHDR chunk
with open(png, "wb") as stream:
    stream.write(data[:header_end] + chunk + data[header_end:])
print(f"render.py: wrote {png}, {width} x {height} pixels")
