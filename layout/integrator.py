# ==============================================================================
# integrator.py   stage-1 integrator layout, drawn with klayout.db
# ==============================================================================
import sys

from sky130 import Canvas, mim, mos_row, row_width, snap

# ------------------------------------------------------------------------------
# OTA1 devices: name, type, w, l, m, drain, gate, source, body
# ------------------------------------------------------------------------------
OTA1 = """
XMR1   n    4    2     5  ref1  IREF  VSS   VSS
XMR1C  n    4    1     1  IREF  VBNC  ref1  VSS
XMS1   n    4    2     5  sink1 IREF  VSS   VSS
XMS1C  n    4    1     1  VBP   VBNC  sink1 VSS
XMP1C  plvt 8    0.5   4  VBP   VBPC  pref1 VDD
XMP1   plvt 8    1     4  pref1 VBP   VDD   VDD
XMS3   n    4    2     5  sink3 IREF  VSS   VSS
XMS3C  n    4    1     1  VBT   VBNC  sink3 VSS
XMP4C  plvt 8    0.75  5  VBT   VBPC  pref4 VDD
XMP4   p    5    2     8  pref4 VBT   VDD   VDD
XMS2   n    2    2     5  sink2 IREF  VSS   VSS
XMS2C  n    2    1     1  VBPC  VBNC  sink2 VSS
XMP2   plvt 1.5  1     1  VBPC  VBPC  VDD   VDD
XMST   nlvt 4    0.5   1  VDD   IREF  VBNC  VSS
XSU1   p    1    0.5   1  VBNC  su    VDD   VDD
XSU2   plvt 1    0.5   1  su    VBP   VDD   VDD
XSU3   n    0.42 8     1  su    IREF  VSS   VSS
XMP3   plvt 8    1     2  pref3 VBP   VDD   VDD
XMP3C  plvt 8    0.5   2  VBNC  VBPC  pref3 VDD
XMN2   n    0.5  2     1  VBNC  VBNC  VSS   VSS
XMT    plvt 8    1   160  tail  VBP   VDD   VDD
XMIP   plvt 10   0.35 32  dinp  INP   tail  VDD
XMIN   plvt 10   0.35 32  dinn  INN   tail  VDD
XMICP  plvt 10   0.5  14  foldn VSS   dinp  VDD
XMICN  plvt 10   0.5  14  foldp VSS   dinn  VDD
XMTP   p    5    2    80  topp  VBT   VDD   VDD
XMTN   p    5    2    80  topn  VBT   VDD   VDD
XMCPP  plvt 8    1.5  60  OUTP  VBPC  topp  VDD
XMCPN  plvt 8    1.5  60  OUTN  VBPC  topn  VDD
XMCNP  n    4    1    14  OUTP  VBNC  foldp VSS
XMCNN  n    4    1    14  OUTN  VBNC  foldn VSS
XMBP   n    4    2    92  foldp IREF  VSS   VSS
XMBN   n    4    2    92  foldn IREF  VSS   VSS
XMBCP  n    4    2    62  foldp CMI   VSS   VSS
XMBCN  n    4    2    62  foldn CMI   VSS   VSS
XSRP1N nlvt 1    0.15  1  crpo  P2    VCM   VSS
XSRP1P plvt 2    0.35  1  crpo  P2B   VCM   VDD
XSRN1N nlvt 1    0.15  1  crno  P2    VCM   VSS
XSRN1P plvt 2    0.35  1  crno  P2B   VCM   VDD
XSRP2  nlvt 1    0.15  1  crpi  P2    IREF  VSS
XSRN2  nlvt 1    0.15  1  crni  P2    IREF  VSS
XSRP2P plvt 2    0.35  1  crpi  P2B   IREF  VDD
XSRN2P plvt 2    0.35  1  crni  P2B   IREF  VDD
XSCP1N nlvt 1    0.15  1  crpo  P1    OUTP  VSS
XSCP1P plvt 2    0.35  1  crpo  P1B   OUTP  VDD
XSCN1N nlvt 1    0.15  1  crno  P1    OUTN  VSS
XSCN1P plvt 2    0.35  1  crno  P1B   OUTN  VDD
XSCP2  nlvt 1    0.15  1  crpi  P1    CMO   VSS
XSCN2  nlvt 1    0.15  1  crni  P1    CMO   VSS
XSCP2P plvt 2    0.35  1  crpi  P1B   CMO   VDD
XSCN2P plvt 2    0.35  1  crni  P1B   CMO   VDD
"""

# OTA1 capacitors: name, w, top, bottom
OTA1_CAPS = """
XCSP   8    OUTP  CMO
XCSN   8    OUTN  CMO
XCRP   11.4 crpo  crpi
XCRN   11.4 crno  crni
"""

# OTA1 rows, from the summing nodes up; "ABBA" interdigitates two devices
OTA1_ROWS = [
    ("XMIP XMIN", "ABBA"),
    ("XMICP XMICN", "ABBA"),
    ("XMT", ""),
    ("XMR1 XMS1 XMS3 XMS2 XMR1C XMS1C XMS3C XMS2C XMN2 XSU3", ""),
    ("XMST", ""),
    ("XMBP XMBN", "ABBA"),
    ("XMBCP XMBCN", "ABBA"),
    ("XMCNP XMCNN", "ABBA"),
    ("XSRP1N XSRN1N XSRP2 XSRN2 XSCP1N XSCN1N XSCP2 XSCN2", ""),
    ("XSRP1P XSRN1P XSRP2P XSRN2P XSCP1P XSCN1P XSCP2P XSCN2P", ""),
    ("XMCPP XMCPN", "ABBA"),
    ("XMTP XMTN XMP4 XSU1", "ABBA"),
    ("XMP4C XMP1 XMP3 XMP2 XMP1C XMP3C XSU2", ""),
]

OTA1_PORTS = {"INP": "SUMP", "INN": "SUMN"}

# ------------------------------------------------------------------------------
# Integrator switches and loads
# ------------------------------------------------------------------------------
SWITCHES = """
XTRP   n    4   0.15  1  TSP   P1E   VCMI  VSS
XTRN   n    4   0.15  1  TSN   P1E   VCMI  VSS
XTSP   n    24  0.15  1  TSP   P2E   SUMN  VSS
XTSN   n    24  0.15  1  TSN   P2E   SUMP  VSS
"""
DAC = {
    "P": """
XDPU   p    30  0.15  1  BSP   YPB   VREFP VDD
XDPZN  nlvt 15  0.15  1  BSP   YZ    VCM   VSS
XDPZP  plvt 60  0.35  1  BSP   YZB   VCM   VDD
XDPD   n    15  0.15  1  BSP   YN    VREFN VSS
""",
    "N": """
XDNU   p    30  0.15  1  BSN   YNB   VREFP VDD
XDNZN  nlvt 15  0.15  1  BSN   YZ    VCM   VSS
XDNZP  plvt 60  0.35  1  BSN   YZB   VCM   VDD
XDND   n    15  0.15  1  BSN   YP    VREFN VSS
""",
}
LOAD_CAP = 27.0                                       # XCLP, XCLN

BOOTSTRAP = """
XMS    n    20  0.15  1  OUT   G     IN    VSS
XMB0   n    2   0.15  1  BOT   CLKB  VSS   VSS
XMT    p    4   0.15  1  TOP   G     VDD   TOP
XMG1   n    4   0.15  1  G     VDD   GX    VSS
XMG2   n    4   0.15  1  GX    CLKB  VSS   VSS
XMON   p    4   0.15  1  G     PG    TOP   TOP
XMIN   n    4   0.15  1  BOT   G     IN    VSS
XMPG   p    1   0.15  1  PG    CLK   VDD   VDD
XMK    n    1   0.15  1  PG    CLK   BOT   VSS
XMH    n    1   0.15  1  PG    G     BOT   VSS
"""
BOOT_CAP = 14.0                                       # XCB
BOOT_ROWS = ["XMB0 XMG2 XMG1 XMIN XMK XMH XMS", "XMT XMON", "XMPG"]

# ------------------------------------------------------------------------------
# Capacitor array: 14 by 7 units, active in the inner 12 by 5
# ------------------------------------------------------------------------------
# Each column holds one capacitor and the right half mirrors the left, so every
# capacitor has its centroid at the array centre. The dummy rows are shorted to
# their column's plates and the end columns to VSS.
UNIT = 6.92
UNIT_PITCH = 8.40                                     # 1.2 um between plates
GROUPS = {"CIP": ("SUMN", "FBP"), "CIN": ("SUMP", "FBN"),
          "CSP": ("TSP", "BSP"), "CSN": ("TSN", "BSN")}
HALF = ["CIP", "CIN", "CSP", "CSN", "CIN", "CIP"]
COLUMNS = ["DUMMY"] + HALF + HALF[::-1] + ["DUMMY"]
ROWS = 7

TRACK = 0.80                                          # met3 track pitch
MAX_FINGER = 8.0                                      # keeps diffusion near its tap


def table(text, ports=None, prefix=""):
    """Parse a device table; map ports and prefix inner nets. A device wider
    than MAX_FINGER is drawn as equal fingers, which LVS merges."""
    ports = ports or {}
    devices = {}
    for line in text.strip().splitlines():
        f = line.split()
        name, kind, w, l, m = f[0], f[1], float(f[2]), float(f[3]), int(f[4])
        k = -(-w // MAX_FINGER)
        while abs(w / k * 200 - round(w / k * 200)) > 1e-6:
            k += 1
        w, m = w / k, m * int(k)
        nets = [ports.get(n, prefix + n if prefix and n not in ("VDD", "VSS") else n) for n in f[5:9]]
        devices[name] = dict(kind=kind, w=w, l=l, m=m, d=nets[0], g=nets[1], s=nets[2], b=nets[3])
    return devices


def fingers(devices, names, pattern):
    """Finger list (gate, drain, source, w, l) of devices in one row."""
    devs = [devices[n] for n in names.split()]
    if pattern == "ABBA":
        a, b = devs[:2]
        left = {id(a): a["m"], id(b): b["m"]}
        seq = []
        for i in range((a["m"] + 1) // 2):
            for d in [a, b, b, a] if i % 2 == 0 else [b, a, a, b]:
                if left[id(d)]:
                    seq.append(d)
                    left[id(d)] -= 1
        seq += [d for d in devs[2:] for _ in range(d["m"])]
    else:
        seq = [d for d in devs for _ in range(d["m"])]
    return [(d["g"], d["d"], d["s"], d["w"], d["l"]) for d in seq], devs[0]


def split(fs, width):
    """Break a finger list into the fewest rows of equal length, a multiple of
    four fingers, that each fit in width."""
    for count in range(1, len(fs) + 1):
        per = -(-len(fs) // count)
        per += -per % 4 if per > 4 else 0
        rows = [fs[i:i + per] for i in range(0, len(fs), per)]
        if all(row_width(r) <= width for r in rows):
            return rows
    raise ValueError("a finger is wider than its row")


# ------------------------------------------------------------------------------
# Placement helpers
# ------------------------------------------------------------------------------
def stack(cv, x0, span, y, rows):
    """Draw rows (kind, fingers, body, lvt) upward; join wells of one body."""
    prev = None
    for kind, fs, body, lvt in rows:
        if prev:
            pkind, pbody, ptop = prev
            if kind == "p" and pkind == "p" and pbody == body:
                cv.box("nwell", span[0] - 0.4, cv.well_top - 0.1, span[1] + 0.4, y + 0.3)
                y += 0.3
            elif kind != pkind or kind == "p":
                y += 1.6
            else:
                y += 0.3
        top = mos_row(cv, x0, y, kind, fs, body, lvt, span)
        prev = (kind, body, top)
        y = top
    return y


def rows_of(devices, spec, width):
    """Rows (kind, fingers, body, lvt) for a list of (names, pattern)."""
    out = []
    for names, pattern in spec:
        fs, first = fingers(devices, names, pattern)
        kind = first["kind"]
        for part in split(fs, width):
            out.append((kind[0], part, first["b"], kind.endswith("lvt")))
    return out


def extent(cv, net, lo, hi):
    """Lowest and highest met2 of a net between lo and hi, at least 1 um."""
    ys = [(b.bottom, b.top) for n, b in cv.nets["m2"] if n == net and lo <= b.bottom <= hi]
    return at_least(min(y[0] for y in ys), max(y[1] for y in ys))


def at_least(y0, y1, length=1.0):
    """Grow a span about its centre to a minimum length."""
    grow = max(0.0, length - (y1 - y0)) / 2
    return y0 - grow, y1 + grow


def linked(rows):
    """Nets with buses in more than one place, in order of first use."""
    seen, out = {}, []
    for i, (_, fs, body, _) in enumerate(rows):
        places = {(i, "g", g) for g, *_ in fs} | {(i, "sd", n) for f in fs for n in f[1:3]}
        places.add((i, "tap", body))
        for i_, kind, net in sorted(places):
            seen.setdefault(net, set()).add((i_, kind))
    for net, where in seen.items():
        if len(where) > 1:
            out.append(net)
    return out


def plan(cv, x, nets, caps):
    """Track x from x on for each inner net, then two for each cap; the short
    buses of those nets must reach their tracks."""
    xs = {}
    for net in nets:
        xs.setdefault(net, []).append(snap(x))
        x += TRACK
    places = []
    for w, top, bottom in caps:
        xb, xt = snap(x), snap(x + TRACK)
        xs.setdefault(bottom, []).append(xb)
        xs.setdefault(top, []).append(xt)
        places.append((w, top, bottom, xb, xt))
        x = xb - 0.6 + w + 2.2
    for net, x in xs.items():
        cv.reach[net] = (min(x) - 0.4, max(x) + 0.4)
    return xs, places


def draw_tracks(cv, xs, lo, hi):
    """Each planned track from the lowest to the highest bus of its net."""
    for net, xlist in xs.items():
        y0, y1 = extent(cv, net, lo, hi)
        for x in xlist:
            cv.box("m3", x - 0.2, y0, x + 0.2, y1, net)


def cap_over(cv, place, rows, ycap):
    """A MIM cap above its two tracks, which rise from the highest bus of
    their nets: bottom plate through met2, top plate through met4."""
    w, top, bottom, xb, xt = place
    for net, x in ((bottom, xb), (top, xt)):
        cv.box("m3", x - 0.2, extent(cv, net, *rows)[1] - 0.4, x + 0.2, ycap - 1.4, net)
    x = xb - 0.6
    mim(cv, x, ycap, w, w, top)
    cv.box("m3", x - 0.14, ycap - 1.0, x + w + 0.14, ycap + w + 0.14, bottom)
    cv.box("m2", xb - 0.3, ycap - 1.8, xb + 0.3, ycap - 0.4, bottom)
    cv.box("m4", xt - 0.3, ycap - 1.8, xt + 0.3, ycap + 0.5, top)
    return ycap + w + 0.14


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
# side tracks from the edge in, with the regions each serves (bottom, top):
# clocks outside, supplies next to the array
LEFT = ["P1E:T", "P1EB:T", "P1:BT", "P1B:BT", "P2:T", "P2B:T", "YPB:B", "YZ:B", "YZB:B", "YN:B",
        "VREFP:B", "VREFN:B", "VCM:BT", "VCMI:T", "IREF:T", "INP:B", "BSP:B", "VDD:BT", "VSS:BT"]
RIGHT = ["P2E:T", "P2EB:T", "P1:B", "P1B:B", "YNB:B", "YZ:B", "YZB:B", "YP:B",
         "VREFP:B", "VREFN:B", "VCM:B", "INN:B", "BSN:B", "VDD:BT", "VSS:BT"]
PORTS = ("VDD VSS INP INN VREFP VREFN VCM VCMI IREF P1 P1B P1E P1EB P2 P2B P2E P2EB "
         "YP YPB YZ YZB YN YNB OUTP OUTN FBP FBN CMO CMI").split()
TOP_BUSES = ["SUMN", "TSP", "TSN", "SUMP"]       # TSP joins SUMN in P2, TSN joins SUMP
BOTTOM_BUSES = ["VSS", "FBP", "FBN", "BSP", "BSN"]


def draw():
    cv = Canvas("integrator")
    sides = [[e.split(":") for e in LEFT], [e.split(":") for e in RIGHT]]
    cv.wide = {net for side in sides for net, _ in side}
    # the two halves of the differential path, whose buses are kept apart
    cv.sides = ({"SUMN", "TSP", "dinn", "foldp", "topp", "OUTP", "crpo", "crpi"},
                {"SUMP", "TSN", "dinp", "foldn", "topn", "OUTN", "crno", "crni"})
    margin = max(len(LEFT), len(RIGHT)) * TRACK + 0.6
    array_w = (len(COLUMNS) - 1) * UNIT_PITCH + UNIT + 0.28
    risers = 1.6 + len(TOP_BUSES) * TRACK
    XL = 0.0
    XA = XL + margin + risers + 0.4
    XR = XA + array_w + risers + 0.4 + margin
    XM = (XL + XR) / 2
    shared = [n for n, _ in sides[0] if n in {m for m, _ in sides[1]}]
    ties = len(shared) * TRACK + 0.4

    # bottom blocks: bootstrap and DAC of each side
    ybot = ties
    tops = []
    for side, (x0, x1) in (("P", (XL, XM - 1.2)), ("N", (XM + 1.2, XR))):
        ports = {"CLK": "P1", "CLKB": "P1B", "IN": "IN" + side, "OUT": "BS" + side}
        boot = table(BOOTSTRAP, ports, "BS" + side + "/")
        boot.update(table(DAC[side]))
        inner = (x0 + margin + 0.4, x1 - 0.4) if side == "P" else (x0 + 0.4, x1 - margin - 0.4)
        spec = [(BOOT_ROWS[0] + " " + ("XDPD" if side == "P" else "XDND"), ""),
                ("XDPZN" if side == "P" else "XDNZN", ""),
                (BOOT_ROWS[1], ""),
                (BOOT_ROWS[2] + " " + ("XDPU" if side == "P" else "XDNU"), ""),
                ("XDPZP" if side == "P" else "XDNZP", "")]
        rows = rows_of(boot, spec, inner[1] - inner[0] - 1.0)
        p = "BS" + side + "/"
        cv.reach = {}
        xs, places = plan(cv, inner[0] + 1.0, [n for n in linked(rows) if n.startswith(p)],
                          [(BOOT_CAP, p + "TOP", p + "BOT")])
        ytop = stack(cv, inner[0] + 0.5, (x0, x1), ybot, rows)
        draw_tracks(cv, xs, ybot, ytop)
        tops.append(cap_over(cv, places[0], (ybot, ytop), ytop + 2.0))
    ybuses = max(tops) + 1.5

    # bottom-plate buses
    for k, net in enumerate(BOTTOM_BUSES):
        y = ybuses + k * 1.5
        cv.box("m2", XL, y, XR, y + 1.0, net)
    YA = ybuses + len(BOTTOM_BUSES) * 1.5 + 1.6

    # capacitor array
    for c, group in enumerate(COLUMNS):
        x = XA + c * UNIT_PITCH
        cx = x + 0.14 + UNIT / 2
        units = [(YA + r * UNIT_PITCH) for r in range(ROWS)]
        if group == "DUMMY":
            cv.box("m3", x, ybuses, x + UNIT + 0.28, units[-1] + UNIT + 0.28, "VSS")
            for y in units:
                mim(cv, x + 0.14, y + 0.14, UNIT, UNIT, plate=False)
            cv.box("m4", cx - 1.0, YA - 1.0, cx + 1.0, units[-1] + UNIT)
            cv.cuts("via3", cx - 1.0, YA - 1.0, cx + 1.0, YA - 0.05)
            continue
        top, bottom = GROUPS[group]
        cv.box("m3", x, ybuses, x + UNIT + 0.28, units[-2] + UNIT + 0.28, bottom)
        # bottom dummy, shorted to the bottom plate
        mim(cv, x + 0.14, units[0] + 0.14, UNIT, UNIT, plate=False)
        cv.box("m4", cx - 1.0, YA - 1.0, cx + 1.0, units[0] + 1.0)
        cv.cuts("via3", cx - 1.0, YA - 1.0, cx + 1.0, YA - 0.05)
        for y in units[1:-1]:
            mim(cv, x + 0.14, y + 0.14, UNIT, UNIT, top)
        # top dummy, shorted to the top plate
        yd = units[-1]
        mim(cv, x + 0.14, yd + 0.14, UNIT, UNIT, plate=False)
        cv.box("m3", x, yd, x + UNIT + 0.28, yd + UNIT + 0.28 + 1.0)
        cv.cuts("via3", cx - 1.0, yd + UNIT + 0.33, cx + 1.0, yd + UNIT + 1.28)
        cv.box("m4", cx - 1.0, units[1], cx + 1.0, yd + UNIT + 1.6 + len(TOP_BUSES) * 1.5 + 1.5, top)
    array_top = YA + (ROWS - 1) * UNIT_PITCH + UNIT + 0.28

    # top-plate buses, nested so each rises at its own ends
    XB = XA + array_w
    y = array_top + 1.0 + 0.4
    riser = {}
    for k, net in enumerate(TOP_BUSES):
        d = 1.6 + (len(TOP_BUSES) - 1 - k) * TRACK
        cv.box("m3", XA - d - 0.2, y, XB + d + 0.2, y + 1.0, net)
        riser[net] = (XA - d, XB + d, y + 0.5)
        y += 3.0 if net == "TSP" else 1.5
    ytop_region = y + 0.5

    # switches and OTA1
    devices = table(SWITCHES)
    devices.update(table(OTA1, OTA1_PORTS))
    spec = [("XTRP XTRN XTSP XTSN", "")] + OTA1_ROWS
    rows = rows_of(devices, spec, XB - XA + 1.0)
    cv.reach = {}
    for net, (xl, xr, yb) in riser.items():
        cv.reach[net] = (xl - 0.4, xr + 0.4)
    caps = [(float(w), top, bottom) for _, w, top, bottom in (c.split() for c in OTA1_CAPS.strip().splitlines())]
    caps += [(LOAD_CAP, "OUTP", "VSS"), (LOAD_CAP, "OUTN", "VSS")]
    inner_nets = [n for n in linked(rows) if n not in cv.wide and n not in riser]
    xs, places = plan(cv, XA + 0.4, inner_nets, caps)
    for net, (xl, xr, yb) in riser.items():
        cv.reach[net] = (xl - 0.4, xr + 0.4)
    yota = stack(cv, XA - 0.5, (XL, XR), ytop_region, rows)
    draw_tracks(cv, {n: x for n, x in xs.items() if n in inner_nets}, ytop_region, yota)
    assert max(max(x) for x in xs.values()) < XB + 1.0, "OTA1 tracks overflow"

    # summing-node and top-plate risers end at their last bus
    for net, (xl, xr, yb) in riser.items():
        yr = max(b.top for n, b in cv.nets["m2"] if n == net)
        for x in (xl, xr):
            cv.box("m3", x - 0.2, yb - 0.5, x + 0.2, yr, net)

    # CMFB and load capacitors above OTA1
    ycap = yota + 2.0
    ytop = max(cap_over(cv, place, (ytop_region, yota), ycap) for place in places)
    yend = ytop + 1.0

    # side tracks span their buses in the regions they serve; ties join sides
    region = {"B": (0.0, YA), "T": (ytop_region - 1.0, yend)}
    tie = {net: 0.4 + k * TRACK for k, net in enumerate(shared)}
    for net, y in tie.items():
        cv.box("m4", XL, y - 0.2, XR, y + 0.2, net)
    for entries, x, step in ((sides[0], XL + 0.4, TRACK), (sides[1], XR - 0.4, -TRACK)):
        for i, (net, serves) in enumerate(entries):
            xt = x + i * step
            ys = [y for n, b in cv.nets["m2"] if n == net
                  and any(region[r][0] <= b.bottom <= region[r][1] for r in serves)
                  for y in (b.bottom, b.top)]
            ys += [tie[net] - 0.2, tie[net] + 0.2] if net in tie else []
            y0, y1 = at_least(min(ys), max(ys)) if ys else (yend - 2.0, yend)
            cv.box("m3", xt - 0.2, y0, xt + 0.2, y1, net)

    # port labels, each on one met3 or met2 shape of its net
    for net in PORTS:
        shapes = [b for n, b in cv.nets["m3"] if n == net] or [b for n, b in cv.nets["m2"] if n == net]
        b = shapes[0]
        layer = "m3" if b in [s for n, s in cv.nets["m3"] if n == net] else "m2"
        cv.label(layer, net, b.center().x, b.center().y)

    cv.join("m2", "m3")
    cv.join("m3", "m4")
    return cv


if __name__ == "__main__":
    draw().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/integrator.gds")
