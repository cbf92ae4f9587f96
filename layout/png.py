# ----------------------------------------------------------------------------
# png.py    plot of a drawn cell from its GDS
# ----------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Thick-oxide, implant and marker layers cover the devices, so only the
# layers that show the structure are drawn
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (28, 0), (31, 0), (36, 0), (67, 0), (126, 0)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

box = view.active_cellview().cell.dbbox()
scale = 900 / max(box.width(), box.height())  # pixels per um
view.save_image(png, int(box.width() * scale), int(box.height() * scale))
