# Writes doc/plots/s1_core_layout.png from build/gds/s1_core.gds (run layout/s1_core.py first).
import os

import klayout.lay as lay

SOURCE = "build/gds/s1_core.gds"
TARGET = "doc/plots/s1_core_layout.png"
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# diffusion, tap, poly, resistor implant, li, met1 to met4 and the MIM top plate
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (86, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(SOURCE)
view.load_layer_props(PROPERTIES)
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.max_hier()
view.zoom_fit()
view.save_image(TARGET, 1600, 760)
