# ----------------------------------------------------------------------------
# pga.py     top level: the four leaves and their wires
# ----------------------------------------------------------------------------

import os

import klayout.db as db

from devices import Sheet

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "pga.gds")
SOURCES = {
    "pga_core": ["build/gds/pga_core.gds"],
    "pga_ladder": ["build/gds/pga_ladder.gds"],
    "pga_bias": ["build/gds/pga_bias.gds"],
    "pga_decoder": ["build/gds/pga_decoder.gds", "build/flow/results/sky130hd/pga_decoder/base/6_final.gds"],
}

# a leaf not drawn yet is a bare outline on this layer, with its pins where
# the floorplan expects them
OUTLINE = (236, 0)
PLACEHOLDERS = {
    "pga_ladder": ((-80000, 0, 80000, 100000),
                   {"ampp": (-3000, 0), "ampn": (3000, 0), "outp": (-40000, 0), "outn": (40000, 0),
                    "inp": (-20000, 100000), "inn": (20000, 100000), "vss": (-80000, 90000),
                    "en1": (-80000, 30000), "en2": (-80000, 34000), "en4": (-80000, 38000), "en8": (-80000, 42000)}),
    "pga_bias": ((-60000, -60000, 0, 0),
                 {"isrc1": (0, -10000), "isrc2": (0, -20000), "isnk1": (0, -30000), "isnk2": (0, -40000),
                  "vdd": (-60000, -5000), "vss": (-60000, -55000)}),
}

METAL = {1: (68, 20), 2: (69, 20), 3: (70, 20), 4: (71, 20), 5: (72, 20)}
TEXT = {1: (68, 5), 2: (69, 5), 3: (70, 5), 4: (71, 5), 5: (72, 5)}
WIDTH = {4: 400, 5: 1600}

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
        path = next((os.path.join(ROOT, source) for source in SOURCES[name]
                     if os.path.exists(os.path.join(ROOT, source))), None)
        if path is None:
            outline, pins = PLACEHOLDERS[name]
            self.cell.shapes(sheet.layout.layer(*OUTLINE)).insert(db.Box(*outline))
            self.pins = {net: (None, x, y) for net, (x, y) in pins.items()}
            self.drawn = False
            return
        self.drawn = True
        source = db.Layout()
        source.read(path)
        top = source.top_cell()
        # a copied tree keeps leaves apart that hold cells of the same name
        self.cell.copy_tree(top)
        for level, pair in TEXT.items():
            index = source.find_layer(*pair)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    text = shape.text
                    self.pins[text.string.lower()] = (level, text.x, text.y)

    def place(self, sheet, x, y, mirror=False):
        self.trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, x, y)
        sheet.cell.insert(db.CellInstArray(self.cell.cell_index(), self.trans))

    def box(self):
        return self.cell.bbox().transformed(self.trans)

    def pin(self, net):
        level, x, y = self.pins[net]
        point = self.trans * db.Point(x, y)
        return level, point.x, point.y


# ============================================================================
# Wires
# ============================================================================

class Top(Sheet):

    def text(self, net, level, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[level])).insert(db.Text(net, db.Trans(x, y)))

    def drop(self, low, high, x, y):
        """Via stack from the pin's metal up to a routing metal."""
        if low is not None:
            self.stack(low, high, x, y)

    def path(self, level, points, width=None):
        """A Manhattan wire through its corners, squared at every corner."""
        width = width or WIDTH[level]
        layer = f"m{level}"
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"diagonal wire {points}")
            half = width // 2
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def jog(sheet, start, level_y, end, end_level):
    """From a metal-4 point up to level_y, across on metal 5 and up to the end pin."""
    (x1, y1), (x2, y2) = start, end
    if abs(x2 - x1) < 2400:
        # too short for two via4 cuts; the jog stays on metal 4
        sheet.path(4, [(x1, y1), (x1, level_y), (x2, level_y), (x2, y2)])
        sheet.drop(end_level, 4, x2, y2)
        return
    sheet.path(4, [(x1, y1), (x1, level_y)])
    sheet.via(4, x1, level_y)
    sheet.path(5, [(x1, level_y), (x2, level_y)])
    sheet.via(4, x2, level_y)
    sheet.path(4, [(x2, level_y), (x2, y2)])
    sheet.drop(end_level, 4, x2, y2)


# ============================================================================
# Assembly
# ============================================================================

def build():
    sheet = Top("pga")
    core, ladder, bias, decoder = (Leaf(sheet, name) for name in ("pga_core", "pga_ladder", "pga_bias", "pga_decoder"))
    core.place(sheet, 0, 0)
    edge = core.box()

    # ladder above the core; bias left of the core and decoder left of the
    # ladder, both between the core and the supply rails
    gap = 16000
    own = ladder.cell.bbox()
    ladder.place(sheet, -own.center().x, edge.top + gap - own.bottom)
    lbox = ladder.box()
    own = bias.cell.bbox()
    bias.place(sheet, edge.left - 16000 - own.right, -60000 - own.top)
    own = decoder.cell.bbox()
    decoder.place(sheet, lbox.left - 16000 - own.right, lbox.bottom - own.bottom, mirror=True)

    # summing nodes and outputs between the core and the ladder; the jogs on
    # metal 5 sit in the gap, each at its own height
    levels = {net: edge.top + 3000 + 3500 * k for k, net in enumerate(("outp", "ampp", "ampn", "outn"))}
    for net, side in (("ampp", -1), ("ampn", 1)):
        _, x, y = core.pin(net)
        sheet.via(3, x, y)
        trunk = side * 1500
        sheet.path(4, [(x, y), (trunk, y)])
        level, lx, ly = ladder.pin(net)
        jog(sheet, (trunk, y), levels[net], (lx, ly), level)

    # senp and senn join the outputs on a metal-4 trunk that goes on to the ladder
    for net, sense, side in (("outp", "senp", -1), ("outn", "senn", 1)):
        trunk = side * 20000
        _, x, y = core.pin(sense)
        sheet.via(3, x, y)
        sheet.path(4, [(x, y), (trunk, y)])
        _, x, y = core.pin(net)
        y -= 300
        sheet.via(3, x, y)
        sheet.path(4, [(x, y), (trunk, y), (trunk, edge.top)])
        sheet.text(net, 4, trunk, edge.top - 1000)
        level, lx, ly = ladder.pin(net)
        jog(sheet, (trunk, edge.top), levels[net], (lx, ly), level)

    # first-stage common mode across on metal 5
    _, x1, _ = core.pin("cm1o")
    _, x2, y = core.pin("cm1i")
    sheet.stack(3, 5, x1, y)
    sheet.stack(3, 5, x2, y)
    sheet.path(5, [(x1, y), (x2, y)])

    # bias lines on metal 5 to the left, down a metal-4 channel column each,
    # and across again to the bias pins
    channel = edge.left - 3000
    for k, net in enumerate(("isrc1", "isrc2", "isnk1", "isnk2")):
        _, x, y = core.pin(net)
        y -= 700
        column = channel - 3000 * k
        sheet.stack(3, 5, x, y)
        sheet.path(5, [(x, y), (column, y)])
        sheet.via(4, column, y)
        level, bx, by = bias.pin(net)
        sheet.path(4, [(column, y), (column, by)])
        sheet.via(4, column, by)
        sheet.path(5, [(column, by), (bx, by)])
        sheet.drop(level, 5, bx, by)

    # enables: metal 3 out of the decoder, a metal-4 column each in the
    # channel, metal 3 again into the ladder's switch row
    dbox = decoder.box()
    for k, net in enumerate(sorted(("en1", "en2", "en4", "en8"), key=lambda net: decoder.pin(net)[2])):
        _, dx, dy = decoder.pin(net)
        level, lx, ly = ladder.pin(net)
        column = dbox.right + 3000 + 2000 * k
        sheet.path(3, [(dbox.right - 800, dy), (column, dy)], 300)
        sheet.via(3, column, dy)
        sheet.path(4, [(column, dy), (column, ly)])
        sheet.via(3, column, ly)
        sheet.path(3, [(column, ly), (lx, ly)], 300)
        sheet.drop(level, 3, lx, ly)

    # gain pins up on metal 2 to the top edge
    for net in ("gain0", "gain1"):
        _, x, y = decoder.pin(net)
        sheet.path(2, [(x, dbox.top - 500), (x, dbox.top + 1000)], 140)
        sheet.text(net, 2, x, dbox.top + 800)

    # input pins, labelled on a pad of their own metal
    for net in ("inp", "inn"):
        level, x, y = ladder.pin(net)
        level = level or 4
        sheet.pad(f"m{level}", x, y, 600, 600)
        sheet.text(net, level, x, y)

    supplies(sheet, core, ladder, bias, decoder)
    return sheet


def supplies(sheet, core, ladder, bias, decoder):
    """Metal-4 rails at the left edge; metal-5 straps from each leaf to them."""
    edge = core.box()
    left = min(bias.box().left, decoder.box().left) - 4000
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
    columns = {"vdd": (-47315, 47315), "vss": (-50315, 50315)}
    for net, y in (("vdd", -56000), ("vss", -214000)):
        strap(net, y, columns[net][1] + 1000)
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
        _, x, y = decoder.pin(net)
        strap(net, y, dbox.right - 6000)

    # bias and ladder pins
    for leaf, nets in ((bias, ("vdd", "vss")), (ladder, ("vss",))):
        for net in nets:
            level, x, y = leaf.pin(net)
            strap(net, y, x)
            sheet.drop(level, 5, x, y)


if __name__ == "__main__":
    sheet = build()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    sheet.layout.write(OUTPUT)
    box = sheet.cell.bbox()
    print(f"pga: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")
