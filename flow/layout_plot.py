# Writes doc/plots/datapath_layout.png from the routed GDS of flow/run.sh.
import os
import sys

import klayout.lay as lay

SOURCE = sys.argv[1] if len(sys.argv) > 1 else "build/flow/run/orfs/results/sky130hd/bauvik_datapath/base/6_final.gds"
TARGET = "doc/plots/datapath_layout.png"
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# met1 to met5
SHOWN = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}

if not os.path.isfile(SOURCE):
    sys.exit(f"no {SOURCE}: run flow/run.sh first")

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
view.save_image(TARGET, 800, 800)
