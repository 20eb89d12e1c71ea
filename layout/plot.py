import os

import pya

gds = globals().get("gds", "build/layout/core.gds")
png = globals().get("png", "doc/core_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()

# Implants, wells and markers hide the devices at this scale.
hidden = {14, 44, 31, 40, 111, 52, 28, 189, 128}
item = view.begin_layers()
while not item.at_end():
    props = item.current()
    if props.source_layer in hidden:
        props.visible = False
        view.set_layer_properties(item, props)
    item.next()

view.zoom_fit()
view.save_image_with_options(png, 1400, 800, 0, 0, 0, pya.DBox(), False)
