#!/usr/bin/env python3
"""Layout picture"""

import argparse

import klayout.db as db
import klayout.lay as lay

# layer, colour, dither pattern (0 solid, 1 hollow, 5 sparse hatch)
STYLE = [
    ((64, 20), 0x99cc99, 1),
    ((65, 20), 0x00cc66, 5),
    ((65, 44), 0x9966cc, 5),
    ((66, 20), 0xff3333, 5),
    ((67, 20), 0x996633, 1),
    ((68, 20), 0x3366ff, 1),
    ((69, 20), 0xff66cc, 1),
    ((70, 20), 0x33cccc, 1),
    ((71, 20), 0xffcc00, 1),
    ((89, 44), 0x666666, 1),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/mirror_array.gds")
    parser.add_argument("--output", default="doc/mirror_array.png")
    parser.add_argument("--size", default="1400x360", help="width x height in pixels")
    arguments = parser.parse_args()

    # load the drawing and show the conducting layers only
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(arguments.gds)
    view.max_hier()
    for (layer, datatype), colour, dither in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()

    # write a small picture for the docs
    width, height = (int(value) for value in arguments.size.split("x"))
    view.save_image(arguments.output, width, height)
    print(f"render: wrote {arguments.output}")


if __name__ == "__main__":
    main()
