"""Render build/layout/CELL.gds to doc/CELL_layout.png."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layers drawn, bottom first, with their colours
LAYERS = [
    ((65, 20), "diff", 0x33aa33),
    ((65, 44), "tap", 0x227722),
    ((66, 20), "poly", 0xcc3333),
    ((67, 20), "li", 0x9966cc),
    ((68, 20), "met1", 0x3366ff),
    ((69, 20), "met2", 0xff66cc),
    ((70, 20), "met3", 0x33cccc),
    ((89, 44), "capm", 0xffaa00),
    ((71, 20), "met4", 0x886600),
    ((72, 20), "met5", 0xdd2222),
]


def render(cell, size=900):
    gds = Path("build/layout") / f"{cell}.gds"
    png = Path("doc") / f"{cell}_layout.png"

    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.clear_layers()
    for (layer, datatype), name, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{name} {layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1 if name in ("met4", "met5") else 5
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    # the longer side gets the full size
    box = view.active_cellview().layout().top_cell().dbbox()
    width, height = size, round(size * box.height() / box.width())
    if height > size:
        width, height = round(size * box.width() / box.height()), size
    png.parent.mkdir(exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)
    return png


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: png.py CELL")
    png = render(sys.argv[1])
    print(f"{png}: {png.stat().st_size // 1024} kB")
