"""Draw build/layout/rx_core.gds as a PNG for the layout notes."""
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# LAYER COLOURS
# GDS layer/datatype: colour, dither pattern (0 solid, 1 hollow, others hatched)
layers = {
    (64, 20): (0xd8d8d8, 0),   # nwell
    (65, 20): (0x33aa33, 0),   # diffusion
    (65, 44): (0x33aa33, 0),   # tap
    (66, 20): (0xdd2222, 0),   # poly
    (67, 20): (0xaa66cc, 2),   # local interconnect
    (68, 20): (0x2255ee, 2),   # metal1
    (69, 20): (0xff9900, 3),   # metal2
    (70, 20): (0x00aaaa, 4),   # metal3
    (71, 20): (0x999900, 5),   # metal4
    (89, 44): (0x666600, 1),   # MIM capacitor
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()

entry = view.begin_layers()
while not entry.at_end():
    props = entry.current()
    key = (props.source_layer, props.source_datatype)
    if key in layers:
        colour, dither = layers[key]
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.visible = True
    else:
        props.visible = False
    view.set_layer_properties(entry, props)
    entry.next()

view.zoom_fit()
view.save_image(png, 1200, 820)
