import pya

# LAYER COLOURS
STYLE = [
    ("64/20", 0x9090ff, 2),   # nwell
    ("65/20", 0x40c040, 1),   # diff
    ("65/44", 0x208020, 1),   # tap
    ("66/20", 0xe03030, 1),   # poly
    ("67/20", 0xc0a0ff, 3),   # li
    ("68/20", 0x3070ff, 3),   # met1
    ("69/20", 0xff60c0, 3),   # met2
    ("70/20", 0x30d0d0, 3),   # met3
    ("89/44", 0xffa040, 2),   # capm
    ("71/20", 0x808080, 3),   # met4
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
for source, colour, pattern in STYLE:
    properties = pya.LayerPropertiesNode()
    properties.source = source
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 640)
