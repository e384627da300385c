"""Layout picture of the bank."""

import os
import sys

import klayout.lay as lay

# Layers shown, drawn bottom to top: name, GDS layer, datatype, colour
LAYERS = [
    ("nwell", 64, 20, 0x9fb8c8),
    ("diff", 65, 20, 0x3aa655),
    ("tap", 65, 44, 0x8fcf6f),
    ("poly", 66, 20, 0xd04040),
    ("li", 67, 20, 0x8060c0),
    ("met1", 68, 20, 0x4060e0),
    ("met2", 69, 20, 0xd080d0),
    ("met3", 70, 20, 0x40b0b0),
    ("capm", 89, 44, 0xe0a020),
    ("met4", 71, 20, 0x909090),
    ("met5", 72, 20, 0x606060),
]


def main(gds, png, width=900):
    width = int(width)
    print(f"png: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if layer in (71, 72) else 2
        props.transparent = layer in (71, 72)
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 1, 1, 0, box, False)
    print(f"png: wrote {png}, {width} x {height}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main(*sys.argv[1:])
