import os
import sys

import klayout.lay as lay

COLOURS = {
    (66, 20): 0xd04040, (86, 20): 0xf0c0c0, (65, 44): 0x40a040, (65, 20): 0x40c040,
    (67, 20): 0xa080e0, (68, 20): 0x4060e0, (69, 20): 0xe0a020, (70, 20): 0x20b0b0,
    (89, 44): 0x906030, (71, 20): 0x808080, (64, 20): 0xc0c060,
}

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.clear_layers()
layout = view.active_cellview().layout()
for (layer, datatype), colour in COLOURS.items():
    index = layout.find_layer(layer, datatype)
    if index is None:
        continue
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 2 if layer in (70, 71, 89) else 0
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
view.save_image(png, 1000, 600)
