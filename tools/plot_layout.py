#!/usr/bin/env python3
"""Layout plot from GDS"""
import sys

import klayout.lay as lay

# Kit layers worth showing, drawn bottom to top
LAYERS = [
    ((64, 20), "nwell", "#c8e6c9", 1),
    ((65, 20), "diff", "#66bb6a", 2),
    ((65, 44), "tap", "#2e7d32", 2),
    ((66, 20), "poly", "#e53935", 2),
    ((67, 20), "li", "#8e24aa", 1),
    ((68, 20), "metal1", "#1e88e5", 1),
    ((69, 20), "metal2", "#f9a825", 1),
    ((70, 20), "metal3", "#00897b", 1),
    ((89, 44), "capm", "#6d4c41", 1),
    ((71, 20), "metal4", "#5e35b1", 1),
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1800

    print(f"Reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), name, color, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}"
        props.name = name
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = int(width * box.height() / box.width()) + 1
    print(f"Writing {png} ({width} x {height})")
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
