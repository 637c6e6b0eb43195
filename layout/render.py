"""Picture of drawn cells with the kit's layer colours, side by side at one scale."""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# drawn layers worth seeing; the kit's properties show every layer, labels and markers included
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
GAP = 10.0  # um between cells


def combined(paths, row_width):
    """One layout whose top cell holds the top cell of each GDS, left to right and in rows no
    wider than row_width um, each row's bottoms aligned."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cells")
    cells = []
    for path in paths:
        source = db.Layout()
        source.read(str(path))
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        cells.append(cell)
    rows, row = [], []
    for cell in cells:
        if row and sum(member.dbbox().width() + GAP for member in row) + cell.dbbox().width() > row_width:
            rows.append(row)
            row = []
        row.append(cell)
    rows.append(row)
    y = 0.0
    for row in rows:
        x = 0.0
        height = max(cell.dbbox().height() for cell in row)
        for cell in row:
            box = cell.dbbox()
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, y - height - box.bottom)))
            x += box.width() + GAP
        y -= height + GAP
    return layout, top


def render(paths, output, width, row_width):
    layout, top = combined(paths, row_width)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.active_cellview().cell = top
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    box = top.dbbox().enlarged(1, 1)
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(str(output), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path, nargs="+")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--width", type=int, default=900, help="picture width in pixels")
    parser.add_argument("--row-width", type=float, default=1e9, help="widest row of cells in um")
    args = parser.parse_args()
    render(args.gds, args.output, args.width, args.row_width)


if __name__ == "__main__":
    main()
