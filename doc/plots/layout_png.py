# Picture of the drawn core

import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)

# Show the layers that carry the design, each in its own colour
colours = {(1, 0): 0x2e8b57, (5, 0): 0xd62728, (8, 0): 0x1f77b4, (10, 0): 0x9467bd,
           (30, 0): 0x8c564b, (50, 0): 0xe377c2, (67, 0): 0x17becf, (36, 0): 0xbcbd22,
           (126, 0): 0xff7f0e, (134, 0): 0x7f7f7f, (31, 0): 0xc5b0d5}
view.clear_layers()
for (layer, datatype), colour in colours.items():
    node = lay.LayerProperties()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 720)
print(f"layout_png: wrote {png}")
