# Layout picture
import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
colours = {
    (31, 0): 0x4040ff, (1, 0): 0x00c000, (5, 0): 0xff0000, (8, 0): 0x3060ff, (10, 0): 0xd0a000,
    (30, 0): 0x00b0b0, (50, 0): 0xc000c0, (67, 0): 0x909090, (126, 0): 0xff8000, (36, 0): 0x606060,
}

# Draw the chosen layers, each in its own colour
print(f"picture: reading {source}")
view = lay.LayoutView()
view.load_layout(source, False)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
layout = view.cellview(0).layout()
for (layer, datatype), colour in colours.items():
    index = layout.find_layer(layer, datatype)
    if index is None:
        continue
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 5 if (layer, datatype) in ((67, 0), (126, 0), (31, 0)) else 1
    view.insert_layer(view.end_layers(), properties)
box = layout.top_cell().dbbox()
print(f"picture: {layout.top_cell().name} is {box.width():.2f} x {box.height():.2f} um")
view.zoom_fit()
view.save_image(target, 900, 1300)
print(f"picture: wrote {target}")
