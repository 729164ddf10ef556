# ----------------------------------------------------------------------------
# plot.py    Small PNG of the drawn core
# ----------------------------------------------------------------------------

import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/figures/core_layout.png"

# sky130 layer, colour, stipple
LAYERS = [
    ((64, 20), 0xa0c0a0, 1),    # nwell
    ((65, 20), 0x40a040, 0),    # diffusion
    ((66, 20), 0xd04040, 0),    # poly
    ((67, 20), 0x9060c0, 1),    # li
    ((68, 20), 0x4060d0, 1),    # metal1
    ((69, 20), 0xd0a020, 1),    # metal2
    ((70, 20), 0x20a0a0, 1),    # metal3
    ((89, 44), 0x806040, 0),    # capm
    ((71, 20), 0xc05090, 1),    # metal4
    ((72, 20), 0x606060, 2),    # metal5
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, stipple in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(PNG, 640, 800)

layout = view.cellview(0).layout()
box = layout.top_cell().dbbox()
print(f"core {box.width():.1f} x {box.height():.1f} um, {PNG}")
