#!/usr/bin/env python3
"""Renders a GDS file to a PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.zoom_fit()
    view.save_image(png, 900, 900)


if __name__ == "__main__":
    main()
