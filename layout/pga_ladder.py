# ----------------------------------------------------------------------------
# pga_ladder.py     feedback ladder layout, klayout.db
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db

from devices import COLUMN_GAP, COLUMN_WIDTH, FIRST, LAYERS, MARGIN, TRACK_GAP, TRACK_WIDTH, Band, Group, Sheet, generate, units

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "pga_ladder.gds")
sys.path.insert(0, os.path.join(ROOT, "cells"))

from gen_pga_ladder import SEGMENTS, UNIT_L, UNIT_W, ladder_caps, string, switches  # noqa: E402

PORTS = "vss inp inn outp outn ampp ampn en1 en2 en4 en8".split()
SIDES = {"p": ("inp", "outn", "ampp"), "n": ("inn", "outp", "ampn")}

ROWS        = 8
RING_GAP    = 1000                     # row ends to the substrate ring
RING        = 500
PLATE_GAP   = 1500                     # outer column to the MIM plates
MIM_GAP     = 3000                     # between MIMs, holds the top-plate wire
GROUP_GAP   = 2000
RUN         = 8                        # units of one string between the other's
SHIELD      = 400                      # vss track between inner and outer jumpers

# The p and n nodes at one place in the strings move in opposite directions,
# so each string sees twice their coupling as shunt capacitance that its
# segment MIMs do not cancel. Interleaved unit by unit, every head faced two
# heads of the other string and the extraction coupled the strings by
# 0.42 pF. Runs of eight units keep the strings interleaved along every
# segment and cut it to 0.10 pF.


def instances(lines):
    """Instance name, nets and W and L of the generator's device lines."""
    for line in lines:
        if line.startswith("X"):
            words = line.split("$")[0].split()
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=") for word in words if "=" in word)
            yield words[0], nets[:-1], nets[-1], params


# ============================================================================
# Resistor array
# ============================================================================



class StringBand(Band):
    """Tracks of one band of the array, outwards: the jumpers inside a run,
    a vss shield over the whole row, then the jumpers between runs, taps,
    pins and turns."""

    widths = dict(TRACK_WIDTH, vss=SHIELD)
    pitch = 0

    def pack(self, columns, half):
        inner, outer = [], []
        for net, xs in self.points.items():
            if net == "vss":
                continue
            lo, hi = min(xs), max(xs)
            if net in columns:
                lo, hi = min(lo, *columns[net]), max(hi, *columns[net])
            span = (lo - 300, hi + 300, net)
            (inner if net not in columns and hi - lo <= 2 * self.pitch else outer).append(span)
        shield = [(-half - 300, half + 300, "vss")]
        for spans in (inner, shield, outer):
            first = len(self.tracks)
            for lo, hi, net in sorted(spans):
                for track in self.tracks[first:]:
                    if all(lo > other_hi + 300 or hi < other_lo - 300 for other_lo, other_hi, _ in track["nets"]):
                        track["nets"].append((lo, hi, net))
                        break
                else:
                    self.tracks.append({"nets": [(lo, hi, net)]})
        offset = FIRST[self.side] - TRACK_GAP
        for track in self.tracks:
            width = max(self.widths.get(net, 300) for _, _, net in track["nets"])
            track["offset"] = offset + TRACK_GAP + width // 2
            offset = track["offset"] + width // 2
        self.height = offset + MARGIN

class Array:
    """Both strings in one array of rows, in alternate runs of RUN units along
    a snake that turns at the row ends, a dummy at each end of every row and
    in the places left over. Each unit's heads alternate between the bands
    above and below its row, so a series node inside a run is one short
    track; parallel units share both bands."""

    def __init__(self, row):
        self.row = row
        heads = [shape.bbox() for shape in row.shapes(row.layout().layer(*LAYERS["m1"])).each()]
        self.xs = sorted(box.center().x for box in heads if box.center().y > 0)
        self.head_y = max(box.center().y for box in heads)
        self.box = row.bbox()
        active = len(self.xs) - 2
        StringBand.pitch = self.xs[1] - self.xs[0]
        self.bands = [(StringBand("bottom"), StringBand("top")) for _ in range(ROWS)]
        self.used = set()
        self.nodes = {}
        slots = snake(len(list(instances(string("p", "inp", "outn")))))
        for side, (pin, out, _) in SIDES.items():
            chain = [nets[:2] for _, nets, _, _ in instances(string(side, pin, out))]
            group = -1
            for unit, (first, second) in enumerate(chain):
                if unit == 0 or chain[unit - 1] != chain[unit]:
                    group += 1
                position = slots.index((side, unit))
                r, k = divmod(position, active)
                column = 1 + (k if r % 2 == 0 else active - 1 - k)
                self.used.add((r, column))
                bottom, top = (first, second) if group % 2 == 0 else (second, first)
                x = self.xs[column]
                for band, net in zip(self.bands[r], (bottom, top)):
                    band.add(net, x)
                    self.nodes.setdefault(net, set()).add((r, band.side))
        self.width = self.box.width() + 2 * (RING_GAP + RING)

        # dummies between runs to the shields
        for r, (bottom, top) in enumerate(self.bands):
            spare = [column for column in range(len(self.xs)) if (r, column) not in self.used]
            for run in runs(spare):
                if run[0] > 0 and run[-1] < len(self.xs) - 1:
                    for column in run:
                        bottom.add("vss", self.xs[column])
                        top.add("vss", self.xs[column])

    def turns(self):
        """Nodes whose heads lie in two bands, with the row end that joins them."""
        ends = {}
        for net, places in self.nodes.items():
            if len(places) > 1:
                xs = [x for bottom, top in self.bands for band in (bottom, top) for x in band.points.get(net, [])]
                ends[net] = 1 if sum(xs) > 0 else -1
        return ends

    def arrange(self, columns, half):
        self.height = 2 * (RING + RING_GAP)
        for bottom, top in self.bands:
            bottom.pack(columns, half)
            top.pack(columns, half)
            self.height += bottom.height + self.box.height() + top.height

    def place(self, y):
        self.y = y
        self.centres = []
        cursor = y + RING + RING_GAP
        for bottom, top in self.bands:
            cursor += bottom.height
            bottom.place(cursor)
            top.place(cursor + self.box.height())
            self.centres.append(cursor - self.box.bottom)
            cursor += self.box.height() + top.height

    def draw(self, sheet, columns):
        for r, (bottom, top) in enumerate(self.bands):
            centre = self.centres[r]
            sheet.place(self.row, 0, centre)
            for band, sign in ((bottom, -1), (top, 1)):
                for net, xs in band.points.items():
                    for x in xs:
                        y = band.y[net]
                        sheet.box("m1", x - 150, min(y, centre + sign * self.head_y),
                                  x + 150, max(y, centre + sign * self.head_y))
                        sheet.via(1, x, y)
                band.draw(sheet, columns)

            # dummies to the ring on metal 1, runs of them as one bar
            spare = [column for column in range(len(self.xs)) if (r, column) not in self.used]
            for run in runs(spare):
                left = self.xs[run[0]] - 655 if run[0] else -self.width // 2 + RING
                right = self.xs[run[-1]] + 655 if run[-1] < len(self.xs) - 1 else self.width // 2 - RING
                for sign in (-1, 1):
                    sheet.hwire("m1", left, right, centre + sign * self.head_y, 600)
        ring(sheet, -self.width // 2, self.y, self.width // 2, self.y + self.height, columns)




def snake(count):
    """Places along the snake: runs of RUN units of one string, then the other."""
    slots = []
    for start in range(0, count, RUN):
        for side in "pn":
            slots += [(side, unit) for unit in range(start, min(start + RUN, count))]
    return slots


def runs(columns):
    """Consecutive columns grouped, for one bar each."""
    groups = []
    for column in columns:
        if groups and groups[-1][-1] == column - 1:
            groups[-1].append(column)
        else:
            groups.append([column])
    return groups


def ring(sheet, x1, y1, x2, y2, columns):
    """Substrate ring round the array, strapped to the vss columns at top and bottom."""
    sides = [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
             (x1, y1 + RING, x1 + RING, y2 - RING), (x2 - RING, y1 + RING, x2, y2 - RING)]
    for a, b, c, d in sides:
        for layer in ("tap", "li", "m1"):
            sheet.box(layer, a, b, c, d)
        sheet.box("psdm", a - 125, b - 125, c + 125, d + 125)
        sheet.cuts("licon", a + 120, b + 120, c - 120, d - 120, 170, 170)
        sheet.cuts("mcon", a + 120, b + 120, c - 120, d - 120, 170, 190)
    xs = columns["vss"]
    for y in (y1 + RING // 2, y2 - RING // 2):
        sheet.hwire("m2", min(xs) - 1000, max(xs) + 1000, y, 400)
        sheet.vias(1, x1 + RING, y - 200, x2 - RING, y + 200)
        for x in xs:
            sheet.vias(2, x - 1000, y - 200, x + 1000, y + 200)
        sheet.reach.setdefault("vss", []).append(y)


# ============================================================================
# Switches
# ============================================================================

def fingers(letter, count):
    """Units of two fingers round the drain, and one single finger for an odd count."""
    return letter.upper() * (count // 2) + letter.lower() * (count % 2)


def switch_group():
    """One row: per side, from the outside in, each gain's tap-side device
    and its three shunts, then the summing-side devices of all gains, so
    that ampp and ampn meet at the centre. The n side mirrors the p side."""
    halves = {}
    for side, (_, _, amp) in SIDES.items():
        found = {name: (nets, model, params) for name, nets, model, params in instances(switches(side, amp))}

        def device(name):
            (drain, gate, source, _), model, params = found[name]
            count = int(params["nf"])
            return units({"A": (drain, gate, source)}, fingers("A", count), "n",
                         float(params["W"]) / count, float(params["L"]), lvt=model.endswith("_lvt"))

        outer, inner = [], []
        for gain in "8421":
            outer += device(f"XMT{gain}{side}")
            for name in [name for name in found if name.startswith(f"XMG{gain}")]:
                outer += device(name)
            inner += device(f"XMS{gain}{side}")
        halves[side] = outer + inner
    row = halves["p"] + halves["n"][::-1]
    return Group("switches", "n", [row])


# ============================================================================
# Capacitors
# ============================================================================

def slim(cell):
    """The generated MIM without its metal-4 top plate and top-plate cuts.
    Magic counts the full plate over the bottom plate as wiring capacitance
    beside the MIM device, about 5% of it, so a strip drawn on the sheet
    takes the top plate instead."""
    layout = cell.layout()
    active = layout.create_cell(cell.name + "_active")
    active.copy_shapes(cell)
    m4, via3, capm = (layout.layer(*LAYERS[name]) for name in ("m4", "via3", "capm"))
    plate = db.Region(cell.shapes(capm)).bbox()
    for layer in (m4, via3):
        for shape in list(active.shapes(layer).each()):
            if shape.bbox().left < plate.right:
                active.shapes(layer).erase(shape)
    layout.delete_cell(cell.cell_index())
    return active, plate


def draw_capacitors(sheet, cells, caps, columns, edge, y):
    """MIMs stacked up from y, with the bottom-plate strip towards the columns;
    the bottom plate leaves on metal 4 beside the unit, the top plate below it."""
    sign = 1 if edge > 0 else -1
    for (cell, capm), (_, (top_net, bottom_net), _, _) in zip(cells, caps):
        box = cell.bbox()
        m3 = db.Region(cell.shapes(cell.layout().layer(*LAYERS["m3"]))).bbox()
        strip = next(shape.bbox() for shape in cell.shapes(cell.layout().layer(*LAYERS["m4"])).each())
        x = edge + sign * m3.right
        y -= box.bottom
        sheet.place(cell, x, y, mirror=sign > 0)

        # bottom plate, beside the unit
        column = columns[bottom_net][0]
        sheet.hwire("m4", x - sign * strip.center().x, column, y, 800)
        sheet.via(3, column, y)
        sheet.reach.setdefault(bottom_net, []).append(y)

        # top plate, a strip from the centre of capm to the wire below the unit
        centre = x - sign * capm.center().x
        wire = y + box.bottom - 1200
        sheet.box("m4", centre - 800, wire - 400, centre + 800, y + 3200)
        sheet.cuts("via3", centre - 700, y - 700, centre + 700, y + 700, 200, 200)
        column = columns[top_net][0]
        sheet.hwire("m4", centre, column, wire, 800)
        sheet.via(3, column, wire)
        sheet.reach.setdefault(top_net, []).append(wire)
        y += box.top + MIM_GAP + 1600


# ============================================================================
# Floorplan
# ============================================================================

def build():
    sheet = Sheet("pga_ladder")
    caps = {side: list(instances(ladder_caps(side, pin, out))) for side, (pin, out, _) in SIDES.items()}
    count = len(list(instances(string("p", "inp", "outn"))))
    active = -(-len(snake(count)) // ROWS)
    active += active % 2
    bar = f"{UNIT_W:.2f}".replace(".", "p")
    requests = [f"sky130_fd_pr__res_high_po_{bar} row l {UNIT_L} nx {active + 2} guard 0"]
    requests += [f"{model} c{index} w {params['W']} l {params['L']}" for index, (_, _, model, params)
                 in enumerate(caps["p"])]
    row, *mims = generate(sheet.layout, requests)
    mims = [slim(cell) for cell in mims]
    array = Array(row)
    group = switch_group()

    # metal-3 columns beside the array, outwards: row-end turns, vss and one per
    # string node that leaves the array; ports of the switches at the centre
    half = array.width // 2
    vss = half + 3300
    columns = {"vss": [-vss, vss], "ampp": [-800], "ampn": [800],
               "en8": [-2400], "en4": [-1600], "en2": [1600], "en1": [2400]}
    for side, sign in (("p", -1), ("n", 1)):
        pin, out, _ = SIDES[side]
        cursor = vss + 1000 + COLUMN_GAP
        for net in [pin] + [f"{tap}{side}" for tap, _, _, _ in SEGMENTS if tap] + [out]:
            width = COLUMN_WIDTH.get(net, 400)
            columns[net] = [sign * (cursor + width // 2)]
            cursor += width + COLUMN_GAP
    edge = cursor - COLUMN_GAP + PLATE_GAP
    for net, end in array.turns().items():
        if net not in columns:
            columns[net] = [end * (half + 700 + (COLUMN_GAP + 400) * (net[-1] == "n"))]

    # switches at the bottom, the array above, MIMs beside both
    group.arrange(columns, vss + 1000)
    group.place(0)
    array.arrange(columns, vss + 1000)
    array.place(group.height + GROUP_GAP)
    group.draw(sheet, columns)
    array.draw(sheet, columns)
    for side, sign in (("p", -1), ("n", 1)):
        draw_capacitors(sheet, mims, caps[side], columns, sign * edge, 1600)

    # columns from their lowest to their highest via; ports run to the edge
    box = sheet.cell.bbox()
    for net, xs in columns.items():
        ys = sheet.reach[net]
        low, high = min(ys) - 300, max(ys) + 300
        if net in ("outp", "outn"):
            high = box.top
        elif net in PORTS and net != "vss":
            low = box.bottom
        width = COLUMN_WIDTH.get(net, 400)
        for x in xs:
            sheet.vwire("m3", x, low, high, width)
        if net in PORTS:
            sheet.label(net, xs[0], high - 200 if net in ("outp", "outn", "vss") else low + 200)
    sheet.close()
    return sheet


if __name__ == "__main__":
    build().write(OUTPUT)
