# ------------------------------------------------------------------------------------------------
# plot_layout.py   core layout plot for the datasheet
# ------------------------------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/argic_sicore.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/argic_sicore_layout.png"
LYP = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

# ---- layers shown ------------------------------------------------------------------------------
SHOWN = {(64, 18), (64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (93, 44), (94, 20), (67, 44),
         (68, 44)}

view = lay.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(LYP)
view.max_hier()

# ---- hide what clutters ------------------------------------------------------------------------
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    it.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(PNG, 900, 1100)
print(f"{PNG}: {os.path.getsize(PNG) // 1024} KB")
