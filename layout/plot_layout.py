"""Small PNG of a layout for the documentation: plot_layout.py core|sequencer GDS PNG"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# layer: (fill colour, dither pattern), drawn from the bottom up; cuts and implants only clutter a
# picture this small
STYLES = {
    "core": ((900, 660), {"64/20": (0xd8e8d0, 0), "65/20": (0x6fbf60, 0), "65/44": (0xb08040, 0),
                          "66/20": (0xd04040, 0), "68/20": (0x4060d0, 1), "69/20": (0xc040c0, 1),
                          "70/20": (0x30a0a0, 1)}),
    "sequencer": ((720, 720), {"65/20": (0x6fbf60, 0), "66/20": (0xd04040, 0), "68/20": (0x4060d0, 1),
                               "69/20": (0xc040c0, 1), "70/20": (0x30a0a0, 1), "71/20": (0xe0a020, 2),
                               "72/20": (0x404040, 1)}),
}

if len(sys.argv) != 4 or sys.argv[1] not in STYLES:
    sys.exit(__doc__)
(width, height), shown = STYLES[sys.argv[1]]
gds, png = sys.argv[2], sys.argv[3]
if not os.path.isfile(gds):
    sys.exit(f"{gds} is missing")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))

layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    style = shown.get(f"{props.source_layer}/{props.source_datatype}")
    props.visible = style is not None
    if style:
        props.fill_color = props.frame_color = style[0]
        props.dither_pattern = style[1]
    view.set_layer_properties(layers, props)
    layers.next()

view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, width, height, 1, 1, 0, db.DBox(), False)
print(f"{png}: {os.path.getsize(png) // 1024} kB")
