# ----------------------------------------------------------------------------
# render.py     picture of a drawn layout for the documents
# ----------------------------------------------------------------------------

import argparse
import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "build", "gds", "pga_core.gds")
TARGET = os.path.join(ROOT, "doc", "pga_core_layout.png")

# implants, markers, cuts and local interconnect are hidden so that the wiring reads
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source", nargs="?", default=SOURCE)
    parser.add_argument("target", nargs="?", default=TARGET)
    parser.add_argument("--height", type=int, default=1760, help="picture height in pixels")
    options = parser.parse_args()

    # the width follows the layout's aspect ratio
    layout = db.Layout()
    layout.read(options.source)
    box = layout.top_cell().dbbox()
    width = max(200, int(options.height * box.width() / box.height()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(options.source)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        info = (properties.source_layer, properties.source_datatype)
        properties.visible = info in SHOWN
        view.set_layer_properties(layers, properties)
        layers.next()
    view.zoom_fit()
    view.save_image(options.target, width, options.height)


if __name__ == "__main__":
    main()
