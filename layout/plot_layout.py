"""Draw a GDS cell to a PNG with KLayout: python plot_layout.py GDS CELL PNG [x1 y1 x2 y2 [pixels]]."""
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [  # (layer, datatype, colour, dither pattern)
    (31, 0, 0x80c0ff, 5),   # NWell
    (1, 0, 0x00cc66, 0),    # Activ
    (5, 0, 0xff3030, 0),    # GatPoly
    (6, 0, 0x000000, 0),    # Cont
    (8, 0, 0x3060ff, 3),    # Metal1
    (19, 0, 0x202020, 0),   # Via1
    (10, 0, 0xc040c0, 2),   # Metal2
    (29, 0, 0x202020, 0),   # Via2
    (30, 0, 0xe0a000, 9),   # Metal3
    (49, 0, 0x202020, 0),   # Via3
    (50, 0, 0x40a0a0, 10),  # Metal4
]


def main():
    gds, cell, png = sys.argv[1:4]
    window = [float(v) for v in sys.argv[4:8]] if len(sys.argv) >= 8 else None
    pixels = int(sys.argv[8]) if len(sys.argv) >= 9 else 900
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.select_cell(layout.cell(cell).cell_index(), index)
    for layer, datatype, colour, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = db.DBox(*window) if window else layout.cell(cell).dbbox()
    view.zoom_box(box)
    height = int(pixels * box.height() / box.width())
    view.save_image(png, pixels, height)


if __name__ == "__main__":
    main()
