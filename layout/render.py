# ------------------------------------------------------------------------------
# render.py : PNG picture of a GDS layout
# ------------------------------------------------------------------------------
# klayout -zz -r layout/render.py -rd gds=build/layout/int_bal.gds -rd png=doc/plots/int_bal_layout.png

import pya

LAYERS = [
    ("nwell",  64, 20, "#c0c0ff", 3),
    ("diff",   65, 20, "#00c000", 1),
    ("tap",    65, 44, "#008000", 1),
    ("poly",   66, 20, "#ff0000", 1),
    ("li",     67, 20, "#a0a0ff", 2),
    ("met1",   68, 20, "#4040ff", 2),
    ("met2",   69, 20, "#ff00ff", 2),
    ("met3",   70, 20, "#00c0c0", 3),
    ("capm",   89, 44, "#ffa000", 3),
    ("met4",   71, 20, "#c08000", 3),
    ("rpm",    86, 20, "#ffff00", 3),
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.clear_layers()
for name, layer, datatype, colour, dither in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = dither
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
view.save_image(png, 1200, max(200, int(1200 * box.height() / box.width()) + 80))
