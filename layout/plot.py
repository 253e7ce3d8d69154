import sys

import klayout.lay as lay

# layer, colour; drawn bottom to top
LAYERS = [
    ("64/20", 0xe8e8b0),  # nwell
    ("65/20", 0x40b040),  # diffusion
    ("65/44", 0x207020),  # tap
    ("66/20", 0xd03030),  # poly
    ("67/20", 0x9090f0),  # local interconnect
    ("68/20", 0x2060ff),  # metal1
    ("69/20", 0xe040e0),  # metal2
    ("70/20", 0x20c0c0),  # metal3
    ("89/44", 0x806040),  # mim cap
    ("71/20", 0xff9020),  # metal4
]

gds, png = sys.argv[1], sys.argv[2]
width = 900

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for source, colour in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = source + "@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(png, width, int(width * box.height() / box.width()))
