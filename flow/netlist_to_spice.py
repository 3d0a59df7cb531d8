#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netlist_to_spice.py     routed decoder netlist to a SPICE subcircuit
# ----------------------------------------------------------------------------
"""Type the flow's routed gate netlist out as cells/pga_decoder.spice.

The netlist is the flow's 6_final.v, which holds the cells as placed and
routed, after the resizer's port buffers and sizing. It carries no wire
loads: the decoder is simulated from the extraction of its routed GDS,
which holds the wiring, and LVS matches that GDS to this netlist.
"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build/flow/results/sky130hd/pga_decoder/base"
CELL_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

PORTS = ["vdd", "vss", "gain0", "gain1", "pd", "en1", "en2", "en4", "en8", "pwdn", "pwdnb"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

# tap, fill and decap cells have no logic function
PHYSICAL_ONLY = re.compile(r"sky130_fd_sc_hd__(tapvpwrvgnd|fill|decap|tap)_")

INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+ |\w+)\s*\((.*?)\);", re.S | re.M)
CONNECTION = re.compile(r"\.(\w+)\(\s*(\\\S+ |[^()\s]*)\s*\)")
ASSIGN = re.compile(r"^\s*assign\s+(\\\S+ |\w+)\s*=\s*(\\\S+ |\w+)\s*;", re.M)
ANY_INSTANCE = re.compile(r"^\s*([A-Za-z_]\w*)\s+(\\\S+ |[A-Za-z_]\w*)\s*\(", re.M)
KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "reg", "supply0", "supply1"}

# output pins of the kit's combinational and buffer cells
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO"}
ENABLES = ["en1", "en2", "en4", "en8"]
OUTPUTS = ENABLES + ["pwdn", "pwdnb"]


def spice_name(name):
    """Return a Verilog identifier, escaped or not, as a SPICE name."""
    return re.sub(r"\W", "_", name.strip().replace("\\", ""))


def read_netlist(path):
    """Return the instances as (cell, name, {pin: net})."""
    text = path.read_text()

    # an assign joins two nets, which keep the port's name
    alias = {}
    for target, source in ASSIGN.findall(text):
        alias[spice_name(source)] = spice_name(target)

    instances = []
    for cell, name, body in INSTANCE.findall(text):
        pins = {}
        for pin, net in CONNECTION.findall(body):
            net = spice_name(net)
            pins[pin] = alias.get(net, net)
        instances.append((cell, spice_name(name), pins))
    if not instances:
        sys.exit(f"no cells in {path}")

    # A kept hierarchy or any other module would be dropped without a word
    foreign = sorted({cell for cell, _ in ANY_INSTANCE.findall(text)
                      if cell not in KEYWORDS and not cell.startswith("sky130_fd_sc_hd__")})
    if foreign:
        sys.exit(f"{path}: instances of {', '.join(foreign)}, which are not kit cells")
    return instances


def drivers_of(instances, net):
    """Return the instances with an output pin on a net."""
    return [(cell, name, pins) for cell, name, pins in instances
            if any(pin in OUTPUT_PINS and node == net for pin, node in pins.items())]


def check_drivers(instances):
    """Every output is driven by exactly one cell output."""
    for port in OUTPUTS:
        drivers = drivers_of(instances, port)
        if len(drivers) != 1:
            sys.exit(f"{port} is driven by {len(drivers)} cells")


def check_interlock(instances):
    """Each enable's interlock gate reads the other enables on their port nets.

    The gate is the cell that drives the enable's final driver. Its inputs
    must be the three other enables, as they leave the block, and one more
    net, the decoded code; a copy of an enable taken ahead of its final
    driver would shorten the dead time by that driver's delay.
    """
    for enable in ENABLES:
        _, driver, driver_pins = drivers_of(instances, enable)[0]
        inputs = [net for pin, net in driver_pins.items() if pin not in OUTPUT_PINS]
        if len(inputs) != 1:
            sys.exit(f"{enable}: final driver {driver} has {len(inputs)} inputs")
        gates = drivers_of(instances, inputs[0])
        if len(gates) != 1:
            sys.exit(f"{enable}: {inputs[0]} is driven by {len(gates)} cells")
        _, gate, gate_pins = gates[0]
        sensed = {net for pin, net in gate_pins.items() if pin not in OUTPUT_PINS}
        others = set(ENABLES) - {enable}
        if not others <= sensed or len(sensed - others) != 1:
            sys.exit(f"{enable}: interlock gate {gate} reads {', '.join(sorted(sensed))}, "
                     f"not {', '.join(sorted(others))} and the decoded code")


def read_pin_orders(path, cells):
    """Return each cell's SPICE pin order from the kit's library."""
    orders = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] in cells:
            orders[fields[1]] = fields[2:]
    missing = cells - orders.keys()
    if missing:
        sys.exit(f"no SPICE subcircuit for {', '.join(sorted(missing))}")
    return orders


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--results", type=Path, default=RESULTS)
    parser.add_argument("--output", type=Path, default=ROOT / "cells/pga_decoder.spice")
    args = parser.parse_args()

    instances = read_netlist(args.results / "6_final.v")
    logic = [item for item in instances if not PHYSICAL_ONLY.match(item[0])]
    check_drivers(logic)
    check_interlock(logic)
    cells = {cell for cell, _, _ in logic}
    orders = read_pin_orders(Path(os.environ["PDK_ROOT"]) / CELL_SPICE, cells)

    lines = [
        "* " + "-" * 76,
        "* pga_decoder.spice     gain decoder, routed gate netlist",
        "* generated by flow/netlist_to_spice.py from the flow's 6_final.v",
        "* " + "-" * 76,
        "",
        f".subckt pga_decoder {' '.join(PORTS)}",
        "",
        "* cells, with tap, fill and decap cells left out",
    ]
    width = max(len(name) for _, name, _ in logic) + 1
    for cell, name, pins in sorted(logic, key=lambda item: item[1]):
        nodes = []
        for pin in orders[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin):
                nodes.append(pins[pin])
            else:
                sys.exit(f"{name}: pin {pin} of {cell} is not connected")
        lines.append(f"X{name:<{width}} {' '.join(nodes)} {cell}")

    skipped = len(instances) - len(logic)
    lines += ["", ".ends pga_decoder"]
    args.output.write_text("\n".join(lines) + "\n")
    print(f"{args.output}: {len(logic)} cells, {skipped} physical-only cells skipped", file=sys.stderr)


if __name__ == "__main__":
    main()
