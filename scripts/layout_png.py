"""Generates a small picture of a drawn cell for doc/.

Run with the Python that has the klayout module, from the project root:
    $PYTHON_EXE scripts/layout_png.py [GDS] [PNG] [WIDTH]
It reads build/layout/ota_trim.gds (make layout) and writes
doc/ota_trim_layout.png unless told otherwise, 800 pixels wide by default.
"""

import sys

import klayout.db as db
import klayout.lay as lay

# IHP SG13G2 layers, drawn from the bottom up: (layer, datatype, colour, name)
LAYERS = [
    (31, 0, 0x8FD18F, "NWell"),
    (1, 0, 0x2E9E2E, "Activ"),
    (14, 0, 0xD9A441, "pSD"),
    (5, 0, 0xD03030, "GatPoly"),
    (6, 0, 0x202020, "Cont"),
    (8, 0, 0x3060E0, "Metal1"),
    (19, 0, 0x303030, "Via1"),
    (10, 0, 0xC040C0, "Metal2"),
    (29, 0, 0x303030, "Via2"),
    (30, 0, 0xE08020, "Metal3"),
    (50, 0, 0x20A0A0, "Metal4"),
    (67, 0, 0x707070, "Metal5"),
    (36, 0, 0x000000, "MIM"),
    (126, 0, 0xB02020, "TopMetal1"),
]

# Layers drawn as outlines only, so that the devices under them stay visible
HOLLOW = {67, 36, 126}
CUTS = {6, 19, 29}


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota_trim.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/ota_trim_layout.png"
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 800

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for number, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if number in CUTS else 1 if number in HOLLOW else 5
        props.width = 2 if number in HOLLOW else 1
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"wrote {png}, {width} x {height} px, cell {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
