"""Draw the pump's GDS as a PNG for the documentation, with the layers a layout review looks at."""
import argparse

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers and their colours
LAYERS = {
    (64, 20): ("nwell", 0x9c9c00),
    (65, 20): ("diffusion", 0x00a000),
    (66, 20): ("poly", 0xd00000),
    (67, 20): ("local interconnect", 0x7070ff),
    (68, 20): ("metal1", 0x0090ff),
    (69, 20): ("metal2", 0xff40ff),
    (70, 20): ("metal3", 0x00d0d0),
    (71, 20): ("metal4", 0xffa000),
    (75, 20): ("MIM", 0xffffff),
    (89, 44): ("high-resistance poly", 0xff8080),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in LAYERS
        if key in LAYERS:
            properties.fill_color = properties.frame_color = LAYERS[key][1]
            properties.dither_pattern = 5
        view.set_layer_properties(layers, properties)
        layers.next()

    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    height = int(args.width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
