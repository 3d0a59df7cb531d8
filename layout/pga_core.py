# ----------------------------------------------------------------------------
# pga_core.py     amplifier core layout, klayout.db
# ----------------------------------------------------------------------------

import os

import klayout.db as db

from devices import COLUMN_WIDTH, LAYERS, Band, Group, Sheet, assign_columns, banded_nets, generate, stack, units, wire_heads

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "pga_core.gds")

PORTS = "vdd vss ampp ampn outp outn senp senn cm1o cm1i isrc1 isrc2 isnk1 isnk2 midp midn pwdn pwdnb".split()

GROUP_GAP   = 2500


# ============================================================================
# Sense and mid-supply resistors
# ============================================================================

class Resistors:
    """64 bars of 12.5 um from one generated array, four resistors in series chains.
    The order ABCD DCBA repeated puts every resistor's centroid at the array's centre.
    The mid-supply chains C and D end on rtop and rbot, which the power-down
    switches take to the supplies.
    Two stacked MIM units on each side bridge a sense resistor, bottom plates on
    the sense input and top plates on vcms. The vmid bypass units sit below the
    strip band, top plates up to vmid and bottom plates out to a supply column.
    Each side is the mirror image of the other."""

    ORDER = "ABCDDCBA" * 8
    SEGMENTS = 16
    ENDS = {"A": ("senp", "vcms"), "B": ("senn", "vcms"), "C": ("rtop", "vmid"), "D": ("vmid", "rbot")}
    BRIDGES = {-1: "senp", 1: "senn"}
    BYPASS = {-1: "vdd", 1: "vss"}
    PLATE_DROP = 4500                  # bottom-plate wire from the unit centre, inwards
    STRIP = 730                        # top-plate strip from the unit centre, outwards
    EDGE = 4770                        # bottom-plate vias from the unit centre, clear of capm
    PITCH = 11200                      # bridge rows, plates joined across the gap

    def __init__(self, cell, unit):
        self.cell, self.unit = cell, unit
        heads = [shape.bbox() for shape in cell.shapes(cell.layout().layer(*LAYERS["m1"])).each()]
        self.top = sorted((box for box in heads if box.center().y > 0), key=lambda box: box.center().x)
        self.bottom = sorted((box for box in heads if box.center().y < 0), key=lambda box: box.center().x)
        self.box = cell.bbox()
        self.width = self.box.width()
        self.bands = [(Band("bottom"), Band("top"))]
        bottom, top = self.bands[0]
        # links alternate top and bottom along each chain; both ends are at the bottom
        count = {}
        for position, letter in enumerate(self.ORDER):
            k = count[letter] = count.get(letter, -1) + 1
            link = f"{letter.lower()}link"
            first, last = self.ENDS[letter]
            top_net = f"{link}{k}" if k % 2 == 0 else f"{link}{k - 1}"
            bottom_net = first if k == 0 else last if k == self.SEGMENTS - 1 else f"{link}{k}" if k % 2 else f"{link}{k - 1}"
            top.add(top_net, self.top[position].center().x)
            bottom.add(bottom_net, self.bottom[position].center().x)

        # bridge units just outside the guard ring, wired down to the bottom band
        self.unit_x = self.box.right + 1000 + unit.bbox().right
        self.taps = set()
        for side, net in self.BRIDGES.items():
            centre = side * self.unit_x
            for tap_net, x in ((net, centre - side * self.PLATE_DROP), ("vcms", centre + side * self.STRIP)):
                bottom.add(tap_net, x)
                self.taps.add((tap_net, x))

    def arrange(self, columns, half):
        bottom, top = self.bands[0]
        plate = self.unit.bbox()

        # bypass units 1.4 um inside the vdd columns, top plates tapped on the band
        self.bypass_x = columns["vdd"][1] - COLUMN_WIDTH["vdd"] // 2 - 1400 - plate.right
        for side in self.BYPASS:
            x = side * (self.bypass_x - self.STRIP)
            bottom.add("vmid", x)
            self.taps.add(("vmid", x))

        bottom.pack(columns, half)
        top.pack(columns, half)
        above = max(self.box.top + top.height, self.PITCH + plate.top)
        self.height = plate.height() + bottom.height - self.box.bottom + above

    def place(self, y):
        bottom, top = self.bands[0]
        self.origin = y + self.unit.bbox().height() + bottom.height - self.box.bottom
        bottom.place(self.origin + self.box.bottom)
        top.place(self.origin + self.box.top)

    def draw(self, sheet, columns):
        bottom, top = self.bands[0]
        sheet.place(self.cell, 0, self.origin)
        wire_heads(sheet, columns, ((bottom, self.bottom), (top, self.top)), self.origin, self.taps)

        # bridge units, two a side, those on the right mirrored
        plate = self.unit.bbox()
        for side, net in self.BRIDGES.items():
            centre = side * self.unit_x
            for row in (0, self.PITCH):
                sheet.place(self.unit, centre, self.origin + row, mirror=side > 0)
            sheet.box("m3", centre + plate.left, self.origin + plate.top,
                      centre + plate.right, self.origin + self.PITCH + plate.bottom)
            x = centre - side * self.PLATE_DROP
            sheet.vwire("m3", x, self.origin + plate.bottom + 200, bottom.y[net], 400)
            sheet.via(2, x, bottom.y[net])

            # top plates out below the lower unit on metal 4; metal 3 keeps 1.4 um from the bottom plate
            x = centre + side * self.STRIP
            y = self.origin + plate.bottom - 1600
            sheet.vwire("m4", x, self.origin + self.PITCH, y - 200, 800)
            sheet.via(3, x, y)
            sheet.vwire("m3", x, y, bottom.y["vcms"], 400)
            sheet.via(2, x, bottom.y["vcms"])

        # bypass units below the band, those on the left mirrored so that
        # the top-plate strip faces inwards and the bottom-plate vias outwards
        y = self.origin + self.box.bottom - bottom.height - plate.top
        for side, net in self.BYPASS.items():
            centre = side * self.bypass_x
            sheet.place(self.unit, centre, y, mirror=side < 0)
            x = centre - side * self.STRIP
            sheet.vwire("m4", x, y, bottom.y["vmid"], 800)
            sheet.stack(2, 4, x, bottom.y["vmid"])
            sheet.pad("m3", x, bottom.y["vmid"], 400, 700)  # metal-3 minimum area

            # bottom plate to its column on metal 2, under the vdd column on the right
            x, column = centre + side * self.EDGE, columns[net][side > 0]
            half = COLUMN_WIDTH[net] // 2
            sheet.vias(2, x - 200, y - 1000, x + 200, y + 1000)
            sheet.hwire("m2", x, column, y, 2000)
            sheet.vias(2, column - half, y - 1000, column + half, y + 1000)
            sheet.reach.setdefault(net, []).append(y)


# ============================================================================
# Compensation array
# ============================================================================

class Capacitors:
    """MIM units in a 6 x 8 array: a ring of dummies round 4 x 6 inner units.
    Cc units, 10 a side, sit on a checkerboard, mirror images of each other
    about the vertical axis. The two Cnm units take the centre of a middle
    row and two dummies the places below them, which puts both Cc centroids
    on the array's centre. Top plates run on metal 5 over the rows, bottom
    plates drop to metal-4 tracks in the channel below their row."""

    NX, NY = 6, 8
    PX, PY = 13200, 16000
    NETS = {"P": ("midp", "zp"), "N": ("midn", "zn"), "a": ("midp", "outn"), "b": ("midn", "outp"),
            "d": ("vss", "vss")}
    CHANNEL = ["vss", "zp", "zn", "outp", "outn"]

    def __init__(self, cell, rz):
        self.cell, self.rz = cell, rz
        self.active = self.slim(cell)
        self.width = self.NX * self.PX + 20000
        self.kind = {}
        for i in range(self.NX):
            for j in range(self.NY):
                kind = "d"
                if 0 < i < self.NX - 1 and 0 < j < self.NY - 1:
                    kind = "P" if (i + j) % 2 == 0 else "N"
                    kind = {(2, 4): "a", (3, 4): "b", (2, 3): "d", (3, 3): "d"}.get((i, j), kind)
                self.kind[i, j] = kind
        edge = self.NX * self.PX // 2 - self.PX // 2 + 5930
        # metal 3 keeps 1.2 um from the bottom plates and 1.34 um from capm
        self.collector = {"zp": -edge - 2000, "outp": -edge - 3200, "vss": -edge - 5200, "midp": -edge - 2000,
                          "zn": edge + 2000, "outn": edge + 3200, "vss_right": edge + 5200, "midn": edge + 2000}
        self.header = {"midp": self.collector["midp"], "outp": self.collector["outp"], "vss": self.collector["vss"],
                       "midn": self.collector["midn"], "outn": self.collector["outn"]}

    @staticmethod
    def slim(cell):
        """The generated unit with its metal-4 top plate cut down to a strip.
        Magic counts the full plate over the bottom plate as wiring capacitance
        beside the MIM device, about 10 fF a unit, so Cc read 5% high."""
        layout = cell.layout()
        active = layout.create_cell(cell.name + "_active")
        active.copy_shapes(cell)
        m4, via3, capm = (layout.layer(*LAYERS[name]) for name in ("m4", "via3", "capm"))
        plate = db.Region(cell.shapes(capm)).bbox()
        for shape in list(active.shapes(m4).each()):
            if shape.bbox().left < plate.right:
                active.shapes(m4).erase(shape)
        for shape in list(active.shapes(via3).each()):
            if shape.bbox().left < plate.right:
                active.shapes(via3).erase(shape)
        x = -730
        active.shapes(m4).insert(db.Box(x - 800, -3200, x + 800, 3200))
        for i in (-1, 0, 1):
            for j in (-1, 0, 1):
                active.shapes(via3).insert(db.Box(x + 400 * i - 100, 400 * j - 100, x + 400 * i + 100, 400 * j + 100))
        return active

    def draw(self, sheet, top, header):
        """Units below y = top, then the wires up to the header tracks."""
        collector = self.collector
        unit_x = lambda i: (i - (self.NX - 1) / 2) * self.PX
        unit_y = lambda j: top - 7000 - (self.NY - 1 - j) * self.PY
        rails, plates = {}, {}
        for (i, j), kind in self.kind.items():
            cx, cy = int(unit_x(i)), unit_y(j)
            sheet.place(self.cell if kind == "d" else self.active, cx, cy)
            upper, lower = self.NETS[kind]
            if kind == "d":
                sheet.box("m4", cx + 4000, cy - 4805, cx + 5500, cy + 4805)
            else:
                y = cy + 2400 if upper == "midp" else cy - 2400
                sheet.via(4, cx - 730, y)
                plates.setdefault((upper, y), []).append(cx - 730)
            y = cy - 5800 - 800 * self.CHANNEL.index(lower)
            sheet.vwire("m3", cx - 4000, cy - 5200, y, 400)
            sheet.via(3, cx - 4000, y)
            rails.setdefault((lower, y), []).append(cx - 4000)

        # metal-5 rows and their collectors, midp left and midn right
        ends = {}
        for (net, y), xs in plates.items():
            sheet.hwire("m5", collector[net], max(xs) if net == "midp" else min(xs), y, 1600)
            ends.setdefault(net, []).append(y)
        for net in ("midp", "midn"):
            x = collector[net]
            sheet.vwire("m5", x, min(ends[net]) - 800, top + 1000, 1600)
            sheet.stack(3, 5, x, top + 1000)
            sheet.vwire("m3", x, top + 1000, header[net], 400)

        # metal-4 channel tracks to the metal-3 collectors
        spans = {}
        for (net, y), xs in rails.items():
            if net == "vss":
                sheet.hwire("m4", collector["vss"], collector["vss_right"], y, 400)
                sheet.via(3, collector["vss"], y)
                sheet.via(3, collector["vss_right"], y)
                spans.setdefault("vss", []).append(y)
                spans.setdefault("vss_right", []).append(y)
                continue
            target = collector[net]
            sheet.hwire("m4", target, max(xs) if target < 0 else min(xs), y, 400)
            sheet.via(3, target, y)
            spans.setdefault(net, []).append(y)

        # nulling resistors beside the array, one a side
        middle = unit_y(4)
        for side, (out, zero) in ((-1, ("outp", "zp")), (1, ("outn", "zn"))):
            x = side * (self.NX * self.PX // 2 - self.PX // 2 + 5930 + 8500)
            sheet.place(self.rz, x, middle)
            for net, dy in ((out, 2250), (zero, -2250)):
                sheet.via(1, x, middle + dy)
                sheet.via(2, collector[net], middle + dy)
                sheet.hwire("m2", x, collector[net], middle + dy, 400)
                spans.setdefault(net, []).append(middle + dy)
        for net, ys in spans.items():
            width = COLUMN_WIDTH.get(net.replace("_right", ""), 600)
            reach = header.get(net.replace("_right", ""), max(ys) + 200)
            sheet.vwire("m3", collector[net], min(ys) - 200, reach, width)


# ============================================================================
# Floorplan
# ============================================================================

def floorplan():
    """Transistor groups in stacking order; each device is (drain, gate, source)."""
    pair = {"A": ("fold1", "ampp", "tail"), "B": ("fold2", "ampn", "tail")}
    isnk1 = {"B": ("isnk1", "isnk1", "vdd"), "L": ("vcn", "isnk1", "vdd"), "R": ("vref1", "isnk1", "vdd"),
             "S": ("ptop1", "isnk1", "vdd"), "T": ("ptop2", "isnk1", "vdd"), "X": ("tailc", "isnk1", "vdd")}
    cascode = {"A": ("midp", "vcp", "ptop1"), "B": ("midn", "vcp", "ptop2"), "T": ("tail", "vcp", "tailc"),
               "D": ("vcp", "vcp", "vdd")}
    steer = {"A": ("ptop1", "cm1i", "vdd"), "B": ("ptop2", "cm1i", "vdd")}
    diodes = {"D": ("cm1o", "cm1o", "vdd"), "E": ("ea2", "ea2", "vdd")}
    keeper = {"A": ("ptop1", "ck", "vdd"), "B": ("ptop2", "ck", "vdd"), "D": ("ck", "ck", "vdd")}
    load = {"A": ("outp", "isnk2", "vdd"), "B": ("outn", "isnk2", "vdd"), "R": ("isnk2", "isnk2", "vdd")}
    drive = {"A": ("outp", "midp", "vss"), "B": ("outn", "midn", "vss")}
    # power-down clamps and the divider's switches
    clamp_n = {"A": ("isrc1", "pwdn", "vss"), "B": ("isrc2", "pwdn", "vss"), "P": ("midp", "pwdn", "vss"),
               "N": ("midn", "pwdn", "vss"), "M": ("vmid", "pwdn", "vss"), "Z": ("rbot", "pwdnb", "vss")}
    clamp_p = {"A": ("isnk1", "pwdnb", "vdd"), "B": ("isnk2", "pwdnb", "vdd"), "Z": ("rtop", "pwdn", "vdd")}
    isrc1 = {"S": ("fold1", "isrc1", "vss"), "T": ("fold2", "isrc1", "vss"), "L": ("vcp", "isrc1", "vss"),
             "B": ("isrc1", "isrc1", "vss"), "A": ("ct1", "isrc1", "vss"), "C": ("ct2", "isrc1", "vss")}
    small = {"C": ("vcn", "vcn", "vss"), "R": ("vref1", "vref1", "vss"), "B": ("isrc2", "isrc2", "vss"),
             "E": ("et", "isrc2", "vss")}
    fold = {"A": ("midp", "vcn", "fold1"), "B": ("midn", "vcn", "fold2")}
    sense = {"A": ("vdd", "midp", "ct1"), "B": ("ck", "vref1", "ct1"),
             "C": ("vdd", "midn", "ct2"), "D": ("ck", "vref1", "ct2")}
    error = {"A": ("cm1o", "vcms", "et"), "B": ("ea2", "vmid", "et")}

    # input pair: cross-coupled halves, 2 x 16 fingers a device, dummies at the ends
    input_pair = Group("input", "p", [
        units(pair, "ABBAABBAABBAABBA", "p", 18.75, 0.5, dummies=True)
        + units(pair, "BAABBAABBAABBAAB", "p", 18.75, 0.5, dummies=True)])

    # p mirrors from isnk1, cascodes, CMFB1 keeper and the cm1 line; the
    # top sources take single fingers in the order s t t s, common-centroid
    p_bias = Group("p_bias", "p", [
        units(steer, "ab", "p", 12, 3) + units(diodes, "de", "p", 12, 3)
        + units(isnk1, "sttssttsstts", "p", 74 / 6, 4) + units(cascode, "ABBAABBA", "p", 8, 1)
        + units(cascode, "TT", "p", 12, 0.5),
        units(keeper, "ab", "p", 2, 4) + units(keeper, "d", "p", 4, 4)
        + units(isnk1, "LBR", "p", 16, 4) + units(isnk1, "XXXXXX", "p", 16, 4) + units(cascode, "d", "p", 1, 1)])

    # output loads, 24 x the isnk2 reference at the centre of the second row;
    # the p clamps and the divider's top switch at the ends of that row
    p_output = Group("p_output", "p", [
        units(load, "ABBA" * 6, "p", 12, 1, dummies=True),
        units(clamp_p, "ab", "p", 1, 0.5, lvt=False)
        + units(load, "BAAB" * 3 + "R" + "BAAB" * 3, "p", 12, 1, dummies=True)
        + units(clamp_p, "ZZ", "p", 16, 0.25, lvt=False)])

    # output drivers, in their own ring beside the loads' ring
    n_output = Group("n_output", "n", [units(drive, "ABBAABBA", "n", 5, 0.5, lvt=False, dummies=True)])

    # n mirrors from isrc1 and isrc2, cascodes, CMFB sense pairs and error
    # amplifier; the n clamps and the divider's bottom switch split between
    # the ends of the first row, so that its other devices keep their places
    n_bias = Group("n_bias", "n", [
        units(clamp_n, "ab", "n", 1, 0.5, lvt=False) + units(clamp_n, "pn", "n", 0.42, 0.15, lvt=False)
        + units(isrc1, "ac", "n", 4, 5, lvt=False) + units(small, "c", "n", 1.8, 2, lvt=False)
        + units(small, "r", "n", 2.5, 0.5, lvt=False) + units(small, "b", "n", 4, 1, lvt=False)
        + units(small, "e", "n", 10, 1, lvt=False) + units(fold, "ABBA", "n", 8, 1, lvt=False)
        + units(sense, "ab", "n", 8, 0.5) + units(sense, "dc", "n", 8, 0.5) + units(error, "ABBA", "n", 8, 1)
        + units(isrc1, "LB", "n", 10, 5, lvt=False)
        + units(clamp_n, "m", "n", 0.42, 0.15, lvt=False) + units(clamp_n, "ZZ", "n", 4, 0.25, lvt=False),
        units(isrc1, "STTSSTTS", "n", 17.5, 5, lvt=False)])
    # the output stage sits next to the capacitor array, to keep outp, outn,
    # midp and midn short, and the folding sinks next to the input pair
    return [input_pair, n_bias, p_bias, n_output, p_output]


# nets whose columns mirror each other about the centre line
PAIRS = [("ampp", "ampn"), ("midp", "midn"), ("fold1", "fold2"), ("outp", "outn"), ("ptop1", "ptop2"),
         ("senp", "senn"), ("ct1", "ct2")]


def build():
    sheet = Sheet("pga_core")
    sense, zero, unit = generate(sheet.layout, ["sky130_fd_pr__res_high_po_0p69 rs l 12.5 nx 64 snake 0 guard 1",
                                                "sky130_fd_pr__res_high_po_1p41 rz l 2.5 guard 0",
                                                "sky130_fd_pr__cap_mim_m3_1 cc w 10 l 10"])
    capacitors = Capacitors(unit, zero)
    resistors = Resistors(sense, capacitors.active)
    blocks = [resistors] + floorplan()

    # nets that leave their band get a column
    nets = banded_nets(blocks) | set(PORTS) | set(capacitors.header)
    half = max(block.width for block in blocks) // 2
    columns = assign_columns(nets, half, PAIRS)
    half = max(half, max(max(xs) for xs in columns.values()) + 2000)

    # stack the blocks downwards from y = 0, the header and the array below
    y = stack(blocks, columns, half, GROUP_GAP)
    header = Band("bottom")
    header_columns = {net: columns[net] + [capacitors.collector[net]] for net in capacitors.header}
    header_columns["vss"].append(capacitors.collector["vss_right"])
    for net, x in capacitors.header.items():
        header.add(net, x)
    header.pack(columns, max(half, capacitors.width // 2))
    header.place(y + GROUP_GAP)
    for block in blocks:
        block.draw(sheet, columns)
    header.draw(sheet, header_columns)
    capacitors.draw(sheet, y + GROUP_GAP - header.height - 2000, header.y)

    sheet.columns(columns, PORTS)
    sheet.close()
    return sheet


if __name__ == "__main__":
    build().write(OUTPUT)
