# ==============================================================================
# sky130.py   SKY130 layers, cuts and device generators
# ==============================================================================
from collections import defaultdict

import klayout.db as db

# ------------------------------------------------------------------------------
# GDS layers
# ------------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":  (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li":    (67, 20), "mcon": (67, 44), "m1":   (68, 20),
    "via1":  (68, 44), "m2":    (69, 20), "via2": (69, 44), "m3":   (70, 20),
    "via3":  (70, 44), "m4":    (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc":   (95, 20), "lvtn":  (125, 44), "capm": (89, 44),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# cut: size, space, inset from the overlap of the two layers (x, y)
CUTS = {
    "licon": (0.17, 0.17, 0.00, 0.00),
    "mcon":  (0.17, 0.19, 0.00, 0.00),
    "via1":  (0.15, 0.17, 0.055, 0.085),
    "via2":  (0.20, 0.20, 0.085, 0.085),
    "via3":  (0.20, 0.20, 0.09, 0.09),
}
STACK = {("m2", "m3"): "via2", ("m3", "m4"): "via3"}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ------------------------------------------------------------------------------
# Drawing with nets
# ------------------------------------------------------------------------------
class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {k: self.layout.layer(*v) for k, v in LAYERS.items()}
        self.text = {k: self.layout.layer(*v) for k, v in TEXT.items()}
        self.nets = defaultdict(list)
        self.wide = set()               # nets whose row buses span the row
        self.reach = {}                 # x range a short bus must still reach
        self.sides = (set(), set())     # nets kept at the two ends of a bus stack

    def box(self, layer, x0, y0, x1, y1, net=None):
        b = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.index[layer]).insert(b)
        if net:
            self.nets[layer].append((net, b))
        return b

    def cuts(self, layer, x0, y0, x1, y1):
        """Fill a box with the largest centred array of cuts."""
        size, space, ix, iy = CUTS[layer]
        count = []
        for lo, hi, inset in ((x0, x1, ix), (y0, y1, iy)):
            n = int((hi - lo - 2 * inset + space + 1e-6) // (size + space))
            count.append(max(n, 0))
        nx, ny = count
        if not nx or not ny:
            return 0
        sx = snap((x0 + x1 - nx * size - (nx - 1) * space) / 2)
        sy = snap((y0 + y1 - ny * size - (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x = sx + i * (size + space)
                y = sy + j * (size + space)
                self.box(layer, x, y, x + size, y + size)
        return nx * ny

    def label(self, layer, net, x, y):
        self.top.shapes(self.text[layer]).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))

    def join(self, lower, upper):
        """Cut wherever two shapes of one net cross on adjacent metals."""
        cut = STACK[(lower, upper)]
        uppers = defaultdict(list)
        for net, b in self.nets[upper]:
            uppers[net].append(b)
        done = set()
        for net, a in self.nets[lower]:
            for b in uppers[net]:
                o = a & b
                if o.empty() or o.width() <= 0 or o.height() <= 0:
                    continue
                key = (o.left, o.bottom, o.right, o.top)
                if key not in done:
                    done.add(key)
                    self.cuts(cut, o.left, o.bottom, o.right, o.top)

    def write(self, path):
        self.layout.write(path)


# ------------------------------------------------------------------------------
# MOS row geometry
# ------------------------------------------------------------------------------
SD = 0.36           # contacted source or drain
GAP = 0.50          # between diffusion islands
BUS = 0.40          # met2 bus height
PITCH = 0.60        # bus pitch
STRIP = 0.26        # met1 on a source or drain
CAP_TOP = 0.20      # diffusion to the gate contact bar
BAR = 0.33          # gate contact bar height


def orient(fingers):
    """Order each finger's source and drain so neighbours share diffusion."""
    out = []
    for gate, a, b, w, l in fingers:
        if out and out[-1][2] == b and out[-1][3:] == (w, l):
            a, b = b, a
        out.append((gate, a, b, w, l))
    return out


def row_width(fingers):
    """Drawn width of a row of fingers, islands and gaps included."""
    x, prev = 0.0, None
    for g, a, b, w, l in orient(fingers):
        if prev != (a, w, l):
            x += (GAP if prev else 0.0) + SD
        x += l + SD
        prev = (b, w, l)
    return x


def mos_row(cv, x0, ybase, kind, fingers, body, lvt=False, span=None):
    """Draw one row of fingers (gate, left net, right net, w, l) from ybase up.
    Buses below the diffusion carry sources and drains, buses above carry the
    gates, and a tap strip at the bottom ties the body. Returns the top y."""
    fingers = orient(fingers)
    w = max(f[3] for f in fingers)
    sd_nets = []
    gate_nets = []
    for g, a, b, _, _ in fingers:
        for n in (a, b):
            if n not in sd_nets:
                sd_nets.append(n)
        if g not in gate_nets:
            gate_nets.append(g)

    # buses of the two sides of a pair at opposite ends of the stack
    def apart(net):
        return 0 if net in cv.sides[0] else 2 if net in cv.sides[1] else 1
    sd_nets.sort(key=apart)
    gate_nets.sort(key=apart)

    def slots(nets):
        """Slot of each bus; an empty slot parts the two sides if they touch."""
        out, k = {}, 0
        for i, n in enumerate(nets):
            if i and apart(nets[i - 1]) == 0 and apart(n) == 2:
                k += 1
            out[n] = k
            k += 1
        return out, k
    sd_slot, sd_count = slots(sd_nets)
    g_slot, g_count = slots(gate_nets)

    # vertical plan
    tap_mid = ybase + 0.205
    bus_low = tap_mid + 0.2 + 0.45 + 0.2           # centre of the lowest bus
    sd_bus = {n: bus_low + (sd_count - 1 - k) * PITCH for n, k in sd_slot.items()}
    y0 = bus_low + (sd_count - 1) * PITCH + 0.2 + 0.35
    y1 = y0 + w
    bar0 = y1 + CAP_TOP
    bar1 = bar0 + BAR
    g_bus = {n: bar1 + 0.35 + 0.2 + k * PITCH for n, k in g_slot.items()}
    top = bar1 + 0.35 + g_count * PITCH

    # horizontal plan: source/drain regions and gates
    x = x0
    regions = []                                     # (x, net)
    gates = []                                       # (x, net)
    islands = []
    prev = None
    for g, a, b, fw, l in fingers:
        if prev != (a, fw, l):
            if prev is not None:
                islands[-1][1] = x
                x += GAP
            islands.append([x, None, fw])
            regions.append((x, a, fw))
            x += SD
        gates.append((x, g, l))
        x += l
        regions.append((x, b, fw))
        x += SD
        prev = (b, fw, l)
    islands[-1][1] = x
    xa, xb = span or (x0, x)

    # diffusion, implants, well
    for i0, i1, fw in islands:
        cv.box("diff", i0, y0, i1, y0 + fw)
    imp = "nsdm" if kind == "n" else "psdm"
    cv.box(imp, x0 - 0.125, y0 - 0.125, x - 0.0 + 0.125, y1 + 0.125)
    if lvt:
        cv.box("lvtn", x0 - 0.18, y0 - 0.18, x + 0.18, y1 + 0.18)

    # sources and drains
    for rx, net, fw in regions:
        cx = rx + SD / 2
        n = cv.cuts("licon", cx - 0.085, y0 + 0.06, cx + 0.085, y0 + fw - 0.06)
        span = n * 0.34 - 0.17
        ly0 = (2 * y0 + fw - span) / 2 - 0.085
        ly1 = (2 * y0 + fw + span) / 2 + 0.085
        cv.box("li", cx - 0.085, ly0, cx + 0.085, ly1)
        cv.cuts("mcon", cx - 0.085, ly0 + 0.04, cx + 0.085, ly1 - 0.04)
        yb = sd_bus[net]
        cv.box("m1", cx - STRIP / 2, yb - BUS / 2, cx + STRIP / 2, ly1 + 0.02)
        cv.cuts("via1", cx - STRIP / 2, yb - BUS / 2, cx + STRIP / 2, yb + BUS / 2)

    # gates, grouped where neighbours share a gate net
    groups = []
    for gx, g, l in gates:
        if groups and groups[-1][2] == g and gx - groups[-1][1] <= SD + 1e-6:
            groups[-1][1] = gx + l
        else:
            groups.append([gx, gx + l, g])
    for gx, g, l in gates:
        cv.box("poly", gx, y0 - 0.13, gx + l, y1 + 0.13)
    for gx0, gx1, g in groups:
        c = (gx0 + gx1) / 2
        bx0, bx1 = min(gx0, c - 0.135), max(gx1, c + 0.135)
        cv.box("poly", bx0, bar0, bx1, bar1)
        for gx, _, l in gates:
            if gx0 <= gx < gx1:
                cv.box("poly", gx, y1, gx + l, bar0)
        n = cv.cuts("licon", bx0 + 0.05, bar0 + 0.08, bx1 - 0.05, bar1 - 0.08)
        span = n * 0.17 + (n - 1) * 0.17
        lx0, lx1 = c - span / 2 - 0.085, c + span / 2 + 0.085
        cv.box("li", lx0, bar0 + 0.08, lx1, bar1 - 0.08)
        m = cv.cuts("mcon", lx0, bar0 + 0.08, lx1, bar1 - 0.08)
        mspan = m * 0.17 + (m - 1) * 0.19
        cv.box("m1", c - mspan / 2 - 0.06, bar0 + 0.035, c + mspan / 2 + 0.06, bar1 - 0.035)
        yb = g_bus[g]
        for sx in stubs(gx0, gx1):
            cv.box("m1", sx - STRIP / 2, bar0 + 0.035, sx + STRIP / 2, yb + BUS / 2)
            cv.cuts("via1", sx - STRIP / 2, yb - BUS / 2, sx + STRIP / 2, yb + BUS / 2)
    cv.box("npc", x0 - 0.1, bar0 - 0.02, x + 0.1, bar1 + 0.02)

    # buses: across the row for outside nets, else only as far as needed
    def reach(net):
        if net in cv.wide:
            return xa, xb
        lo, hi = cv.reach.get(net, (x0, x))
        return min(lo, x0), max(hi, x)
    for net, yb in list(sd_bus.items()) + list(g_bus.items()):
        x_lo, x_hi = reach(net)
        cv.box("m2", x_lo, yb - BUS / 2, x_hi, yb + BUS / 2, net)

    # body tap, and a well no larger than its tap
    t0, t1 = reach(body)
    tap(cv, t0, tap_mid, t1, kind, body)
    if kind == "p":
        cv.box("nwell", t0 - 0.4, tap_mid - 0.6, t1 + 0.4, y1 + 0.4)
    cv.well_top = y1 + 0.4
    return top


def stubs(x0, x1):
    """Gate stub positions, one every 6 um of a gate bar."""
    n = max(1, int((x1 - x0) // 6.0) + 1)
    return [snap(x0 + (x1 - x0) * (i + 0.5) / n) for i in range(n)]


def tap(cv, x0, ymid, x1, kind, net):
    """Substrate or well tap strip with its met2 bus."""
    cv.box("tap", x0, ymid - 0.205, x1, ymid + 0.205)
    imp = "psdm" if kind == "n" else "nsdm"
    cv.box(imp, x0 - 0.125, ymid - 0.33, x1 + 0.125, ymid + 0.33)
    n = cv.cuts("licon", x0 + 0.12, ymid - 0.085, x1 - 0.12, ymid + 0.085)
    span = n * 0.34 - 0.17
    c = (x0 + x1) / 2
    cv.box("li", c - span / 2 - 0.085, ymid - 0.085, c + span / 2 + 0.085, ymid + 0.085)
    m = cv.cuts("mcon", c - span / 2, ymid - 0.085, c + span / 2, ymid + 0.085)
    mspan = m * 0.36 - 0.19
    cv.box("m1", c - mspan / 2 - 0.06, ymid - 0.17, c + mspan / 2 + 0.06, ymid + 0.17)
    cv.cuts("via1", c - mspan / 2, ymid - 0.17, c + mspan / 2, ymid + 0.17)
    cv.box("m2", x0, ymid - BUS / 2, x1, ymid + BUS / 2, net)


# ------------------------------------------------------------------------------
# MIM capacitor
# ------------------------------------------------------------------------------
def mim(cv, x, y, w, l, top=None, bottom=None, plate=True):
    """capm of w by l at (x, y), top plate cut to met4, met3 plate unless the
    caller draws a shared one. Returns the met3 plate box."""
    cv.box("capm", x, y, x + w, y + l)
    cv.cuts("via3", x + 0.14 - 0.09, y + 0.14 - 0.09, x + w - 0.14 + 0.09, y + l - 0.14 + 0.09)
    cv.box("m4", x, y, x + w, y + l, top)
    if plate:
        return cv.box("m3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14, bottom)
