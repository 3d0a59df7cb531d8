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
                    "inp": (-20000, 100000), "inn": (20000, 100000), "vss": (0, 100000),
                    "en1": (80000, 10000), "en2": (80000, 14000), "en4": (80000, 18000), "en8": (80000, 22000)}),
    "pga_bias": ((-60000, -60000, 0, 0),
                 {"isrc1": (0, -10000), "isrc2": (0, -20000), "isnk1": (0, -30000), "isnk2": (0, -40000),
                  "vdd": (-30000, 0), "vss": (-30000, -60000)}),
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
        metal = {pair: level for level, pair in METAL.items()}
        for level, pair in TEXT.items():
            index = source.find_layer(*pair)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    text = shape.text
                    self.pins[text.string.lower()] = (level, text.x, text.y)
        self.metal = metal

    def place(self, sheet, x, y):
        self.x, self.y = x, y
        sheet.cell.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(x, y)))

    def box(self):
        box = self.cell.bbox()
        return box.moved(self.x, self.y)

    def pin(self, net):
        level, x, y = self.pins[net]
        return level, x + self.x, y + self.y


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

    # ladder above the core, bias to its left, decoder right of the ladder
    gap = 16000
    own = ladder.cell.bbox()
    ladder.place(sheet, -own.center().x, edge.top + gap - own.bottom)
    lbox = ladder.box()
    own = bias.cell.bbox()
    bias.place(sheet, edge.left - 16000 - own.right, -60000 - own.top)
    own = decoder.cell.bbox()
    decoder.place(sheet, lbox.right + 12000 - own.left, lbox.bottom - own.bottom)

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

    return sheet


if __name__ == "__main__":
    sheet = build()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    sheet.layout.write(OUTPUT)
    box = sheet.cell.bbox()
    print(f"pga: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")
