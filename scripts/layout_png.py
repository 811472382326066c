"""Renders the layout picture for the docs: GDS in, a small PNG of a few layers out."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer, datatype and fill colour, drawn bottom to top
LAYERS = [
    ((64, 20), 0x9ad1a8, "nwell"),
    ((65, 20), 0x43a047, "diff"),
    ((66, 20), 0xd32f2f, "poly"),
    ((67, 20), 0x8e6bbf, "li1"),
    ((68, 20), 0x1e88e5, "met1"),
    ((69, 20), 0xe040a0, "met2"),
    ((70, 20), 0x00acc1, "met3"),
    ((71, 20), 0xf9a825, "met4"),
]

WIDTH = 800


def render(gds, png, width=WIDTH):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    if top is None:
        raise SystemExit(f"{gds}: no single top cell")
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=WIDTH)
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.width)


if __name__ == "__main__":
    sys.exit(main())
