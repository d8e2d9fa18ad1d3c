# plot_layout.py: plot of the drawn segment rf_core, all levels in the kit's layer colours.
import os
import klayout.lay as lay

GDS = os.environ.get("RF_CORE_GDS", "build/layout/rf_core.gds")
PNG = os.environ.get("RF_CORE_PNG", "doc/plots/rf_core_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                   "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
# hide fill, boundary and pin-only layers so the devices and wires read clearly
it = view.begin_layers()
while not it.at_end():
    p = it.current()
    if p.source_datatype not in (0,):
        p.visible = False
    it.next()
view.zoom_fit()
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 700, 1100)
print("wrote", PNG)
