# Tavbuf bias layout

import argparse
import math
from pathlib import Path

from devices import (BAR_GAP, BAR_POLY, DIFF, HEAD, LI, LICON, LVTN, MCON, MET1, MET2, MET3, NPC, NSDM, NWELL,
                     POLY, PSDM, RES_MARK, RING_CLEAR, RPM, SD_END, SD_INNER, TAP_WIDTH, VIA1, Drawing,
                     Resistor, Wiring, read_schematic, report_fingers, snap, tap_ring)

ROOT = Path(__file__).resolve().parent.parent

# Met2 tracks over and under the rows, and the gaps between rows
TRACK = 0.4
TRACK_PITCH = 0.6
TRACK_CLEAR = 0.3
GATE_CLEAR = 0.4
ROW_SPACE = 1.0
ROW_MARGIN = 0.3
ISLAND_GAP = 0.5

# Gate bar under the diffusion, and the met1 and met2 gate line over it
GATE_LINE = (0.75, 0.19)
VERTICAL = 0.5
VERTICAL_SPACE = 0.35

# High-value poly heads as Magic's generator draws them, with 0.19 x 2.0 um slots
HIGH_HEAD = 2.08
SLOT = (0.19, 2.0)
SLOT_SPACE = 0.35

# Longest segment of a folded resistor, so that RB fits beside the n-fet rows and RFILTER over the capacitor
SEGMENT = {"xrb": 10.0, "xrfilter": 10.0}
RESISTOR_GAP = 0.6

# Ports in a lane on the left edge
PIN_X = 0.5
PIN_WIDTH = 1.0

# Devices that the floorplan places by name; every other transistor takes a row of its own
PLACED = ["xmhb", "xmpa", "xmpb", "xmpd", "xmbypass_p", "xmna", "xmnb", "xmnc", "xmsd", "xmbypass_n",
          "xcfilter", "xrb", "xrfilter"]


# fingers

def finger_count(devices, name):
    """Fingers as the schematic gives them, each on the grid and with a model."""
    params = devices[name]["params"]
    count = int(params.get("nf", 1))
    width = params["w"] / count
    if abs(snap(width) - width) > 1e-6 or width < 0.42:
        raise SystemExit(f"layout: {name} has fingers of {width:g} um, which cannot be drawn")
    return count


def alternate(devices, name, count=None, last="any"):
    """Fingers of one device with source and drain in turn, source first unless it must end on source."""
    d, _, s, _ = devices[name]["nodes"]
    count = count or finger_count(devices, name)
    first = s
    if last == "source" and count % 2:
        first = d
    fingers = []
    left = first
    for _ in range(count):
        right = d if left == s else s
        fingers.append((name, left, right))
        left = right
    return fingers


def interleave(devices, outer, inner):
    """Two devices with one source and gate in an outer-inner-outer row, for a common centroid."""
    a, b = devices[outer]["nodes"], devices[inner]["nodes"]
    if a[1:] != b[1:]:
        raise SystemExit(f"layout: {outer} and {inner} do not share gate, source and body")
    count = finger_count(devices, outer)
    if count != finger_count(devices, inner) or count % 4:
        raise SystemExit(f"layout: {outer} and {inner} need equal finger counts in fours to interleave")
    half = alternate(devices, outer, count // 2)
    return half + alternate(devices, inner) + half


def halves(devices, name):
    """A device split into two islands of even finger count."""
    count = finger_count(devices, name)
    if count % 4:
        raise SystemExit(f"layout: {name} needs fingers in fours to split around its unit")
    return alternate(devices, name, count // 2)


def shares(devices, first, second):
    """Whether two transistors can share a row and a source stripe."""
    a, b = devices[first], devices[second]
    return (a["model"] == b["model"] and a["nodes"][1:] == b["nodes"][1:]
            and a["params"]["l"] == b["params"]["l"]
            and a["params"]["w"] / finger_count(devices, first) == b["params"]["w"] / finger_count(devices, second))


def read_ports(path, cell):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    raise SystemExit(f"layout: no subcircuit {cell} in {path}")


# rows

class Row:
    """Fingers of one length, width and gate over islands of diffusion, the gate bar below and the
    source and drain stripes rising in met1 to the met2 tracks above."""

    def __init__(self, drawing, devices, islands):
        self.d = drawing
        self.islands = islands
        names = sorted({f[0] for island in islands for f in island})
        first = devices[names[0]]
        self.names = names
        self.terminals = {name: (devices[name]["nodes"][0], devices[name]["nodes"][2]) for name in names}
        self.model = first["model"]
        self.gate = first["nodes"][1]
        self.body = first["nodes"][3]
        self.length = snap(first["params"]["l"])
        self.finger = snap(first["params"]["w"] / finger_count(devices, names[0]))
        for name in names:
            device = devices[name]
            same = (device["model"] == self.model and device["nodes"][1] == self.gate
                    and device["nodes"][3] == self.body and snap(device["params"]["l"]) == self.length
                    and snap(device["params"]["w"] / finger_count(devices, name)) == self.finger)
            if not same:
                raise SystemExit(f"layout: {' '.join(names)} cannot share a row of one model, gate, length and finger")
        if self.model not in ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8",
                              "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt"):
            raise SystemExit(f"layout: no drawing for {self.model} ({' '.join(names)})")
        self.pmos = "pfet" in self.model
        self.lvt = self.model.endswith("_lvt")
        for island in islands:
            for (_, _, right), (_, left, _) in zip(island, island[1:]):
                if right != left:
                    raise SystemExit(f"layout: fingers of {' '.join(names)} do not share a stripe")
        self.pitch = self.length + SD_INNER
        self.widths = [2 * SD_END + len(i) * self.length + (len(i) - 1) * SD_INNER for i in islands]
        self.width_x = sum(self.widths) + ISLAND_GAP * (len(islands) - 1)
        self.depth = self.finger + GATE_LINE[0]
        self.nets = []
        for island in islands:
            for net in [island[0][1]] + [f[2] for f in island]:
                if net not in self.nets:
                    self.nets.append(net)

    def place(self, x0, top):
        """Set the geometry with the diffusion's left edge at x0 and its top at top."""
        self.x0, self.top = x0, top
        self.bottom = top - self.finger
        self.stripes, self.gates, self.diffusion = [], [], []
        x = x0
        for island, width in zip(self.islands, self.widths):
            self.diffusion.append((x, self.bottom, x + width, top))
            self.stripes.append((x + 0.15, island[0][1]))
            for k, (name, _, right) in enumerate(island):
                gate_x = x + SD_END + k * self.pitch
                self.gates.append((gate_x, name))
                self.stripes.append((x + 0.15 + (k + 1) * self.pitch, right))
            x += width + ISLAND_GAP
        self.gate_line = (x0, self.bottom - GATE_LINE[0], x0 + self.width_x, self.bottom - GATE_LINE[1])

    def draw(self, tracks):
        d = self.d
        x0, top, bottom = self.x0, self.top, self.bottom

        # Draw the diffusion islands and their implant
        for box in self.diffusion:
            d.box(DIFF, *box)
        implant = PSDM if self.pmos else NSDM
        d.box(implant, x0 - 0.125, bottom - 0.125, x0 + self.width_x + 0.125, top + 0.125)
        if self.lvt:
            d.box(LVTN, x0 - 0.18, bottom - 0.18, x0 + self.width_x + 0.18, top + 0.18)

        # Draw the gates down into the bar
        bar = bottom - BAR_GAP - BAR_POLY
        for gate_x, _ in self.gates:
            d.box(POLY, gate_x, bar, gate_x + self.length, top + 0.13)

        # Contact the bar at every gate and bring it up to the met2 gate line
        centres = [g + self.length / 2 for g, _ in self.gates]
        px1, px2 = centres[0] - 0.165, centres[-1] + 0.165
        ly1, ly2 = bar + 0.05, bar + 0.22
        d.box(POLY, px1, bar, px2, bar + BAR_POLY)
        for cx in centres:
            d.box(LICON, cx - 0.085, ly1, cx + 0.085, ly2)
            d.box(MCON, cx - 0.085, ly1, cx + 0.085, ly2)
        d.box(NPC, px1 - 0.02, ly1 - 0.1, px2 + 0.02, ly2 + 0.1)
        d.box(LI, min(px1, x0), ly1, max(px2, x0 + self.width_x), ly2)
        d.box(MET1, *self.gate_line)
        d.box(MET2, *self.gate_line)
        d.cuts(VIA1, *self.gate_line)

        # Contact each stripe on li1 and met1, rising to its track
        for cx, net in self.stripes:
            cx1 = cx - 0.085
            self.column(LICON, cx1, bottom + 0.1, top - 0.1, 0.17)
            d.box(LI, cx1, bottom + 0.02, cx + 0.085, top - 0.02)
            self.column(MCON, cx1, bottom + 0.1, top - 0.1, 0.19)
            y1, y2 = tracks[net]
            d.box(MET1, cx - 0.13, bottom + 0.04, cx + 0.13, y2)
            d.cuts(VIA1, cx - 0.13, y1, cx + 0.13, y2, margin_x=0.055)

    def column(self, spec, x1, y1, y2, space):
        size = 0.17
        count = int((y2 - y1 - size) / (size + space) + 1e-6) + 1
        start = y1 + (y2 - y1 - (count - 1) * (size + space) - size) / 2
        for k in range(count):
            y = snap(start + k * (size + space))
            self.d.box(spec, x1, y, x1 + size, y + size)

    def report(self):
        """nf, ad, as, pd and ps of each device as drawn, a stripe shared by two fingers split between them.
        Perimeters take in the gate edge, as the kit's models (perMod 1) and Magic's extraction count them."""
        junctions = {}
        for island in self.islands:
            nets = [island[0][1]] + [f[2] for f in island]
            for k, net in enumerate(nets):
                end = k in (0, len(nets) - 1)
                width = SD_END if end else SD_INNER
                area = width * self.finger
                perimeter = 2 * self.finger + 2 * width
                owners = [island[j][0] for j in (k - 1, k) if 0 <= j < len(island)]
                for name in owners:
                    entry = junctions.setdefault(name, {"nf": 0, "d": [0.0, 0.0], "s": [0.0, 0.0]})
                    kinds = [kind for kind, node in zip("ds", self.terminals[name]) if node == net]
                    for kind in kinds:
                        entry[kind][0] += area / len(owners) / len(kinds)
                        entry[kind][1] += perimeter / len(owners) / len(kinds)
            for name, _, _ in island:
                junctions[name]["nf"] += 1
        return junctions


class Group:
    """Rows side by side with their diffusion tops aligned, source and drain tracks above, gate
    tracks below, all inside one tap ring."""

    def __init__(self, drawing, rows, pwell, order):
        self.d = drawing
        self.rows = rows
        self.pwell = pwell
        rank = {net: k for k, net in enumerate(order)}
        top = {net for row in rows for net in row.nets}
        gates = {row.gate for row in rows}
        self.top_nets = sorted(top, key=lambda n: (rank.get(n, len(rank)), n))
        self.gate_nets = sorted(gates, key=lambda n: (-rank.get(n, len(rank)), n))

    def place(self, x, y):
        """Lay out with the ring's lower left corner at x, y."""
        edge = TAP_WIDTH + RING_CLEAR
        self.inner_x = x + edge
        gate_bottom = y + edge
        self.gate_tracks = {net: (gate_bottom + k * TRACK_PITCH, gate_bottom + k * TRACK_PITCH + TRACK)
                            for k, net in enumerate(self.gate_nets)}
        lowest = gate_bottom + len(self.gate_nets) * TRACK_PITCH - (TRACK_PITCH - TRACK) + GATE_CLEAR
        self.top = snap(lowest + max(row.depth for row in self.rows))
        xr = self.inner_x + ROW_MARGIN
        for row in self.rows:
            row.place(xr, self.top)
            xr += row.width_x + ROW_SPACE
        first = self.top + TRACK_CLEAR
        self.top_tracks = {net: (first + k * TRACK_PITCH, first + k * TRACK_PITCH + TRACK)
                           for k, net in enumerate(self.top_nets)}
        right = xr - ROW_SPACE + ROW_MARGIN
        high = first + len(self.top_nets) * TRACK_PITCH - (TRACK_PITCH - TRACK)
        self.box = (self.inner_x, gate_bottom, right, high)
        self.span = {}
        for kind, tracks in (("top", self.top_tracks), ("gate", self.gate_tracks)):
            for net, (y1, y2) in tracks.items():
                self.span[(kind, net)] = [self.box[0], y1, self.box[2], y2]
        self.ring, self.ring_sides = tap_ring(self.d, self.box, pwell=self.pwell)
        self.outer = self.ring
        return self

    def track(self, kind, net):
        return self.span[(kind, net)]

    def extend(self, kind, net, x):
        span = self.span[(kind, net)]
        span[0], span[2] = min(span[0], x), max(span[2], x)

    def draw(self):
        d = self.d
        for row in self.rows:
            row.draw(self.top_tracks)
        for span in self.span.values():
            d.box(MET2, *span)
        if not self.pwell:
            x1, y1, x2, y2 = self.ring
            d.box(NWELL, x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)

    def tie(self, net):
        """Carry the body net's top track over both sides of the ring and cut down to it."""
        self.extend("top", net, self.ring[0])
        self.extend("top", net, self.ring[2])
        span = self.span[("top", net)]
        for side in ("left", "right"):
            ring = self.ring_sides[side]
            self.d.cuts(VIA1, ring[0], span[1], ring[2], span[3], margin_x=0.055)


# resistors

class HighResistor:
    """A res_high_po bar with slotted heads, after Magic's generator, current along y."""

    def __init__(self, drawing, x, y, width, length):
        w, l, h = snap(width), snap(length), HIGH_HEAD
        poly = drawing.box(POLY, x, y, x + w, y + 2 * h + l)
        drawing.box(RES_MARK, x, y + h, x + w, y + h + l)
        drawing.box(NPC, poly[0] - 0.095, poly[1] - 0.095, poly[2] + 0.095, poly[3] + 0.095)

        # Slot both heads and cover them with li1 and met1
        columns = int((w - 2 * 0.08 - SLOT[0]) / (SLOT[0] + SLOT_SPACE) + 1e-6) + 1
        left = snap(x + (w - columns * SLOT[0] - (columns - 1) * SLOT_SPACE) / 2)
        self.ends = []
        for near, far in ((y + h - SLOT[1], y + h), (y + h + l, y + h + l + SLOT[1])):
            for k in range(columns):
                u = left + k * (SLOT[0] + SLOT_SPACE)
                drawing.box(LICON, u, near, u + SLOT[0], far)
            low = y if near < y + h else near - 0.08
            high = far + 0.08 if near < y + h else y + 2 * h + l
            drawing.box(LI, x, low, x + w, high)
            metal = drawing.box(MET1, x, low + 0.03, x + w, high - 0.03)
            drawing.cuts(MCON, *metal)
            self.ends.append(metal)
        self.box = poly


def segments(name, device):
    """An even count of equal series segments on the grid, each within the longest allowed."""
    length = device["params"]["l"]
    count = math.ceil(length / SEGMENT[name] - 1e-9)
    count += count % 2
    piece = snap(length / count)
    if abs(count * piece - length) > 0.005 * length:
        raise SystemExit(f"layout: {name} segments add to {count * piece:g} um against l={length:g}")
    return count, piece


def chain(drawing, name, device, x, y, ends):
    """A resistor folded into series segments with both ends at the top or the bottom, its poly
    starting at y; returns the two end pads and the poly's extent."""
    params = device["params"]
    high = device["model"] == "sky130_fd_pr__res_high_po"
    if device["model"] not in ("sky130_fd_pr__res_high_po", "sky130_fd_pr__res_generic_po"):
        raise SystemExit(f"layout: no drawing for {device['model']} ({name})")
    count, piece = segments(name, device)
    width = snap(params["w"])
    head = HIGH_HEAD if high else HEAD
    bars = []
    for k in range(count):
        bx = x + k * (width + RESISTOR_GAP)
        bars.append(HighResistor(drawing, bx, y, width, piece) if high else Resistor(drawing, bx, y, width, piece))

    # Join the segments away from the ends, then beside them, in turn
    free = 1 if ends == "top" else 0
    for k in range(count - 1):
        end = 1 - free if k % 2 == 0 else free
        a, b = bars[k].ends[end], bars[k + 1].ends[end]
        drawing.box(LI, a[0], a[1] + 0.06, b[2], a[3] - 0.06)
        drawing.box(MET1, a[0], a[1], b[2], a[3])

    # Cover a high-value chain with one rpm and p+ implant
    poly = (x, y, x + count * width + (count - 1) * RESISTOR_GAP, y + piece + 2 * head)
    if high:
        drawing.box(RPM, poly[0] - 0.2, poly[1] - 0.2, poly[2] + 0.2, poly[3] + 0.2)
        drawing.box(PSDM, poly[0] - 0.2, poly[1] - 0.2, poly[2] + 0.2, poly[3] + 0.2)
    drawing.drawn.add(name)
    print(f"layout: {name} in {count} segments of {piece:g} um")
    return bars[0].ends[free], bars[-1].ends[free], poly


def chain_height(name, device):
    count, piece = segments(name, device)
    head = HIGH_HEAD if device["model"] == "sky130_fd_pr__res_high_po" else HEAD
    return piece + 2 * head


# floorplan

class Floorplan:
    """The n-fets, RB and the filter capacitor along the bottom, the p-fets and the filter
    resistor over them, and the pins in a lane on the left."""

    def __init__(self, devices, ports):
        self.devices = devices
        self.ports = ports
        self.d = Drawing("tavbuf_bias")

    def build(self):
        d, D = self.d, self.devices
        self.check_bodies()

        missing = [name for name in PLACED if name not in D]
        if missing:
            raise SystemExit(f"layout: the floorplan places {' '.join(missing)}, which the schematic lacks")

        # Make the p-fet rows: header, loop pair, output diode and bypass
        p_rows = [Row(d, D, [alternate(D, "xmhb")]),
                  Row(d, D, [interleave(D, "xmpa", "xmpb")]),
                  Row(d, D, [alternate(D, "xmpd")]),
                  Row(d, D, [alternate(D, "xmbypass_p")])]

        # Make the n-fet rows: MNB in two halves around its unit MNA, then MNC, start-up and bypass
        n_rows = [Row(d, D, [halves(D, "xmnb"), alternate(D, "xmna"), halves(D, "xmnb"), alternate(D, "xmnc")]),
                  Row(d, D, [alternate(D, "xmsd")]),
                  Row(d, D, [alternate(D, "xmbypass_n")])]
        c_rows = [Row(d, D, [alternate(D, "xcfilter")])]

        # Give each other transistor a row, two that share gate and source taking one between them
        others = [name for name, device in D.items() if name not in PLACED and "fet" in device["model"]]
        for rows, kind in ((p_rows, "pfet"), (n_rows, "nfet")):
            pending = [name for name in others if kind in D[name]["model"]]
            while pending:
                name = pending.pop(0)
                partner = next((other for other in pending if shares(D, name, other)), None)
                if partner:
                    pending.remove(partner)
                    rows.append(Row(d, D, [alternate(D, name, last="source") + alternate(D, partner)]))
                else:
                    rows.append(Row(d, D, [alternate(D, name)]))
        self.rows = p_rows + n_rows + c_rows
        for row in self.rows:
            d.drawn.update(row.names)

        # Place the n-fets, RB beside them with its heads under their tracks, then the capacitor
        order = ["vdd", "vss", "vdd_b", "nsrc", "pbias_diode", "pbias", "pgate", "ngate", "start",
                 "enable", "enable_b", "fast", "fast_b"]
        x0 = PIN_X + PIN_WIDTH + 1.0
        self.n = Group(d, n_rows, pwell=True, order=order).place(x0, 0.5)
        height = chain_height("xrb", D["xrb"])
        self.rb = chain(d, "xrb", D["xrb"], self.n.outer[2] + 1.5, self.n.top - 0.3 - height, ends="top")
        self.c = Group(d, c_rows, pwell=False, order=order).place(self.rb[2][2] + 1.5, 0.5)

        # Place the p-fets over the n-fets and the filter resistor over the capacitor
        self.p = Group(d, p_rows, pwell=False, order=order).place(x0, self.n.outer[3] + 2.0)
        self.rfilter = chain(d, "xrfilter", D["xrfilter"], self.p.outer[2] + 1.5, self.c.outer[3] + 1.5,
                             ends="bottom")

        self.wire()
        for group in (self.n, self.p, self.c):
            group.draw()
        return d

    def check_bodies(self):
        """Fail on a transistor whose body is not its group's rail."""
        for name, device in self.devices.items():
            if "fet" in device["model"]:
                body = "vdd" if "pfet" in device["model"] else "vss"
                if device["nodes"][3] != body:
                    raise SystemExit(f"layout: {name} has its body on {device['nodes'][3]}, not {body}")

    def wire(self):
        d = self.d
        w = Wiring(d)
        n, p, c = self.n, self.p, self.c
        verticals = []

        def place(net, x_range, y1, y2, prefer):
            """Free x nearest prefer for a met3 vertical in x_range, clear of those it runs beside."""
            low, high = x_range[0], x_range[1] - VERTICAL
            steps = int((high - low) / 0.05 + 1e-6)
            order = sorted(range(steps + 1), key=lambda k: abs(low + k * 0.05 - prefer))
            for k in order:
                x = snap(low + k * 0.05)
                clear = all(x + VERTICAL + VERTICAL_SPACE <= a or x >= b + VERTICAL_SPACE
                            or y2 + 0.5 <= c or y1 >= e + 0.5 for a, c, b, e, _ in verticals)
                if clear:
                    verticals.append((x, y1, x + VERTICAL, y2, net))
                    return x
            raise SystemExit(f"layout: no room for a vertical on {net}")

        def riser(net, x, tracks, end=None):
            """A met3 vertical at x through tracks of its net, down or up to an end pad if given."""
            ys = [t[1] for t in tracks] + [t[3] for t in tracks] + ([end[1], end[3]] if end else [])
            rect = w.rect(MET3, x, min(ys), x + VERTICAL, max(ys))
            for track in tracks:
                w.join(MET2, track, MET3, rect)
            if end:
                w.stack(MET1, MET3, *end)
            return rect

        # Drop each row's gate line to its group's gate track
        for group in (n, p, c):
            for row in group.rows:
                track = group.track("gate", row.gate)
                line = row.gate_line
                x = place(row.gate, (line[0], line[2]), track[1], line[3], (line[0] + line[2] - VERTICAL) / 2)
                rect = w.rect(MET3, x, track[1], x + VERTICAL, line[3])
                w.join(MET2, line, MET3, rect)
                w.join(MET2, track, MET3, rect)

        # Join every track of a net that runs in both transistor groups, with a spine over them
        nets = {}
        for group in (n, p):
            for kind, net in group.span:
                nets.setdefault(net, []).append(group.track(kind, net))
        shared = (max(n.box[0], p.box[0]) + 0.5, min(n.box[2], p.box[2]) - 0.5)
        for net, tracks in sorted(nets.items()):
            if len(tracks) > 1:
                y1, y2 = min(t[1] for t in tracks), max(t[3] for t in tracks)
                riser(net, place(net, shared, y1, y2, shared[0]), tracks)

        # Tie the rings to their body nets
        p.tie("vdd")
        n.tie("vss")
        c.tie("vdd")

        # Take RB's ends up to the n-fet tracks
        first, last = self.devices["xrb"]["nodes"][:2]
        for net, end in ((first, self.rb[0]), (last, self.rb[1])):
            track = self.track(n, "top", net, "xrb")
            x = place(net, (end[0], end[2]), end[1], track[3], (end[0] + end[2] - VERTICAL) / 2)
            n.extend("top", net, x + VERTICAL)
            riser(net, x, [track], end)

        # Take RFILTER's ends up to the p-fet tracks, the one on pbias also down to the capacitor's gate
        first, last = self.devices["xrfilter"]["nodes"][:2]
        gate = c.rows[0].gate
        if gate not in (first, last):
            raise SystemExit(f"layout: the capacitor's gate {gate} is on neither end of RFILTER")
        for net, end in ((first, self.rfilter[0]), (last, self.rfilter[1])):
            track = self.track(p, "top", net, "xrfilter")
            tracks = [track]
            low = end[1]
            if net == gate:
                c.extend("gate", net, end[0])
                c.extend("gate", net, end[2])
                tracks.append(c.track("gate", net))
                low = tracks[-1][1]
            x = place(net, (end[0], end[2]), low, track[3], (end[0] + end[2] - VERTICAL) / 2)
            p.extend("top", net, x + VERTICAL)
            riser(net, x, tracks, end)

        # Join the capacitor's vdd track to the p-fets', beyond the filter resistor
        track = c.track("top", "vdd")
        x = place("vdd", (self.rfilter[2][2] + 1.0, c.box[2]), track[1], p.track("top", "vdd")[3], c.box[2])
        p.extend("top", "vdd", x + VERTICAL)
        riser("vdd", x, [track, p.track("top", "vdd")])

        # Bring each port's track out to a pin on the left edge, vss from the n-fets, the rest from the p-fets
        for net in self.ports:
            first = [(n, "top"), (n, "gate")] if net == "vss" else [(p, "top"), (p, "gate")]
            choices = first + [(g, k) for g in (p, n) for k in ("top", "gate") if (g, k) not in first]
            found = [(group, kind) for group, kind in choices if (kind, net) in group.span]
            if not found:
                raise SystemExit(f"layout: port {net} is on no track")
            group, kind = found[0]
            group.extend(kind, net, PIN_X)
            span = group.track(kind, net)
            w.pin(net, MET2, PIN_X, span[1], PIN_X + PIN_WIDTH, span[3])

    def track(self, group, kind, net, name):
        if (kind, net) not in group.span:
            raise SystemExit(f"layout: no {kind} track for {net} at an end of {name}")
        return group.track(kind, net)


def main():
    parser = argparse.ArgumentParser(description="Draw the Tavbuf bias reference")
    parser.add_argument("--schematic", default=str(ROOT / "cells/tavbuf_bias.spice"))
    parser.add_argument("--out", default=str(ROOT / "build/gds/tavbuf_bias.gds"))
    args = parser.parse_args()

    print(f"layout: reading {args.schematic}")
    devices = read_schematic(args.schematic, "tavbuf_bias")
    plan = Floorplan(devices, read_ports(args.schematic, "tavbuf_bias"))
    drawing = plan.build()

    drawing.check_drawn(devices)

    # Report the drawn fingers and junctions
    entries = []
    for row in plan.rows:
        for name, entry in sorted(row.report().items()):
            (ad, pd), (as_, ps) = entry["d"], entry["s"]
            entries.append((name, f"{entry['nf']}x{row.finger:g}", entry["nf"], ad, as_, pd, ps))
    report_fingers(devices, entries)

    drawing.write(args.out)


if __name__ == "__main__":
    main()
