import os
import sys
from pathlib import Path

import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds)
view.load_layer_props(str(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")))

# Fill layers and markers that only hide the devices
hidden = {(51, 0), (52, 0), (40, 0), (63, 0), (111, 0), (28, 0), (129, 0)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden or layer.source_datatype == 2:
        layer.visible = False

view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
