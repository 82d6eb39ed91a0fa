"""Renders build/layout/core1.gds to doc/core1_layout.png with the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core1.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core1_layout.png"
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()

# markers and implants hide the devices at this scale
hidden = {(44, 0), (31, 0), (14, 0), (7, 0), (40, 0), (32, 0), (36, 0)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

view.zoom_fit()
view.save_image(png, 1600, 700)
print(f"wrote {png}")
