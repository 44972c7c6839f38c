"""Small PNG of the routed sequencer for the documentation."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/flow/results/sky130hd/soalume_sequencer/base/6_final.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/soalume_sequencer.png"
# layer: (fill colour, dither pattern), drawn from the bottom up
SHOWN = {"65/20": (0x6fbf60, 0), "66/20": (0xd04040, 0), "68/20": (0x4060d0, 1), "69/20": (0xc040c0, 1),
         "70/20": (0x30a0a0, 1), "71/20": (0xe0a020, 2), "72/20": (0x404040, 1)}

if not os.path.isfile(GDS):
    sys.exit(f"{GDS} is missing; run the flow first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))

# Diffusion, poly and the five metals; cuts, wells and implants only clutter a picture this small
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    style = SHOWN.get(f"{props.source_layer}/{props.source_datatype}")
    props.visible = style is not None
    if style:
        props.fill_color = props.frame_color = style[0]
        props.dither_pattern = style[1]
    view.set_layer_properties(layers, props)
    layers.next()

view.max_hier()
view.zoom_fit()
view.save_image_with_options(PNG, 720, 720, 1, 1, 0, db.DBox(), False)
print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB")
