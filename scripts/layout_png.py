# Generates doc/CELL_layout.png from build/layout/CELL.gds (make layout-png):
#   klayout -zz -r scripts/layout_png.py [-rd gds=...] [-rd png=...]
import os
import pya

gds = globals().get("gds", "build/layout/dac.gds")
png = globals().get("png", "doc/dac_layout.png")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# The fill patterns alias at this size, so every layer is drawn as a plain outline
# with a light fill.
iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current()
    properties.dither_pattern = 1
    properties.transparent = True
    view.set_layer_properties(iterator, properties)
    iterator.next()

view.save_image(png, 700, 1000)
