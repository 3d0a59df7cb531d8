# ----------------------------------------------------------------------------
# pga.py     top level: the four leaves and their wires
# ----------------------------------------------------------------------------

import os

import klayout.db as db

from devices import Sheet

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "pga.gds")
SOURCES = {name: f"build/gds/{name}.gds" for name in ("pga_core", "pga_ladder", "pga_bias", "pga_decoder")}

TEXT = {1: (68, 5), 2: (69, 5), 3: (70, 5), 4: (71, 5), 5: (72, 5)}
WIDTH = {2: 300, 3: 400, 4: 400, 5: 1600}

# supply straps and rails
STRAP = 5000
RAIL = 6000
RAIL_GAP = 2000


# ============================================================================
# Leaves
# ============================================================================

class Leaf:
    """One leaf cell copied into the top layout, with its pins by label."""

    def __init__(self, sheet, name):
        self.name = name
        self.cell = sheet.layout.create_cell(name)
        self.pins = {}
        path = os.path.join(ROOT, SOURCES[name])
        if not os.path.exists(path):
            raise SystemExit(f"pga: missing leaf layout {path}")
        source = db.Layout()
        source.read(path)
        top = source.top_cell()
        # a copied tree keeps leaves apart that hold cells of the same name
        self.cell.copy_tree(top)
        for pair in TEXT.values():
            index = source.find_layer(*pair)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    self.pins[shape.text.string.lower()] = (shape.text.x, shape.text.y)

    def place(self, sheet, x, y, mirror=False):
        self.trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, x, y)
        sheet.cell.insert(db.CellInstArray(self.cell.cell_index(), self.trans))

    def box(self):
        return self.cell.bbox().transformed(self.trans)

    def pin(self, net):
        if net not in self.pins:
            raise SystemExit(f"pga: {self.name} has no label {net}")
        point = self.trans * db.Point(*self.pins[net])
        return point.x, point.y


# ============================================================================
# Wires
# ============================================================================

class Top(Sheet):

    def text(self, net, level, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[level])).insert(db.Text(net, db.Trans(x, y)))

    def path(self, level, points, width=None):
        """A Manhattan wire through its corners, squared at every corner."""
        width = width or WIDTH[level]
        layer = f"m{level}"
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"diagonal wire {points}")
            half = width // 2
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


# ============================================================================
# Assembly
# ============================================================================

def build():
    sheet = Top("pga")
    core, ladder, bias, decoder = (Leaf(sheet, name) for name in ("pga_core", "pga_ladder", "pga_bias", "pga_decoder"))
    core.place(sheet, 0, 0)
    edge = core.box()

    # ladder above the core, its switch row and summing nodes at its lower
    # edge over the core's input pair; decoder left of the core beside the
    # switch row, its enables facing right; bias left of the core's bias pins
    gap = 11000
    own = ladder.cell.bbox()
    ladder.place(sheet, 0, edge.top + gap - own.bottom)
    lbox = ladder.box()
    own = decoder.cell.bbox()
    decoder.place(sheet, edge.left - 8000 - own.right, edge.top - 4000 - own.top)
    dbox = decoder.box()
    own = bias.cell.bbox()
    bias.place(sheet, edge.left - 16000 - own.right, -60000)

    # summing nodes: straight down from the ladder's pins on metal 4 and
    # across to the core's pads just above the input pair
    for net in ("ampp", "ampn"):
        x, y = core.pin(net)
        lx, ly = ladder.pin(net)
        sheet.path(3, [(lx, ly), (lx, lbox.bottom - 1000)])
        sheet.via(3, lx, lbox.bottom - 1000)
        sheet.path(4, [(lx, lbox.bottom - 1000), (lx, y), (x, y)])
        sheet.via(3, x, y)

    # outputs: each sense pad joins the opposite-side metal-4 trunk on metal
    # 5, since the ladder takes outp on its right and outn on its left
    trunks = {"outp": 20000, "outn": -20000}
    for net, sense, rise in (("outp", "senp", 4000), ("outn", "senn", -4000)):
        trunk = trunks[net]
        x, y = core.pin(sense)
        sheet.via(3, x, y)
        sheet.path(4, [(x, y), (x, y + rise)])
        sheet.via(4, x, y + rise)
        sheet.path(5, [(x, y + rise), (trunk, y + rise)])
        sheet.via(4, trunk, y + rise)
        x, y = core.pin(net)
        y -= 300 if net == "outp" else 1100
        sheet.via(3, x, y)
        sheet.path(4, [(x, y), (trunk, y), (trunk, edge.top + 8000)])
        sheet.text(net, 4, trunk, edge.top - 1000)

        # round the ladder on metal 5, down onto its pin above its upper
        # edge. The run keeps off the ladder, since over it each output
        # couples to the taps of the string that it closes and detunes the
        # capacitor ladder.
        lx, ly = ladder.pin(net)
        top = lbox.top + 1500
        side = lbox.right + 3000 if lx > 0 else lbox.left - 3000
        sheet.via(4, trunk, edge.top + 8000)
        sheet.path(5, [(trunk, edge.top + 8000), (side, edge.top + 8000), (side, top), (lx, top)])
        sheet.stack(3, 5, lx, top)
        sheet.path(3, [(lx, ly), (lx, top)], 1000)

    # first-stage common mode across on metal 5
    x1, _ = core.pin("cm1o")
    x2, y = core.pin("cm1i")
    sheet.stack(3, 5, x1, y)
    sheet.stack(3, 5, x2, y)
    sheet.path(5, [(x1, y), (x2, y)])

    # bias lines: from each bias pin on metal 4 to its own height, then on
    # metal 5 straight across to the core's pin; isnk2 steps right first, to
    # pass isnk1
    for net, level, step in (("isrc1", -98000, 0), ("isrc2", -106000, 0),
                             ("isnk1", -132000, 0), ("isnk2", -200000, 2600)):
        bx, by = bias.pin(net)
        x, _ = core.pin(net)
        sheet.via(3, bx, by)
        sheet.path(4, [(bx, by), (bx + step, by), (bx + step, level)])
        sheet.via(4, bx + step, level)
        sheet.path(5, [(bx + step, level), (x, level)])
        sheet.stack(3, 5, x, level)

    # enables: metal 2 out of the decoder, a metal-3 column each beside the
    # core, metal 2 across the gap under the ladder and up its pin column
    for k, net in enumerate(("en8", "en4", "en2", "en1")):
        dx, dy = decoder.pin(net)
        lx, ly = ladder.pin(net)
        column = edge.left - 2500 - 1000 * k
        level = edge.top + 2000 + 1000 * k
        sheet.path(3, [(dx, dy), (dbox.right + 1200, dy)], 300)
        sheet.via(2, dbox.right + 1200, dy)
        sheet.path(2, [(dbox.right + 1200, dy), (column, dy)], 300)
        sheet.via(2, column, dy)
        sheet.path(3, [(column, dy), (column, level)], 300)
        sheet.via(2, column, level)
        sheet.path(2, [(column, level), (lx, level)], 300)
        sheet.via(2, lx, level)
        sheet.path(3, [(lx, level), (lx, ly)])

    # gain pins down on metal 2 past the decoder's edge
    for net in ("gain0", "gain1"):
        x, y = decoder.pin(net)
        sheet.path(2, [(x, dbox.bottom + 500), (x, dbox.bottom - 3000)], 140)
        sheet.text(net, 2, x, dbox.bottom - 2800)

    # power-down pin on metal 3 out of the decoder's left edge
    x, y = decoder.pin("pd")
    sheet.path(3, [(x, y), (dbox.left - 13000, y)], 300)
    sheet.text("pd", 3, dbox.left - 12500, y)

    # power-down levels: metal 3 out of the decoder's left edge, a metal-4
    # drop each left of the bias lines, then metal 5 across to the core's
    # column at its own height. pwdn meets the bias's column on the way
    # across, above isnk2's step; pwdnb has a pin only, and its drop passes
    # through it.
    bx, by = bias.pin("pwdnb")
    for net, drop, level in (("pwdn", dbox.left - 9000, -112000), ("pwdnb", bx, -122000)):
        dx, dy = decoder.pin(net)
        x, _ = core.pin(net)
        sheet.path(3, [(dx, dy), (drop, dy)], 300)
        sheet.via(3, drop, dy)
        sheet.path(4, [(drop, dy), (drop, level)])
        sheet.via(4, drop, level)
        sheet.path(5, [(drop, level), (x, level)])
        sheet.stack(3, 5, x, level)
    sheet.via(3, bx, by)
    sheet.stack(3, 5, bias.pin("pwdn")[0], -112000)

    # input pins, carried below the ladder's edge and labelled there
    for net in ("inp", "inn"):
        x, y = ladder.pin(net)
        sheet.path(3, [(x, y), (x, lbox.bottom - 2000)])
        sheet.text(net, 3, x, lbox.bottom - 1500)

    supplies(sheet, core, ladder, bias, decoder)
    return sheet


def supplies(sheet, core, ladder, bias, decoder):
    """Metal-4 rails at the left edge; metal-5 straps from each leaf to them."""
    edge = core.box()
    left = min(bias.box().left, decoder.box().left, ladder.box().left) - 4000
    rails = {"vss": left - RAIL // 2, "vdd": left - RAIL - RAIL_GAP - RAIL // 2}
    bottom = edge.bottom + 120000
    top = ladder.box().top + 4000
    for net, x in rails.items():
        sheet.path(4, [(x, bottom), (x, top)], RAIL)
        sheet.text(net, 4, x, top - 2000)

    def strap(net, y, x_end):
        x = rails[net]
        sheet.path(5, [(x, y), (x_end, y)], STRAP)
        sheet.vias(4, x - RAIL // 2, y - STRAP // 2, x + RAIL // 2, y + STRAP // 2)

    # core: metal-4 straps over its supply columns, joined by two metal-5 straps
    # the core's supply columns lie mirrored about its centre line
    columns = {net: (core.pin(net)[0], -core.pin(net)[0]) for net in ("vdd", "vss")}
    for net, y in (("vdd", -56000), ("vss", -214000)):
        strap(net, y, max(columns[net]) + 1000)
        for x in columns[net]:
            sheet.vias(4, x - 1000, y - STRAP // 2, x + 1000, y + STRAP // 2)
    for net, xs in columns.items():
        for x in xs:
            sheet.path(4, [(x, -224000), (x, -28000)], 2000)
            for y in range(-222000, -28000, 8000):
                sheet.vias(3, x - 1000, y, x + 1000, y + 4000)

    # decoder straps carried on out of its edge
    dbox = decoder.box()
    for net in ("vdd", "vss"):
        x, y = decoder.pin(net)
        strap(net, y, dbox.left + 8000)

    # bias: straps onto its supply columns at its left edge
    for net, depth in (("vdd", -10000), ("vss", -80000)):
        x, y = bias.pin(net)
        y = bias.box().top + depth
        strap(net, y, x)
        sheet.stack(3, 5, x, y)

    # ladder: its vss column from below its edge, under the outputs' metal-5 jog
    x, y = ladder.pin("vss")
    low = ladder.box().bottom
    sheet.path(3, [(x, low + 1000), (x, low - 1000)], 2000)
    sheet.via(3, x, low - 1000)
    sheet.path(4, [(x, low - 1000), (x, edge.top + 4000)])
    sheet.via(4, x, edge.top + 4000)
    sheet.path(5, [(rails["vss"], edge.top + 4000), (x, edge.top + 4000)])
    sheet.vias(4, rails["vss"] - RAIL // 2, edge.top + 3200, rails["vss"] + RAIL // 2, edge.top + 4800)


if __name__ == "__main__":
    build().write(OUTPUT)
