# ----------------------------------------------------------------------------
# pga_bias.py     bias reference layout, klayout.db
# ----------------------------------------------------------------------------

import os

from devices import LAYERS, Band, Group, Sheet, assign_columns, banded_nets, generate, stack, units, wire_heads

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "pga_bias.gds")

PORTS = "vdd vss isrc1 isrc2 isnk1 isnk2 pwdn pwdnb".split()

GROUP_GAP   = 2500


# ============================================================================
# Beta-multiplier resistor
# ============================================================================

class Resistor:
    """Four bars of 14.5 um side by side from one generated array, joined in
    series by alternate top and bottom links, nsrc at the first bar and vss
    at the last."""

    TOP    = ["rmid1", "rmid1", "rmid3", "rmid3"]
    BOTTOM = ["nsrc", "rmid2", "rmid2", "vss"]

    def __init__(self, cell):
        self.cell = cell
        heads = [shape.bbox() for shape in cell.shapes(cell.layout().layer(*LAYERS["m1"])).each()]
        self.top = sorted((box for box in heads if box.center().y > 0), key=lambda box: box.center().x)
        self.bottom = sorted((box for box in heads if box.center().y < 0), key=lambda box: box.center().x)
        self.box = cell.bbox()
        self.width = self.box.width()
        self.bands = [(Band("bottom"), Band("top"))]
        bottom, top = self.bands[0]
        for net, head in zip(self.TOP, self.top):
            top.add(net, head.center().x)
        for net, head in zip(self.BOTTOM, self.bottom):
            bottom.add(net, head.center().x)

    def arrange(self, columns, half):
        bottom, top = self.bands[0]
        bottom.pack(columns, half)
        top.pack(columns, half)
        self.height = bottom.height + self.box.height() + top.height

    def place(self, y):
        bottom, top = self.bands[0]
        self.origin = y + bottom.height - self.box.bottom
        bottom.place(self.origin + self.box.bottom)
        top.place(self.origin + self.box.top)

    def draw(self, sheet, columns):
        bottom, top = self.bands[0]
        sheet.place(self.cell, 0, self.origin)
        wire_heads(sheet, columns, ((bottom, self.bottom), (top, self.top)), self.origin)


# ============================================================================
# Floorplan
# ============================================================================

def floorplan():
    """Transistor groups in stacking order; each device is (drain, gate, source)."""
    mirror = {"A": ("pgate", "pgate", "vdd"), "B": ("ngate", "pgate", "vdd"),
              "S": ("isrc1", "pgate", "vdd"), "T": ("isrc2", "pgate", "vdd")}
    pullup = {"A": ("startup", "vss", "pull"), "B": ("pull", "vss", "pullen")}
    release = {"Z": ("pullen", "pwdn", "vdd"), "P": ("pgate", "pwdnb", "vdd")}
    pair = {"A": ("ngate", "ngate", "vss"), "B": ("pgate", "ngate", "nsrc")}
    start = {"S": ("startup", "ngate", "vss"), "K": ("pgate", "startup", "vss"),
             "N": ("ngate", "pwdn", "vss"), "H": ("startup", "pwdn", "vss")}
    sinks = {"K": ("isnk1", "ngate", "vss"), "L": ("isnk2", "ngate", "vss")}

    # p mirror: both outputs round the diode and its mirror, all single
    # fingers of 20 um; the start-up's weak pull-up in a second row, its
    # power-down switch and the p gates' clamp on one diffusion beside it
    p_mirror = Group("p_mirror", "p", [
        units(mirror, "stabts", "p", 20, 4, dummies=True),
        units(release, "pz", "p", 1, 0.5, lvt=False) + units(pullup, "ba", "p", 0.55, 20, lvt=False)])

    # 1 : 4 pair with M1 at the centre, start-up sense and kick beside it,
    # the n gates' clamp on the kick's diffusion and the start-up node's
    # clamp last; the sinks interdigitated in the row above, centred on it.
    # The sense has no dummies. The one on its drain side would put 40 um2
    # of gate on startup, which the weak pull-up charges at wake-up.
    n_bias = Group("n_bias", "n", [
        units(pair, "bbabb", "n", 10, 4, dummies=True)
        + units(start, "s", "n", 10, 4) + units(start, "kn", "n", 1, 0.5, lvt=False)
        + units(start, "h", "n", 0.42, 0.5, lvt=False),
        units(sinks, "kllk", "n", 10, 4, dummies=True)])
    return [p_mirror, n_bias]


def build():
    sheet = Sheet("pga_bias")
    unit, = generate(sheet.layout, ["sky130_fd_pr__res_high_po_1p41 rb l 14.5 nx 4 snake 0 guard 1"])
    blocks = floorplan() + [Resistor(unit)]

    # nets that leave their band get a column
    nets = banded_nets(blocks) | set(PORTS)
    half = max(block.width for block in blocks) // 2
    columns = assign_columns(nets, half)
    half = max(half, max(max(xs) for xs in columns.values()) + 2000)

    # Wiring is most of the start-up node's capacitance, which the weak
    # pull-up must charge before the kick turns on at wake-up. Its column
    # therefore stands over the sense device's drain, away from pwdn.
    n_strips = blocks[1].bands[0][0]
    columns["startup"] = [min(n_strips.points["startup"])]

    # stack the blocks downwards from y = 0
    y = stack(blocks, columns, half, GROUP_GAP)
    for block in blocks:
        block.draw(sheet, columns)

    sheet.columns(columns, PORTS)

    # The benches probe the kick gate, and under a planted layout fault
    # only a labelled net keeps its name in the extracted netlist.
    sheet.label("startup", columns["startup"][0], max(sheet.reach["startup"]))
    sheet.close()
    return sheet


if __name__ == "__main__":
    build().write(OUTPUT)
