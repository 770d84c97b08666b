#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_png.py                        picture of a GDS layout, layers in colour
# ----------------------------------------------------------------------------
"""Usage: python3 layout/layout_png.py LAYOUT.gds PICTURE.png [WIDTH]"""

import sys

import klayout.db as db
import klayout.lay as lay

# ---------------------------------------------------------------- layers
# SKY130 drawing layers, bottom to top, with fill colour and stipple number
LAYERS = [
    ("nwell",  64, 20, "#d9d9a0", 0),
    ("diff",   65, 20, "#3c9a3c", 0),
    ("tap",    65, 44, "#2f6f8f", 0),
    ("poly",   66, 20, "#c03030", 0),
    ("licon",  66, 44, "#202020", 0),
    ("li1",    67, 20, "#9a6fc7", 5),
    ("mcon",   67, 44, "#101010", 0),
    ("met1",   68, 20, "#3f6fd8", 5),
    ("via",    68, 44, "#202020", 0),
    ("met2",   69, 20, "#d0a020", 9),
    ("via2",   69, 44, "#202020", 0),
    ("met3",   70, 20, "#30a0a0", 13),
    ("via3",   70, 44, "#202020", 0),
    ("met4",   71, 20, "#a05090", 17),
    ("capm",   89, 44, "#e07020", 21),
]
OTHER = "#808080"


def layer_node(layer, datatype, colour, stipple, transparent=False):
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = int(colour[1:], 16)
    node.frame_color = int(colour[1:], 16)
    node.dither_pattern = 1 if transparent else stipple
    node.transparent = transparent
    return node


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    index = view.load_layout(gds, False)
    view.max_hier()

    # ---------------------------------------------------------------- colours
    layout = view.cellview(index).layout()
    present = {(info.layer, info.datatype) for info in layout.layer_infos()}
    known = set()
    view.clear_layers()
    for _, layer, datatype, colour, stipple in LAYERS:
        known.add((layer, datatype))
        if (layer, datatype) in present:
            view.insert_layer(view.end_layers(), layer_node(layer, datatype, colour, stipple))
    for layer, datatype in sorted(present - known):
        view.insert_layer(view.end_layers(), layer_node(layer, datatype, OTHER, 1, True))

    # ---------------------------------------------------------------- picture
    bbox = layout.top_cell().dbbox()
    margin = 0.03 * max(bbox.width(), bbox.height())
    frame = bbox.enlarged(margin, margin)
    height = max(100, round(width * frame.height() / frame.width()))
    view.resize(width, height)
    view.zoom_box(frame)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
