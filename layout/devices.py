# ----------------------------------------------------------------------------
# devices.py     shared device drawing, klayout.db
# ----------------------------------------------------------------------------

import os
import subprocess
import tempfile

import klayout.db as db

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic", "sky130A.magicrc")

# ============================================================================
# Layers and rules, all in nm
# ============================================================================

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "via4": (71, 44), "m5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "m3.label": (70, 5), "boundary": (235, 4),
}

SD          = 290                      # source/drain strip
ENDCAP      = 130
GATE_CUT    = {"n": 190, "p": 235}     # poly contact beyond the diffusion
SIDE        = 900                      # ring to diffusion, left and right
ISLAND_GAP  = 800
FIRST       = {"top": 900, "bottom": 600}
TRACK_GAP   = 300
MARGIN      = 600                      # last track to ring
RING        = 500
ROW_GAP     = 500                      # holds a tap bar
SHORT       = 270                      # shortest gate that holds its own contact
COLUMN_GAP  = 400

# supply and output wires carry up to 0.7 mA and 240 uA
TRACK_WIDTH  = {"vdd": 1200, "vss": 1200, "outp": 800, "outn": 800, "tail": 500, "tailc": 500}
COLUMN_WIDTH = {"vdd": 2000, "vss": 2000, "outp": 1000, "outn": 1000, "tail": 600, "tailc": 600}


def nm(um):
    return int(round(um * 200)) * 5


# ============================================================================
# Drawing
# ============================================================================

class Sheet:
    """The top cell, drawn in nm."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.reach = {}

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (int(round(value / 5)) * 5 for value in (x1, y1, x2, y2))
        self.cell.shapes(self.index[layer]).insert(
            db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pad(self, layer, x, y, width, height):
        self.box(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """A centred array of square cuts inside a box."""
        pitch = size + space
        nx = max(1, (x2 - x1 - size) // pitch + 1)
        ny = max(1, (y2 - y1 - size) // pitch + 1)
        x0 = (x1 + x2 - (nx - 1) * pitch - size) // 10 * 5
        y0 = (y1 + y2 - (ny - 1) * pitch - size) // 10 * 5
        for i in range(nx):
            for j in range(ny):
                self.box(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)

    def via(self, level, x, y):
        """One cut with its landing pads, level 1 (m1-m2) to 4 (m4-m5)."""
        x, y = int(round(x / 5)) * 5, int(round(y / 5)) * 5
        size, low, high = {1: (150, (260, 320), (320, 260)), 2: (200, (370, 370), (400, 400)),
                           3: (200, (400, 400), (400, 400)), 4: (800, (1200, 1200), (1600, 1600))}[level]
        self.pad(f"via{level}", x, y, size, size)
        self.pad(f"m{level}", x, y, *low)
        self.pad(f"m{level + 1}", x, y, *high)

    def vias(self, level, x1, y1, x2, y2):
        """Cuts over the crossing of two wires, as many as fit."""
        pitch = {1: 500, 2: 500, 3: 500, 4: 2000}[level]
        nx = max(1, (x2 - x1) // pitch)
        ny = max(1, (y2 - y1) // pitch)
        centres = [(x1 + (2 * i + 1) * (x2 - x1) // (2 * nx), y1 + (2 * j + 1) * (y2 - y1) // (2 * ny))
                   for i in range(nx) for j in range(ny)]
        for x, y in centres:
            self.via(level, x, y)
        # one pad over all cuts, so that no notch is left between them
        xs, ys = [x for x, _ in centres], [y for _, y in centres]
        grow = {1: 160, 2: 200, 3: 200, 4: 800}[level]
        for layer in (f"m{level}", f"m{level + 1}"):
            self.box(layer, min(xs) - grow, min(ys) - grow, max(xs) + grow, max(ys) + grow)

    def stack(self, low, high, x, y):
        for level in range(low, high):
            self.via(level, x, y)

    def hwire(self, layer, x1, x2, y, width):
        self.box(layer, min(x1, x2), y - width // 2, max(x1, x2), y + width // 2)

    def vwire(self, layer, x, y1, y2, width):
        self.box(layer, x - width // 2, min(y1, y2), x + width // 2, max(y1, y2))

    def label(self, text, x, y):
        self.cell.shapes(self.index["m3.label"]).insert(db.Text(text, db.Trans(x, y)))

    def place(self, cell, x, y, mirror=False):
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M90 if mirror else db.Trans.R0, x, y)))

    def columns(self, columns, ports):
        """Metal-3 columns from their highest to their lowest via, ports
        labelled at the top."""
        for net, xs in columns.items():
            ys = self.reach[net]
            width = COLUMN_WIDTH.get(net, 400)
            for x in xs:
                self.vwire("m3", x, min(ys) - width // 2 - 300, max(ys) + width // 2 + 300, width)
            if net in ports:
                self.label(net, xs[0], max(ys))

    def close(self):
        box = self.cell.bbox()
        self.box("boundary", box.left, box.bottom, box.right, box.top)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        box = self.cell.bbox()
        print(f"{self.cell.name}: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")



def assign_columns(nets, half, pairs=()):
    """One metal-3 column a net, alternately left and right of the centre;
    the nets of each pair mirror each other about the centre line."""
    columns, left, right = {}, COLUMN_GAP // 2, COLUMN_GAP // 2
    paired = {net for pair in pairs for net in pair}
    for first, second in pairs:
        if first in nets or second in nets:
            width = max(COLUMN_WIDTH.get(first, 400), COLUMN_WIDTH.get(second, 400))
            left = right = max(left, right)
            columns[first], columns[second] = [-left - width // 2], [right + width // 2]
            left += width + COLUMN_GAP
            right += width + COLUMN_GAP
    for net in sorted(nets - paired - {"vdd", "vss"}):
        width = COLUMN_WIDTH.get(net, 400)
        if left <= right:
            columns[net] = [-left - width // 2]
            left += width + COLUMN_GAP
        else:
            columns[net] = [right + width // 2]
            right += width + COLUMN_GAP
    edge = max(left, right, half - 3000)
    columns["vdd"] = [-edge - 1000, edge + 1000]
    columns["vss"] = [-edge - 4000, edge + 4000]
    return columns


def generate(layout, devices):
    """Cells from the kit's own Magic device generator, one for each line of
    devices ("sky130_fd_pr__cap_mim_m3_1 cc w 10 l 10"), in the same order.
    Call it once a layout, since a second read would merge Magic's cells."""
    lines = ["load devices"]
    # in batch Magic places a generated device only where a box is set; the
    # boxes step 1 mm to the right, which keeps the order of the requests
    for index, device in enumerate(devices):
        x = index * 100000
        lines += [f"box {x} 0 {x} 0", f"magic::gencell sky130::{device}"]
    with tempfile.TemporaryDirectory() as folder:
        script = os.path.join(folder, "gen.tcl")
        gds = os.path.join(folder, "devices.gds")
        lines += ["select top cell", f"gds write {gds}", "quit -noprompt"]
        with open(script, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script],
                       cwd=folder, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        layout.read(gds)
    top = layout.cell("devices")
    placed = sorted(top.each_inst(), key=lambda instance: instance.trans.disp.x)
    cells = [layout.cell(instance.cell_index) for instance in placed]
    layout.delete_cell(top.cell_index())
    return cells


# ============================================================================
# Transistors
# ============================================================================

class Island:
    """Fingers on one diffusion: nets of the strips, gates between them (None ties a dummy)."""

    def __init__(self, kind, w, l, nets, gates, lvt):
        self.kind, self.w, self.l, self.nets, self.gates, self.lvt = kind, nm(w), nm(l), nets, gates, lvt
        self.width = len(nets) * SD + len(gates) * self.l
        self.height = self.w


def units(devices, order, kind, w, l, lvt=True, dummies=False):
    """Islands for a finger order: an upper-case letter is a unit of two fingers
    round its drain, a lower-case one a single finger. Units share a strip where
    their nets allow, otherwise the diffusion is broken."""
    islands, nets, gates = [], [], []

    def close():
        if dummies:
            nets[:0], nets[len(nets):] = [nets[0]], [nets[-1]]
            gates[:0], gates[len(gates):] = [None], [None]
        islands.append(Island(kind, w, l, list(nets), list(gates), lvt))
        nets.clear()
        gates.clear()

    for k, letter in enumerate(order):
        drain, gate, source = devices[letter.upper()]
        count = 2 if letter.isupper() else 1
        if nets and nets[-1] in (drain, source):
            start = nets[-1]
        else:
            if nets:
                close()
            start = source
            if count == 1 and k + 1 < len(order):
                after = devices[order[k + 1].upper()]
                if drain not in (after[0], after[2]) and source in (after[0], after[2]):
                    start = drain
            nets.append(start)
        other = drain if start == source else source
        for i in range(count):
            gates.append(gate)
            nets.append(other if i % 2 == 0 else start)
    close()
    return islands


class Band:
    """Metal-2 tracks beside one row of a group; nets that do not overlap share a track."""

    widths = TRACK_WIDTH

    def __init__(self, side):
        self.side = side
        self.points = {}
        self.tracks = []

    def add(self, net, x):
        self.points.setdefault(net, []).append(x)

    def pack(self, columns, half):
        spans = []
        for net, xs in self.points.items():
            lo, hi = min(xs), max(xs)
            if net in ("vdd", "vss"):
                lo, hi = -half, half
            elif net in columns:
                lo, hi = min(lo, *columns[net]), max(hi, *columns[net])
            spans.append((lo - 300, hi + 300, net))
        spans.sort(key=lambda span: (span[2] not in ("vdd", "vss"), span[0]))
        for lo, hi, net in spans:
            for track in self.tracks:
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

    def place(self, edge):
        """Track centres from the island edge they serve."""
        sign = 1 if self.side == "top" else -1
        self.y = {}
        for track in self.tracks:
            for _, _, net in track["nets"]:
                self.y[net] = edge + sign * track["offset"]

    def draw(self, sheet, columns):
        for track in self.tracks:
            for lo, hi, net in track["nets"]:
                width = self.widths.get(net, 300)
                y = self.y[net]
                sheet.hwire("m2", lo + 150, hi - 150, y, width)
                done = []
                for x in columns.get(net, []):
                    # columns that overlap are joined by their own metal 3
                    if lo < x < hi and all(abs(x - other) > 2500 for other in done):
                        done.append(x)
                        half = COLUMN_WIDTH.get(net, 400) // 2
                        sheet.vias(2, x - half, y - width // 2, x + half, y + width // 2)
                        sheet.reach.setdefault(net, []).append(y)


def banded_nets(blocks):
    """Nets that reach the bands more than once, each of which needs a column."""
    seen = {}
    for block in blocks:
        for pair in block.bands:
            for band in pair:
                for net in band.points:
                    seen[net] = seen.get(net, 0) + 1
    return {net for net, count in seen.items() if count > 1}


def stack(blocks, columns, half, gap):
    """Blocks arranged and placed downwards from y = 0; the next free y."""
    y = 0
    for block in blocks:
        block.arrange(columns, half)
        y -= block.height
        block.place(y)
        y -= gap
    return y


def wire_heads(sheet, columns, bands, origin, skip=()):
    """Each metal-1 head of a placed resistor cell to its net's track in the
    band above or below it; (net, x) points in skip are wired elsewhere."""
    for band, heads in bands:
        for net, xs in band.points.items():
            for x in xs:
                if (net, x) in skip:
                    continue
                head = next(box for box in heads if box.center().x == x)
                y = band.y[net]
                sheet.box("m1", x - 150, y, x + 150, head.center().y + origin)
                sheet.via(1, x, y)
        band.draw(sheet, columns)


class Group:
    """Rows of islands in one guard ring, each row with a gate band above and a strip band below."""

    def __init__(self, name, kind, rows):
        self.name, self.kind, self.rows = name, kind, rows
        self.ring_net = "vdd" if kind == "p" else "vss"
        self.bands = []
        widths = [sum(island.width for island in row) + ISLAND_GAP * (len(row) - 1) for row in rows]
        self.width = max(widths) + 2 * (SIDE + RING)
        for row, row_width in zip(rows, widths):
            x = -row_width // 2
            bottom, top = Band("bottom"), Band("top")
            for island in row:
                island.x = x
                island.strips = [x + k * (SD + island.l) + SD // 2 for k in range(len(island.nets))]
                island.fingers = [strip + SD // 2 + island.l // 2 for strip in island.strips[:-1]]
                for net, strip in zip(island.nets, island.strips):
                    bottom.add(net, strip)
                for gate, finger in zip(island.gates, island.fingers):
                    if gate:
                        top.add(gate, finger)
                x += island.width + ISLAND_GAP
            self.bands.append((bottom, top))

    def arrange(self, columns, half):
        height = RING
        for (bottom, top), row in zip(self.bands, self.rows):
            bottom.pack(columns, half)
            top.pack(columns, half)
            height += bottom.height + max(island.height for island in row) + top.height + ROW_GAP
        self.height = height + RING - ROW_GAP

    def place(self, y):
        self.y = y
        self.bars = []
        cursor = y + RING
        for (bottom, top), row in zip(self.bands, self.rows):
            cursor += bottom.height
            bottom.place(cursor)
            for island in row:
                island.y = cursor
            cursor += max(island.height for island in row)
            top.place(cursor)
            cursor += top.height + ROW_GAP
            self.bars.append(cursor - ROW_GAP // 2)
        self.bars.pop()

    def draw(self, sheet, columns):
        for (bottom, top), row in zip(self.bands, self.rows):
            for island in row:
                self.draw_island(sheet, island, bottom, top)
            bottom.draw(sheet, columns)
            top.draw(sheet, columns)
        self.draw_ring(sheet, columns)

    def draw_island(self, sheet, island, bottom, top):
        kind, l = island.kind, island.l
        x0, y0 = island.x, island.y
        x1, y1 = x0 + island.width, y0 + island.w
        sheet.box("diff", x0, y0, x1, y1)
        sheet.box("psdm" if kind == "p" else "nsdm", x0 - 125, y0 - 125, x1 + 125, y1 + 125)
        if island.lvt:
            sheet.box("lvtn", x0 - 180, y0 - 180, x1 + 180, y1 + 180)

        # gates, each contacted above the diffusion
        cy = y1 + GATE_CUT[kind] + 85
        short = l < SHORT
        if short:
            # fingers too short for a contact of their own share a bar with
            # their neighbours, so they must all be on one gate
            assert None not in island.gates and len(set(island.gates)) == 1
            first, last = island.fingers[0], island.fingers[-1]
            sheet.box("poly", first - 165, cy - 135, last + 165, cy + 135)
            sheet.box("npc", first - 185, cy - 185, last + 185, cy + 185)
            sheet.box("li", first - 165, cy - 85, last + 165, cy + 85)
        for k, (gate, fx) in enumerate(zip(island.gates, island.fingers)):
            sheet.box("poly", fx - l // 2, y0 - ENDCAP, fx + l // 2, cy + 165)
            sheet.pad("licon", fx, cy, 170, 170)
            if short:
                sheet.pad("mcon", fx, cy, 170, 170)
                # metal 1 starts just below the cut, clear of the strips' metal
                sheet.box("m1", fx - 145, cy - 115, fx + 145, top.y[gate])
                sheet.via(1, fx, top.y[gate])
                continue
            sheet.pad("npc", fx, cy, 370, 370)
            if gate is None:
                # dummy tied by local interconnect to the outer strip, so that
                # all its terminals share one net and LVS drops it
                sx = island.strips[0] if k == 0 else island.strips[-1]
                sheet.box("li", min(sx - 85, fx - 165), cy - 85, max(sx + 85, fx + 165), cy + 85)
                sheet.box("li", sx - 85, y0, sx + 85, cy + 85)
                continue
            sheet.pad("li", fx, cy, 330, 170)
            sheet.pad("mcon", fx, cy, 170, 170)
            y = top.y[gate]
            sheet.box("m1", fx - 115, cy - 145, fx + 115, y)
            sheet.via(1, fx, y)

        # source and drain strips, each down to its track
        for net, cx in zip(island.nets, island.strips):
            sheet.cuts("licon", cx - 85, y0 + 80, cx + 85, y1 - 80, 170, 170)
            sheet.box("li", cx - 85, y0, cx + 85, y1)
            sheet.cuts("mcon", cx - 85, y0 + 80, cx + 85, y1 - 80, 170, 190)
            y = bottom.y[net]
            sheet.box("m1", cx - 115, y, cx + 115, y1)
            sheet.via(1, cx, y)

    def draw_ring(self, sheet, columns):
        x, y, w, h = -self.width // 2, self.y, self.width, self.height
        sides = [(x, y, x + w, y + RING), (x, y + h - RING, x + w, y + h),
                 (x, y + RING, x + RING, y + h - RING), (x + w - RING, y + RING, x + w, y + h - RING)]
        # a bar between rows keeps every diffusion within 15 um of a tap
        bars = [(x + RING, bar - RING // 2, x + w - RING, bar + RING // 2) for bar in self.bars]
        sides += bars
        implant = "nsdm" if self.kind == "p" else "psdm"
        for x1, y1, x2, y2 in sides:
            for layer in ("tap", "li", "m1"):
                sheet.box(layer, x1, y1, x2, y2)
            sheet.box(implant, x1 - 125, y1 - 125, x2 + 125, y2 + 125)
            sheet.cuts("licon", x1 + 120, y1 + 120, x2 - 120, y2 - 120, 170, 170)
            sheet.cuts("mcon", x1 + 120, y1 + 120, x2 - 120, y2 - 120, 170, 190)
        if self.kind == "p":
            sheet.box("nwell", x - 180, y - 180, x + w + 180, y + h + 180)

        # straps from the ring sides and bars out to the supply columns
        xs = columns[self.ring_net]
        half = COLUMN_WIDTH[self.ring_net] // 2
        for ry in [y + RING // 2, y + h - RING // 2] + self.bars:
            sheet.hwire("m2", min(xs) - half, max(xs) + half, ry, 400)
            sheet.vias(1, x + RING, ry - 200, x + w - RING, ry + 200)
            for cx in xs:
                sheet.vias(2, cx - half, ry - 200, cx + half, ry + 200)
            sheet.reach.setdefault(self.ring_net, []).append(ry)
