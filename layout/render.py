import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer: fill colour
LAYERS = {
    (1, 0): 0x30b030,    # Activ
    (5, 0): 0xd03030,    # GatPoly
    (31, 0): 0xe8e070,   # NWell
    (8, 0): 0x3050ff,    # Metal1
    (10, 0): 0xd040d0,   # Metal2
    (30, 0): 0x20b0b0,   # Metal3
    (50, 0): 0xc08020,   # Metal4
    (36, 0): 0x808080,   # MIM
    (126, 0): 0x604020,  # TopMetal1
}

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.add_missing_layers()
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    colour = LAYERS.get((props.source_layer, props.source_datatype))
    props.visible = colour is not None
    if colour is not None:
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 1 if colour in (0x808080, 0x604020) else 5
    view.set_layer_properties(layer, props)
    layer.next()
box = view.active_cellview().layout().top_cell().dbbox().enlarged(2, 2)
view.zoom_box(box)
view.save_image(png, 360, int(360 * box.height() / box.width()))
