import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour, dither pattern (0 solid, 1 hollow), name
LAYERS = (
    (69, 20, 0x2E8B57, 5, "met2"),
    (70, 20, 0x4169E1, 9, "met3"),
    (71, 20, 0xD2691E, 13, "met4"),
    (89, 44, 0x202020, 1, "capm"),
)


def render(gds, png, width, window):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, False)
    view.clear_layers()
    for layer, datatype, colour, dither, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = dither
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    box = db.DBox(*window) if window else view.cellview(index).cell.dbbox().enlarged(2, 2)
    view.zoom_box(box)
    view.save_image(png, width, round(width * box.height() / box.width()))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the metal and capm of a GDS cell to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400, help="image width in pixels")
    parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"), help="area in um")
    arguments = parser.parse_args(argv)
    render(arguments.gds, arguments.png, arguments.width, arguments.window)
    return 0


if __name__ == "__main__":
    sys.exit(main())
