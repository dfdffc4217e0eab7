"""Render the kernel's GDS to a small PNG with the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# layers shown, drawn bottom to top (GDS layer, datatype)
SHOWN = [
    (64, 20),  # nwell
    (65, 20),  # diff
    (66, 20),  # poly
    (68, 20),  # met1
    (69, 20),  # met2
    (70, 20),  # met3
    (89, 44),  # capm
    (71, 20),  # met4
    (72, 20),  # met5
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=640)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"no layout at {args.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)

    shown = set(SHOWN)
    node = view.begin_layers()
    while not node.at_end():
        layer = node.current()
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
        node.next()

    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).layout().top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
