# SPDX-License-Identifier: Apache-2.0
# Generates doc/cco_layout.png from build/layout/cco.gds (run make layout first)
import os
import sys
import zlib

import klayout.lay as lay

GDS = "build/layout/cco.gds"
PNG = "doc/cco_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# markers and labels only clutter the picture
HIDDEN = {(235, 4), (68, 5), (69, 5), (68, 16), (69, 16), (66, 13)}

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if props.source_layer >= 0 and (props.source_layer, props.source_datatype) in HIDDEN:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
bbox = view.active_cellview().layout().top_cell().dbbox()
width = 1200
view.save_image(PNG, width, int(width * bbox.height() / bbox.width()) + 40)

# name the generator in a tEXt chunk, ahead of the image data
with open(PNG, "rb") as handle:
    data = handle.read()
text = b"Software\x00layout/render.py (KLayout LayoutView)"
chunk = len(text).to_bytes(4, "big") + b"tEXt" + text
chunk += zlib.crc32(b"tEXt" + text).to_bytes(4, "big")
head = data.index(b"IHDR") + 4 + 13 + 4      # end of the IHDR chunk
with open(PNG, "wb") as handle:
    handle.write(data[:head] + chunk + data[head:])
print(f"{PNG}: {os.path.getsize(PNG)} bytes", file=sys.stderr)
