"""Sampler layout picture for the design notes."""
import os

import klayout.lay as lay

GDS = "build/gds/sampler.gds"
PNG = "doc/figures/sampler_layout.png"
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0), (49, 0), (50, 0)}

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(PNG, 520, 1040)
