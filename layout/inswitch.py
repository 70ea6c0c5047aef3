"""gustwake_inswitch layout (gdstk): three transmission gates and the CAL inverter chain.

Bottom to top: VSS rail; the native NMOS halves (S1 S3 S2) in one thick-oxide region, gate pads
up; a channel with their gate tracks, a VSS p-tap rail, the n-well's VDD rail and the PMOS gate
tracks; the lvt PMOS halves (S1 S3 S2), gate pads down, in an n-tap ring on VDD; the inverters
(columns I3 I4 I2 I1) and the top VSS rail. S1 and S2 are mirror images about x = 0, S3 sits on
it; source and drain run on m2 columns from the NMOS to the PMOS, and INP, GP, GN, INN leave the
bottom edge on m2 of one length. The gate lines come down beside the PMOS on m2. Units are um.
"""
import os

import gdstk

import kit
from kit import END, TW, Dev, cut, hwire, implant_fill, rect, stack, strip_to, tap_rail, text, vwire

NAME = "gustwake_inswitch"


def _logic(gen, w):
    return ("sky130_fd_pr__" + gen, {"w": w, "l": 0.18, "nf": 1, "guard": 0, "topc": 1, "botc": 0,
                                     "viasrc": 0, "viadrn": 0, "viagate": 0, "full_metal": 0})


SPECS = {
    # switch halves: one finger each, m1 on the strips (full metal)
    "sn": ("sky130_fd_pr__nfet_03v3_nvt", {"w": 14, "l": 0.5, "nf": 1, "guard": 0, "topc": 1, "botc": 0}),
    "sp": ("sky130_fd_pr__pfet_01v8_lvt", {"w": 30, "l": 0.35, "nf": 1, "guard": 0, "topc": 0, "botc": 1}),
    "in": _logic("nfet_01v8", 1), "ip": _logic("pfet_01v8", 2), "ih": _logic("pfet_01v8_hvt", 2),
}

# markers of the native devices, one box over the row: hvi, hvntm, lvtn, areaid (low-vt native), nsdm
NATIVE_MARKERS = ("hvi", "hvntm", "lvtn", "areaid_lvn", "nsdm")
PMOS_MARKERS = ("lvtn", "psdm")

XS = 1.6                          # S1 at -XS, S3 at 0, S2 at +XS
XE = 5.8                          # cell half width (rails span -XE..XE)
XVSS = 5.45                       # VSS m2 straps, bottom rail to top rail
RING = (4.4, 4.9)                 # n-tap ring sides (x inner, outer)
# m2 gate lines beside the PMOS (and hops to the rails), x
X_CALE, X_VDDHOP, X_VSSHOP = -2.8, -2.8, -3.4
X_CALF, X_CALD, X_CALB = 2.8, 3.4, 4.0
YN0 = 0.9                         # native diffusion bottom (VSS rail 0 to 0.5)
# inverter columns at 1.1 um (diff.3 at L = 0.18), ordered so that no two m2 jogs to the gate lines
# cross: CALE's (left) first, then those of CALF, CALD, CALB, each going further right
XI = {"I3": -1.65, "I4": -0.55, "I2": 0.55, "I1": 1.65}


def marker_fill(top, cell, xs, y, layers):
    """One box a marker layer over a row of `cell` placed at (x, y) for x in xs (the devices' own
    boxes leave gaps under the markers' spacing)."""
    for layer in layers:
        boxes = kit.shapes(cell, layer)
        x0, x1 = min(xs) + min(b[0] for b in boxes), max(xs) + max(b[2] for b in boxes)
        y0, y1 = y + min(b[1] for b in boxes), y + max(b[3] for b in boxes)
        rect(top, layer, x0, y0, x1, y1)


def build(workdir):
    dc = kit.devices(SPECS, os.path.abspath(workdir))
    top = gdstk.Cell(NAME)

    # ---- bottom VSS rail, native NMOS row (gate pads up) -------------------------------------
    tap_rail(top, -XE, 0.0, XE, 0.5, "p")
    (_, d0, _, d1), = kit.shapes(dc["sn"], "diff")
    yo = YN0 - d0
    nat = {x: Dev(top, dc["sn"], x, yo) for x in (-XS, 0.0, XS)}
    marker_fill(top, dc["sn"], list(nat), yo, NATIVE_MARKERS)
    yn1 = YN0 + (d1 - d0)                          # diffusion top
    y_npad = Dev.cy(nat[0.0].g)

    # ---- channel: N tracks, VSS p-tap rail, VDD n-tap rail, P tracks --------------------------
    y_n1, y_n2 = y_npad + 0.45, y_npad + 0.9
    y_pt = (y_n2 + 0.45, y_n2 + 0.95)              # p-tap rail
    y_nt = (y_pt[1] + 0.5, y_pt[1] + 1.0)          # n-tap rail: the ring's bottom side
    y_p2, y_p1 = y_nt[1] + 0.4, y_nt[1] + 0.85
    (_, e0, _, e1), = kit.shapes(dc["sp"], "diff")
    sp_pad = min(Dev.cy(b) for b in kit.shapes(dc["sp"], "li"))
    yp = y_p1 + 0.45 - sp_pad                      # PMOS origin: pads 0.45 above P1
    pm = {x: Dev(top, dc["sp"], x, yp) for x in (-XS, 0.0, XS)}
    marker_fill(top, dc["sp"], list(pm), yp, PMOS_MARKERS)
    yp0, yp1 = yp + e0, yp + e1                    # PMOS diffusion
    y_ppad = Dev.cy(pm[0.0].g)
    tap_rail(top, -XE, y_pt[0], XE, y_pt[1], "p")

    # n-tap ring round the PMOS (VDD): the 30 um devices need taps on their sides to be within
    # 15 um of one (LU.3)
    y_top = (yp1 + 0.45, yp1 + 0.95)
    kit.tap_ring(top, -RING[1], y_nt[0], RING[1], y_top[1], width=RING[1] - RING[0], kind="n")
    y_vdd = (y_top[0] + y_top[1]) / 2

    # ---- source/drain columns: m2 over each strip, NMOS to PMOS --------------------------------
    # (net of left strip, net of right strip) by device
    sd = {-XS: ("INP", "GP"), 0.0: ("GP", "GN"), XS: ("GN", "INN")}
    for x, (nl, nr) in sd.items():
        for n_strip, p_strip in ((nat[x].l, pm[x].l), (nat[x].r, pm[x].r)):
            xn, xp = Dev.cx(n_strip), Dev.cx(p_strip)
            kit.via(top, "m1", "m2", xn - 0.135, YN0, xn + 0.135, yn1)
            kit.via(top, "m1", "m2", xp - 0.135, yp0, xp + 0.135, yp1)
            rect(top, "m2", min(xn, xp) - 0.135, yn1 - 0.3, max(xn, xp) + 0.135, yp0 + 0.3)
    # GP (S1 right, S3 left) and GN (S3 right, S2 left) joined at both ends
    for s in (-1, 1):
        xa = Dev.cx(nat[s * XS].l if s > 0 else nat[-XS].r)
        xb = Dev.cx(nat[0.0].r if s > 0 else nat[0.0].l)
        rect(top, "m2", xa, YN0, xb, YN0 + 0.5)
        xa = Dev.cx(pm[s * XS].l if s > 0 else pm[-XS].r)
        xb = Dev.cx(pm[0.0].r if s > 0 else pm[0.0].l)
        rect(top, "m2", xa, yp1 - 0.5, xb, yp1)
    # ports on the bottom edge: INP, INN down their columns, GP, GN from the joins' middles
    x_in = Dev.cx(nat[XS].r)
    x_g = (Dev.cx(nat[XS].l) + Dev.cx(nat[0.0].r)) / 2
    for s in (-1, 1):
        rect(top, "m2", s * x_in - 0.135, 0.0, s * x_in + 0.135, YN0)
        rect(top, "m2", s * x_g - 0.135, 0.0, s * x_g + 0.135, YN0)

    # ---- switch gates: stubs to tracks, tracks to the lines ------------------------------------
    def nstub(x, y):
        rect(top, "m1", x - 0.13, y_npad, x + 0.13, y + TW / 2)

    def pstub(x, y):
        rect(top, "m1", x - 0.13, y - TW / 2, x + 0.13, y_ppad)

    nstub(-XS, y_n1)
    hwire(top, "m1", X_VDDHOP - END, -XS + 0.13, y_n1)            # S1N: VDD
    nstub(XS, y_n1)
    hwire(top, "m1", XS - 0.13, X_CALB + END, y_n1)               # S2N: CALB
    nstub(0.0, y_n2)
    hwire(top, "m1", -0.13, X_CALF + END, y_n2)                   # S3N: CALF
    pstub(-XS, y_p1)
    hwire(top, "m1", X_VSSHOP - END, -XS + 0.13, y_p1)            # S1P: VSS
    pstub(XS, y_p1)
    hwire(top, "m1", XS - 0.13, X_CALD + END, y_p1)               # S2P: CALD
    pstub(0.0, y_p2)
    hwire(top, "m1", X_CALE - END, 0.13, y_p2)                    # S3P: CALE
    # S1N's gate up to the n-tap rail, S1P's down to the p-tap rail (m2 over the other rail)
    ynt, ypt = (y_nt[0] + y_nt[1]) / 2, (y_pt[0] + y_pt[1]) / 2
    cut(top, "m1", X_VDDHOP, y_n1, pads=True)
    cut(top, "m1", X_VDDHOP, ynt, pads=True)
    vwire(top, "m2", X_VDDHOP, y_n1 - END, ynt + END)
    cut(top, "m1", X_VSSHOP, y_p1, pads=True)
    cut(top, "m1", X_VSSHOP, ypt, pads=True)
    vwire(top, "m2", X_VSSHOP, ypt - END, y_p1 + END)

    # ---- inverters: P row (gates up) over the ring's top side, N row (gates down), VSS rail ----
    (_, f0, _, _), = kit.shapes(dc["ip"], "diff")
    y_jog = {"CALE": y_vdd, "CALF": y_vdd, "CALD": y_vdd + 0.5, "CALB": y_vdd + 1.0}
    yi0 = y_vdd + 1.5                              # P diffusion bottoms
    kinds = {"I1": ("ip", "CAL", "CALB"), "I2": ("ih", "CALB", "CALD"),
             "I3": ("ip", "CALD", "CALE"), "I4": ("ih", "CALE", "CALF")}
    pdev = {k: Dev(top, dc[kinds[k][0]], x, yi0 - f0) for k, x in XI.items()}
    y_ipad = Dev.cy(pdev["I1"].g)
    y_l1, y_l2 = y_ipad + 0.3, y_ipad + 0.75
    y_inpad = y_ipad + 1.2
    n_pad = max(Dev.cy(b) for b in kit.shapes(dc["in"], "li"))
    ndev = {k: Dev(top, dc["in"], x, y_inpad + n_pad, flip=True) for k, x in XI.items()}
    implant_fill(top, pdev.values(), "psdm")
    implant_fill(top, ndev.values(), "nsdm")
    y_i6 = max(d.d[3] for d in ndev.values())
    y_vs = (y_i6 + 0.3, y_i6 + 0.8)
    tap_rail(top, -XE, y_vs[0], XE, y_vs[1], "p")
    # n-well from the ring's top side over the P row
    rect(top, "nwell", -2.4, y_top[0], 2.4, max(b[3] for d in pdev.values() for b in d.shapes("nwell")))

    out = {}
    for k, x in XI.items():
        p, n = pdev[k], ndev[k]
        rect(top, "li", x - 0.165, Dev.cy(p.g), x + 0.165, Dev.cy(n.g))     # gate line
        strip_to(top, p.l, y_vdd)                                          # sources to the rails
        strip_to(top, n.l, (y_vs[0] + y_vs[1]) / 2)
        xd = Dev.cx(p.r)
        stack(top, xd, Dev.cy(p.d))
        stack(top, xd, Dev.cy(n.d))
        out[kinds[k][2]] = xd
        vwire(top, "m2", xd, y_jog[kinds[k][2]] - TW / 2, Dev.cy(n.d) + END)
    # gate-zone tracks: output (m2 drop) to the next stage's gate line
    for net, y, dst in (("CALD", y_l1, "I3"), ("CALE", y_l2, "I4"), ("CALB", y_l2, "I2")):
        cut(top, "m1", out[net], y)
        cut(top, "li", XI[dst], y)
        hwire(top, "m1", min(out[net], XI[dst]) - END, max(out[net], XI[dst]) + END, y)
    cut(top, "li", XI["I1"], y_l1)
    hwire(top, "m1", XI["I1"] - END, XE, y_l1)                             # CAL from the right edge

    # ---- gate lines: jogs over the ring's top side, down beside the PMOS -----------------------
    lines = {"CALE": (X_CALE, y_p2), "CALF": (X_CALF, y_n2), "CALD": (X_CALD, y_p1), "CALB": (X_CALB, y_n1)}
    for net, (xl, yt) in lines.items():
        yj = y_jog[net]
        hwire(top, "m2", min(out[net], xl) - TW / 2, max(out[net], xl) + TW / 2, yj)
        vwire(top, "m2", xl, yt - END, yj + TW / 2)
        cut(top, "m1", xl, yt, pads=True)

    # ---- VSS straps: bottom rail, p-tap rail, top rail ------------------------------------------
    for s in (-1, 1):
        x = s * XVSS
        rect(top, "m2", x - 0.25, 0.0, x + 0.25, y_vs[1])
        for y0, y1 in ((0.0, 0.5), y_pt, y_vs):
            kit.via(top, "m1", "m2", x - 0.25, y0, x + 0.25, y1)

    # ---- ports and probed nets -------------------------------------------------------------------
    kit.label(top, "VSS", "m1", -XE, 0.0, XE, 0.5)
    kit.label(top, "VDD", "m1", -RING[1], y_top[0], RING[1], y_top[1])
    kit.label(top, "CAL", "m1", XE - 0.5, y_l1 - TW / 2, XE, y_l1 + TW / 2)
    for net, s, x in (("INP", -1, x_in), ("INN", 1, x_in), ("GP", -1, x_g), ("GN", 1, x_g)):
        kit.label(top, net, "m2", s * x - 0.135, 0.0, s * x + 0.135, 0.5)
    for net, (xl, yt) in lines.items():
        text(top, net, "m2", xl, (yt + y_jog[net]) / 2)
    return top
