#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py              Layout picture of the drawn core
# ==============================================================================
# Writes doc/plots/rectifier_core.png from build/layout/rectifier_core.gds:
#     make layout && $PYTHON_EXE scripts/plot_layout.py
# and the two-stage core's picture with --gds and --image.
"""Draw a GDS into a PNG, with the drawing layers from well to metal4."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, with colour and KLayout stipple; the rest are hidden
SHOWN = {
    (64, 18): (0x90d0f0, 2),    # dnwell
    (64, 20): (0x40c070, 1),    # nwell
    (65, 20): (0x00a000, 0),    # diff
    (65, 44): (0x806000, 0),    # tap
    (66, 20): (0xd00000, 0),    # poly
    (67, 20): (0xa0a0a0, 5),    # li1
    (68, 20): (0x2040ff, 6),    # met1
    (69, 20): (0xc000c0, 7),    # met2
    (70, 20): (0x00b0b0, 8),    # met3
    (71, 20): (0xe08000, 9),    # met4
    (89, 44): (0x404040, 1),    # capm
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/rectifier_core.gds")
    parser.add_argument("--image", default="doc/plots/rectifier_core.png")
    parser.add_argument("--width", type=int, default=1000, help="image width in pixels")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"plot_layout: {args.gds} not found, run make layout first")

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.max_hier()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        style = SHOWN.get((node.source_layer, node.source_datatype))
        node.visible = style is not None
        if style is not None:
            node.fill_color = node.frame_color = style[0]
            node.dither_pattern = style[1]
        iterator.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image_with_options(args.image, args.width, height, 0, 2, 0,
                                 db.DBox(), False)
    print(f"plot_layout: {args.image}, cell {top.name}, {box.width():.2f} x "
          f"{box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
