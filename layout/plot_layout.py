#!/usr/bin/env python3
"""Stage 1 layout picture"""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    source, picture = sys.argv[1:]
    if not os.path.isfile(source):
        sys.exit(f"no layout at {source}")

    # Load the stream with the kit's layer colours
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                              "klayout", "tech", "sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Render at a size that keeps the file small
    print(f"writing {picture}")
    view.save_image(picture, 1200, 900)


if __name__ == "__main__":
    main()
