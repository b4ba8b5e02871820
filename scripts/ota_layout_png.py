# Renders build/gds/ota.gds to doc/ota_layout.png (klayout -zz -r scripts/ota_layout_png.py).

import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.environ.get("OTA_GDS", os.path.join(ROOT, "build", "gds", "ota.gds"))
PNG = os.environ.get("OTA_PNG", os.path.join(ROOT, "doc", "ota_layout.png"))

# layers drawn, bottom to top, with fill colour and stipple (0 solid, 5 sparse dots)
SHOWN = [
    ((31, 0), 0xd8e8d0, 5, "NWell"),
    ((1, 0), 0x30a030, 0, "Activ"),
    ((5, 0), 0xd02020, 0, "GatPoly"),
    ((8, 0), 0x2050d0, 0, "Metal1"),
    ((10, 0), 0xc0a000, 0, "Metal2"),
    ((30, 0), 0x8020c0, 0, "Metal3"),
    ((50, 0), 0x20a0a0, 0, "Metal4"),
    ((67, 0), 0x909090, 5, "Metal5"),
    ((36, 0), 0xe07020, 5, "MIM"),
]

if not os.path.isfile(GDS):
    print(f"error: {GDS} is missing: run make layout first", file=sys.stderr)
    sys.exit(1)

view = pya.LayoutView()
view.load_layout(GDS, True)
view.max_hier()
view.clear_layers()
for (number, datatype), colour, stipple, name in SHOWN:
    node = pya.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    node.width = 0
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_box(view.active_cellview().cell.dbbox().enlarged(pya.DVector(1.0, 1.0)))
view.save_image_with_options(PNG, 700, 1060, 0, 0, 0, pya.DBox(), False)
print(f"wrote {PNG}: {os.path.getsize(PNG) // 1024} kB")
