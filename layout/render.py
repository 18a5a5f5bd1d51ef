#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# render.py  -  PNG picture of a GDS layout
# ------------------------------------------------------------------------------
"""usage: render.py IN.gds OUT.png [WIDTH]"""

import sys

import klayout.lay as lay

# layers shown, bottom up: (layer, datatype, colour)
SHOWN = [
    ((64, 20), 0x8f8f8f), ((65, 20), 0x30c030), ((65, 44), 0x208020), ((66, 20), 0xd03030),
    ((67, 20), 0x9060d0), ((68, 20), 0x4060f0), ((69, 20), 0xe08020), ((70, 20), 0x20b0b0),
    ((89, 44), 0x906040), ((71, 20), 0xe0d020),
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds)
    view.clear_layers()
    for (layer, datatype), colour in SHOWN:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 5
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.cellview(index).layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
