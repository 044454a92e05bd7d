#!/usr/bin/env python3
# =============================================================================
# picture.py        Renders the core layout GDS to a PNG
# =============================================================================
import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, dither pattern index
LAYERS = [
    ((64, 20), 0x6A8F5A, 1),    # nwell
    ((65, 20), 0x2E8B57, 0),    # diff
    ((66, 20), 0xC8323C, 0),    # poly
    ((67, 20), 0x9370DB, 5),    # li
    ((68, 20), 0x3C78D8, 5),    # metal1
    ((69, 20), 0xE69138, 9),    # metal2
    ((70, 20), 0x6AA84F, 9),    # metal3
    ((71, 20), 0xA64D79, 9),    # metal4
    ((72, 20), 0xBF9000, 9),    # metal5
    ((89, 44), 0x00CED1, 2),    # capm
]


def main(gds, png, width=1600, window=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    for (layer, datatype), colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    if window:
        box = db.DBox(*window)
    else:
        box = view.cellview(index).layout().top_cell().dbbox().enlarged(2, 2)
    height = max(1, int(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    window = [float(v) for v in sys.argv[3:7]] if len(sys.argv) >= 7 else None
    main(sys.argv[1], sys.argv[2], window=window)
