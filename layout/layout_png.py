# plot of a drawn cell for the documentation; run as
#   klayout -zz -r layout/layout_png.py -rd gds=build/layout/comparator.gds -rd png=doc/comparator_layout.png

import os

import pya

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
shown = {"nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "capm", "via3",
         "met4"}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# only the drawing layers, not implants, markers or labels
item = view.begin_layers()
while not item.at_end():
    props = item.current()
    layer, _, purpose = (props.name or ".").split()[0].partition(".")
    props.visible = layer in shown and purpose == "drawing"
    view.set_layer_properties(item, props)
    item.next()

# the longer side is 760 pixels
view.max_hier()
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
scale = 760 / max(box.width(), box.height())
view.save_image(png, max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))
