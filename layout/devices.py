# Shared layout drawing

from pathlib import Path

import klayout.db as db

# layers
DIFF, TAP, NWELL, DNWELL = (65, 20), (65, 44), (64, 20), (64, 18)
POLY, LICON, NPC, RES_MARK = (66, 20), (66, 44), (95, 20), (66, 13)
LI, MCON, MET1, MET1_LABEL = (67, 20), (67, 44), (68, 20), (68, 5)
VIA1, MET2, VIA2, MET3 = (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4 = (70, 44), (71, 20)
NSDM, PSDM, LVTN, RPM = (93, 44), (94, 20), (125, 44), (86, 20)

# Cut size, spacing and enclosure by the metal below and above, in um
CUTS = {
    LICON: (0.17, 0.17, 0.08),
    MCON: (0.17, 0.19, 0.06),
    VIA1: (0.15, 0.17, 0.085),
    VIA2: (0.20, 0.20, 0.085),
    VIA3: (0.20, 0.20, 0.09),
}
TIGHT = {LICON: 0.08, MCON: 0.03, VIA1: 0.055, VIA2: 0.065, VIA3: 0.065}
STACK = [LI, MET1, MET2, MET3, MET4]
STACK_CUT = {(LI, MET1): MCON, (MET1, MET2): VIA1, (MET2, MET3): VIA2, (MET3, MET4): VIA3}

# Diffusion between gates (contact and its two gate spacings), at the row ends, and the gate bar
SD_INNER = 0.28
SD_END = 0.29
BAR_GAP = 0.20
BAR_POLY = 0.27
ROW_GAP = 2 * BAR_GAP + BAR_POLY
HEAD = 0.69
RING_CLEAR = 0.30
TAP_WIDTH = 0.26


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {}
        self.drawn = set()
        self.placed = {}

    def write(self, path):
        """Write the GDS and report the cell's size."""
        out = Path(path)
        out.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(out))
        box = self.top.dbbox()
        print(f"layout: wrote {out}, {box.width():.1f} x {box.height():.1f} um")

    def check_drawn(self, devices):
        """Stop where a schematic device has not been drawn."""
        missing = sorted(set(devices) - self.drawn)
        if missing:
            raise SystemExit(f"layout: not drawn: {' '.join(missing)}")

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.top.shapes(self.layer(spec)).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
        return (x1, y1, x2, y2)

    def region(self, spec, region):
        self.top.shapes(self.layer(spec)).insert(region)

    def label(self, text, x, y):
        self.top.shapes(self.layer(MET1_LABEL)).insert(db.DText(text, snap(x), snap(y)))

    def cuts(self, spec, x1, y1, x2, y2, margin_x=None, margin_y=None):
        """Fill a rectangle with cuts, keeping the enclosure inside it."""
        size, space, margin = CUTS[spec]

        # Take the small enclosure across a narrow wire, keeping the large one along it
        if margin_x is None and margin_y is None:
            margin_x = margin_y = margin
            if x2 - x1 - 2 * margin < size - 1e-6:
                margin_x = TIGHT[spec]
            elif y2 - y1 - 2 * margin < size - 1e-6:
                margin_y = TIGHT[spec]
        margin_x = margin if margin_x is None else margin_x
        margin_y = margin if margin_y is None else margin_y
        pitch = size + space
        width, height = x2 - x1 - 2 * margin_x, y2 - y1 - 2 * margin_y
        columns = int((width - size) / pitch + 1e-6) + 1
        rows = int((height - size) / pitch + 1e-6) + 1
        if width < size - 1e-6 or height < size - 1e-6:
            raise SystemExit(f"no room for {spec} cuts in {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}")
        # Snap the first cut only, so that every pitch stays exact
        left = snap(x1 + (x2 - x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap(y1 + (y2 - y1 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                if self.clear(spec, x, y, size, space):
                    self.box(spec, x, y, x + size, y + size)

    def clear(self, spec, x, y, size, space):
        """Keep a cut unless it lands on or beside one already placed by another join."""
        buckets = self.placed.setdefault(spec, {})
        key = (int(x // 2), int(y // 2))
        for i in (-1, 0, 1):
            for j in (-1, 0, 1):
                for px, py in buckets.get((key[0] + i, key[1] + j), ()):
                    if abs(px - x) < size + space - 1e-6 and abs(py - y) < size + space - 1e-6:
                        return False
        buckets.setdefault(key, []).append((x, y))
        return True

    def via(self, lower, upper, x1, y1, x2, y2):
        """Metal on every layer from lower to upper over the rectangle, with cuts between."""
        first, last = STACK.index(lower), STACK.index(upper)
        for index in range(first, last + 1):
            self.box(STACK[index], x1, y1, x2, y2)
        for index in range(first, last):
            self.cuts(STACK_CUT[(STACK[index], STACK[index + 1])], x1, y1, x2, y2)




def read_schematic(path, cell):
    text = Path(path).read_text().replace("\n+", " ")
    inside = False
    devices = {}
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        low = line.lower()
        if low.split()[:2] == [".subckt", cell]:
            inside = True
            continue
        if low.startswith(".ends"):
            inside = False
        if not inside or not line or line.startswith("*"):
            continue
        words = line.split()
        name = words[0].lower()
        params = dict(w.lower().split("=") for w in words if "=" in w)
        plain = [w for w in words[1:] if "=" not in w]
        if name.startswith("c"):
            print(f"layout: {name} is a wire estimate and is not drawn")
            continue
        devices[name] = {"model": plain[-1], "nodes": plain[:-1],
                         "params": {k: float(v) for k, v in params.items()}}
    return devices


def report_fingers(devices, entries):
    """Print the drawn fingers and junctions of each transistor, for the schematic to model."""
    print("layout: device      W      schematic nf  drawn       nf   ad      as      pd      ps")
    for name, drawn, nf, ad, as_, pd, ps in entries:
        params = devices[name]["params"]
        print(f"layout: {name:11} {params['w']:<6g} {params.get('nf', 1):<13g} {drawn:11} {nf:<4d} "
              f"{ad:<7.4g} {as_:<7.4g} {pd:<7.4g} {ps:<7.4g}")


# devices


def tap_ring(drawing, box, pwell):
    """Tap ring around a box, contacted on li1 and met1, with its outer edge and metal sides."""
    x1, y1, x2, y2 = box
    x1, y1, x2, y2 = x1 - RING_CLEAR, y1 - RING_CLEAR, x2 + RING_CLEAR, y2 + RING_CLEAR
    t = TAP_WIDTH
    sides = [(x1 - t, y1 - t, x2 + t, y1), (x1 - t, y2, x2 + t, y2 + t),
             (x1 - t, y1, x1, y2), (x2, y1, x2 + t, y2)]
    implant = PSDM if pwell else NSDM
    metal = []
    for sx1, sy1, sx2, sy2 in sides:
        drawing.box(TAP, sx1, sy1, sx2, sy2)
        drawing.box(implant, sx1 - 0.125, sy1 - 0.125, sx2 + 0.125, sy2 + 0.125)
        drawing.box(LI, sx1, sy1, sx2, sy2)
        metal.append(drawing.box(MET1, sx1 - 0.015, sy1 - 0.015, sx2 + 0.015, sy2 + 0.015))
    # Contact the sides, keeping clear of the corners
    for sx1, sy1, sx2, sy2 in sides[:2]:
        ring_cuts(drawing, sx1 + 0.4, sy1, sx2 - 0.4, sy2, horizontal=True)
    for sx1, sy1, sx2, sy2 in sides[2:]:
        ring_cuts(drawing, sx1, sy1 + 0.4, sx2, sy2 - 0.4, horizontal=False)
    return (x1 - t, y1 - t, x2 + t, y2 + t), dict(zip(("bottom", "top", "left", "right"), metal))


def ring_cuts(drawing, x1, y1, x2, y2, horizontal):
    size = 0.17
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = int((length - size) / 0.38 + 1e-6) + 1
    start = (length - (count - 1) * 0.38 - size) / 2
    for k in range(count):
        offset = snap(start + k * 0.38)
        if horizontal:
            cx, cy = x1 + offset, (y1 + y2) / 2 - 0.085
        else:
            cx, cy = (x1 + x2) / 2 - 0.085, y1 + offset
        drawing.box(LICON, cx, cy, cx + size, cy + size)
        drawing.box(MCON, cx, cy, cx + size, cy + size)


class Resistor:
    """A res_generic_po bar with contacted heads, current along y, or along x when turned."""

    def __init__(self, drawing, x, y, width, length, turned=False):
        self.d = drawing
        self.width = snap(width)
        self.length = snap(length)
        self.turned = turned
        self.x, self.y = x, y
        rows = 2
        self.head = HEAD
        w, l, h = self.width, self.length, self.head
        self.rect(POLY, 0, 0, w, 2 * h + l)
        self.rect(RES_MARK, 0, h, w, h + l)

        # Contact both heads with two rows of licons, li1, mcons and met1
        self.ends = []
        count = int((w - 0.16 - 0.17) / 0.34 + 1e-6) + 1
        left = snap((w - (count - 1) * 0.34 - 0.17) / 2)
        for near in (h - 0.1 - 0.51, h + l + 0.1):
            for k in range(count):
                for r in range(rows):
                    u, v = left + k * 0.34, snap(near + r * 0.34)
                    self.rect(LICON, u, v, u + 0.17, v + 0.17)
            self.rect(NPC, left - 0.1, near - 0.1, left + (count - 1) * 0.34 + 0.27, near + 0.61)
            self.rect(LI, 0, near, w, near + 0.51)
            metal = self.rect(MET1, 0, near - 0.06, w, near + 0.57)
            drawing.cuts(MCON, *metal)
            self.ends.append(metal)
        self.box = self.map(0, 0, w, 2 * h + l)

    def map(self, u1, v1, u2, v2):
        """Local (across, along) to layout coordinates."""
        if self.turned:
            return (self.x + v1, self.y + u1, self.x + v2, self.y + u2)
        return (self.x + u1, self.y + v1, self.x + u2, self.y + v2)

    def rect(self, layer, u1, v1, u2, v2):
        return self.d.box(layer, *self.map(u1, v1, u2, v2))



CUT_BETWEEN = {(LI, MET1): MCON, (MET1, MET2): VIA1, (MET2, MET3): VIA2, (MET3, MET4): VIA3}


def centre(rect):
    return ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)


def overlap(a, b):
    x1, y1 = max(a[0], b[0]), max(a[1], b[1])
    x2, y2 = min(a[2], b[2]), min(a[3], b[3])
    if x2 <= x1 or y2 <= y1:
        raise SystemExit(f"wires do not overlap: {a} {b}")
    return (x1, y1, x2, y2)


class Wiring:
    """Rectangles of metal and the cuts where two of them overlap."""

    def __init__(self, drawing):
        self.d = drawing

    def rect(self, layer, x1, y1, x2, y2):
        return self.d.box(layer, x1, y1, x2, y2)

    def join(self, lower_layer, lower, upper_layer, upper, **margins):
        """Cuts over the overlap of a rectangle and the one a layer above it."""
        self.d.cuts(CUT_BETWEEN[(lower_layer, upper_layer)], *overlap(lower, upper), **margins)

    def stack(self, lower, upper, x1, y1, x2, y2):
        self.d.via(lower, upper, x1, y1, x2, y2)
        return (x1, y1, x2, y2)

    def pin(self, name, layer, x1, y1, x2, y2):
        """A met1 pad with the port's label, stacked up to the layer that carries the net."""
        self.stack(MET1, layer, x1, y1, x2, y2)
        self.d.label(name, (x1 + x2) / 2, (y1 + y2) / 2)
