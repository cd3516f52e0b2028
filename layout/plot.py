#-------------------------------------------------------------------------------------------
# plot.py                   Layout picture for the datasheet
#-------------------------------------------------------------------------------------------
import sys

import klayout.db as db
import klayout.lay as lay

GDS, PNG = sys.argv[1], sys.argv[2]

#   layer     datatype  colour     pattern
LAYERS = [
    (31,  0,  0x70a0ff,  "I0"),   # NWell
    (1,   0,  0x30c030,  "I1"),   # Activ
    (5,   0,  0xe03030,  "I1"),   # GatPoly
    (8,   0,  0x4060ff,  "I1"),   # Metal1
    (10,  0,  0xc0a000,  "I5"),   # Metal2
    (30,  0,  0xa000c0,  "I5"),   # Metal3
    (50,  0,  0x00a0a0,  "I9"),   # Metal4
    (67,  0,  0x806040,  "I9"),   # Metal5
    (36,  0,  0x404040,  "I13"),  # MIM
    (126, 0,  0xff8000,  "I13"),  # TopMetal1
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, True)
view.clear_layers()
for number, datatype, colour, pattern in LAYERS:
    properties = lay.LayerProperties()
    properties.source = f"{number}/{datatype}"
    properties.fill_color = properties.frame_color = colour
    properties.dither_pattern = int(pattern[1:])
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(PNG, 800, 1000, 0, 0, 0, db.DBox(), False)
