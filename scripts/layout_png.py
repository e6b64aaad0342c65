# Churm core picture

import os
import struct
import zlib

import pya

GDS = os.path.join("build", "gds", "churm_core.gds")
PNG = os.path.join("doc", "layout_core.png")
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
NOTE = "Generated from build/gds/churm_core.gds by scripts/layout_png.py (make layout-png)"

# show the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# hide the device names that the PCells write
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if node.source_layer in (51, 63):
        node.visible = False
        view.set_layer_properties(layers, node)
    layers.next()

# write the note under the cell
layout = view.cellview(0).layout()
cell = view.cellview(0).cell
box = cell.dbbox()
note = layout.layer(255, 0)
cell.shapes(note).insert(pya.DText(NOTE, box.left, box.bottom - 3.0))
props = pya.LayerPropertiesNode()
props.source = "255/0@1"
props.fill_color = props.frame_color = 0x000000
view.insert_layer(view.end_layers(), props)
view.zoom_box(pya.DBox(box.left - 2.0, box.bottom - 6.0, box.right + 2.0, box.top + 2.0))

print(f"writing {PNG}")
view.save_image(PNG, 1000, 700)

# say so in the file too
data = open(PNG, "rb").read()
text = b"Comment\x00" + NOTE.encode()
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
open(PNG, "wb").write(data[:33] + chunk + data[33:])
