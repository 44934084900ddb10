import re
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005
CONTACT = 0.17
SD = 0.29              # source and drain strip between gates, as in the schematic's junction areas
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
LINE_PITCH = 0.9       # met3 lines of the spine
LINE_WIDTH = 0.4
ISLAND_GAP = 1.0
ROW_GAP = 0.9
TAP_OFFSET = 0.28      # tap strip above the tallest island, its p implant abutting the islands' n implant


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in {**LAYERS}.items()}
        self.label_index = {key: self.layout.layer(*number) for key, number in LABELS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        # snap the corner, not each edge, so that a cut keeps its size
        x0, y0 = snap(x - size / 2), snap(y - size / 2)
        self.box(layer, x0, y0, x0 + size, y0 + size)

    def label(self, layer, x, y, text):
        self.top.shapes(self.label_index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def contacts(self, layer, x, y0, y1, size=CONTACT, space=CONTACT):
        # a column of cuts centred in [y0, y1]
        count = max(1, int((y1 - y0 + space) / (size + space)))
        span = count * size + (count - 1) * space
        start = snap((y0 + y1) / 2 - span / 2)
        for index in range(count):
            self.square(layer, x, start + index * (size + space) + size / 2, size)

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.box("met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.box("met3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        self.box("met4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)

    def save(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# a multi-finger island, its strips alternating source and drain from the left
class Device:
    def __init__(self, name, gate, source, drain, fingers, w, l, kind="n"):
        self.name, self.gate, self.source, self.drain = name, gate, source, drain
        self.fingers, self.w, self.l, self.kind = fingers, snap(w), l, kind

    def nets(self):
        return {self.gate, self.source, self.drain}

    def width(self):
        return 0.4 + 0.14 + self.fingers * (self.l + SD) + SD

    def draw(self, canvas, x, y, tracks, tap=None):
        # gate riser on the left, then the strips
        w, l = self.w, self.l
        x0 = x + 0.54
        x1 = x0 + self.fingers * (l + SD) + SD
        canvas.box("diff", x0, y, x1, y + w)
        canvas.box("nsdm" if self.kind == "n" else "psdm", x0 - 0.13, y - 0.13, x1 + 0.13, y + w + 0.13)

        # strips
        for index in range(self.fingers + 1):
            net = self.source if index % 2 == 0 else self.drain
            xc = x0 + index * (l + SD) + SD / 2
            canvas.contacts("licon", xc, y + 0.09, y + w - 0.09)
            reach = tap[1] if tap and net == tap[2] else y + w
            canvas.box("li", xc - 0.1, y, xc + 0.1, reach)
            canvas.contacts("mcon", xc, y + 0.09, y + w - 0.09, space=0.19)
            top = max(y + w, tracks[net] + 0.16)
            canvas.box("met1", xc - 0.13, y, xc + 0.13, top)
            canvas.via1(xc, tracks[net])

        # gates and their bar below the island
        bar_top = y - 0.15
        bar_bottom = bar_top - 0.35
        first = x0 + SD
        last = x0 + self.fingers * (l + SD)    # right edge of the last gate
        for index in range(self.fingers):
            gx = x0 + SD + index * (l + SD)
            canvas.box("poly", gx, bar_bottom, gx + l, y + w + 0.13)
        margin = max(0.0, (0.3 - l) / 2)
        canvas.box("poly", first - margin, bar_bottom, last + margin, bar_top)
        centres = [x0 + SD + index * (l + SD) + l / 2 for index in range(self.fingers)]
        ymid = (bar_top + bar_bottom) / 2
        for xc in centres:
            canvas.square("licon", xc, ymid, CONTACT)
        canvas.box("npc", first - margin - 0.1, bar_bottom - 0.01, last + margin + 0.1, bar_top + 0.01)
        canvas.box("li", centres[0] - 0.165, ymid - 0.085, centres[-1] + 0.165, ymid + 0.085)
        for xc in centres:
            canvas.square("mcon", xc, ymid, CONTACT)
        riser = x + 0.13
        canvas.box("met1", riser - 0.13, ymid - 0.145, centres[-1] + 0.145, ymid + 0.145)
        canvas.box("met1", riser - 0.13, ymid - 0.145, riser + 0.13, tracks[self.gate] + 0.16)
        canvas.via1(riser, tracks[self.gate])
        return x + self.width()


# ties the row's tap strip to its track at the row's outer end
class Tap:
    def __init__(self, net):
        self.net, self.name = net, "tap"

    def nets(self):
        return {self.net}

    def width(self):
        return 0.6

    def draw(self, canvas, x, y, tracks, tap=None):
        xc = x + 0.3
        track = tracks[self.net]
        canvas.box("li", xc - 0.1, track - 0.2, xc + 0.1, tap[1])
        canvas.square("mcon", xc, track, CONTACT)
        canvas.via1(xc, track)
        return x + self.width()


# a well tap as tall as the row, for devices too tall for a tap strip above them
class ColumnTap:
    def __init__(self, net, height, kind="n"):
        self.net, self.name, self.w, self.kind = net, "tap", snap(height), kind

    def nets(self):
        return {self.net}

    def width(self):
        return 0.7

    def draw(self, canvas, x, y, tracks, tap=None):
        xc = x + 0.35
        canvas.box("tap", xc - 0.205, y, xc + 0.205, y + self.w)
        canvas.box("nsdm" if self.kind == "n" else "psdm", xc - 0.33, y - 0.125, xc + 0.33, y + self.w + 0.125)
        canvas.contacts("licon", xc, y + 0.09, y + self.w - 0.09)
        canvas.box("li", xc - 0.1, y, xc + 0.1, y + self.w)
        canvas.contacts("mcon", xc, y + 0.09, y + self.w - 0.09, space=0.19)
        canvas.box("met1", xc - 0.13, y, xc + 0.13, max(y + self.w, tracks[self.net] + 0.16))
        canvas.via1(xc, tracks[self.net])
        return x + self.width()


# sizes: the trim-bias devices and every cell's nf, wf, nt and wt are read from the schematic, and the
# cell's own devices follow the expressions of dalsine_array_cell there (2 um sources, the trims' length,
# 0.42 x 0.15 um switches with the msb switch scaled by nt / 3, 1 x 0.5 um cascode fingers)
def read_schematic(path):
    devices, cells = [], []
    body = Path(path).read_text().split(".subckt dalsine_array_cell")[0]
    for line in body.splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].startswith("x"):
            continue
        values = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        if nodes[-1].startswith("sky130_fd_pr__"):
            fingers = int(values.get("nf", 1))
            devices.append({
                "name": words[0], "drain": nodes[0], "gate": nodes[1], "source": nodes[2],
                "kind": "p" if "pfet" in nodes[-1] else "n", "fingers": fingers,
                "w": float(values["w"]) / fingers, "l": float(values["l"]),
            })
        elif nodes[-1] == "dalsine_array_cell":
            index = int(re.fullmatch(r"xc(\d+)", words[0]).group(1))
            cells.append({
                "index": index, "vbt": nodes[3], "trims": nodes[4:8],
                "nf": int(values["nf"]), "wf": float(values["wf"]),
                "nt": int(values["nt"]), "wt": float(values["wt"]),
            })
    trim = re.search(r"^xt0 .* l=([\d.]+)", Path(path).read_text().split(".subckt dalsine_array_cell")[1], re.M)
    if not trim:
        raise SystemExit(f"{path}: no trim length in dalsine_array_cell")
    for cell in cells:
        cell["lt"] = float(trim.group(1))
    if len(cells) != 16 or len(devices) != 11:
        raise SystemExit(f"{path}: expected 16 cells and 11 trim-bias devices, read {len(cells)} and {len(devices)}")
    return devices, sorted(cells, key=lambda cell: cell["index"])


def dummy(fingers):
    return Device("dummy", "VSS", "VSS", "VSS", fingers, 1.6, 2)


# islands on either side of the spine, or across the whole width (side 0), over met2 tracks
class Row:
    def __init__(self, left, right=None, tracks=None, full=False, well=None):
        self.sides = {0: left} if full else {-1: left, 1: right}
        self.full = full
        self.well = well
        if tracks is None:
            tracks = {}
            for side, items in self.sides.items():
                names = []
                for item in items:
                    for net in sorted(item.nets(), key=lambda net: (net != "VSS", net)):
                        if net not in names:
                            names.append(net)
                tracks[side] = names
        self.tracks = tracks
        count = max(len(names) for names in tracks.values())
        items = [item for row in self.sides.values() for item in row]
        tallest = max(getattr(item, "w", 0.6) for item in items)
        self.tallest = tallest
        self.top = max(tallest + 0.13, 0.25 + (count - 1) * TRACK_PITCH + 0.3)
        if not well:
            self.top = max(self.top, tallest + TAP_OFFSET + 0.41 + 0.125 + 0.05)
        self.bottom = 0.52
        if well:
            self.top += 0.6
            self.bottom += 0.6


class Array:
    def __init__(self, schematic):
        self.devices, self.cells = read_schematic(schematic)
        self.canvas = Canvas("dalsine_array")
        self.slots = self.spine_slots()
        self.inner = max(abs(x) + width / 2 for x, width in self.slots.values()) + 1.0
        self.region = 66.0
        self.tap_x = self.inner + self.region
        self.x_corridor = self.tap_x + 1.6
        self.edge = self.x_corridor + 8 * 1.2 + 1.0
        self.vias = []          # (net, x, y) of every via2 onto the spine
        self.x_stacks = []      # (net, x, y) of every X via stack
        self.ports = []         # (layer, x, y, net)
        self.quarters = []      # (name, x, y) of every source quarter's centre

    def spine_slots(self):
        # from the centre outwards on each side: cascode bias, trim biases, wide ground, cell sources, trim drains
        slots = {("VBN", 0): (0.0, LINE_WIDTH)}
        for side in (-1, 1):
            names = ["VBC", "VBTA", "VBTB", "VSS"]
            names += [f"S{k if side < 0 else 15 - k}" for k in range(8)] + ["D0", "D1", "D2", "D3"]
            cursor = LINE_PITCH / 2
            for name in names:
                width = 3.0 if name == "VSS" else LINE_WIDTH
                cursor += width / 2 + (LINE_PITCH - LINE_WIDTH)
                slots[(name, side)] = (side * (cursor - (LINE_PITCH - LINE_WIDTH) / 2 + 0.0), width)
                cursor += width / 2
        return slots

    def line_x(self, net, side):
        # the spine line a track reaches, on its own side where there is one
        key = re.sub(r"_\d+$", "", net)
        if net in ("TRD", "TA"):
            key, side = {"TRD": "D0", "TA": "D1"}[net], -1
        for candidate in ((key, side), (key, -side), (key, 0)):
            if candidate in self.slots:
                return self.slots[candidate][0]
        return None

    # rows
    def place(self, row, y):
        canvas = self.canvas
        for side, items in row.sides.items():
            tracks = {net: y + 0.25 + index * TRACK_PITCH for index, net in enumerate(row.tracks[side])}
            spans = []
            if row.full:
                cursor = -self.tap_x
                for item in items:
                    spans.append((item, cursor))
                    cursor += item.width() + ISLAND_GAP
                if cursor > self.tap_x + 1.0:
                    raise SystemExit(f"full row at y = {y:.2f} is {cursor + self.tap_x:.1f} um wide")
            else:
                cursor = self.inner
                for item in items:
                    if isinstance(item, Tap):
                        cursor = self.tap_x
                    width = item.width()
                    spans.append((item, cursor if side > 0 else -cursor - width))
                    cursor += width + ISLAND_GAP
                if cursor > self.tap_x + 0.6 + ISLAND_GAP + 0.01:
                    raise SystemExit(f"row at y = {y:.2f} is too long on side {side}")
            spans = [(item, snap(x)) for item, x in spans]
            low = min(x for _, x in spans)
            high = max(x + item.width() for item, x in spans)
            tap = None
            if not row.well:
                # ground tap strip along the row, reached by the li of every grounded strip
                bottom = snap(y + row.tallest + TAP_OFFSET)
                tap = (bottom, bottom + 0.41, "VSS")
                canvas.box("tap", low, bottom, high, bottom + 0.41)
                canvas.box("psdm", low - 0.125, bottom - 0.125, high + 0.125, bottom + 0.535)
                for index in range(int((high - low - 0.4) / 0.5) + 1):
                    canvas.square("licon", low + 0.2 + index * 0.5, bottom + 0.205, CONTACT)
                canvas.box("li", low + 0.035, bottom + 0.12, high - 0.035, bottom + 0.29)
            for item, x in spans:
                # source quarters are centred on the row, so that cells of other widths share the centroid
                lift = snap((row.tallest - item.w) / 2) if item.name.startswith("xm") else 0.0
                item.draw(canvas, x, y + lift, tracks, tap)
            if row.well:
                canvas.box("nwell", low - 0.4, y - 0.8, high + 0.4, y + row.top - 0.4)
            for item, x in spans:
                if item.name.startswith("xm"):
                    self.quarters.append((item.name, x + item.width() / 2, y + snap((row.tallest - item.w) / 2) + item.w / 2))
            for net, ty in tracks.items():
                self.track(net, side, ty, low, high)

    def track(self, net, side, y, low, high):
        canvas = self.canvas
        points = []
        if side == 0:
            points = sorted({self.line_x(net, -1), self.line_x(net, 1)} - {None})
        else:
            target = self.line_x(net, side)
            if target is not None:
                points = [target]
        if net.startswith("TRIM"):
            if side > 0:
                high = self.edge
            else:
                low = -self.edge
            self.ports.append(("met2", side * (self.edge - 0.3) if side else -self.edge + 0.3, y, net))
        if net.startswith("X"):
            slot = int(net[1:]) if side < 0 else 15 - int(net[1:])
            x = side * (self.x_corridor + slot * 1.2)
            self.x_stacks.append((net, x, y))
            points.append(x)
        if net == "VDD":
            low = -self.edge
            self.ports.append(("met2", -self.edge + 0.3, y, net))
        for x in points:
            low, high = min(low, x - 0.3), max(high, x + 0.3)
        canvas.box("met2", low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
        for x in points:
            if not net.startswith("X"):
                canvas.via2(x, y)
                self.vias.append((net, x, y))

    # the floorplan from the bottom up
    def rows(self):
        devices = {device["name"]: device for device in self.devices}

        def bias(name):
            device = devices[name]
            return Device(name, device["gate"], device["source"], device["drain"], device["fingers"],
                          device["w"], device["l"], device["kind"])

        plan = []
        pmos = [bias(name) for name in ("xtp1", "xtp2", "xtp3", "xtp4")]
        column = ColumnTap("VDD", max(device.w for device in pmos))

        # the wide mirror pair in halves with a well tap between, so no p diffusion is 15 um from one
        def halves(device):
            first = device.fingers // 2
            return [Device(device.name, device.gate, device.source, device.drain, count, device.w, device.l, device.kind)
                    for count in (first, device.fingers - first)]

        items = [column]
        for device in pmos[:2]:
            for half in halves(device):
                items += [half, column]
        items += [pmos[2], pmos[3], column]
        plan.append(Row(items, full=True, well=True))
        plan.append(Row([bias("xcbb"), bias("xcba"), Tap("VSS")], full=True))
        for name in ("xtda", "xtdb"):
            for piece in self.split(bias(name)):
                plan.append(Row([piece, Tap("VSS")], full=True))
        plan.append(Row([bias("xtr"), bias("xtrc"), bias("xta"), Tap("VSS")], full=True))

        # common-centroid sources: quarter k sits at (-x, y), (x, y), (-x, -y) and (x, -y)
        order = [7, 3, 5, 1, 6, 2, 4, 0]
        source_rows = []
        for k in order:
            for cell in (self.cells[k], self.cells[15 - k]):
                quarter = Device(f"xm{cell['index']}", "VBN", "VSS", f"S{cell['index']}", cell["nf"] // 4,
                                 cell["wf"], 2)
                items = [dummy(1), quarter, dummy(1), Tap("VSS")]
                tracks = ["VSS", "VBN", f"S{cell['index']}"]
                source_rows.append(Row(items, items, tracks={-1: tracks, 1: tracks}))
        edge = [dummy(22), Tap("VSS")]
        plan.append(Row(edge, edge))
        plan.extend(reversed(source_rows))
        plan.extend(source_rows)
        plan.append(Row(edge, edge))

        # a block for each pair of cells k and 15 - k, mirrored about the spine
        for k in order:
            left, right = self.cells[k], self.cells[15 - k]
            for rows in zip(self.block(left), self.block(right)):
                plan.append(Row(rows[0][0], rows[1][0], tracks={-1: rows[0][1], 1: rows[1][1]}))
        return plan

    # a device wider than a full row goes into islands on consecutive rows, which lvs merges again
    def split(self, device):
        room = 2 * self.tap_x - 6.0
        pitch = Device("", "", "", "", 2, device.w, device.l).width() - Device("", "", "", "", 1, device.w, device.l).width()
        most = max(1, int((room - Device("", "", "", "", 1, device.w, device.l).width()) / pitch) + 1)
        pieces, left = [], device.fingers
        while left:
            take = min(most, left)
            pieces.append(Device(device.name, device.gate, device.source, device.drain, take, device.w, device.l, device.kind))
            left -= take
        return pieces

    def block(self, cell):
        k, nt, wt = cell["index"], cell["nt"], cell["wt"]
        rows = []
        pieces = []
        for bit in (3, 2, 1, 0):
            pieces.append([f"xt{bit}", nt << bit, f"D{bit}_{k}"])
        capacity = self.region - 1.0
        current, width = [], 0.0
        while pieces:
            name, fingers, drain = pieces[0]
            room = int((capacity - width - 0.54 - SD - ISLAND_GAP) / (cell["lt"] + SD))
            if room <= 0:
                rows.append(current)
                current, width = [], 0.0
                continue
            take = min(room, fingers)
            device = Device(name, cell["vbt"], "VSS", drain, take, wt, cell["lt"])
            current.append(device)
            width += device.width() + ISLAND_GAP
            if take == fingers:
                pieces.pop(0)
            else:
                pieces[0][1] -= take
        rows.append(current)
        result = []
        for devices in rows:
            tracks = ["VSS", cell["vbt"]] + sorted({device.drain for device in devices})
            result.append((devices + [Tap("VSS")], tracks))
        switches = []
        for bit in range(4):
            width = 0.42 * max(1, nt / 3) if bit == 3 else 0.42
            switches.append(Device(f"xs{bit}", cell["trims"][bit], f"D{bit}_{k}", f"S{k}", 1, width, 0.15))
        tracks = ["VSS"] + [f"D{bit}_{k}" for bit in range(4)] + [f"S{k}"] + list(cell["trims"])
        result.append((switches + [Tap("VSS")], tracks))
        cascode = Device(f"xk{k}", "VBC", f"S{k}", f"X{k}", cell["nf"], 1.0, 0.5)
        result.append(([cascode, Tap("VSS")], ["VSS", "VBC", f"S{k}", f"X{k}"]))
        return result

    def draw(self):
        plan = self.rows()
        # rows stacked from the bottom; the source rows are alike, so they share one pitch
        # and every quarter pair sits symmetric about the array's centre
        y = 0.0
        placed = []
        for index, row in enumerate(plan):
            y = snap(y + row.bottom)
            placed.append((row, y))
            y += row.top + ROW_GAP
        self.top_y = y
        for row, row_y in placed:
            self.place(row, row_y)
        self.bottom_y = placed[0][1] - placed[0][0].bottom
        self.spine()
        self.outputs()
        self.check_centroids()
        for layer, x, y, net in self.ports:
            self.canvas.label(layer, x, y, net)

    def spine(self):
        lines = {}
        for net, x, y in self.vias:
            lines.setdefault((x, re.sub(r"_\d+$", "", net) if net.startswith("D") else net), []).append((y, net))
        segments = []
        for (x, _), points in lines.items():
            points.sort()
            # a line breaks where its net changes, as the trim drains of one slot do from block to block
            start = 0
            for index in range(1, len(points) + 1):
                if index == len(points) or points[index][1] != points[start][1]:
                    net = points[start][1]
                    segments.append((x, points[start][0] - 0.3, points[index - 1][0] + 0.3, net))
                    start = index
        for x, low, high, net in segments:
            width = next(w for (name, side), (sx, w) in self.slots.items() if sx == x)
            self.canvas.box("met3", x - width / 2, low, x + width / 2, high)
            if net in ("VBN", "VBC", "VSS") and not any(port[3] == net for port in self.ports):
                self.ports.append(("met3", x, (low + high) / 2, net))
        segments.sort()
        for first, second in zip(segments, segments[1:]):
            if first[0] == second[0] and second[1] < first[2] + 0.4 and first[3] != second[3]:
                raise SystemExit(f"spine lines {first[3]} and {second[3]} overlap at x = {first[0]}")

    def outputs(self):
        for net, x, y in self.x_stacks:
            self.canvas.via2(x, y)
            self.canvas.via3(x, y)
            self.canvas.box("met4", x - 0.4, y - 0.4, x + 0.4, self.top_y)
            self.ports.append(("met4", x, self.top_y - 0.4, net))


    def check_centroids(self):
        # the quarters are placed in mirrored pairs, so every cell must share one centroid
        cells = {}
        for name, x, y in self.quarters:
            cells.setdefault(name, []).append((x, y))
        centres = {name: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
                   for name, points in cells.items()}
        first = next(iter(centres.values()))
        for name, (x, y) in centres.items():
            if len(cells[name]) != 4 or abs(x - first[0]) > GRID or abs(y - first[1]) > GRID:
                raise SystemExit(f"{name}: centroid ({x:.3f}, {y:.3f}) is off the array's ({first[0]:.3f}, {first[1]:.3f})")


def main(argv):
    output = argv[1] if len(argv) > 1 else "build/layout/dalsine_array.gds"
    array = Array("spice/dalsine_array.spice")
    array.draw()
    array.canvas.save(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
