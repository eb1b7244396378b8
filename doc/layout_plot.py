# ----------------------------------------------------------------------
# layout_plot.py -- writes doc/ddccta_layout.png from the DDCCTA GDS
# ----------------------------------------------------------------------
# klayout -zz -r doc/layout_plot.py (make layout-plot), after make layout
import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "ddccta.gds")
png = os.path.join(root, "doc", "ddccta_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

if not os.path.exists(gds):
    raise SystemExit(f"layout_plot.py: {gds} is missing, run make layout first")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()

# labels, markers and implants hide the devices at this scale
hidden = {(81, 4), (93, 44), (94, 20), (95, 20), (125, 44), (64, 44), (66, 44), (68, 44), (69, 44), (70, 44), (71, 44)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if (node.source_layer, node.source_datatype) in hidden or node.source_datatype in (5, 16):
        node.visible = False
    layer.next()

view.zoom_fit()
view.save_image(png, 900, 1200)
print(f"layout_plot.py: wrote {png}")
