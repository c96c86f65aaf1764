# ----------------------------------------------------------------------------
# citob_core_layout.py  Layout picture of citob_core for the datasheet
# ----------------------------------------------------------------------------
# Run as: make picture (the PNG is generated, never drawn by hand).
import os
import sys

import klayout.lay as lay

# ---- Arguments ----
if len(sys.argv) != 3:
    sys.exit("usage: citob_core_layout.py LAYOUT.gds PICTURE.png")
layout_path, picture_path = sys.argv[1], sys.argv[2]
if not os.path.isfile(layout_path):
    sys.exit(f"no layout at {layout_path}; run make layout first")

# ---- View ----
# The kit's layer properties give the usual colours. Magic's GDS has no
# names, so the view falls back to layer numbers where a layer is unlisted.
layer_properties = os.path.join(os.environ["PDK_ROOT"],
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(layout_path, True)
view.load_layer_props(layer_properties)
view.max_hier()

# ---- Picture ----
# 1200 pixels wide, with the height from the cell's aspect ratio.
box = view.cellview(0).layout().top_cell().dbbox()
width = 1200
height = max(200, int(width * box.height() / box.width()))
view.zoom_box(box.enlarged(2.0, 2.0))
view.save_image(picture_path, width, height)
print(f"wrote {picture_path}")
