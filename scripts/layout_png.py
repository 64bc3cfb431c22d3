# ----------------------------------------------------------------------------
# layout_png.py  picture of the drawn core for the documents
# ----------------------------------------------------------------------------
# Run as: klayout -zz -r scripts/layout_png.py -rd gds=GDS -rd png=PNG
# with KLAYOUT_PATH at the kit's klayout folder, for its layer colours.

import os
import sys

import pya

GDS = globals().get("gds", "build/layout/shaqo_core.gds")
PNG = globals().get("png", "doc/core_layout.png")
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.isfile(GDS):
    print(f"layout_png.py: no layout at {GDS}; run make layout first", file=sys.stderr)
    raise SystemExit(1)

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1600, 700)
print(f"layout_png.py: {PNG}")
