# ----------------------------------------------------------------------
# layout_plot.py  PNG of the drawn div2q from its GDS
# ----------------------------------------------------------------------
"""Draws build/layout/div2q.gds with the kit's layer colours into a small
PNG for the datasheet. Run with a Python that has the klayout module."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH  = 900
HEIGHT = 760

# fill and implant markers hide the devices, so only these are drawn
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0),
         (36, 0), (128, 0), (31, 0)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/div2q.gds")
    parser.add_argument("--out", default="doc/plots/div2q_layout.png")
    options = parser.parse_args()

    gds = Path(options.gds)
    if not gds.is_file():
        print(f"layout_plot: {gds} missing; run make layout first", file=sys.stderr)
        return 1
    layers = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not layers.is_file():
        print(f"layout_plot: {layers} missing", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    for entry in view.each_layer():
        entry.visible = (entry.source_layer, entry.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(options.out, WIDTH, HEIGHT)
    print(f"layout_plot: {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
