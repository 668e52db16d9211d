"""Layout picture for the docs: klayout -zz -r layout/plot.py -rd gds=... -rd lyp=... -rd png=... -rd layers=65/20,66/20 -rd size=1400x700"""

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# only the layers asked for, so upper metals and fill do not hide the devices
shown = {tuple(int(part) for part in pair.split("/")) for pair in layers.split(",")}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    view.set_layer_properties(iterator, node)
    iterator.next()

width, height = (int(part) for part in size.split("x"))
view.zoom_fit()
view.save_image(png, width, height)
