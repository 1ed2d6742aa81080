import sys

import klayout.db as db
import klayout.lay as lay

layers = [
    ("64/20", 0xb0d8b0, 0, "nwell"),
    ("65/20", 0x2e9e44, 0, "diffusion"),
    ("66/20", 0xd03030, 0, "poly"),
    ("68/20", 0x3060d0, 0, "met1"),
    ("69/20", 0x9040c0, 0, "met2"),
    ("70/20", 0x30b0c0, 2, "met3"),
    ("89/44", 0xe8c020, 5, "capm"),
    ("71/20", 0xe07020, 9, "met4"),
]

source, target = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(source, False)
view.max_hier()
for spec, color, pattern, name in layers:
    layer, datatype = (int(v) for v in spec.split("/"))
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.name = name
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(target, 1200, 680)
