#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# label_pins.py     routed decoder GDS with its ports labelled on metal
# ----------------------------------------------------------------------------
"""Copy the flow's 6_final.gds to build/gds/pga_decoder.gds with every port
label moved onto the drawn metal of its pin.

The flow writes each pin on the pin datatype (16) and its label at the
pin's centre, which for the enables lies on the die edge, outside the
routed metal. Extraction then finds no net under the label. Each label is
put at the centre of the part of its pin that is drawn, on the label
datatype (5), with the schematic's lower-case port name.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build/flow/results/sky130hd/pga_decoder/base"
PORTS = ["vdd", "vss", "gain0", "gain1", "pd", "en1", "en2", "en4", "en8", "pwdn", "pwdnb"]

# sky130 metal layers: drawing, pin and label datatypes
METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
DRAWING, PIN, LABEL = 20, 16, 5


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", type=Path, default=RESULTS / "6_final.gds")
    parser.add_argument("--output", type=Path, default=ROOT / "build/gds/pga_decoder.gds")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(str(args.gds))
    top = layout.cell("pga_decoder")
    if top is None:
        sys.exit(f"{args.gds}: no cell pga_decoder")

    labelled = {}
    for metal, number in METALS.items():
        label_layer = layout.find_layer(number, LABEL)
        pin_layer = layout.find_layer(number, PIN)
        if label_layer is None:
            continue
        drawn = db.Region(top.begin_shapes_rec(layout.layer(number, DRAWING)))
        pins = db.Region(top.shapes(pin_layer)) if pin_layer is not None else db.Region()

        # each label on the drawn part of the pin under it
        texts = [shape.text for shape in top.shapes(label_layer).each() if shape.is_text()]
        moved = []
        for text in texts:
            name = text.string.lower()
            point = text.trans.disp
            under = pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            metal_under = under & drawn
            if metal_under.is_empty():
                sys.exit(f"port {name} has no drawn {metal} under its pin")
            centre = max(metal_under.each(), key=lambda polygon: polygon.area()).bbox().center()
            moved.append(db.Text(name, db.Trans(centre)))
            labelled.setdefault(name, []).append(f"{metal} ({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})")
        top.shapes(label_layer).clear()
        for text in moved:
            top.shapes(label_layer).insert(text)

    missing = [port for port in PORTS if port not in labelled]
    extra = [name for name in labelled if name not in PORTS]
    if missing or extra:
        sys.exit(f"labels differ from the ports: missing {missing}, extra {extra}")

    args.output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.output))
    print(f"{args.output}: " + ", ".join(f"{port} on {' and '.join(labelled[port])}" for port in PORTS),
          file=sys.stderr)


if __name__ == "__main__":
    main()
