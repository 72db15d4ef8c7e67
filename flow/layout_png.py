"""layout_png: the routed SAR as a PNG for the datasheet (make flow-png).

    $PYTHON_EXE flow/layout_png.py 6_final.gds docs/opabias_sar.png

Draws the flow's GDS with the platform's layer colours (sky130hd.lyp), the whole die,
every layer but texts, 600 x 600 pixels.
"""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms/sky130hd/sky130hd.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")        # cell and pin names hide the wires
view.set_config("cell-box-visible", "false")
view.save_image(png, 600, 600)
print(f"layout_png: {png}")
