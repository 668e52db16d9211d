"""Picture of the drawn array for the docs: klayout -zz -r layout/plot.py -rd gds=... -rd png=..."""

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# metal3 and metal4 hide the devices, so only diffusion, poly and the lower metals are shown
shown = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (64, 20)}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    key = (node.source_layer, node.source_datatype)
    node.visible = key in shown
    view.set_layer_properties(iterator, node)
    iterator.next()

view.zoom_fit()
view.save_image(png, 1400, 700)
