"""Layout picture"""

import argparse
import os
import sys

import klayout.lay as lay

# The pad, the shield and the dummy's sheet are outlined, so that the devices under them show
OUTLINED = {(67, 0), (126, 0), (134, 0)}
HIDDEN_DATATYPES = {2, 25}
HIDDEN_LAYERS = {(63, 0), (51, 0)}


def main():
    parser = argparse.ArgumentParser(description="Save a PNG of a GDS layout in the kit's colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=800)
    arguments = parser.parse_args()
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    # Open the layout without a window
    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    view.load_layer_props(properties)
    view.max_hier()

    # Outline the covering sheets and hide pins and text
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        key = (node.source_layer, node.source_datatype)
        if key in OUTLINED:
            node.dither_pattern = 1
            node.width = 2
        if node.source_datatype in HIDDEN_DATATYPES or key in HIDDEN_LAYERS:
            node.visible = False
        iterator.next()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()

    view.save_image(arguments.png, arguments.pixels, arguments.pixels)
    print(f"layout_picture: {arguments.gds} drawn to {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
