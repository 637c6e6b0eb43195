"""Picture of a GDS cell with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

# drawn layers worth seeing; the kit's properties show every layer, labels and markers included
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def render(gds, cell, output, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.active_cellview().cell_name = cell
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    box = view.active_cellview().cell.dbbox().enlarged(1, 1)
    height = round(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(str(output), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="ota")
    parser.add_argument("--output", type=Path, default=Path("doc/ota_layout.png"))
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    render(args.gds, args.cell, args.output, args.width)


if __name__ == "__main__":
    main()
