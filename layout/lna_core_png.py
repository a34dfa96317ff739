# ============================================================================
# lna_core_png.py  renders the drawn core to a small PNG
# ============================================================================
# Run as: klayout -zz -r layout/lna_core_png.py (KLAYOUT_PATH on the kit's klayout)
import os

import pya

GDS    = os.environ.get("CORE_GDS", "build/gds/lna_core.gds")
PNG    = os.environ.get("CORE_PNG", "doc/lna_core_layout.png")
LYP    = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
WIDTH  = 900
HEIGHT = 800

# layers shown, the rest hidden to keep the picture readable
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0)}

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    iterator.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
print(f"{PNG}: {os.path.getsize(PNG)} bytes")
