import argparse
import os
import pathlib

import klayout.lay as lay

# drawing layers shown, by GDS layer and datatype: wells, diffusion, poly, contacts and the metals
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20),
         (69, 44), (70, 20), (70, 44), (71, 20), (89, 44), (95, 20)}


def plot(gds, png, width, properties):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()

    # hide markers, text and implants so that the wiring reads
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.box()
    height = round(width * box.height() / box.width())
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description="PNG of a GDS with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not pathlib.Path(args.gds).is_file():
        parser.error(f"{args.gds}: no such GDS")
    plot(args.gds, args.png, args.width, properties)


if __name__ == "__main__":
    main()
