# ============================================================================
# render.py: datasheet picture of the stage core layout
# ============================================================================

# doc/mdac_layout.png is generated here from build/layout/mdac.gds. Redraw the
# GDS with layout/mdac.py first, then run this instead of editing the PNG.

import klayout.lay as lay

SOURCE = "build/layout/mdac.gds"
TARGET = "doc/mdac_layout.png"
WIDTH  = 900

# name, GDS layer, colour, dither pattern
LAYERS = [
    ("diff", "65/20", 0x2ca02c, 5),
    ("poly", "66/20", 0xd62728, 7),
    ("met1", "68/20", 0x1f77b4, 9),
    ("met2", "69/20", 0x9467bd, 10),
    ("met3", "70/20", 0x17becf, 11),
    ("met4", "71/20", 0xff7f0e, 12),
    ("capm", "89/44", 0x8c564b, 2),
]


# ----------------------------------------------------------------------------
# View
# ----------------------------------------------------------------------------

view = lay.LayoutView()
view.load_layout(SOURCE, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

view.clear_layers()
for name, source, colour, pattern in LAYERS:
    layer = lay.LayerProperties()
    layer.name           = name
    layer.source         = source
    layer.fill_color     = colour
    layer.frame_color    = colour
    layer.dither_pattern = pattern
    layer.width          = 1
    view.insert_layer(view.end_layers(), layer)

view.max_hier()
view.zoom_fit()


# ----------------------------------------------------------------------------
# Image
# ----------------------------------------------------------------------------

box = view.cellview(0).layout().top_cell().dbbox()
height = int(WIDTH * box.height() / box.width())
view.save_image(TARGET, WIDTH, height)
print(f"wrote {TARGET} {WIDTH} x {height}")
