# ----------------------------------------------------------------------------
# render.py     picture of the drawn core for the documents
# ----------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "build", "gds", "pga_core.gds")
TARGET = os.path.join(ROOT, "doc", "pga_core_layout.png")

# implants, markers, cuts and local interconnect are hidden so that the wiring reads
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}


def main():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(sys.argv[1] if len(sys.argv) > 1 else SOURCE)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        info = (properties.source_layer, properties.source_datatype)
        properties.visible = info in SHOWN
        view.set_layer_properties(layers, properties)
        layers.next()
    view.zoom_fit()
    view.save_image(TARGET, 640, 1760)


if __name__ == "__main__":
    main()
