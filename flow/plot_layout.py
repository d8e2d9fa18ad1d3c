# Generates doc/plots/arow_bist_layout.png, the routed self-test engine (all levels but the
# filler, the kit's layer colours) from the flow's final GDS.
# Run: make flow, then klayout -zz -r flow/plot_layout.py
import os
import klayout.lay as lay

GDS = os.environ.get("BIST_GDS", "build/flow/results/ihp-sg13g2/arow_bist/base/6_final.gds")
PNG = os.environ.get("BIST_PNG", "doc/plots/arow_bist_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                   "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(LYP)
# the filler (datatype 22) hidden: it covers the cells and wires, and more than doubles the file
it = view.begin_layers()
while not it.at_end():
    props = it.current().dup()
    props.visible = props.source_datatype != 22
    view.set_layer_properties(it, props)
    it.next()
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 440, 440)
print("wrote", PNG)
