"""A small PNG of the drawn core: python3 layout/png.py [GDS] [PNG] (KLayout's Python module)."""
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/cayds_int1.gds"
PNG = "doc/int1_layout.png"
SIZE = (1500, 540)  # px, the assembly is 297 x 102 um
# drawn bottom to top: (layer, datatype): colour
COLOURS = {
    (64, 20): 0xd8ecd0,  # nwell
    (65, 20): 0x30a030,  # diff
    (65, 44): 0x208080,  # tap
    (66, 20): 0xd03030,  # poly
    (67, 20): 0x9090ff,  # li
    (68, 20): 0x3060e0,  # met1
    (69, 20): 0xe0a000,  # met2
    (70, 20): 0x20b0b0,  # met3
    (89, 44): 0x707070,  # capm
    (71, 20): 0xb030b0,  # met4
}

STIPPLE = {(64, 20): 0, (65, 20): 0, (65, 44): 0, (66, 20): 0, (69, 20): 0, (89, 44): 0, (71, 20): 1}  # else dotted


def render(gds=GDS, png=PNG):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.max_hier()
    layout = view.cellview(0).layout()
    view.clear_layers()
    for (ly, dt), colour in COLOURS.items():
        lp = lay.LayerPropertiesNode()
        lp.source = f"{ly}/{dt}@1"
        lp.fill_color = lp.frame_color = colour
        lp.dither_pattern = STIPPLE.get((ly, dt), 2)
        lp.width = 1
        if layout.find_layer(db.LayerInfo(ly, dt)) is not None:
            view.insert_layer(view.end_layers(), lp)
    view.zoom_fit()
    view.save_image(png, *SIZE)


if __name__ == "__main__":
    render(*sys.argv[1:3])
