import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# metal and poly layers of sky130 (GDS layer, datatype, colour)
LAYERS = [
    (65, 20, 0x30a030), (66, 20, 0xd02020), (67, 20, 0x9060c0),
    (68, 20, 0x3050e0), (69, 20, 0xd040d0), (70, 20, 0x40c0c0), (71, 20, 0xe0a020),
    (64, 20, 0xc0c0a0),
]


def main(gds, png, width=900):
    if not Path(gds).is_file():
        sys.exit(f"error: {gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if layer in (64, 65) else 5
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    bbox = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, int(width * bbox.height() / bbox.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: doc/plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
