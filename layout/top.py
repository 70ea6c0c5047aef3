"""gustwake and gustwake_dual: the tops, assembled from the drawn blocks (gdstk, references).

One channel (switches, preamp, trim DAC, latch) is drawn by `channel` in a frame that may be
mirrored in x; the bias sits on the channel's right. Channel, bottom to top on the preamp's axis
x = 0: the input switches (pins up), the preamp turned 180 degrees (gates down, MIM capacitors
up), the latch (inputs down). The trim DAC stands turned on its side right of the preamp: code
pins down its left edge into the code gap, OP/ON out of its top edge, VBD out of its right edge
to the bias. Layers: m2 code lines down the code gap to the bottom edge; m3 GP/GN; m4 INP/INN,
the OP/ON branch from the trim DAC and the vertical supply straps; m5 the OP/ON risers over the
capacitors, VBT and the horizontal supply straps. Ports: INP, INN, CAL, the code and IBIAS at
the bottom edge; VDD, VSS, CLK, PD, OUTP, OUTN at the top edge. gustwake_dual: channel A, the
bias, and channel B the mirror image of A about the bias's axis, where VBT and VBD are fed.
Units are um.
"""
import math
import os

import gdstk

import kit

LEAVES = ("bias", "inswitch", "preamp", "trimdac", "latch")

# orientations as matrices (x, y) -> (a x + b y, c x + d y)
OR = {"R0": (1, 0, 0, 1), "R180": (-1, 0, 0, -1), "MX": (-1, 0, 0, 1), "MY": (1, 0, 0, -1),
      "T": (0, 1, 1, 0)}

# --- channel frame (the preamp's axis is x = 0; the bottom edge is y = 0)
YSW = 57.565          # switches' pin edge (their cell's bottom at y = 0)
YP = 103.7            # preamp origin: bottom edge 63.7, top edge 156.0
YL = 163.4            # latch origin: inputs at its bottom edge, 163.025
YTOP = 191.5          # top edge
XT, YT = 27.83, 108.175   # trim DAC origin (turned): x 27.83..79.4, y 60.35..156.0
XG = 88.4             # bias origin x; its VBD pin level with the trim DAC's
YB = YT - 47.245      # bias origin y: VBD level with the trim DAC's VBD
XS_VDD = (-26.0, -24.0)   # left supply straps (m4), 2 um: 13 mA at 6.8 mA/um, a few mA peak
XS_VSS = (-30.0, -28.0)
XS_GAP = (80.4, 82.4)     # VSS strap (m4) in the bias gap, between trim DAC and bias
X_AX = XG + 41.7525       # the bias's axis (the two-channel top's)
Y5_VSS_B, Y5_VDD_B = (2.0, 5.0), (8.0, 11.0)        # horizontal supply straps (m5), 3 um
Y5_VDD_T, Y5_VSS_T = (182.0, 185.0), (187.0, 190.0)
Y_VBT = 146.0         # VBT across the channel (m5), its shields 3.3 um either side
Y_PD, Y_CLK = 176.0, 179.0    # PD and CLK across the top (m3)
CODES = ("TM5", "TM4", "TM3", "TS", "CAL", "TM0", "TM1", "TM2")   # up the trim DAC's edge
X_CODE0, P_CODE = 27.2, 0.6   # code columns from the trim DAC's edge leftwards


def leaf_cells(workdir):
    """Each block drawn by its own script; its device cells renamed with its name (two blocks
    may each have a gw_sw)."""
    import importlib
    cells = {}
    for name in LEAVES:
        top = importlib.import_module(name).build(os.path.join(workdir, "dev_gustwake_" + name))
        for dep in top.dependencies(True):
            dep.name = f"{top.name}_{dep.name}"
        cells[name] = top
    return cells


def pins(cell):
    """{port: (layer, box)} of a block, in its own coordinates."""
    names = {v[0]: k for k, v in kit.PIN.items()}
    boxes = [(p.layer, p.bounding_box()) for p in cell.polygons if p.datatype == 16]
    out = {}
    for lab in cell.labels:
        if lab.texttype != 5:
            continue
        x, y = lab.origin
        for layer, ((a, b), (c, d)) in boxes:
            if layer == lab.layer and a - 1e-6 <= x <= c + 1e-6 and b - 1e-6 <= y <= d + 1e-6:
                out[lab.text] = (names[layer], (a, b, c, d))
    return out


class Frame:
    """Draws in the top cell through x -> x0 + sx * x (sx = -1: the mirror image)."""

    def __init__(self, cell, x0=0.0, sx=1):
        self.cell, self.x0, self.sx = cell, x0, sx

    def X(self, x):
        return self.x0 + self.sx * x

    def rect(self, layer, x0, y0, x1, y1):
        return kit.rect(self.cell, layer, self.X(x0), y0, self.X(x1), y1)

    def via(self, lo, hi, x0, y0, x1, y1):
        kit.via(self.cell, lo, hi, self.X(x0), y0, self.X(x1), y1)

    def label(self, name, layer, x0, y0, x1, y1):
        a, b = sorted((self.X(x0), self.X(x1)))
        kit.label(self.cell, name, layer, a, y0, b, y1)

    def text(self, name, layer, x, y):
        kit.text(self.cell, name, layer, self.X(x), y)

    def place(self, cell, x, y, orient):
        """A block at (x, y) in the frame; returns its pins in frame coordinates."""
        a, b, c, d = OR[orient]
        fa, fb = self.sx * a, self.sx * b           # the frame's mirror, applied after
        refl = fa * d - fb * c < 0
        rot = math.atan2(c, fa)
        self.cell.add(gdstk.Reference(cell, (kit.snap(self.X(x)), kit.snap(y)), rotation=rot,
                                      x_reflection=refl))
        out = {}
        for name, (layer, (x0, y0, x1, y1)) in pins(cell).items():
            xs = [x + a * px + b * py for px, py in ((x0, y0), (x1, y1))]
            ys = [y + c * px + d * py for px, py in ((x0, y0), (x1, y1))]
            out[name] = (layer, (min(xs), min(ys), max(xs), max(ys)))
        return out


def stack5(f, lo, x, y, w=1.6):
    """From `lo` up to m5 at (x, y): a 0.5 um stack to m4, then a w x w via4 pad (m5.1 width;
    part of a longer m5 wire, for m5's 4 um2 area)."""
    if lo != "m4":
        f.via(lo, "m4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    f.via("m4", "m5", x - w / 2, y - w / 2, x + w / 2, y + w / 2)


def channel(f, cells, sfx="", ports=True):
    """One channel in frame f, its ports suffixed sfx; ports=False: CLK and PD are another
    channel's ports, and reach this one by m3 (Y_CLK, Y_PD). Returns the trim DAC's and latch's pins."""
    sw = f.place(cells["inswitch"], 0.0, YSW, "MY")
    pre = f.place(cells["preamp"], 0.0, YP, "R180")
    lat = f.place(cells["latch"], 0.0, YL, "MX")
    tdac = f.place(cells["trimdac"], XT, YT, "T")
    box = lambda p, n: p[n][1]

    # --- GP, GN: m2 up from the switches, m3 out to the pair's gate columns (mirror images)
    y_g = 59.7
    for n in ("GP", "GN"):
        x0, y0, x1, _ = box(sw, n)
        xs = (x0 + x1) / 2
        xp = sum(box(pre, n)[::2]) / 2
        f.rect("m2", x0, y0, x1, y_g + 0.2)
        f.via("m2", "m3", xs - 0.25, y_g - 0.25, xs + 0.25, y_g + 0.25)
        f.rect("m3", xs, y_g - 0.2, xp, y_g + 0.2)
        f.rect("m3", xp - 0.4, y_g - 0.2, xp + 0.4, box(pre, n)[1])
        f.text(n + sfx, "m3", xp, y_g)

    # --- INP, INN: up to m4 beside the switches' edge, down over them to the bottom edge
    y_i = 58.6
    for n in ("INP", "INN"):
        x0, y0, x1, _ = box(sw, n)
        xs = (x0 + x1) / 2
        f.rect("m2", x0, y0, x1, y_i)
        f.via("m2", "m4", xs - 0.25, y_i - 0.25, xs + 0.25, y_i + 0.25)
        f.rect("m4", xs - 0.25, 0.5, xs + 0.25, y_i)
        f.label(n + sfx, "m4", xs - 0.25, 0.0, xs + 0.25, 0.5)

    # --- preamp VDD: m2 down, m4 across from the left strap to the trim DAC's VDD rail
    y_v = (61.2, 62.2)
    f.rect("m2", -1.4, y_v[0], 1.4, box(pre, "VDD")[1])
    f.via("m2", "m4", -1.4, y_v[0], 1.4, y_v[1])
    f.rect("m4", XS_VDD[0], y_v[0], XT + 0.7, y_v[1])
    f.via("m1", "m4", XT + 0.2, y_v[0], XT + 0.7, y_v[1])       # trim DAC VDD rail (m1)

    # --- OP, ON: risers (m5) from the preamp's output columns over its capacitors; the trim
    # DAC's pair (m4) tees into them; m4 jogs into the latch's inputs
    y_tee = {"OP": 157.6, "ON": 159.6}
    y_jog = 161.6
    for n in ("OP", "ON"):
        x0, y0, x1, y1 = box(pre, n)
        xp = (x0 + x1) / 2
        xl = sum(box(lat, n)[::2]) / 2
        f.rect("m4", xp - 0.6, y0 - 0.4, xp + 0.6, y1)          # via4 enclosure at the column
        f.via("m4", "m5", xp - 0.8, y0 - 0.4, xp + 0.8, y0 + 1.2)
        f.rect("m5", xp - 0.8, y0 - 0.4, xp + 0.8, y_jog + 0.8)
        for yy in (y_tee[n], y_jog):
            f.via("m4", "m5", xp - 0.8, yy - 0.8, xp + 0.8, yy + 0.8)
        # latch input: m4 jog, stack to m2, m2 up into the pin
        f.rect("m4", xl, y_jog - 0.25, xp, y_jog + 0.25)
        f.via("m2", "m4", xl - 0.25, y_jog - 0.25, xl + 0.25, y_jog + 0.25)
        lx0, ly0, lx1, _ = box(lat, n)
        f.rect("m2", lx0, y_jog, lx1, ly0 + 0.2)
        # trim DAC branch: m3 up from its pin, m4 to the riser
        tx0, ty0, tx1, ty1 = box(tdac, n)
        xt = (tx0 + tx1) / 2
        f.rect("m3", tx0, ty0, tx1, y_tee[n] + 0.25)
        f.via("m3", "m4", xt - 0.25, y_tee[n] - 0.25, xt + 0.25, y_tee[n] + 0.25)
        f.rect("m4", xp, y_tee[n] - 0.25, xt + 0.25, y_tee[n] + 0.25)
        f.text(n + sfx, "m4", (xp + xt) / 2, y_tee[n])

    # --- VBT: m2 from the preamp's tail gate up between its capacitors and out under the OP
    # capacitor's grounded plate, VSS m2 either side; up to m5 in the code gap
    x0, y0, x1, y1 = box(pre, "VBT")
    f.rect("m2", x0, y1, x1, Y_VBT + 0.4)
    f.rect("m2", x0, Y_VBT - 0.4, 24.8, Y_VBT + 0.4)
    f.rect("m2", -1.6, y1 + 1.5, -1.0, Y_VBT + 2.4)                       # beside the riser
    f.rect("m2", 1.0, y1 + 1.5, 1.6, Y_VBT - 1.6)
    f.rect("m2", -1.6, Y_VBT + 1.6, 1.6, Y_VBT + 2.4)                     # over its top
    for yy in (Y_VBT - 2.4, Y_VBT + 1.6):
        f.rect("m2", 1.0, yy, 26.0, yy + 0.8)
        f.via("m2", "m3", 20.7, yy, 21.3, yy + 0.8)     # to the plate (VSS) outside the MIM (capm.8)
    stack5(f, "m2", 24.0, Y_VBT)
    f.text("VBT", "m2", 12.0, Y_VBT)

    # --- codes and CAL: m2 columns down the code gap to the bottom edge, each from its pin
    for k, n in enumerate(CODES):
        tx0, ty0, tx1, ty1 = box(tdac, n)
        xc = X_CODE0 - k * P_CODE
        yc = (ty0 + ty1) / 2
        f.rect("m2", xc - 0.13, yc - 0.13, tx0 + 0.3, yc + 0.13)
        f.rect("m2", xc - 0.13, 0.6, xc + 0.13, yc + 0.13)
        f.label(n + sfx, "m2", xc - 0.13, 0.0, xc + 0.13, 0.6)
    # switches' CAL (m1, right edge) across under the code columns
    x_cal = X_CODE0 - CODES.index("CAL") * P_CODE
    cx0, cy0, cx1, cy1 = box(sw, "CAL")
    f.rect("m1", cx0, cy0, x_cal + 0.2, cy1)
    f.via("m1", "m2", x_cal - 0.2, cy0 - 0.02, x_cal + 0.2, cy1 + 0.02)

    # --- supplies: left straps (m4) full height, each block's rails out to them on m1. The
    # latch draws a few mA for under 1 ns: the straps (m4 2 um, 13.6 mA at 6.8 mA/um; m5 3 um,
    # 30 mA) and the m1 taps (1.5 um, 4.2 mA at 2.8 mA/um, DC limits) keep a wide margin
    f.rect("m4", XS_VDD[0], 0.0, XS_VDD[1], YTOP)
    f.rect("m4", XS_VSS[0], 0.0, XS_VSS[1], YTOP)

    def tap(rail, p, x_edge):
        """The rail's end (m1) out past the block's edge, 1.5 um wide from there to its strap."""
        xs = XS_VDD if rail == "VDD" else XS_VSS
        x0, y0, x1, y1 = box(p, rail)
        yc = (y0 + y1) / 2
        f.rect("m1", x_edge, y0, x0 + 0.2, y1)
        f.rect("m1", xs[0], yc - 0.75, x_edge, yc + 0.75)
        f.via("m1", "m4", xs[0], yc - 0.75, xs[1], yc + 0.75)
    tap("VDD", sw, -6.5)
    tap("VSS", sw, -6.5)
    tap("VSS", lat, -5.0)
    tap("VDD", lat, -5.0)
    for yy in (80.0, 100.0, 120.0):                                   # preamp ring (VSS)
        f.rect("m1", XS_VSS[0], yy, -15.8, yy + 1.5)
        f.via("m1", "m4", XS_VSS[0], yy, XS_VSS[1], yy + 1.5)
    # trim DAC VSS rail (m1, bottom edge): down to m4, to the gap strap
    y_tv = (57.5, 58.5)
    f.rect("m1", 75.0, y_tv[0], 76.0, YT - 47.45)
    f.via("m1", "m4", 75.0, y_tv[0], 76.0, y_tv[1])
    f.rect("m4", 75.0, y_tv[0], XS_GAP[1], y_tv[1])
    # horizontal straps (m5) reach the left straps here; the build extends them
    for ys, xs in ((Y5_VSS_B, XS_VSS), (Y5_VDD_B, XS_VDD), (Y5_VDD_T, XS_VDD), (Y5_VSS_T, XS_VSS)):
        f.via("m4", "m5", xs[0], ys[0], xs[1], ys[1])
    for ys in (Y5_VSS_B, Y5_VSS_T):
        f.via("m4", "m5", XS_GAP[0], ys[0], XS_GAP[1], ys[1])
    for yy in (Y_VBT - 3.3, Y_VBT + 3.3):                           # VBT shields at the gap strap
        f.via("m4", "m5", XS_GAP[0], yy - 0.8, XS_GAP[1], yy + 0.8)

    # --- latch CLK and PD: m2 up (to the top edge where they are ports), PD by m3 to the bias
    # gap; the outputs m2 up to the top edge
    y_edge = YTOP - 0.6 if ports else None
    cx0, cy0, cx1, cy1 = box(lat, "CLK")
    f.rect("m1", cx0, cy0, 8.8, cy1)
    f.via("m1", "m2", 8.4, cy0 - 0.02, 8.8, cy1 + 0.02)
    f.rect("m2", 8.47, Y_CLK if not ports else cy0, 8.73, y_edge or cy1)
    px0, py0, px1, py1 = box(lat, "PD")
    f.rect("m1", px0, py0, 10.2, py1)
    f.via("m1", "m2", 9.8, py0 - 0.02, 10.2, py1 + 0.02)
    f.rect("m2", 9.87, Y_PD, 10.13, y_edge or py1)
    f.via("m2", "m3", 9.75, Y_PD - 0.25, 10.25, Y_PD + 0.25)
    f.rect("m3", 9.75, Y_PD - 0.2, 83.0, Y_PD + 0.2)
    for n in ("OUTP", "OUTN"):
        ox0, oy0, ox1, oy1 = box(lat, n)
        f.rect("m2", ox0, oy1 - 0.2, ox1, YTOP - 0.6)
        f.label(n + sfx, "m2", ox0, YTOP - 0.6, ox1, YTOP)
    return {"tdac": tdac, "lat": lat}


def bias_pins(f, cells):
    """The bias placed right of the channel; its pins; IBIAS down the gap to the bottom edge, PD
    up the gap to the channel's PD line, VDD and VSS (m4) down to the bottom straps."""
    b = f.place(cells["bias"], XG, YB, "R0")
    box = lambda n: b[n][1]
    ix0, iy0, ix1, iy1 = box("IBIAS")
    f.rect("m1", 84.0, iy0, ix1, iy1)
    f.via("m1", "m2", 84.0, iy0 - 0.03, 84.4, iy1 + 0.03)
    f.via("m2", "m3", 83.95, iy0 - 0.15, 84.45, iy1 + 0.15)
    f.rect("m3", 84.0, 0.6, 84.4, iy1)
    f.label("IBIAS", "m3", 84.0, 0.0, 84.4, 0.6)
    px0, py0, px1, py1 = box("PD")
    f.rect("m1", 82.6, py0, px1, py1)
    f.via("m1", "m2", 82.6, py0 - 0.02, 83.0, py1 + 0.02)
    f.rect("m2", 82.6, py0 - 0.9, 83.0, py1)
    f.via("m2", "m3", 82.55, py0 - 0.9, 83.05, py0 - 0.4)
    f.rect("m3", 82.6, py0 - 0.9, 83.0, Y_PD + 0.2)
    for n, ys in (("VDD", Y5_VDD_B), ("VSS", Y5_VSS_B)):
        x0, y0, x1, y1 = box(n)
        f.via("m1", "m4", x0, y0, x1, y1)
        f.rect("m4", x0, ys[0], x1, y1)
        f.via("m4", "m5", x0, ys[0], x1, ys[1])
    return b


def vbd_single(f, ch, b):
    """VBD: m2 from the trim DAC, m1 into the bias's pin; VSS m2 either side, tied to the gap
    strap."""
    t = ch["tdac"]["VBD"][1]
    vx0, vy0, vx1, vy1 = b["VBD"][1]
    yv = (vy0 + vy1) / 2
    f.rect("m2", t[0], yv - 0.2, XG - 0.4, yv + 0.2)
    f.via("m1", "m2", XG - 0.8, vy0 - 0.02, XG - 0.4, vy1 + 0.02)
    f.rect("m1", XG - 0.8, vy0, vx1, vy1)
    f.text("VBD", "m2", (t[2] + XS_GAP[0]) / 2, yv)
    for s in (-1, 1):
        ys = yv + s * 1.1
        f.rect("m2", t[2] + 0.2, ys - 0.2, XG - 0.2, ys + 0.2)
        f.via("m2", "m4", XS_GAP[0] + 0.6, ys - 0.25, XS_GAP[0] + 1.1, ys + 0.25)


def vbt_single(f, b):
    """VBT: the bias's pin up to m5, m5 up and left to the code gap; VSS m5 either side."""
    tx0, ty0, tx1, ty1 = b["VBT"][1]
    xv, yb = (tx0 + tx1) / 2, (ty0 + ty1) / 2
    f.via("m1", "m2", tx0, ty0 - 0.02, tx1, ty1 + 0.02)
    f.via("m2", "m4", xv - 0.25, yb - 0.25, xv + 0.25, yb + 0.25)
    f.via("m4", "m5", xv - 0.8, yb - 0.8, xv + 0.8, yb + 0.8)
    f.rect("m5", xv - 0.8, yb - 0.8, xv + 0.8, Y_VBT + 0.8)
    f.rect("m5", 23.2, Y_VBT - 0.8, xv + 0.8, Y_VBT + 0.8)
    f.rect("m5", 22.0, Y_VBT - 4.1, xv - 2.5, Y_VBT - 2.5)          # inner shield
    f.rect("m5", xv - 4.1, yb - 0.8, xv - 2.5, Y_VBT - 2.5)
    f.rect("m5", 22.0, Y_VBT + 2.5, xv + 4.1, Y_VBT + 4.1)          # outer shield
    f.rect("m5", xv + 2.5, yb - 0.8, xv + 4.1, Y_VBT + 4.1)


def straps(f, x1):
    """The four horizontal m5 straps from the left straps to x1; supply pins at the top edge."""
    for ys in (Y5_VSS_B, Y5_VDD_B, Y5_VDD_T, Y5_VSS_T):
        f.rect("m5", XS_VSS[0], ys[0], x1, ys[1])
    f.label("VDD", "m4", XS_VDD[0], YTOP - 1.0, XS_VDD[1], YTOP)
    f.label("VSS", "m4", XS_VSS[0], YTOP - 1.0, XS_VSS[1], YTOP)


def build_single(workdir):
    cells = leaf_cells(workdir)
    top = gdstk.Cell("gustwake")
    f = Frame(top, -XS_VSS[0])            # origin at the lower left corner
    ch = channel(f, cells)
    b = bias_pins(f, cells)
    vbd_single(f, ch, b)
    vbt_single(f, b)
    f.rect("m4", XS_GAP[0], 0.0, XS_GAP[1], YTOP)                 # gap strap (VSS)
    straps(f, XG + 83.505)
    # ports at the top edge over the latch
    f.label("CLK", "m2", 8.47, YTOP - 0.6, 8.73, YTOP)
    f.label("PD", "m2", 9.87, YTOP - 0.6, 10.13, YTOP)
    return top


def build_dual(workdir):
    """Channel A left of the bias, channel B its mirror image about the bias's axis; VBT and VBD
    driven from the axis by shielded stubs, so both channels' lines are of equal length."""
    cells = leaf_cells(workdir)
    top = gdstk.Cell("gustwake_dual")
    x0 = -XS_VSS[0]
    fa = Frame(top, x0)
    fb = Frame(top, x0 + 2 * X_AX, -1)
    cha = channel(fa, cells, "_A")
    channel(fb, cells, "_B", ports=False)
    b = bias_pins(fa, cells)
    xb = 2 * X_AX                       # frame A's x of B's mirror line end (x -> xb - x)

    # VBD: m4 bar from A's trim DAC to B's, VSS m4 either side; fed at the axis by a stub from
    # the bias's pin (m1, m2 down the gap, m4 under the bar's level)
    t = cha["tdac"]["VBD"][1]
    yv = 108.675
    xs = 80.15                          # the bar's end, in the bias gap
    for f in (fa, fb):
        f.rect("m2", t[0], yv - 0.25, xs + 0.25, yv + 0.25)
        f.via("m2", "m4", xs - 0.25, yv - 0.25, xs + 0.25, yv + 0.25)
        f.rect("m4", XS_GAP[0], 0.0, XS_GAP[1], yv - 0.85)            # gap strap, open for
        f.rect("m4", XS_GAP[0], yv + 0.85, XS_GAP[1], YTOP)           # the bar
    fa.rect("m4", xs - 0.25, yv - 0.25, xb - xs + 0.25, yv + 0.25)
    fa.rect("m4", XS_GAP[0], yv + 0.85, xb - XS_GAP[0], yv + 1.35)    # upper shield
    y_st = 104.0
    for x_a, x_b in ((XS_GAP[0], X_AX - 1.1), (X_AX + 1.1, xb - XS_GAP[0])):
        fa.rect("m4", x_a, yv - 1.35, x_b, yv - 0.85)                 # lower shield, open at the axis
    vx0, vy0, vx1, vy1 = b["VBD"][1]
    xp = 86.0
    fa.rect("m1", xp - 0.2, vy0, vx1, vy1)
    fa.via("m1", "m2", xp - 0.2, vy0 - 0.02, xp + 0.2, vy1 + 0.02)
    fa.rect("m2", xp - 0.2, y_st, xp + 0.2, vy1)
    fa.via("m2", "m4", xp - 0.25, y_st - 0.25, xp + 0.25, y_st + 0.25)
    fa.rect("m4", xp - 0.25, y_st - 0.25, X_AX + 0.25, y_st + 0.25)
    fa.rect("m4", X_AX - 0.25, y_st - 0.25, X_AX + 0.25, yv)
    fa.text("VBD", "m4", X_AX, y_st)
    for s in (-1, 1):                             # VSS m2 either side of the stub's m2
        fa.rect("m2", xp + 0.8 * s - 0.2, y_st - 1.35, xp + 0.8 * s + 0.2, vy0 - 0.3)
        fa.via("m2", "m4", xp + 0.8 * s - 0.25, y_st - 1.35, xp + 0.8 * s + 0.25, y_st - 0.85)
    fa.rect("m4", XS_GAP[1], y_st - 1.35, X_AX + 1.35, y_st - 0.85)   # the stub's shields
    fa.rect("m4", X_AX + 0.85, y_st - 1.35, X_AX + 1.35, yv - 0.85)
    fa.rect("m4", XS_GAP[1], y_st + 0.85, X_AX - 0.85, y_st + 1.35)
    fa.rect("m4", X_AX - 1.35, y_st + 0.85, X_AX - 0.85, yv - 0.85)

    # VBT: m5 bar between both code gaps, VSS m5 either side; the stub from the bias's pin up
    # over the bias, left to the axis and up into the bar, shielded alike
    tx0, ty0, tx1, ty1 = b["VBT"][1]
    xv, ybp = (tx0 + tx1) / 2, (ty0 + ty1) / 2
    fa.via("m1", "m2", tx0, ty0 - 0.02, tx1, ty1 + 0.02)
    fa.via("m2", "m4", xv - 0.25, ybp - 0.25, xv + 0.25, ybp + 0.25)
    fa.via("m4", "m5", xv - 0.8, ybp - 0.8, xv + 0.8, ybp + 0.8)
    ys = Y_VBT - 8.2                    # its outer shield meets the bar's
    fa.rect("m5", 23.2, Y_VBT - 0.8, xb - 23.2, Y_VBT + 0.8)            # bar
    fa.rect("m5", 22.0, Y_VBT + 2.5, xb - 22.0, Y_VBT + 4.1)            # upper shield
    fa.rect("m5", 22.0, Y_VBT - 4.1, X_AX - 2.5, Y_VBT - 2.5)           # lower shield, open
    fa.rect("m5", X_AX + 2.5, Y_VBT - 4.1, xb - 22.0, Y_VBT - 2.5)      # at the axis
    fa.rect("m5", X_AX - 0.8, ys - 0.8, X_AX + 0.8, Y_VBT)             # stub
    fa.rect("m5", X_AX - 0.8, ys - 0.8, xv + 0.8, ys + 0.8)
    fa.rect("m5", xv - 0.8, ybp - 0.8, xv + 0.8, ys + 0.8)
    fa.rect("m5", X_AX - 4.1, ys - 4.1, X_AX - 2.5, Y_VBT - 2.5)        # its inner shield
    fa.rect("m5", X_AX - 4.1, ys - 4.1, xv - 2.5, ys - 2.5)
    fa.rect("m5", xv - 4.1, ybp - 0.8, xv - 2.5, ys - 2.5)
    fa.rect("m5", X_AX + 2.5, ys + 2.5, X_AX + 4.1, Y_VBT - 2.5)        # its outer shield
    fa.rect("m5", X_AX + 2.5, ys + 2.5, xv + 4.1, ys + 4.1)
    fa.rect("m5", xv + 2.5, ybp - 0.8, xv + 4.1, ys + 4.1)
    fa.text("VBT", "m5", X_AX, ys)

    # CLK and PD: m3 from A's latch to B's; the ports over A's latch
    fa.rect("m2", 8.47, Y_CLK - 0.25, 8.73, YTOP - 0.6)
    fa.via("m2", "m3", 8.35, Y_CLK - 0.25, 8.85, Y_CLK + 0.25)
    fa.rect("m3", 8.35, Y_CLK - 0.2, xb - 8.35, Y_CLK + 0.2)
    fb.via("m2", "m3", 8.35, Y_CLK - 0.25, 8.85, Y_CLK + 0.25)
    fa.rect("m3", 83.0, Y_PD - 0.2, xb - 83.0, Y_PD + 0.2)
    fa.label("CLK", "m2", 8.47, YTOP - 0.6, 8.73, YTOP)
    fa.label("PD", "m2", 9.87, YTOP - 0.6, 10.13, YTOP)
    straps(fa, xb - XS_VSS[0])
    return top
