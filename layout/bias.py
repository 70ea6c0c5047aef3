"""gustwake_bias layout (gdstk; devices from the kit's Magic generators).

Bottom to top: the 36 diode and 36 branch units in one array with a ring of eight dummy devices
(a substrate tap ring round it), their three lines nd, pb, nbd on m3 bars; the two resistor banks, each bar between
dummy bars in the generator's tap ring; one device row (PMOS left in an n-well on the VDD rail,
NMOS right on the VSS rail, XMD standing at the right end) with its gates and drains taken up into
a channel of m1 tracks, one a net; the two MIM capacitors. A bus of m2 risers at the left edge
joins the array's bars and the resistors' heads to the channel. Units are um.
"""
import os

import gdstk

import kit
from kit import END, cut, hwire, rect, stack, strip_to, vwire

NAME = "gustwake_bias"


# --- unit array: 6 columns (a dummy column each side) of 20 rows (a dummy row top and bottom)
UY = 1.25                         # row pitch: poly ends 0.26 apart (poly.2)
NROW = 20
COLS = (0.0, 13.09, 27.38, 40.47, 54.76, 67.85)   # source gaps 0.8 um, drain gaps 2.0 um between strips
X_A = 8.015                       # the left dummy column's centre
SX = 6.145                        # unit strip centre from the unit's centre
GY, DY = 0.33, -0.155             # unit gate contact and diffusion centres from the unit's origin
DCOL_W = round((NROW - 1) * UY + 0.42, 3)    # dummy column: one device over all 20 rows
# dummy row: three gates end to end over columns 1 to 4 (53.09 um), each under the models'
# 20 um bin edge at W = 0.42
DROW_L = (17.7, 17.69, 17.7)
RING = (X_A - 7.515, -1.595, X_A + COLS[-1] + 7.515, (NROW - 1) * UY + 1.615)

# m3 bars above the ring, bottom to top
BAR = {"pb": RING[3] + 0.7, "nd": RING[3] + 1.55, "nbd": RING[3] + 2.4}

# bus risers (m2) at the left edge, from the bars and resistor heads to the channel
BUS = {"nd": 1.2, "nbd": 1.8, "pb": 2.4, "VBD": 3.0}

# resistor banks (rotated a quarter turn: bars along x), guard rings from X_R0
X_R0 = 4.2
Y_RZ = BAR["nbd"] + 0.25 + 0.6 + 1.78
Y_RF = Y_RZ + 3.56 + 0.5

# device row
XMD_W = 20                       # the tail's unit XMD: W / 20 fingers of 20/1 um, as the preamp tail's
Y_RAIL = Y_RF + 1.78 + 1.3       # bottom of the VDD and VSS rails
Y_DB = Y_RAIL + 0.5 + 0.3        # diffusion bottoms
X_P0 = 4.9                       # first PMOS's left edge
GAP = 0.5                        # between device boxes
TRACKS = ["VBT", "pb", "nbd", "nd", "fd", "VBD", "st", "stx", "tcs", "tcb", "pdb", "PD", "IBIAS", "tc"]
TP = 0.45                        # track pitch
PORTS_LEFT = ("IBIAS", "PD", "VBD")


def _mos(gen, w, l, nf=1):
    return (gen, {"w": w, "l": l, "nf": nf, "guard": 0, "topc": 1, "botc": 0,
                  "viasrc": 0, "viadrn": 0, "viagate": 0, "full_metal": 0})


N, NL, NN = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_03v3_nvt"
P, PL, PH = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt"
SPECS = {
    "unit": _mos(N, 0.42, 12),
    "dcol": _mos(N, DCOL_W, 12), "drow0": _mos(N, 0.42, DROW_L[0]), "drow1": _mos(N, 0.42, DROW_L[1]),
    "n05": _mos(N, 0.42, 0.5), "n1": _mos(N, 0.42, 1), "n018": _mos(N, 0.42, 0.18),
    "nfl": _mos(N, 0.84, 1), "nby": _mos(NN, 0.42, 0.5), "xf": _mos(NN, 5, 0.55, 2),
    "sw": _mos(NL, 5, 0.5, 4), "md": _mos(N, 20, 1, XMD_W // 20),
    "p05": _mos(P, 0.42, 0.5), "p1": _mos(P, 0.42, 1), "h018": _mos(PH, 0.42, 0.18),
    "tp": _mos(PL, 1, 8), "mp": _mos(PL, 4, 2, 4), "fe": _mos(P, 2, 0.5, 2),
    "rz": ("sky130_fd_pr__res_high_po_0p35", {"w": 0.35, "l": 19, "nx": 3, "guard": 1}),
    "rf": ("sky130_fd_pr__res_high_po_0p35", {"w": 0.35, "l": 30, "nx": 3, "guard": 1}),
    "cc": ("sky130_fd_pr__cap_mim_m3_1", {"w": 16, "l": 16}),
    "ctm": ("sky130_fd_pr__cap_mim_m3_1", {"w": 10, "l": 10}),
}

# the row, left to right: (name, device, strip nets left to right, gate net, raised by)
PROW = [
    ("XMP", "mp", ("pb", "VDD", "VBT", "VDD", "pb"), "pb", 0),    # A B B A: XMP1 outer, XMP2 inner
    ("XTP", "tp", ("VDD", "tc"), "pb", 0),
    ("XPU", "p05", ("VDD", "pb"), "pdb", 0),
    ("XPI_P", "p05", ("VDD", "pdb"), "PD", 0),
    ("XFE", "fe", ("VDD", "fd", "VDD"), "PD", 0),
    ("XT1P", "p1", ("VDD", "tcb"), "tc", 0),
    ("XT2P", "h018", ("VDD", "tcs"), "tcb", 0),
    ("XSTP1", "h018", ("VDD", "stx"), "PD", 0),
    ("XSTP2", "h018", ("stx", "st"), "tcs", 0),
]
NROW_DEVS = [
    ("XPI_N", "n05", ("VSS", "pdb"), "PD", 0),
    ("XSW", "sw", ("nd", "IBIAS", "nd", "IBIAS", "nd"), "pdb", 0),
    ("XCND", "n05", ("VSS", "nd"), "PD", 0),
    ("XF", "xf", ("nbd", "fd", "nbd"), "nd", 0.6),
    ("XBY", "nby", ("nbd", "VBD"), "st", 0.6),
    ("XCN", "n05", ("VSS", "nbd"), "PD", 0),
    ("XFL", "nfl", ("VSS", "nbd"), "nbd", 0),
    ("XCD", "n05", ("VSS", "VBD"), "PD", 0),
    ("XSTN1", "n018", ("VSS", "st"), "PD", 0),
    ("XSTN2", "n018", ("VSS", "st"), "tcs", 0),
    ("XT2N", "n018", ("VSS", "tcs"), "tcb", 0),
    ("XT1N", "n1", ("VSS", "tcb"), "tc", 0),
    ("XTR", "n05", ("VSS", "tc"), "PD", 0),
    ("XCT", "n05", ("VSS", "VBT"), "PD", 0),
]
NATIVES = ("XF", "XBY")
GAP_NAT = 1.0                    # round the natives' thick-oxide box


class Placed:
    """A generated device placed unrotated at (x, y): strips (S/D li, left to right), gate pads,
    every shape by layer, in top-cell coordinates."""

    def __init__(self, top, cell, x, y):
        kit.place(top, cell, x, y)
        self.cell, self.x, self.y = cell, x, y
        d = self.shapes("diff")
        self.d = (min(b[0] for b in d), min(b[1] for b in d), max(b[2] for b in d), max(b[3] for b in d))
        li = self.shapes("li")
        self.strips = sorted((b for b in li if b[1] <= self.d[1] + 0.05 and b[3] >= self.d[3] - 0.05),
                             key=lambda b: b[0])
        self.gates = sorted((b for b in li if b not in self.strips), key=lambda b: b[0])

    def shapes(self, layer):
        return [(self.x + a, self.y + b, self.x + c, self.y + d) for a, b, c, d in kit.shapes(self.cell, layer)]

    def box(self):
        (a, b), (c, d) = self.cell.bounding_box()
        return (self.x + a, self.y + b, self.x + c, self.y + d)


cx, cy = kit.Dev.cx, kit.Dev.cy


def union(bs):
    return (min(b[0] for b in bs), min(b[1] for b in bs), max(b[2] for b in bs), max(b[3] for b in bs))


class Channel:
    """m1 tracks above the row, one a net: each connection is a gate's li rising to its track
    (mcon) or a strip's m2 drop (via1)."""

    def __init__(self, y0):
        self.y = {n: y0 + k * TP for k, n in enumerate(TRACKS)}
        self.xs = {n: [] for n in TRACKS}
        self.drops = []

    def free(self, x, y):
        """No drop within 0.45 um of x reaches above y."""
        return all(abs(x - xd) > 0.45 or yd < y for xd, yd in self.drops)

    def li(self, top, net, x, ybot):
        yt = self.y[net]
        rect(top, "li", x - 0.13, ybot, x + 0.13, yt + 0.085)
        cut(top, "li", x, yt)
        self.xs[net].append(x)

    def m2(self, top, net, x, ybot):
        yt = self.y[net]
        vwire(top, "m2", x, ybot, yt + END)
        cut(top, "m1", x, yt)
        self.xs[net].append(x)
        self.drops.append((x, yt + END))

    def draw(self, top):
        for n, xs in self.xs.items():
            if xs:
                x0 = 0.0 if n in PORTS_LEFT else min(xs) - END
                hwire(top, "m1", x0, max(xs) + END, self.y[n])


def build(workdir):
    dev = kit.devices(SPECS, os.path.abspath(workdir))   # Magic runs in workdir
    top = gdstk.Cell(NAME)
    array(top, dev)
    ch = Channel(0.0)       # placed once the row's height is known
    row(top, dev, ch)
    resistors(top, dev, ch)
    caps(top, dev, ch)
    ch.draw(top)
    for n in PORTS_LEFT:
        kit.label(top, n, "m1", 0.0, ch.y[n] - 0.13, 0.5, ch.y[n] + 0.13)
    # inner nets that benches probe, named on their tracks
    for n in ("nd", "nbd", "tc", "st"):
        kit.text(top, n, "m1", min(ch.xs[n]), ch.y[n])
    return top


# ------------------------------------------------------------------------------------------------
def array(top, dev):
    """Diode (D) and branch (B) units: column pairs (1, 2) and (3, 4) share their drain gaps; in
    pair (1, 2) rows alternate D B D B from the bottom, in pair (3, 4) B D B D, so both halves
    share one centroid. Dummies, eight devices on VSS: columns 0 and 5 each one device over all 20
    rows, rows 0 and 19 each three gates end to end across columns 1 to 4 (one diffusion), so each
    edge unit sees diffusion and poly at the gaps it sees between units."""
    cell = dev["unit"]
    xs = [X_A + c for c in COLS]
    kit.tap_ring(top, *RING)
    for j in (1, 2, 3, 4):
        for r in range(1, NROW - 1):
            kit.place(top, cell, xs[j], r * UY)
    ytop = (NROW - 1) * UY
    y_col = DY - 0.21 - kit.shapes(dev["dcol"], "diff")[0][1]   # its diffusion bottom on row 0's
    for xc in (xs[0], xs[5]):
        kit.place(top, dev["dcol"], xc, y_col)
        tie(top, (xc - SX, xc + SX), ytop)
    for y in (0.0, ytop):
        x = xs[1] - SX                                           # column 1's left strip
        strips = [x]
        for k, l in enumerate(DROW_L):
            kit.place(top, dev["drow1" if k == 1 else "drow0"], x + 0.145 + l / 2, y)
            x += l + 0.29                                        # strips shared end to end
            strips.append(x)
        tie(top, strips, y)
    rows = [(r, r * UY) for r in range(1, NROW - 1)]
    kit.rect(top, "nsdm", xs[0] - 6.415, -0.49, xs[-1] + 6.415, (NROW - 1) * UY + 0.18)
    # VSS: m1 bars on the source gaps (columns 0|1, 2|3, 4|5), into the ring; none cut down
    # through the dummy rows' gate (gap 2|3, rows 0 and 19)
    for a in (0, 2, 4):
        g = (xs[a] + xs[a + 1]) / 2
        rect(top, "m1", g - 0.53, RING[1] + 0.1, g + 0.53, RING[3] - 0.1)
        for r in range(NROW) if a != 2 else range(1, NROW - 1):
            y = r * UY + DY
            cut(top, "li", g - 0.4, y)
            cut(top, "li", g + 0.4, y)
    # drains: an m1 bar a row across each drain gap, a via1 to nd or pb
    tracks = {}
    for pair, (a, first) in enumerate(((1, "D"), (3, "B"))):
        g = (xs[a] + xs[a + 1]) / 2
        tracks[("nd", pair)], tracks[("pb", pair)] = g - 0.35, g + 0.35
        for r, y in rows:
            kind = first if (r - 1) % 2 == 0 else ("B" if first == "D" else "D")
            yd = y + DY
            cut(top, "li", g - 1.0, yd)
            cut(top, "li", g + 1.0, yd)
            hwire(top, "m1", g - 1.0 - END, g + 1.0 + END, yd)
            cut(top, "m1", tracks[("nd" if kind == "D" else "pb", pair)], yd)
    # gates: a via stack a unit on its column's nbd line
    for j in (1, 2, 3, 4):
        for r, y in rows:
            stack(top, xs[j], y + GY)
        vwire(top, "m2", xs[j], UY + GY - 0.16, BAR["nbd"] + 0.25)
        kit.via(top, "m2", "m3", xs[j] - 0.2, BAR["nbd"] - 0.25, xs[j] + 0.2, BAR["nbd"] + 0.25)
    for (net, pair), x in tracks.items():
        vwire(top, "m2", x, UY + DY - 0.16, BAR[net] + 0.25)
        kit.via(top, "m2", "m3", x - 0.2, BAR[net] - 0.25, x + 0.2, BAR[net] + 0.25)
    # bars, from the bus risers to the last line
    for net, y in BAR.items():
        rect(top, "m3", BUS[net] - 0.25, y - 0.25, xs[4] + 0.6, y + 0.25)
        kit.via(top, "m2", "m3", BUS[net] - 0.2, y - 0.25, BUS[net] + 0.2, y + 0.25)


def tie(top, strips, y):
    """A dummy's strips (x centres) joined to its gate line on li, the row at y."""
    for x in strips:
        rect(top, "li", x - 0.085, y + DY - 0.23, x + 0.085, y + GY + 0.085)
    rect(top, "li", strips[0] - 0.085, y + GY - 0.085, strips[-1] + 0.085, y + GY + 0.085)


# ------------------------------------------------------------------------------------------------
def bank(dev, name, l):
    """A resistor bank cell: the generator's three bars in their tap ring, the outer two (dummies)
    tied to the ring at both heads on li."""
    c = gdstk.Cell(f"gw_{name}_bank")
    c.add(gdstk.Reference(dev[name]))
    ring = [b for b in kit.shapes(dev[name], "li") if b[3] - b[1] < 0.2 and b[2] - b[0] > 2]
    for xb in (-0.83, 0.83):
        for s in (1, -1):
            y0, y1 = sorted((s * (l / 2 + 1.9), s * (l / 2 + 2.6)))
            rect(c, "li", xb - 0.175, y0, xb + 0.175, y1)
    assert len(ring) == 2
    return c


def resistors(top, dev, ch):
    """XRZ (nd to nz) below XRF (VBD to nbd), both rotated so that their bars run along x."""
    import math
    for name, l, y in (("rz", 19, Y_RZ), ("rf", 30, Y_RF)):
        c = bank(dev, name, l)
        h = l / 2 + 2.855                     # half length of the ring
        xc = X_R0 + h
        top.add(gdstk.Reference(c, (kit.snap(xc), kit.snap(y)), rotation=math.pi / 2))
        head = l / 2 + 2.05                   # head pad's outer end from the centre
        if name == "rz":
            # nd: left head to the nd riser; nz: right head up on m3 to XCC
            hwire(top, "m1", BUS["nd"] - END, xc - head + 0.5, y)
            cut(top, "m1", BUS["nd"], y)
            xr = xc + h + 0.6
            hwire(top, "m1", xc + head - 0.5, xr + 0.25, y)
            kit.via(top, "m1", "m3", xr - 0.25, y - 0.25, xr + 0.25, y + 0.25)
            resistors.nz = (xr, y)
            # the ring to the array's ring on m1
            yr = y - 1.57
            cut(top, "li", xc, yr)
            rect(top, "m1", xc - 0.15, RING[3] - 0.25, xc + 0.15, yr + 0.115)
        else:
            # VBD: left head to its riser; nbd: right head down on m3 to the nbd bar
            hwire(top, "m1", BUS["VBD"] - END, xc - head + 0.5, y)
            cut(top, "m1", BUS["VBD"], y)
            xr = xc + h + 0.6
            hwire(top, "m1", xc + head - 0.5, xr + 0.25, y)
            kit.via(top, "m1", "m3", xr - 0.25, y - 0.25, xr + 0.25, y + 0.25)
            rect(top, "m3", xr - 0.25, BAR["nbd"] - 0.25, xr + 0.25, y)
    # the two rings joined on li
    rect(top, "li", X_R0 + 2.0, Y_RZ + 1.55, X_R0 + 4.0, Y_RF - 1.55)
    # bus risers up to the channel
    for net in ("nd", "nbd", "pb"):
        ch.m2(top, net, BUS[net], BAR[net] - 0.25)
    ch.m2(top, "VBD", BUS["VBD"], Y_RF - 0.16)


# ------------------------------------------------------------------------------------------------
def row(top, dev, ch):
    """PMOS (left, n-well, VDD rail) and NMOS (right, VSS rail) in one row, diffusions bottom
    aligned; rail strips down on li, the rest up into the channel."""
    placed = {}
    x = X_P0
    tallest = 0.0
    for group, devs in (("p", PROW), ("n", NROW_DEVS)):
        if group == "n":
            x += 2.5
            x_n0 = x
        for name, kind, nets, gate, raise_ in devs:
            cell = dev[kind]
            (bx0, _), (bx1, _) = cell.bounding_box()
            dy0 = union(kit.shapes(cell, "diff"))[1]
            if name == NATIVES[0]:
                x += GAP_NAT
            pd = Placed(top, cell, x - bx0, Y_DB + raise_ - dy0)
            placed[name] = pd
            tallest = max(tallest, pd.box()[3])
            x = pd.box()[2] + (GAP_NAT if name == NATIVES[-1] else GAP)
            if group == "p":
                x_pend = pd.box()[2]
    x_nend = x - GAP
    ch.__init__(tallest + 0.6)
    y_rail = (Y_RAIL, Y_RAIL + 0.5)
    yr = (y_rail[0] + y_rail[1]) / 2
    for group, devs in (("p", PROW), ("n", NROW_DEVS)):
        rail = "VDD" if group == "p" else "VSS"
        for name, kind, nets, gate, raise_ in devs:
            pd = placed[name]
            assert len(pd.strips) == len(nets), (name, len(pd.strips))
            for s, net in zip(pd.strips, nets):
                if net == rail:
                    strip_to(top, s, yr)
                else:
                    y = pd.d[1] + 0.21 if pd.d[3] - pd.d[1] < 1 else cy(s)
                    stack(top, cx(s), y)
                    ch.m2(top, net, cx(s), y - 0.16)
            g = union(pd.gates)
            rect(top, "li", g[0], g[1], g[2], g[3])              # fingers' gate pads joined
            ch.li(top, gate, cx(g), g[1])
    # implants and markers over each group
    kit.implant_fill(top, [placed[n] for n, *_ in PROW], "psdm")
    kit.implant_fill(top, [placed[n] for n, *_ in NROW_DEVS], "nsdm")
    nat = [placed[n] for n in NATIVES]
    for layer in ("hvi", "hvntm", "lvtn"):
        rect(top, layer, *union([b for p in nat for b in p.shapes(layer)]))
    hv = [placed[n] for n, k, *_ in PROW if k == "h018"]
    rect(top, "hvtp", *union([b for p in hv for b in p.shapes("hvtp")]))
    # rails and the n-well
    kit.tap_rail(top, X_P0 - 0.3, y_rail[0], x_pend + 0.3, y_rail[1], "n")
    nw = union([b for n, *_ in PROW for b in placed[n].shapes("nwell")])
    rect(top, "nwell", X_P0 - 0.5, Y_RAIL - 0.3, x_pend + 0.5, nw[3])
    md = xmd(top, dev, ch, x_nend + 1.6, yr)
    kit.tap_rail(top, x_n0 - 0.3, y_rail[0], md[2] + 0.3, y_rail[1], "p")
    kit.label(top, "VDD", "m1", X_P0 - 0.3, y_rail[0], X_P0 + 1.7, y_rail[1])
    kit.label(top, "VSS", "m1", md[2] - 1.7, y_rail[0], md[2] + 0.3, y_rail[1])
    # the array's ring to the VSS rail on m2, right of the m3 bars
    xv = X_A + COLS[4] + 2.5
    kit.via(top, "m1", "m2", xv - 0.2, RING[3] - 0.5, xv + 0.2, RING[3])
    rect(top, "m2", xv - 0.2, RING[3] - 0.5, xv + 0.2, y_rail[1])
    kit.via(top, "m1", "m2", xv - 0.2, y_rail[0], xv + 0.2, y_rail[1])
    row.x_gap = (x_pend + x_n0) / 2          # between the groups: free of drops
    row.x_n0 = x_n0
    row.top = tallest


def xmd(top, dev, ch, x0, yr):
    """XMD standing at the row's right end: drains and gates on li at its top, drains on the VBT
    track, sources down to the rail; an li-only tap strip at its left (the VBT track crosses it)."""
    cell = dev["md"]
    (bx0, _), _ = cell.bounding_box()
    d0 = union(kit.shapes(cell, "diff"))[1]
    pd = Placed(top, cell, x0 + 1.0 - bx0, Y_DB - d0)
    g = union(pd.gates)
    rect(top, "li", pd.strips[0][0], g[1], pd.strips[-1][2], g[3])    # gate line over the strips' ends
    for k, s in enumerate(pd.strips):
        if k % 2 == 0:
            strip_to(top, s, yr)
        else:
            rect(top, "li", s[0], s[3] - 0.1, s[2], g[3])            # drain up to the gate line
            cut(top, "li", cx(s), ch.y["VBT"])
            ch.xs["VBT"].append(cx(s))
    b = pd.box()
    # tap strip (li only) beside it, joined to the rail on li
    t0, t1 = x0, x0 + 0.5
    ty0, ty1 = Y_RAIL + 0.5, pd.d[3]
    rect(top, "tap", t0, ty0, t1, ty1)
    rect(top, "psdm", t0 - 0.125, ty0 - 0.125, t1 + 0.125, ty1 + 0.125)
    rect(top, "li", t0, Y_RAIL + 0.25, t1, ty1)
    kit.cuts(top, "licon", 0.17, 0.17, t0 + 0.12, ty0 + 0.12, t1 - 0.12, ty1 - 0.12)
    rect(top, "nsdm", *union(pd.shapes("nsdm")))
    # VBT port at the right end of its track
    yv = ch.y["VBT"]
    xe = max(ch.xs["VBT"])
    kit.label(top, "VBT", "m1", xe, yv - 0.13, b[2] + 0.3, yv + 0.13)
    return b


# ------------------------------------------------------------------------------------------------
def caps(top, dev, ch):
    """XCC (nz) and XCTM (tc) above the channel, their bottom plates (m3) abutting and down to the
    VSS rail on m3; top plates (m4) reached from m3 risers that end 1.3 um below the plates."""
    cc, ctm = dev["cc"], dev["ctm"]
    m3 = {k: union(kit.shapes(dev[k], "m3")) for k in ("cc", "ctm")}
    y_plate = ch.y[TRACKS[-1]] + 2.6                # bottom of both m3 plates
    x_nz, y_nz = resistors.nz
    xcc = x_nz + 2.0                                # the nz riser under XCC's top plate
    xct = xcc + m3["cc"][2] - m3["ctm"][0]
    ycc = y_plate - m3["cc"][1]
    yct = y_plate - m3["ctm"][1]
    kit.place(top, cc, xcc, ycc)
    kit.place(top, ctm, xct, yct)
    # nz riser from XRZ's head, tc riser down to its track
    riser(top, x_nz, y_nz, y_plate)
    tp = [b for b in kit.shapes(ctm, "m4") if b[2] - b[0] > 2][0]     # XCTM's top plate
    x_tc = xct + (tp[0] + tp[2]) / 2
    while not ch.free(x_tc, ch.y["tc"] - 0.5):
        x_tc += 0.1
    kit.via(top, "m1", "m3", x_tc - 0.3, ch.y["tc"] - 0.17, x_tc + 0.3, ch.y["tc"] + 0.17)
    ch.xs["tc"].append(x_tc)
    riser(top, x_tc, ch.y["tc"], y_plate)
    # bottom plates to the VSS rail
    xs = row.x_n0 + 0.8
    rect(top, "m3", xs - 0.4, Y_RAIL, xs + 0.4, y_plate + 0.5)
    kit.via(top, "m1", "m3", xs - 0.4, Y_RAIL, xs + 0.4, Y_RAIL + 0.5)


def riser(top, x, y0, y_plate):
    """m3 from y0 to 1.3 um under the plates, via3, m4 up into the top plate."""
    y1 = y_plate - 1.3
    rect(top, "m3", x - 0.25, y0, x + 0.25, y1)
    kit.via(top, "m3", "m4", x - 0.25, y1 - 0.5, x + 0.25, y1)
    rect(top, "m4", x - 0.25, y1 - 0.5, x + 0.25, y_plate + 1.0)
