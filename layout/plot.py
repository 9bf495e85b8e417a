# Picture of a drawn cell

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Drawing layers shown, as numbered in the kit's KLayout layer table, with their colours
LAYERS = [
    ((31, 0), 0x80c080, "NWell"),
    ((1, 0), 0x40a040, "Activ"),
    ((5, 0), 0xd03030, "GatPoly"),
    ((8, 0), 0x3050ff, "Metal1"),
    ((10, 0), 0xe0a020, "Metal2"),
    ((30, 0), 0x20c0c0, "Metal3"),
    ((50, 0), 0xc040c0, "Metal4"),
    ((67, 0), 0x808080, "Metal5"),
    ((36, 0), 0xff6060, "MIM"),
    ((126, 0), 0x604020, "TopMetal1"),
]


def main():
    if len(sys.argv) < 4:
        print("usage: plot.py GDS CELL PNG [WIDTH]", file=sys.stderr)
        return 2
    gds, cell, png = sys.argv[1:4]
    width = int(sys.argv[4]) if len(sys.argv) > 4 else 1200
    if not os.path.isfile(gds):
        print(f"plot: no GDS at {gds}", file=sys.stderr)
        return 2

    # Load the layout and pick the cell
    view = lay.LayoutView()
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        print(f"plot: {gds} has no cell {cell}", file=sys.stderr)
        return 2
    view.select_cell(top.cell_index(), index)

    # Show the chosen layers only, filled and outlined
    view.clear_layers()
    for (number, datatype), colour, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # Fit the cell and write the picture
    box = top.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image(png, width, height)
    print(f"plot: wrote {png} ({width} x {height})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
