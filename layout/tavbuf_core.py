# Tavbuf core layout

import argparse
import math
from pathlib import Path

import klayout.db as db

from devices import (BAR_GAP, BAR_POLY, DIFF, DNWELL, HEAD, LI, LICON, LVTN, MCON, MET1, MET2, MET3,
                     MET4, NPC, NSDM, NWELL, POLY, PSDM, RING_CLEAR, ROW_GAP, SD_END, SD_INNER,
                     TAP_WIDTH, VIA1, VIA2, Drawing, Resistor, Wiring, centre, overlap, read_schematic,
                     report_fingers, snap, tap_ring)

ROOT = Path(__file__).resolve().parent.parent


# Layout finger width in um where it differs from the schematic's.
# Gates at DC (headers, footers, MPU, MP1) take long fingers. M2's gate sees d1 through
# about 10 ohms of poly at 20 um, far under RDD1. M3's 10 um fingers leave 1.6 ohms on
# tap x. M1's gate is the input, where 10 um fingers would add 10 ohms and about 0.8 dB
# of noise figure, so it takes 5 um fingers in two rows, which leave 2.5 ohms.
FINGER_WIDTH = {
    "xmh1": 25.0,
    "xmh2": 25.0,
    "xmp1": 22.0,
    "xmf1": 20.0,
    "xmf2": 20.0,
    "xmf3": 20.0,
    "xmpu": 20.0,
    "xm1": 5.0,
    "xm2": 20.0,
    "xm3": 10.0,
}

# Stacked finger rows, which share the middle gate bar
ROWS = {"xm1": 2, "xm3": 2}

# Longest straight resistor segment, beyond which a resistor is drawn in series segments
SEGMENT = {"xrdd1": 19.0, "xrb2": 22.0, "xrpu": 24.0, "xrf1": 22.0}

# DC current in mA at ff_hot (ff, 1.98 V, 85 C), the largest of the corners, from an
# operating point of the schematic with its bias cell. Update it with the schematic.
CURRENT = {
    "xmh1": 7.9, "xmh2": 12.0, "xmpu": 1.3, "xmp1": 4.4, "xm1": 7.2, "xm2": 0.8, "xm3": 8.8,
    "xmf1": 10.4, "xmf2": 8.8, "xmf3": 2.0, "xrdd1": 2.8, "xrdd2": 12.0, "xrpu": 1.3,
    "xrf1": 1.3, "xrb2": 2.0, "xrs1": 10.4, "xrs2": 8.8, "xrf2": 3.3,
}

# The kit's DC limits at Tj = 90 C (technology LEF of the hd library), in mA per um of
# width and mA per cut. Feeders keep a quarter in hand for crowding at bends and cuts.
# Finger stripes are straight and keep a tenth.
WIRE_LIMIT = {MET1: 2.8, MET2: 2.8, MET3: 6.8, MET4: 6.8}
CUT_LIMIT = {MCON: 0.36, VIA1: 0.29, VIA2: 0.48}
FEEDER_MARGIN = 1.25
STRIPE_MARGIN = 1.1
STRIPE = 0.26


def width_for(current, layer, least=0.0):
    """Feeder width for a current, rounded up to 0.1 um."""
    return max(least, math.ceil(current * FEEDER_MARGIN / WIRE_LIMIT[layer] * 10 - 1e-6) / 10)


class Mos:
    """Finger rows with gate bars above, below and between rows, S/D stripes and met2 buses."""

    def __init__(self, drawing, name, device, buses, pads=(), contact=None, spine="left"):
        self.d = drawing
        self.name = name
        model = device["model"]
        params = device["params"]
        self.length = snap(params["l"])
        width = params["w"]
        rows = ROWS.get(name, 1)
        target = FINGER_WIDTH.get(name, width / params.get("nf", 1))
        fingers = max(1, round(width / target / rows))
        if fingers > 1 and fingers % 2:
            fingers += 1

        # Take more fingers where an inner met1 stripe, which serves two, would pass the limit
        least = 2
        if not set("sd") <= set(pads):
            per_row = 2 * CURRENT.get(name, 0.0) * STRIPE_MARGIN / (STRIPE * WIRE_LIMIT[MET1]) / rows
            least = max(2, math.ceil(per_row - 1e-9))
            least += least % 2
            if fingers > 1 and fingers < least:
                fingers = least

        # Prefer an even count near the target that splits W exactly on the grid
        for count in sorted(range(max(least, fingers - 6), fingers + 8, 2), key=lambda n: abs(n - fingers)):
            if fingers > 1 and abs(snap(width / count / rows) * count * rows - width) < 1e-6:
                fingers = count
                break
        self.finger = snap(width / fingers / rows)
        if abs(self.finger * fingers * rows - width) > 0.001 * width:
            raise SystemExit(f"{name}: W={width} does not split into {rows}x{fingers} fingers on the grid")
        if self.finger < 0.42:
            raise SystemExit(f"{name}: finger of {self.finger} um has no model")
        self.fingers, self.rows = fingers, rows
        self.pmos = "pfet" in model
        self.lvt = "lvt" in model
        self.nodes = dict(zip("dgsb", device["nodes"]))
        self.spine = spine
        self.buses = buses
        self.pads = set(pads)
        self.contact = contact or {}
        self.pitch = self.length + SD_INNER
        self.width_x = 2 * SD_END + fingers * self.length + (fingers - 1) * SD_INNER
        self.height_y = rows * self.finger + (rows - 1) * ROW_GAP
        self.left_room = 1.0 if spine in ("left", "both") else 0.0
        self.right_room = 1.0 if spine in ("right", "both") else 0.0
        edge = RING_CLEAR + TAP_WIDTH
        bar = BAR_GAP + BAR_POLY + 0.26
        self.size = (self.width_x + self.left_room + self.right_room + 2 * edge,
                     self.height_y + 2 * bar + 2 * edge)

    def place(self, x, y):
        """Draw with the tap ring's lower left corner at x, y."""
        edge = RING_CLEAR + TAP_WIDTH
        self.x0 = x + edge + self.left_room
        self.y0 = y + edge + BAR_GAP + BAR_POLY + 0.26
        self.draw()
        self.ring, self.ring_sides = tap_ring(self.d, self.bbox(), pwell=not self.pmos)
        self.d.drawn.add(self.name)
        return self

    def row_y(self, row):
        return self.y0 + row * (self.finger + ROW_GAP)

    def stripe_x(self, index):
        return self.x0 + 0.15 + index * self.pitch

    def stripe_net(self, index):
        if self.fingers == 1:
            return "s" if index == 0 else "d"
        return "s" if index % 2 == 0 else "d"

    def bbox(self):
        """Extent of diffusion, poly, bars and spine."""
        bar = BAR_GAP + BAR_POLY + 0.26
        return (self.x0 - self.left_room, self.y0 - bar,
                self.x0 + self.width_x + self.right_room, self.y0 + self.height_y + bar)

    def draw(self):
        d = self.d
        x0, y0, wx, hy = self.x0, self.y0, self.width_x, self.height_y

        # Draw diffusion rows and their implant
        for row in range(self.rows):
            y = self.row_y(row)
            d.box(DIFF, x0, y, x0 + wx, y + self.finger)
        implant = PSDM if self.pmos else NSDM
        d.box(implant, x0 - 0.125, y0 - 0.125, x0 + wx + 0.125, y0 + hy + 0.125)
        if self.lvt:
            d.box(LVTN, x0 - 0.18, y0 - 0.18, x0 + wx + 0.18, y0 + hy + 0.18)

        # Draw gates through all rows into the bars
        bottom_bar = y0 - BAR_GAP - BAR_POLY
        top_bar = y0 + hy + BAR_GAP + BAR_POLY
        for finger in range(self.fingers):
            gx = x0 + SD_END + finger * self.pitch
            d.box(POLY, gx, bottom_bar, gx + self.length, top_bar)

        # Contact the gate bars on li1 and met1
        centres = [x0 + SD_END + f * self.pitch + self.length / 2 for f in range(self.fingers)]
        bars = [y0 - BAR_GAP - BAR_POLY]
        bars += [self.row_y(r) + self.finger + BAR_GAP for r in range(self.rows - 1)]
        bars += [y0 + hy + BAR_GAP]
        spine_left = x0 - 0.95
        spine_right = x0 + wx + 0.95
        self.gate_bars = []
        for bar in bars:
            px1 = centres[0] - 0.085 - 0.08
            px2 = centres[-1] + 0.085 + 0.08
            d.box(POLY, px1, bar, px2, bar + BAR_POLY)
            ly1, ly2 = bar + 0.05, bar + 0.22
            for cx in centres:
                d.box(LICON, cx - 0.085, ly1, cx + 0.085, ly2)
                d.box(MCON, cx - 0.085, ly1, cx + 0.085, ly2)
            d.box(NPC, px1 - 0.02, ly1 - 0.1, px2 + 0.02, ly2 + 0.1)
            d.box(LI, px1, ly1, px2, ly2)
            mx1 = spine_left if self.spine in ("left", "both") else px1
            mx2 = spine_right if self.spine in ("right", "both") else px2
            d.box(MET1, mx1, ly1 - 0.06, mx2, ly2 + 0.06)
            self.gate_bars.append((mx1, ly1 - 0.06, mx2, ly2 + 0.06))
        if self.spine in ("left", "both"):
            self.gate_spine_left = d.box(MET1, spine_left, bars[0] + 0.05 - 0.06,
                                         spine_left + 0.5, bars[-1] + 0.22 + 0.06)
        if self.spine in ("right", "both"):
            self.gate_spine_right = d.box(MET1, spine_right - 0.5, bars[0] + 0.05 - 0.06,
                                          spine_right, bars[-1] + 0.22 + 0.06)

        # Place the buses in each row, mirroring odd rows
        self.bus = {"s": [], "d": []}
        spans = []
        for row in range(self.rows):
            y = self.row_y(row)
            for net, where, width in self.buses:
                if where == "low":
                    b1 = 0.3
                elif where == "high":
                    b1 = self.finger - 0.3 - width
                else:
                    b1 = where * self.finger - width / 2
                if row % 2:
                    b1 = self.finger - b1 - width
                spans.append((row, net, y + b1, y + b1 + width))

        # Contact each S/D stripe on li1, with met1 along it or under its buses only
        for row in range(self.rows):
            y = self.row_y(row)
            for index in range(self.fingers + 1):
                net = self.stripe_net(index)
                cx = self.stripe_x(index)
                cx1, cx2 = cx - 0.085, cx + 0.085
                if net in self.contact:
                    half = self.contact[net]
                    for _, bus_net, b1, b2 in (sp for sp in spans if sp[0] == row):
                        if bus_net == net:
                            c1 = max(y + 0.06, (b1 + b2) / 2 - half)
                            c2 = min(y + self.finger - 0.06, (b1 + b2) / 2 + half)
                            self.column(LICON, cx1, c1, c2, 0.17)
                            d.box(LI, cx1, c1 - 0.04, cx2, c2 + 0.04)
                else:
                    self.column(LICON, cx1, y + 0.06, y + self.finger - 0.06, 0.17)
                    d.box(LI, cx1, y + 0.02, cx2, y + self.finger - 0.02)
                if net in self.pads:
                    for _, bus_net, b1, b2 in (sp for sp in spans if sp[0] == row):
                        if bus_net == net:
                            self.column(MCON, cx1, b1 + 0.06, b2 - 0.06, 0.19)
                            d.box(MET1, cx - 0.13, b1, cx + 0.13, b2)
                else:
                    self.column(MCON, cx1, y + 0.1, y + self.finger - 0.1, 0.19)
                    d.box(MET1, cx - 0.13, y + 0.04, cx + 0.13, y + self.finger - 0.04)

        # Draw the met2 buses and cut down to the stripes of their net
        for row, net, b1, b2 in spans:
            rect = (x0, b1, x0 + wx, b2)
            self.bus[net].append(rect)
            d.box(MET2, *rect)
            for index in range(self.fingers + 1):
                if self.stripe_net(index) == net:
                    cx = self.stripe_x(index)
                    d.cuts(VIA1, cx - 0.13, b1, cx + 0.13, b2, margin_x=0.055)
        for net in self.bus:
            self.bus[net].sort(key=lambda rect: rect[1])

    def column(self, spec, x1, y1, y2, space):
        size = 0.17
        count = int((y2 - y1 - size) / (size + space) + 1e-6) + 1
        start = y1 + (y2 - y1 - (count - 1) * (size + space) - size) / 2
        for k in range(count):
            y = snap(start + k * (size + space))
            self.d.box(spec, x1, y, x1 + size, y + size)
        return count

    def report(self):
        """nf, ad, as, pd and ps of the drawing, in the schematic's convention."""
        nf = self.fingers * self.rows
        drains = self.rows * (self.fingers // 2 if self.fingers > 1 else 1)
        sources = self.rows * (self.fingers // 2 + 1 if self.fingers > 1 else 1)
        w = self.finger
        if self.fingers == 1:
            ad = as_ = w * SD_END
            pd = ps = w + 2 * SD_END
        else:
            ad = drains * SD_INNER * w
            pd = drains * 2 * SD_INNER
            inner_sources = sources - 2 * self.rows
            as_ = inner_sources * SD_INNER * w + 2 * self.rows * SD_END * w
            ps = inner_sources * 2 * SD_INNER + 2 * self.rows * (w + 2 * SD_END)
        return nf, w, ad, as_, pd, ps



def segments_of(name, device):
    params = device["params"]
    count = math.ceil(params["l"] / SEGMENT.get(name, 1e9) - 1e-9)
    return count, snap(params["l"] / count)


def chain_size(name, device, gap=0.6):
    width = snap(device["params"]["w"])
    count, piece = segments_of(name, device)
    head = HEAD
    return count * width + (count - 1) * gap, piece + 2 * head


def joint(drawing, a, b, bottom, current):
    """Join two resistor heads on li1 and met1, the met1 running over the bodies as the current needs."""
    drawing.box(LI, a[0], a[1] + 0.06, b[2], a[3] - 0.06)
    height = max(a[3] - a[1], width_for(current, MET1))
    if bottom:
        drawing.box(MET1, a[0], a[1], b[2], a[1] + height)
    else:
        drawing.box(MET1, a[0], a[3] - height, b[2], a[3])


def resistor_chain(drawing, name, device, x, y, gap=0.6, first="bottom"):
    """A resistor as series segments side by side, with its two ends and bars."""
    params = device["params"]
    width, length = params["w"], params["l"]
    count, piece = segments_of(name, device)
    if abs(count * piece - length) > 0.005 * length:
        raise SystemExit(f"{name}: segments add to {count * piece} um against l={length}")
    bars = [Resistor(drawing, x + k * (snap(width) + gap), y, width, piece) for k in range(count)]

    # Join the segments alternately at top and bottom
    start = 1 if first == "bottom" else 0
    for k in range(count - 1):
        end = start if k % 2 == 0 else 1 - start
        joint(drawing, bars[k].ends[end], bars[k + 1].ends[end], end == 0, CURRENT.get(name, 0.0))
    first_end = bars[0].ends[1 - start]
    last_end = bars[-1].ends[(1 - start) if count % 2 == 0 else start]
    drawing.drawn.add(name)
    return first_end, last_end, bars


# floorplan

def alternate(count, edge="s", width=1.0, edge_width=2.0):
    """Source and drain buses in turn along the finger, the edge net at both ends."""
    other = "d" if edge == "s" else "s"
    buses = [(edge, "low", edge_width)]
    for k in range(1, count - 1):
        buses.append((other if k % 2 else edge, k / (count - 1), width))
    return buses + [(edge, "high", edge_width)]


class Floorplan:
    """Placement and wiring of the core, input on the left and output on the right."""

    def __init__(self, devices):
        self.devices = devices
        self.d = Drawing("tavbuf_core")

    def mos(self, name, buses, **options):
        return Mos(self.d, name, self.devices[name], buses, **options)

    def build(self):
        d = self.d
        D = self.devices

        # Make the transistors
        # MH1's drain bus carries its current to the left end along met2, since its vdd plate
        # covers it. MH2 is turned over so that its drain bus is free for a met3 cover.
        small = [("s", "low", 1.0), ("d", "high", 1.0)]
        # Put MPU's drain bus at the end where RPU's chain ends, since an odd count of
        # segments ends it at the top
        self.rpu_far_high = segments_of("xrpu", D["xrpu"])[0] % 2 == 1
        mpu_drain = "high" if self.rpu_far_high else "low"
        mpu_source = "low" if self.rpu_far_high else "high"
        mpu = self.mos("xmpu", [("d", mpu_drain, 1.0), ("s", mpu_source, 1.0)])
        mh1 = self.mos("xmh1", [("s", "low", 3.0), ("d", "high", width_for(CURRENT["xmh1"], MET2, 3.0))])
        mh2 = self.mos("xmh2", [("s", "high", 3.0), ("d", "low", 3.0)])
        mf1 = self.mos("xmf1", [("d", "low", 3.0), ("s", "high", 3.0)])
        mf2 = self.mos("xmf2", [("s", "low", 3.0), ("d", "high", 3.0)])
        mf3 = self.mos("xmf3", small)
        mmn = self.mos("xmmn", small)
        mmp = self.mos("xmmp", small)

        # Keep signal drains on li1 with met1 only under their buses, since full met1 stripes
        # side by side couple about 100 aF/um. M2 and MP1 alternate buses every few um so that
        # li1 drops a few mV. M1 and M2 drains are contacted near their buses only, since
        # li1 beside the gates is d1's largest load and the diffusion drops under 20 mV.
        # M1's drain bus is 0.8 um for two via1 cuts on each pad. M3's buses carry each row's
        # current to one end. MP1's lowest drain bus also carries RDD1's current to the d1 straps.
        m1 = self.mos("xm1", [("s", "low", 1.5), ("d", 0.5, 0.8)], pads="d", contact={"d": 1.0})
        row_current = CURRENT["xm3"] / ROWS["xm3"]
        m3 = self.mos("xm3", [("s", "low", width_for(row_current, MET2, 2.0)),
                              ("d", 0.5, width_for(row_current, MET2, 1.5))], pads="d", spine="right")
        m2 = self.mos("xm2", alternate(7, edge="d"), pads="sd", contact={"d": 1.0})
        mp1_buses = alternate(7)
        low_drain = width_for(CURRENT["xrdd1"] + CURRENT["xmp1"] / 3, MET2, 1.0)
        mp1_buses[1] = ("d", mp1_buses[1][1], low_drain)
        mp1 = self.mos("xmp1", mp1_buses, pads="sd")

        # Set the bands, leaving a lane on the left for rf_in and the pins
        x0 = 4.0
        self.vss_width = width_for(sum(CURRENT[n] for n in ("xmf1", "xmf2", "xmf3")), MET3, 2.0)
        self.vdd_width = width_for(sum(CURRENT[n] for n in ("xmh1", "xmh2", "xmpu")), MET3, 3.0)
        row_y = self.vss_width + 1.0
        unit = D["xrf2_1"]["params"]
        row_top = row_y + unit["l"] + 2 * HEAD
        middle_y = row_top + 4.5
        band_b = max(m.size[1] for m in (m1, m3, mf1, mf2, mf3))
        top_y = middle_y + band_b + 3.5
        band_height = max(mh1.size[1], mh2.size[1], mp1.size[1])
        self.top_y, self.band_height = top_y, band_height
        self.row_y, self.row_top, self.middle_y = row_y, row_top, middle_y

        # Place the n-fet band of M1, MF1, RF1, MF3, RB2, MF2, RS2 turned, and M3
        x = x0
        m1.place(x, middle_y)
        x += m1.size[0] + 1.5
        mf1.place(x, middle_y)
        x += mf1.size[0] + 1.5
        rf1_size = chain_size("xrf1", D["xrf1"])
        self.rf1 = resistor_chain(d, "xrf1", D["xrf1"], x, middle_y + 0.5)
        x += rf1_size[0] + 1.5
        mf3.place(x, middle_y)
        x += mf3.size[0] + 1.5
        rb2_size = chain_size("xrb2", D["xrb2"])
        self.rb2 = resistor_chain(d, "xrb2", D["xrb2"], x, middle_y + 0.5, first="top")
        x += rb2_size[0] + 1.5
        mf2.place(x, middle_y)
        x += mf2.size[0] + 1.5
        rs2 = D["xrs2"]["params"]
        self.rs2 = Resistor(d, x, middle_y + 0.5, rs2["w"], rs2["l"], turned=True)
        d.drawn.add("xrs2")
        x = self.rs2.box[2] + 1.5
        m3.place(x, middle_y)
        band_b_right = m3.ring[2]

        # Place the n-well band of MP1 over M1, RDD1, M2 in its well, MH1 and MH2
        # Top-align MP1 and M2 so that their top buses share the vdd_s1 line
        x = x0
        mp1.place(x, top_y + band_height - mp1.size[1])
        x += mp1.size[0] + 1.5
        rdd1_size = chain_size("xrdd1", D["xrdd1"])
        line = mp1.bus["s"][-1]
        self.rdd1 = resistor_chain(d, "xrdd1", D["xrdd1"], x, (line[1] + line[3]) / 2 + 0.335 - rdd1_size[1])
        x += rdd1_size[0] + 1.0
        hole_x = x
        m2.place(hole_x + 0.3, top_y + band_height - m2.size[1])
        self.hole = (hole_x, m2.ring[1] - 0.3, m2.ring[2] + 0.3, m2.ring[3] + 0.3)
        x = self.hole[2] + 1.03 + 1.0
        mh1.place(x, top_y)
        x += mh1.size[0] + 1.0
        mh2.place(x, top_y)
        x += mh2.size[0]
        self.nwell_right = x + 0.3

        # Place RDD2 in a column at the output side, its low end on M3's upper drain bus
        rdd2_x = max(band_b_right, self.nwell_right) + 1.5
        rdd2_size = chain_size("xrdd2", D["xrdd2"])
        low = m3.bus["d"][-1]
        self.rdd2 = resistor_chain(d, "xrdd2", D["xrdd2"], rdd2_x, (low[1] + low[3]) / 2 - 0.35)

        # Place the mute switch beside RDD2's low end, the p-fet in its own well
        x = rdd2_x + rdd2_size[0] + 1.5
        mmn.place(x, middle_y)
        mmp.place(x, middle_y + mmn.size[1] + 2.5)
        self.mmp_well = (mmp.ring[0] - 0.3, mmp.ring[1] - 0.3, mmp.ring[2] + 0.3, mmp.ring[3] + 0.3)

        # Place RPU over the n-well band and MPU at its end, in the band's well
        band_d = top_y + band_height + 2.2
        rpu_size = chain_size("xrpu", D["xrpu"])
        self.rpu = resistor_chain(d, "xrpu", D["xrpu"], x0, band_d)
        mpu.place(x0 + rpu_size[0] + 1.5, band_d)
        self.mpu_well = (mpu.ring[0] - 0.3, top_y, mpu.ring[2] + 0.3, mpu.ring[3] + 0.3)
        # Cover RDD2's top head with met2 and met3 tall enough for its current along the head
        head = self.rdd2[1]
        height = CURRENT["xrdd2"] * FEEDER_MARGIN / (WIRE_LIMIT[MET2] + WIRE_LIMIT[MET3])
        self.rdd2_plate = (head[0], head[1], head[2], max(head[3], snap(head[1] + height + 0.05)))
        self.top = max(self.rpu[2][0].box[3], mpu.ring[3], self.rdd2_plate[3])

        # Place the feedback row under everything
        self.feedback_row(x0 + 1.0, row_y)
        self.right = max(self.row_right, mmn.ring[2], mmp.ring[2], rdd2_x + rdd2_size[0])

        self.parts = dict(mpu=mpu, mh1=mh1, mh2=mh2, mp1=mp1, m2=m2, m1=m1, m3=m3,
                          mf1=mf1, mf2=mf2, mf3=mf3, mmn=mmn, mmp=mmp)
        self.wells()
        self.wire()
        return d

    def feedback_row(self, x, y):
        """Dummy, RS1, RF2_6 to RF2_1 and dummy in one orientation, at the RF2 unit's width."""
        d = self.d
        D = self.devices
        unit = D["xrf2_1"]["params"]
        rs1 = D["xrs1"]["params"]

        # Draw RS1 as parallel units of RF2's width where its width allows
        parts = max(1, round(rs1["w"] / unit["w"]))
        if abs(parts * unit["w"] - rs1["w"]) > 1e-6:
            print(f"layout: RS1 is {rs1['w']} um wide, no multiple of the {unit['w']} um RF2 unit; drawn as one bar")
            parts, rs1_width = 1, rs1["w"]
        else:
            rs1_width = unit["w"]

        def bar(width, length):
            nonlocal x
            made = Resistor(d, x, y + snap((unit["l"] - length) / 2), width, length)
            x += snap(width) + 0.6
            return made

        self.dummies = [bar(unit["w"], unit["l"])]
        self.rs1_bars = [bar(rs1_width, rs1["l"]) for _ in range(parts)]
        names = sorted((n for n in D if n.startswith("xrf2_")), key=lambda n: -int(n.split("_")[1]))
        self.rf2_bars = []
        for name in names:
            p = D[name]["params"]
            if abs(p["w"] - unit["w"]) > 1e-6 or abs(p["l"] - unit["l"]) > 1e-6:
                raise SystemExit(f"{name}: RF2 units must be equal")
            self.rf2_bars.append((name, bar(p["w"], p["l"])))
            d.drawn.add(name)
        self.dummies.append(bar(unit["w"], unit["l"]))
        d.drawn.add("xrs1")
        self.row_right = x - 0.6

    def tie_to_ring(self, mos, net, sides=("left", "right")):
        """Carry a met2 bus over the tap ring and cut down to it."""
        w = Wiring(self.d)
        for bus in mos.bus[net]:
            for side in sides:
                ring = mos.ring_sides[side]
                x1, x2 = min(bus[0], ring[0]), max(bus[2], ring[2])
                line = w.rect(MET2, x1, bus[1], x2, bus[3])
                w.join(MET1, ring, MET2, line, margin_x=0.055)

    def straps(self, mos, count, width, keep_out=()):
        """Positions for met3 straps over a device's diffusion, spread out and clear of keep_out."""
        low, high = mos.x0, mos.x0 + mos.width_x - width
        steps = int((high - low) / 0.05)
        free = [snap(low + k * 0.05) for k in range(steps + 1)
                if all(low + k * 0.05 + width < a - 0.5 or low + k * 0.05 > b + 0.5 for a, b in keep_out)]
        if len(free) < count:
            raise SystemExit(f"layout: no room for {count} straps over {mos.name}")
        picks = [free[round((len(free) - 1) * (k + 0.5) / count)] for k in range(count)]
        if any(b - a < width + 0.5 for a, b in zip(picks, picks[1:])):
            raise SystemExit(f"layout: straps over {mos.name} too close")
        return picks

    def wire(self):
        d = self.d
        w = Wiring(d)
        P = self.parts
        mpu, mh1, mh2, mp1, m2 = P["mpu"], P["mh1"], P["mh2"], P["mp1"], P["m2"]
        m1, m3, mf1, mf2, mf3 = P["m1"], P["m3"], P["mf1"], P["mf2"], P["mf3"]
        mmn, mmp = P["mmn"], P["mmp"]
        left, right = 0.5, self.right + 2.5
        band_top = self.top_y + self.band_height

        # Lay the supply rails on met3
        w.rect(MET3, left, 0.0, right, self.vss_width)
        vdd_rail = w.rect(MET3, left, self.top + 1.0, right, self.top + 1.0 + self.vdd_width)
        w.pin("vss", MET3, left, 0.2, left + 1.0, self.vss_width - 0.2)
        w.pin("vdd", MET3, left, vdd_rail[1] + 0.2, left + 1.0, vdd_rail[3] - 0.2)

        # Tie sources on the body net to their rings
        for mos in (mpu, mh1, mh2):
            self.tie_to_ring(mos, "s")
        self.tie_to_ring(m2, "s", sides=("right",))
        for mos in (mf1, mf2, mf3):
            self.tie_to_ring(mos, "s", sides=("right",))

        # Cover each header with a vdd plate from its source bus to the rail
        for mos in (mh1, mh2):
            bus = mos.bus["s"][0]
            plate = w.rect(MET3, bus[0], bus[1], bus[2], vdd_rail[3])
            w.join(MET2, bus, MET3, plate)
        bus = mpu.bus["s"][0]
        strap = w.rect(MET3, bus[0], bus[1], bus[2], vdd_rail[3])
        w.join(MET2, bus, MET3, strap)

        # Tie MP1's ring and the mute p-fet's well to vdd
        side = mp1.ring_sides["top"]
        stack = w.stack(MET1, MET3, side[0] + 2.0, side[1], side[2] - 1.0, side[3] + 0.3)
        w.rect(MET3, stack[0], stack[1], stack[2], vdd_rail[3])
        side = mmp.ring_sides["top"]
        stack = w.stack(MET1, MET3, side[0] + 0.4, side[1], side[2] - 0.4, side[3] + 0.3)
        w.rect(MET3, stack[0], stack[1], stack[2], vdd_rail[3])

        # Strap the footer sources and the n-fet rings down to the vss rail
        # Cover the footers' wide buses with met3, which carries their current along them.
        # MF1's drain cover stops short of its vss strap, which passes the drain bus.
        vss_straps = {}
        for mos in (mf1, mf2, mf3):
            bus = mos.bus["s"][-1]
            x = mos.ring[2] - 0.6 - min(2.0, mos.width_x)
            strap = w.rect(MET3, x, 0.0, x + min(2.0, mos.width_x), bus[3])
            w.join(MET2, bus, MET3, strap)
            vss_straps[mos.name] = strap
        for mos in (mf1, mf2):
            bus = mos.bus["s"][0]
            cover = w.rect(MET3, *bus)
            w.join(MET2, bus, MET3, cover)
        bus = mf1.bus["d"][0]
        self.mf1_drain_cover = w.rect(MET3, bus[0], bus[1], vss_straps["xmf1"][0] - 0.4, bus[3])
        w.join(MET2, bus, MET3, self.mf1_drain_cover)
        for mos in (m3, mmn):
            side = mos.ring_sides["bottom"]
            x = side[0] + 0.6
            stack = w.stack(MET1, MET3, x, side[1] - 0.3, x + 1.0, side[3])
            w.rect(MET3, x, 0.0, x + 1.0, stack[3])

        # Bridge M1's ring to MF1's, whose source ties it to vss
        a, b = m1.ring_sides["right"], mf1.ring_sides["left"]
        y = (a[1] + a[3]) / 2
        w.rect(MET1, a[0], y - 0.5, b[2], y + 0.5)

        # Tie each dummy's ends together and down to vss
        for dummy in self.dummies:
            low, high = dummy.ends
            w.rect(MET1, low[0], low[1], low[0] + 0.5, high[3])
            stack = w.stack(MET1, MET3, low[0] + 1.0, low[1], low[0] + 3.0, low[3])
            w.rect(MET3, stack[0], 0.0, stack[2], stack[3])

        # Join the feedback row, s1 over RS1 and RF2_6, s1_foot under RS1, and the RF2 chain
        tops = [bar.ends[1] for bar in self.rs1_bars] + [self.rf2_bars[0][1].ends[1]]
        s1_plate = w.rect(MET2, m1.ring[0] + 1.5, min(t[1] for t in tops), tops[-1][2],
                          max(t[3] for t in tops) + 0.8)
        for top in tops:
            w.join(MET1, top, MET2, s1_plate)
        bottoms = [bar.ends[0] for bar in self.rs1_bars]
        foot_bus = mf1.bus["d"][0]
        foot_plate = w.rect(MET2, bottoms[0][0], self.row_y - 0.6, bottoms[-1][2], bottoms[0][3])
        for bottom in bottoms:
            w.join(MET1, bottom, MET2, foot_plate)
        foot_x = max(mf1.x0 + 0.5, bottoms[0][0] + 3.5)
        foot_width = width_for(CURRENT["xrs1"], MET3, 3.0)
        foot_strap = w.rect(MET3, foot_x, foot_plate[1], foot_x + foot_width, foot_bus[3])
        w.join(MET2, foot_plate, MET3, foot_strap)
        w.join(MET2, foot_bus, MET3, foot_strap)
        chain = [bar for _, bar in self.rf2_bars]
        for k in range(len(chain) - 1):
            end = 0 if k % 2 == 0 else 1
            joint(d, chain[k].ends[end], chain[k + 1].ends[end], end == 0, CURRENT["xrf2"])
        out_end = chain[-1].ends[1 if len(chain) % 2 == 0 else 0]

        # Take d1 from M1's drain up to MP1's drains, across to RDD1 and M2's gate
        # Make the d1 straps wide enough for three via2 cuts across each bus
        d1_width = 1.5
        d1_straps = self.straps(m1, 2, d1_width)
        for x in d1_straps:
            strap = w.rect(MET3, x, m1.bus["d"][0][1], x + d1_width, mp1.bus["d"][-1][3])
            for bus in m1.bus["d"] + mp1.bus["d"]:
                w.join(MET2, bus, MET3, strap)
        d1_low = mp1.bus["d"][0]
        rdd1_low = self.rdd1[0]
        spine = m2.gate_spine_left
        # Cover RDD1's low head on met2 and met3 down to the line, which carries its current
        d1_line = w.rect(MET2, d1_low[2], d1_low[1], rdd1_low[2], d1_low[3])
        riser = w.rect(MET3, rdd1_low[0], d1_line[1], rdd1_low[2], rdd1_low[3])
        w.join(MET2, d1_line, MET3, riser)
        head = w.rect(MET2, *rdd1_low)
        w.join(MET1, rdd1_low, MET2, head)
        w.join(MET2, head, MET3, riser)
        stub_y = max(rdd1_low[1], spine[1] + 0.2)
        stub = w.rect(MET2, rdd1_low[0], stub_y, spine[2], stub_y + 0.8)
        w.join(MET2, stub, MET3, riser)
        w.join(MET1, rdd1_low, MET2, stub)
        w.join(MET1, spine, MET2, stub)

        # Join M1's source buses and take s1 down to the row
        for x in self.straps(m1, 2, 1.0, keep_out=[(a, a + d1_width) for a in d1_straps]):
            strap = w.rect(MET3, x, s1_plate[1], x + 1.0, m1.bus["s"][-1][3])
            for bus in m1.bus["s"]:
                w.join(MET2, bus, MET3, strap)
            w.join(MET2, s1_plate, MET3, strap)

        # Put MP1's sources, RDD1, M2's drains and MH1's drain on one vdd_s1 line
        s_bus = mp1.bus["s"][-1]
        vdd_s1 = w.rect(MET2, s_bus[0], s_bus[1], mh1.bus["d"][0][2], s_bus[3])
        for x in self.straps(mp1, 2, 1.0, keep_out=[(a, a + d1_width) for a in d1_straps]):
            strap = w.rect(MET3, x, mp1.bus["s"][0][1], x + 1.0, s_bus[3])
            for bus in mp1.bus["s"]:
                w.join(MET2, bus, MET3, strap)
        w.join(MET1, self.rdd1[1], MET2, vdd_s1)
        m2_drain = self.straps(m2, 2, 1.5)
        for x in m2_drain:
            strap = w.rect(MET3, x, m2.bus["d"][0][1], x + 1.5, vdd_s1[3])
            for bus in m2.bus["d"]:
                w.join(MET2, bus, MET3, strap)
            w.join(MET2, vdd_s1, MET3, strap)

        # Cover the vdd_s1 line with met3 from MP1 to MH1, and bring MH1's drain bus out over
        # its ring to meet it
        bus = mh1.bus["d"][0]
        reach = w.rect(MET2, mh1.ring[0] - 1.8, bus[1], bus[0], bus[3])
        cover = w.rect(MET3, mp1.ring[2] + 0.4, vdd_s1[1], mh1.ring[0] - 0.2, vdd_s1[3])
        w.join(MET2, vdd_s1, MET3, cover)
        landing = w.rect(MET3, m2.ring[2] + 0.4, bus[1], mh1.ring[0] - 0.2, vdd_s1[3])
        w.join(MET2, reach, MET3, landing)

        # Carry vdd_s2 on met3 over MH2's drain bus, up beside RDD2 and along its top head
        bus = mh2.bus["d"][0]
        plate = self.rdd2_plate
        rise = width_for(CURRENT["xmh2"], MET3)
        riser_x = mh2.ring[2] + 0.3
        cover = w.rect(MET3, bus[0], bus[1], riser_x + rise, bus[3])
        w.join(MET2, bus, MET3, cover)
        w.rect(MET3, riser_x, bus[1], riser_x + rise, plate[3])
        head = w.rect(MET2, *plate)
        w.join(MET1, self.rdd2[1], MET2, head)
        top = w.rect(MET3, riser_x, plate[1], plate[2], plate[3])
        w.join(MET2, head, MET3, top)

        # Join MPU's drain to RPU's far end
        bus = mpu.bus["d"][0]
        rpu_far = self.rpu[1]
        line = w.rect(MET2, rpu_far[0], min(bus[1], rpu_far[1]), bus[2], max(bus[3], rpu_far[3]))
        w.join(MET1, rpu_far, MET2, line)

        # Join M3's drains, RDD2's low end, RF2_1 and the mute switch to the rf_out pin
        d_bus = m3.bus["d"][-1]
        middle = (d_bus[1] + d_bus[3]) / 2
        rdd2_low = self.rdd2[0]
        strap = w.rect(MET3, m3.x0 + m3.width_x - 2.5, m3.bus["d"][0][1], m3.x0 + m3.width_x - 0.5, d_bus[3])
        out_line = w.rect(MET2, strap[0], middle - 1.5, right, middle + 1.5)
        w.join(MET1, rdd2_low, MET2, out_line)
        for bus in m3.bus["d"]:
            w.join(MET2, bus, MET3, strap)
        w.join(MET2, out_line, MET3, strap)
        cover = w.rect(MET3, strap[0], out_line[1], rdd2_low[2], out_line[3])
        w.join(MET2, out_line, MET3, cover)

        # Cover RF2_1's end with met2, taller than the head, and drop it on met3
        x = max(out_end[0] + 1.0, rdd2_low[0] + 1.0)
        plate = w.rect(MET2, out_end[0], out_end[1], out_end[2],
                       out_end[1] + width_for(CURRENT["xrf2"], MET2, out_end[3] - out_end[1]))
        w.join(MET1, out_end, MET2, plate)
        drop = w.rect(MET3, x, plate[1], x + 3.0, out_line[3])
        w.join(MET2, out_line, MET3, drop)
        w.join(MET2, plate, MET3, drop)
        mute_strap = w.rect(MET3, mmn.bus["d"][0][0], mmn.bus["d"][0][1], mmn.bus["d"][0][2], mmp.bus["d"][0][3])
        w.join(MET2, mmn.bus["d"][0], MET3, mute_strap)
        w.join(MET2, mmp.bus["d"][0], MET3, mute_strap)
        w.join(MET2, out_line, MET3, mute_strap)
        if out_line[1] < mmp.bus["s"][0][3] + 0.3 or out_line[3] > mmp.bus["d"][0][1] - 0.3:
            raise SystemExit("layout: rf_out line runs into the mute p-fet's source")
        w.pin("rf_out", MET2, right - 1.0, out_line[1], right, out_line[3])

        # Bring the mute switch sources out to the out_preset pin
        preset_x = mmp.ring[2] + 0.5
        preset = w.rect(MET3, preset_x, mmn.bus["s"][0][1], preset_x + 0.8, mmp.bus["s"][0][3])
        for mos in (mmn, mmp):
            bus = mos.bus["s"][0]
            line = w.rect(MET2, bus[0], bus[1], preset[2], bus[3])
            w.join(MET2, line, MET3, preset)
        w.pin("out_preset", MET3, preset_x, preset[1] + 2.0, preset_x + 0.8, preset[1] + 3.0)
        d.label("mute", *centre(mmn.gate_spine_left))
        d.label("mute_b", *centre(mmp.gate_spine_left))

        # Carry M3's sources across its ring to RS2, and RS2's far end to MF2's drain
        # Cover both heads of RS2 on met2 and met3 along their length, since a head's own met1
        # cannot carry the current from the bus ends. The far head's met2 stays on the head,
        # clear of MF2's ring tie.
        near, far = sorted(self.rs2.ends, key=lambda e: -e[0])
        clear = self.top_y - 3.2
        near_plate = (near[0], near[1], m3.x0 - 0.3, min(near[3], clear))
        w.rect(MET2, *near_plate)
        w.rect(MET3, *near_plate)
        w.join(MET1, near, MET2, near_plate, margin_x=0.055)
        w.join(MET2, near_plate, MET3, near_plate)
        for bus in m3.bus["s"]:
            w.rect(MET2, near[0], bus[1], bus[0], bus[3])
        strap = w.rect(MET3, m3.x0 + 1.0, m3.bus["s"][0][1], m3.x0 + 3.0, m3.bus["s"][-1][3])
        for bus in m3.bus["s"]:
            w.join(MET2, bus, MET3, strap)
        far_head = w.rect(MET2, far[0], far[1], far[2], min(far[3], clear))
        w.join(MET1, far, MET2, far_head, margin_x=0.055)
        far_plate = w.rect(MET3, mf2.ring[2] - 0.1, far[1], far[2], min(far[3], clear))
        w.join(MET2, far_head, MET3, far_plate)
        bus = mf2.bus["d"][0]
        w.rect(MET2, bus[0], bus[1], far[2], bus[3])
        cover = w.rect(MET3, bus[0], bus[1], far_plate[0], bus[3])
        w.join(MET2, bus, MET3, cover)

        # Take tapx from M2's sources down to a channel line, to RF1, RB2 and M3's gate
        channel = (self.top_y - 2.9, self.top_y - 1.9)
        rf1_top, rb2_tap = self.rf1[1], self.rb2[1]
        spine = m3.gate_spine_right
        tap_line = w.rect(MET2, rf1_top[0], channel[0], spine[2], channel[1])
        for x in self.straps(m2, 2, 1.5, keep_out=[(a, a + 1.5) for a in m2_drain]):
            strap = w.rect(MET3, x, channel[0], x + 1.5, m2.bus["s"][-1][3])
            for bus in m2.bus["s"]:
                w.join(MET2, bus, MET3, strap)
            w.join(MET2, tap_line, MET3, strap)
        for end in (rf1_top, rb2_tap):
            stack = w.stack(MET1, MET3, end[0] + 0.2, end[1], end[2] - 0.2, end[3])
            strap = w.rect(MET3, stack[0], stack[1], stack[2], channel[1])
            w.join(MET2, tap_line, MET3, strap)
        drop = w.rect(MET2, spine[0], spine[3] - 0.6, spine[2], channel[1])
        w.join(MET1, spine, MET2, drop)
        d.label("tapx", *centre(rf1_top))

        # Join RB2's other end to MF3's drain
        foot = self.rb2[0]
        bus = mf3.bus["d"][0]
        line = w.rect(MET2, bus[0], foot[3] - width_for(CURRENT["xrb2"], MET2, foot[3] - foot[1]),
                      foot[2], foot[3])
        w.join(MET1, foot, MET2, line)
        strap = w.rect(MET3, bus[0], bus[1], bus[2], foot[3])
        w.join(MET2, line, MET3, strap)
        w.join(MET2, bus, MET3, strap)

        # Take rf_in from M1's gate under the band to RF1, and up the left edge to RPU and the pin
        spine = m1.gate_spine_left
        rf1_low = self.rf1[0]
        low_line = (m1.ring[1] - 2.2, m1.ring[1] - 1.2)
        w.rect(MET2, left, low_line[0], rf1_low[2], low_line[1])
        riser = w.rect(MET2, rf1_low[0], low_line[0], rf1_low[2], rf1_low[3])
        w.join(MET1, rf1_low, MET2, riser)
        drop = w.rect(MET2, spine[0], low_line[0], spine[2], spine[1] + 0.6)
        w.join(MET1, spine, MET2, drop)
        rpu_near = self.rpu[0]
        edge = w.rect(MET3, left, low_line[0], left + 1.0, rpu_near[3])
        w.join(MET2, (left, low_line[0], left + 1.0, low_line[1]), MET3, edge)
        # Run the line 0.6 um under the head, for four via2 cuts where it meets the edge
        line = w.rect(MET2, left, rpu_near[1] - 0.6, rpu_near[2], rpu_near[3])
        w.join(MET2, line, MET3, edge)
        w.join(MET1, rpu_near, MET2, line)
        w.pin("rf_in", MET2, left, low_line[0], left + 1.0, low_line[1])

        # Run the DC gate lines on met4, amp_on_b over the n-well band, amp_on under the
        # n-fet band and pbias out to the left edge
        line = w.rect(MET4, left, band_top + 0.3, mh2.gate_spine_left[2], band_top + 1.1)
        # Keep the headers' stacks 0.28 um above their buses, which may be over 3 um wide
        for mos in (mh1, mh2):
            spine = mos.gate_spine_left
            stack = w.stack(MET1, MET4, spine[0], spine[3] - 0.5, spine[2], spine[3])
            w.rect(MET4, stack[0], stack[1], stack[2], line[3])
        # Contact MPU's spine at the end away from its drain line
        spine = mpu.gate_spine_left
        low = spine[3] - 0.6 if not self.rpu_far_high else spine[1]
        stack = w.stack(MET1, MET4, spine[0], low, spine[2], low + 0.6)
        w.rect(MET4, stack[0], line[1], stack[2], stack[3])
        w.pin("amp_on_b", MET4, left + 1.5, line[1], left + 2.5, line[3])
        low = (m1.ring[1] - 0.95, m1.ring[1] - 0.35)
        line = w.rect(MET4, left, low[0], mf2.gate_spine_left[2], low[1])
        for mos in (mf1, mf3, mf2):
            spine = mos.gate_spine_left
            stack = w.stack(MET1, MET4, spine[0], spine[1], spine[2], spine[1] + 0.6)
            w.rect(MET4, stack[0], low[0], stack[2], stack[3])
        w.pin("amp_on", MET4, left + 1.5, low[0], left + 2.5, low[1])
        spine = mp1.gate_spine_left
        stack = w.stack(MET1, MET4, spine[0], spine[1], spine[2], spine[1] + 0.6)
        pbias = (self.top_y - 1.4, self.top_y - 0.8)
        w.rect(MET4, stack[0], pbias[0], stack[2], stack[3])
        w.rect(MET4, left + 1.5, pbias[0], stack[2], pbias[1])
        w.pin("pbias", MET4, left + 1.5, pbias[0], left + 2.5, pbias[1])

    def wells(self):
        d = self.d
        top_y, height = self.top_y, self.band_height

        # Cut M2's isolated p-well out of the n-well band, over its deep n-well
        band = db.Region(db.DBox(3.5, top_y - 0.3, self.nwell_right, top_y + height + 1.9).to_itype(0.001))
        band += db.Region(db.DBox(*self.mpu_well).to_itype(0.001))
        hole = db.Region(db.DBox(*self.hole).to_itype(0.001))
        d.region(NWELL, band - hole)
        x1, y1, x2, y2 = self.hole
        d.box(DNWELL, x1 - 1.03, y1 - 1.03, x2 + 1.03, y2 + 1.03)
        d.box(NWELL, *self.mmp_well)




def main():
    parser = argparse.ArgumentParser(description="Draw the Tavbuf core")
    parser.add_argument("--schematic", default=str(ROOT / "cells/tavbuf_core.spice"))
    parser.add_argument("--out", default=str(ROOT / "build/gds/tavbuf_core.gds"))
    args = parser.parse_args()

    print(f"layout: reading {args.schematic}")
    devices = read_schematic(args.schematic, "tavbuf_core")
    plan = Floorplan(devices)
    drawing = plan.build()

    drawing.check_drawn(devices)

    # Report the drawn fingers and junctions
    entries = []
    for mos in plan.parts.values():
        nf, finger, ad, as_, pd, ps = mos.report()
        entries.append((mos.name, f"{mos.rows}x{mos.fingers}x{finger:g}", nf, ad, as_, pd, ps))
    report_fingers(devices, entries)

    drawing.write(args.out)


if __name__ == "__main__":
    main()
