"""Draw the core layout from its GDS as a small PNG."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour, frame colour, dither pattern
LAYERS = [
    ((31, 0), 0x60c060, 0x40a040, 9),    # NWell
    ((1, 0), 0x40c040, 0x208020, 5),     # Activ
    ((5, 0), 0xd04040, 0xb02020, 5),     # GatPoly
    ((128, 0), 0xff8000, 0xc06000, 5),   # PolyRes
    ((8, 0), 0x4060ff, 0x2040c0, 9),     # Metal1
    ((10, 0), 0xc040c0, 0x902090, 9),    # Metal2
    ((30, 0), 0x40c0c0, 0x209090, 9),    # Metal3
    ((50, 0), 0xc0c040, 0x909020, 9),    # Metal4
    ((67, 0), 0x808080, 0x606060, 9),    # Metal5
    ((36, 0), 0xff4080, 0xc02060, 9),    # MIM
    ((126, 0), 0xa0a0ff, 0x7070d0, 9),   # TopMetal1
]


def draw(gds, png, width, height):
    if not os.path.exists(gds):
        sys.exit(f"{gds}: no such layout")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        sys.exit(f"{gds}: no top cell")
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), fill, frame, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(png, width, height)
    box = layout.top_cell().dbbox()
    print(f"{png}: {box.width():.1f} x {box.height():.1f} um")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=420)
    parser.add_argument("--height", type=int, default=1200)
    args = parser.parse_args()
    draw(args.gds, args.png, args.width, args.height)


if __name__ == "__main__":
    main()
