#!/usr/bin/env python3
"""Writes doc/layout_CELL.png from a drawn block (run with $PYTHON_EXE, which has klayout)."""
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# layer, datatype, colour: wells, diffusion, poly, resistor marker, metals, MIM
LAYERS = [
    (64, 18, "#a0a0ff", "deep n-well"), (64, 20, "#c8c8ff", "n-well"), (65, 20, "#40c040", "diffusion"),
    (66, 20, "#d04040", "poly"), (89, 44, "#ffa000", "p+ poly resistor marker"),
    (68, 20, "#4060ff", "metal1"), (69, 20, "#ff40ff", "metal2"), (70, 20, "#00c0c0", "metal3"),
    (71, 20, "#c0c000", "metal4"), (75, 20, "#804000", "MIM"),
]


def main(cell):
    gds = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
    png = os.path.join(ROOT, "doc", f"layout_{cell}.png")
    if not os.path.exists(gds):
        print(f"layout_png: {gds} is missing, run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    view.zoom_fit()
    width = 1600
    height = max(200, min(1600, int(width * box.height() / box.width())))
    view.save_image(png, width, height)
    print(png)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: layout_png.py CELL", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
