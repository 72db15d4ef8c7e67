"""Generates docs/opabias_core.png, the drawn reference core, from its GDS.

Run under KLayout without a display (`make layout-png`):
    klayout -zz -r layout/opabias_core_png.py -rd gds=build/gds/opabias_core.gds -rd png=docs/opabias_core.png
The colours are the kit's (sky130A.lyp). Shown: the nwell, diffusion and taps, poly, the
resistor marker, MIM, metal 1 (stubs), metal 3 (bus) and metal 4; the met2 tracks, li1,
contacts, vias and implants are left out to keep the arrays readable at this size.
"""
import os

import pya

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (86, 20), (89, 44), (68, 20), (70, 20), (71, 20)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
iterator = view.begin_layers()
while not iterator.at_end():
    props = iterator.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    iterator.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = 1100
view.save_image(png, int(height * box.width() / box.height()), height)
print(f"generated {png} from {gds} ({box.width():.1f} x {box.height():.1f} um)")
