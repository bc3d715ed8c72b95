#!/usr/bin/env python3
"""Draw the core's GDS as a small PNG, one colour for each drawn layer."""

import argparse
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# gds layer, datatype, colour and KLayout dither pattern
LAYERS = [
    (64, 20, 0xb8e0b8, 0),   # nwell
    (65, 20, 0x2e9e3a, 0),   # diffusion
    (65, 44, 0xc8a000, 0),   # tap
    (66, 20, 0xd02020, 0),   # poly
    (68, 20, 0x2050d0, 5),   # metal1
    (69, 20, 0xc040c0, 9),   # metal2
    (70, 20, 0x20a0a0, 13),  # metal3
    (71, 20, 0x806000, 17),  # metal4
    (72, 20, 0x404040, 1),   # metal5
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "dilstim_core.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "dilstim_core.png"))
    parser.add_argument("--size", type=int, default=1400, help="longer side in pixels")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, False)
    view.clear_layers()
    for layer, datatype, colour, pattern in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        properties.width = 0
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()

    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    scale = args.size / max(box.width(), box.height())
    width = round(box.width() * scale)
    height = round(box.height() * scale)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(args.out, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
