# ----------------------------------------------------------------------------
# render.py   PNG of the core layout for the docs
# ----------------------------------------------------------------------------
import sys

import klayout.db as db
import klayout.lay as lay

# layer: colour, stipple
LAYERS = {
    "31/0":  (0x808080, 1),
    "1/0":   (0x00c000, 5),
    "5/0":   (0xd00000, 5),
    "8/0":   (0x0000ff, 5),
    "10/0":  (0xff00ff, 5),
    "30/0":  (0x00c0c0, 5),
    "50/0":  (0xc08000, 5),
    "67/0":  (0x804000, 5),
    "36/0":  (0xffa0a0, 1),
    "126/0": (0x404040, 5),
}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for source, (colour, stipple) in LAYERS.items():
        properties = lay.LayerProperties()
        properties.source = source
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)
    view.zoom_fit()
    view.save_image(png, 1200, 560)


if __name__ == "__main__":
    main(*sys.argv[1:3])
