import argparse
import os

import klayout.lay as lay

# DRAWN LAYERS
# Only the layers that show the floorplan: diffusion, poly, resistor bodies, metals and MIM
SHOWN = {(65, 20), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (94, 20)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()

    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    height = int(args.width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(args.out, args.width, height)


if __name__ == "__main__":
    main()
