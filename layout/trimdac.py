"""gustwake_trimdac layout (gdstk; devices from the kit's Magic generators).

Top to bottom: the VBD line; the unit array, 65 units in 5 columns by 13 rows, all in one
orientation, each row over a substrate tap rail with VBD along its gates, fed from both ends; the
dummies round it at the units' pitch and gaps, gates, drains and sources on VSS: each side column
one device the 15 rows wide (the rails' taps stop short of it, their li and m1 cross it to the
ring), the top and bottom rows 5 units each (a row as one device: L past the models' 20 um); m2
columns from the units' drains down to one m3 line a bit; the switch row with the VDD, OP and ON
tracks above it; the bit logic (NMOS row, gate tracks, PMOS row); the VDD rail along the bottom
edge. x = 0 is the array's centre; um.
"""
import os
import sys

import gdstk

import kit
from kit import END, Dev, cut, hwire, implant_fill, rect, stack, strip_to, tap_rail, text, vwire

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice"))
from gen_trimdac import LL, LW, SL, SW, UL, UW   # noqa: E402  the schematic's sizes

NAME = "gustwake_trimdac"


def _spec(gen, w, l):
    return ("sky130_fd_pr__" + gen, {"w": w, "l": l, "nf": 1, "guard": 0, "topc": 1, "botc": 0,
                                     "viasrc": 0, "viadrn": 0, "viagate": 0, "full_metal": 0})


PX, PY = 13.2, 2.2                    # unit pitch: 12.83 um device, implants 0.37 apart; row pitch
NC, NR = 7, 15                        # with the dummies
SPECS = {"unit": _spec("nfet_01v8", UW, UL), "sw": _spec("nfet_01v8", SW, SL),
         "n": _spec("nfet_01v8", LW, LL), "p": _spec("pfet_01v8", LW, LL),
         "dcol": _spec("nfet_01v8", round((NR - 1) * PY + UW, 3), UL)}    # dummy column: 15 rows

# --- array: the bit on each unit, rows from dy = +6 down to the centre row (dx = -2..2); the
# rows below are these turned about the centre (dx, dy -> -dx, -dy), so every bit's centroid is
# the array's centre. A, B: the half unit's two units (UH_A, UH_B); bit 0 between them.
UPPER = ["55455", "54545", "53435", "54545", "45354", "52125", "3A0B3"]
XR = 47.7                             # block half width: the ring's outer edge
XV = 46.6                             # VBD straps, between the dummy columns and the ring
TG = 0.4                              # rails' taps to the dummy columns' diffusion
NETS = ["d0", "d1", "d2", "d3", "d4", "d5", "dh"]
# m2 column of a net over a unit column, beside the drains (at +6.145 um): the bit nets' m1 jogs
# short, d5 (most units) nearest; every column clears hm's via pads (drain and source ends, at
# +-6.145 um and, with 1.2 um units, +-0.745 um)
OFF = {n: 5.5 - 0.7 * i for i, n in enumerate(["d5", "d4", "d3", "d2", "dh", "d0", "d1"])}

# --- strip: a slice a bit (5 logic columns, 3 switches), the half unit's slice with the
# shared logic (3 columns at 1.6 um); drops of the bit nets clear of the array's m2 columns
SLICES = "543h012"
X0, SP = -19.0, 6.6
LP = 1.05                             # logic column pitch: 0.76 um diffs, 0.27 apart (difftap.3)
XVDD, XVSS = 45.5, 43.0               # supply straps, each side


def xc(c):
    return (c - 3) * PX


def cell_at(c, r):
    """'0'..'5', 'A', 'B', or None for a dummy."""
    if c in (0, NC - 1) or r in (0, NR - 1):
        return None
    dy, dx = 7 - r, c - 3
    if dy >= 0:
        return UPPER[6 - dy][dx + 2]
    return UPPER[6 + dy][2 - dx]


def build(workdir):
    dc = kit.devices(SPECS, os.path.abspath(workdir))   # Magic runs in workdir: a relative path breaks
    top = gdstk.Cell(NAME)
    y = levels(dc)
    lines = {}                                          # net: x of every m2 column on its m3 line
    array(top, dc, y, lines)
    strip_(top, dc, y, lines)
    for i, n in enumerate(NETS):
        yl = y["line"][i]
        hwire(top, "m3", min(lines[n]) - 0.2, max(lines[n]) + 0.2, yl, w=0.4)
        for x in lines[n]:
            kit.via(top, "m2", "m3", x - 0.2, yl - 0.2, x + 0.2, yl + 0.2)
        text(top, n, "m3", (min(lines[n]) + max(lines[n])) / 2, yl)

    # supplies: VDD from the bottom rail to the switches' track, VSS from the strip's rail to the ring
    for s in (-1, 1):
        x = s * XVDD
        kit.via(top, "m1", "m2", x - 0.2, y["vdd"][0], x + 0.2, y["vdd"][1])
        kit.via(top, "m1", "m2", x - 0.2, y["swvdd"] - 0.2, x + 0.2, y["swvdd"] + 0.2)
        vwire(top, "m2", x, y["vdd"][0], y["swvdd"] + 0.2, w=0.4)
        x = s * XVSS
        kit.via(top, "m1", "m2", x - 0.2, y["vss"][0], x + 0.2, y["vss"][1])
        kit.via(top, "m1", "m2", x - 0.2, y["ring"], x + 0.2, y["ring"] + 0.5)
        vwire(top, "m2", x, y["vss"][0], y["ring"] + 0.5, w=0.4)
    hwire(top, "m1", -XVDD - 0.2, XVDD + 0.2, y["swvdd"])

    # ports
    kit.label(top, "VDD", "m1", -XR, y["vdd"][0], -XR + 3.0, y["vdd"][1])
    ym = (y["ring"] + y["top"]) / 2
    kit.label(top, "VSS", "m1", -XR, ym - 0.5, -XR + 0.5, ym + 0.5)
    kit.label(top, "VBD", "m2", -1.0, y["top"] - 0.5, 1.0, y["top"])
    for net in ("OP", "ON"):
        yo = y[net]
        kit.label(top, net, "m3", XR - 1.0, yo - 0.2, XR, yo + 0.2)
    return top


def levels(dc):
    """The y of every row and track, from the devices' own shapes (bottom to top)."""
    y = {"vdd": (0.2, 0.7), "p": 1.4}                    # VDD rail; PMOS origin (diff 0.3 above the rail)
    (_, pd0, _, pd1), = kit.shapes(dc["p"], "diff")
    pads = [b for b in kit.shapes(dc["p"], "li") if b[1] > pd1]
    y["ppad"] = y["p"] + Dev.cy(pads[0])
    y["pbody"] = y["p"] + (pd0 + pd1) / 2
    y["g"] = [y["ppad"] + 0.3 + 0.45 * i for i in range(4)]   # gate tracks: TS, tsb, tmb/calb, TM/CAL
    (_, nd0, _, nd1), = kit.shapes(dc["n"], "diff")
    npad = Dev.cy([b for b in kit.shapes(dc["n"], "li") if b[1] > nd1][0])
    y["npad"] = y["g"][3] + 0.45
    y["n"] = y["npad"] + npad                           # flipped: gate pad below the channel
    y["nbody"] = y["n"] - (nd0 + nd1) / 2
    y["nw"] = y["p"] + 0.6                              # n-well top, 0.34 clear of the NMOS
    assert y["n"] - nd1 - y["nw"] >= 0.34
    v0 = y["n"] - nd0 + 0.3
    y["vss"] = (v0, v0 + 0.5)                           # the strip's VSS rail
    y["swpad"] = y["vss"][1] + 0.4                      # switches' gate pads, m1 jogs
    (_, sd0, _, sd1), = kit.shapes(dc["sw"], "diff")
    spad = Dev.cy([b for b in kit.shapes(dc["sw"], "li") if b[1] > sd1][0])
    y["s"] = y["swpad"] + spad
    y["sbody"] = y["s"] - (sd0 + sd1) / 2
    y["swvdd"] = y["s"] - sd0 + 0.55                    # m1 VDD track over the switches
    y["OP"] = y["swvdd"] + 0.6                          # m3 tracks
    y["ON"] = y["OP"] + 1.6                             # 1.2 um apart: OP-ON coupling slows the step
    y["line"] = [y["ON"] + 0.8 * (i + 1) for i in range(len(NETS))]
    y["ring"] = y["line"][-1] + 0.7                     # the ring's bottom side (row 0's rail)
    y["row"] = [y["ring"] + 1.35 + PY * r for r in range(NR)]
    y["top"] = y["row"][-1] + 1.35 + 1.0                # VBD line's top edge
    return y


def array(top, dc, y, lines):
    unit = dc["unit"]
    (ux0, uy0, ux1, uy1), = kit.shapes(unit, "diff")
    assert PX - (ux1 - ux0) >= 0.27, "units too long for the pitch"
    ring0, ring1 = y["ring"], y["row"][-1] + 1.35
    kit.tap_ring(top, -XR, ring0, XR, ring1)
    # dummy columns: diffusion from row 0's bottom to row 14's top, gate pad on top
    (_, cy0, _, cy1), = kit.shapes(dc["dcol"], "diff")
    yc = y["row"][0] + uy0 - cy0
    assert abs(yc + cy1 - (y["row"][-1] + uy1)) < 0.003
    cols = [Dev(top, dc["dcol"], xc(c), yc) for c in (0, NC - 1)]
    for u in cols:
        rect(top, "li", u.l[0], u.l[3] - 0.1, u.g[0] + 0.17, u.g[3])
    inset = cols[0].d[2] + TG - (-XR + 0.5)              # taps stop short of the dummy columns
    for r in range(1, NR):
        tap_rail(top, -XR + 0.5, y["row"][r] - 1.35, XR - 0.5, y["row"][r] - 0.85, "p", inset=inset)
    nx0 = min(b[0] for b in cols[0].shapes("nsdm"))
    nx1 = max(b[2] for b in cols[1].shapes("nsdm"))
    tops = {}                                          # (column, net): highest drain on its m2 column
    hm = []
    for r in range(NR):
        yr = y["row"][r]
        rail = yr - 1.1
        devs = [Dev(top, unit, xc(c), yr) for c in range(1, NC - 1)]
        ns = [b for d in devs for b in d.shapes("nsdm")]
        rect(top, "nsdm", nx0, min(b[1] for b in ns), nx1, max(b[3] for b in ns))
        if r in (0, NR - 1):                           # dummy row: gates, drains and sources on VSS
            for u in devs:
                strip_to(top, u.l, rail)
                strip_to(top, u.r, rail)
                rect(top, "li", u.l[0], u.l[3] - 0.1, u.g[0] + 0.17, u.g[3])
            continue
        ybody = Dev.cy(devs[0].d)
        for c, u in enumerate(devs, 1):
            what = cell_at(c, r)
            g = u.g
            kit.cuts(top, "mcon", 0.17, 0.19, g[0] + 0.1, g[1], g[2] - 0.1, g[3])
            xl, xr = Dev.cx(u.l), Dev.cx(u.r)
            if what == "A":                            # UH_A: drain dh, source hm
                stack(top, xl, ybody, upper="m2")
                kit.via(top, "m2", "m3", xl - 0.2, ybody - 0.2, xl + 0.2, ybody + 0.2)
                hm.append(xl)
                net = "dh"
            elif what == "B":                          # UH_B: drain hm, source VSS
                strip_to(top, u.l, rail)
                stack(top, xr, ybody, upper="m2")
                kit.via(top, "m2", "m3", xr - 0.2, ybody - 0.2, xr + 0.2, ybody + 0.2)
                hm.append(xr)
                continue
            else:
                strip_to(top, u.l, rail)
                net = "d" + what
            xb = xc(c) + OFF[net]
            cut(top, "li", xr, ybody)
            hwire(top, "m1", min(xb, xr) - END, max(xb, xr) + END, ybody)   # xb past xr for short units
            cut(top, "m1", xb, ybody)
            tops[(c, net)] = max(tops.get((c, net), ybody), ybody)
        yg = Dev.cy(devs[0].g)                         # VBD along the row, to both straps
        hwire(top, "m1", -XV - END, XV + END, yg)
        for s in (-1, 1):
            cut(top, "m1", s * XV, yg)
        if r == 1:
            y_vbd0 = yg
    yh = y["row"][7] + Dev.cy(kit.shapes(unit, "diff")[0])     # hm: UH_A's source to UH_B's drain
    hwire(top, "m3", min(hm) - 0.2, max(hm) + 0.2, yh, w=0.4)
    text(top, "hm", "m3", 0.0, yh)
    # m2 columns down to the bit lines
    for (c, net), yt in tops.items():
        x = xc(c) + OFF[net]
        for xh in hm:
            assert abs(x - xh) >= 0.2 + 0.13 + 0.14, f"{net} column at {x} meets hm's via at {xh}"
        vwire(top, "m2", x, y["line"][NETS.index(net)] - 0.2, yt + END)
        lines.setdefault(net, []).append(x)
    # VBD straps up to the line over the ring
    for s in (-1, 1):
        vwire(top, "m2", s * XV, y_vbd0 - END, y["top"])
    rect(top, "m2", -XV - 0.13, y["top"] - 0.5, XV + 0.13, y["top"])


def strip_(top, dc, y, lines):
    """The switches and logic, a slice a bit; the long gate tracks TS and tsb; OP, ON tracks."""
    ts, tsb, outs = [], [], []
    for j, name in enumerate(SLICES):
        xs = X0 + SP * j
        if name == "h":
            d = shared(top, dc, y, xs, ts, tsb, outs)
        else:
            d = bit(top, dc, y, xs, int(name), ts, tsb, outs)
        net, xd = d
        for xb in lines[net]:
            assert abs(xb - xd) >= 0.5, f"{net} drop at {xd} meets an array column at {xb}"
        vwire(top, "m2", xd, y["sbody"] - END, y["line"][NETS.index(net)])
        lines[net].append(xd)
    hwire(top, "m1", min(ts) - END, max(ts) + END, y["g"][0])
    hwire(top, "m1", min(tsb) - END, max(tsb) + END, y["g"][1])
    x0 = min(outs) - 0.2
    for net in ("OP", "ON"):                           # equal tracks to the right edge
        hwire(top, "m3", x0, XR, y[net], w=0.4)
    # rails and the n-well
    tap_rail(top, -XR, y["vdd"][0], XR, y["vdd"][1], "n", inset=0.3)
    rect(top, "nwell", -XR, 0.0, XR, y["nw"])
    tap_rail(top, -XR, y["vss"][0], XR, y["vss"][1], "p")


def _logic(top, dc, y, xs_):
    p = [Dev(top, dc["p"], x, y["p"]) for x in xs_]
    n = [Dev(top, dc["n"], x, y["n"], flip=True) for x in xs_]
    implant_fill(top, p, "psdm")
    implant_fill(top, n, "nsdm")
    for a, b in zip(p, n):                             # gate lines
        rect(top, "li", a.x - 0.165, Dev.cy(a.g), a.x + 0.165, Dev.cy(b.g))
    return p, n


def _switches(top, dc, y, xs_, outs):
    """Three switches, gates down; left strips the bit net (joined on m1), right strips VDD, OP
    and ON in the order given by xs_'s nets. Returns the devices."""
    sw = [Dev(top, dc["sw"], x, y["s"], flip=True) for x in xs_]
    implant_fill(top, sw, "nsdm")
    yb = y["sbody"]
    for s in sw:
        cut(top, "li", Dev.cx(s.l), yb)
    hwire(top, "m1", Dev.cx(sw[0].l) - END, Dev.cx(sw[-1].l) + END, yb)
    cut(top, "m1", Dev.cx(sw[0].l), yb)
    return sw


def _drain(top, s, net, y, outs):
    x = Dev.cx(s.r)
    if net == "VDD":
        strip_to(top, s.r, y["swvdd"] + 0.085)
        cut(top, "li", x, y["swvdd"])
        return
    yo = y[net]
    strip_to(top, s.r, yo + 0.085)
    stack(top, x, yo, upper="m2")
    kit.via(top, "m2", "m3", x - 0.2, yo - 0.2, x + 0.2, yo + 0.2)
    outs.append(x)


def bit(top, dc, y, xs, k, ts, tsb, outs):
    """Bit k: ITM (column 0), GOP (columns 1-2), GON (columns 3-4); SVD, SOP, SON above."""
    cx = Dev.cx
    col = [xs + LP * i for i in range(5)]
    p, n = _logic(top, dc, y, col)
    yp, yn = y["pbody"], y["nbody"]
    # PMOS: c0 VDD|tmb, c1 gop|xop, c2 xop|VDD, c3 VDD|xon, c4 xon|gon
    for b in (p[0].l, p[2].r, p[3].l):
        strip_to(top, b, sum(y["vdd"]) / 2)
    for b in (p[0].r, p[1].l, p[4].r):
        stack(top, cx(b), yp)
    for a, b in ((p[1].r, p[2].l), (p[3].r, p[4].l)):
        cut(top, "li", cx(a), yp)
        cut(top, "li", cx(b), yp)
        hwire(top, "m1", cx(a) - END, cx(b) + END, yp)
    # NMOS: c0 VSS|tmb, c1 gop|VSS, c2 VSS|gop, c3 VSS|gon, c4 gon|VSS
    for b in (n[0].l, n[1].r, n[2].l, n[3].l, n[4].r):
        strip_to(top, b, sum(y["vss"]) / 2)
    stack(top, cx(n[0].r), yn)
    for b in (n[1].l, n[2].r, n[3].r, n[4].l):
        cut(top, "li", cx(b), yn)
    hwire(top, "m1", cx(n[1].l) - END, cx(n[2].r) + END, yn)
    cut(top, "m1", cx(n[1].l), yn)
    hwire(top, "m1", cx(n[3].r) - END, cx(n[4].r) + END, yn)
    cut(top, "m1", cx(n[4].r), yn)
    # drops tmb, gop, gon: PMOS to NMOS to the switches' gates
    x_tmb, x_gop, x_gon = cx(p[0].r), cx(p[1].l), cx(p[4].r)
    for x in (x_tmb, x_gop, x_gon):
        vwire(top, "m2", x, yp - END, y["swpad"] + END)
    # gate tracks
    g = y["g"]
    cut(top, "li", col[3], g[0])                        # TS
    ts.append(col[3])
    cut(top, "li", col[2], g[1])                        # tsb
    tsb.append(col[2])
    for x in (col[1], col[4]):                          # tmb
        cut(top, "li", x, g[2])
    cut(top, "m1", x_tmb, g[2])
    hwire(top, "m1", x_tmb - END, col[4] + END, g[2])
    xt = xs - 0.6                                       # TMk in from the bottom edge
    cut(top, "li", xs, g[3])
    cut(top, "m1", xt, g[3])
    hwire(top, "m1", xt - END, xs + END, g[3])
    vwire(top, "m2", xt, 0.0, g[3] + END)
    kit.label(top, f"TM{k}", "m2", xt - 0.13, 0.0, xt + 0.13, 0.6)
    # switches SVD (tmb), SOP (gop), SON (gon)
    sw = _switches(top, dc, y, [x_tmb, x_tmb + 1.6, x_gon], outs)
    stack(top, x_tmb, y["swpad"])
    stack(top, x_gon, y["swpad"])
    cut(top, "m1", x_gop, y["swpad"], pads=True)
    hwire(top, "m1", x_gop - END, sw[1].x + END, y["swpad"])
    cut(top, "li", sw[1].x, y["swpad"])
    for s, net in zip(sw, ("VDD", "OP", "ON")):
        _drain(top, s, net, y, outs)
    return f"d{k}", cx(sw[0].l)


def shared(top, dc, y, xh, ts, tsb, outs):
    """ITS (TS -> tsb), ICAL (CAL -> calb), ICAL1 (calb -> cal1); SOPH (gate VSS), SVDH (calb),
    SONH (cal1) above."""
    cx = Dev.cx
    xs_ = [xh, xh + 1.6, xh + 3.2]
    p, n = _logic(top, dc, y, xs_)
    yp, yn = y["pbody"], y["nbody"]
    for d in p:
        strip_to(top, d.l, sum(y["vdd"]) / 2)
        stack(top, cx(d.r), yp)
    for d in n:
        strip_to(top, d.l, sum(y["vss"]) / 2)
        stack(top, cx(d.r), yn)
    x_tsb, x_calb, x_cal1 = (cx(d.r) for d in p)
    vwire(top, "m2", x_tsb, yp - END, yn + END)
    for x in (x_calb, x_cal1):
        vwire(top, "m2", x, yp - END, y["swpad"] + END)
    g = y["g"]
    # TS in, to ITS and the TS track
    xt = xh - 0.6
    cut(top, "li", xh, g[0])
    cut(top, "m1", xt, g[0])
    ts.append(xt)
    vwire(top, "m2", xt, 0.0, g[0] + END)
    kit.label(top, "TS", "m2", xt - 0.13, 0.0, xt + 0.13, 0.6)
    cut(top, "m1", x_tsb, g[1])                        # tsb onto its track
    tsb.append(x_tsb)
    cut(top, "m1", x_calb, g[2])                       # calb to ICAL1
    cut(top, "li", xs_[2], g[2])
    hwire(top, "m1", x_calb - END, xs_[2] + END, g[2])
    xc_ = xh + 1.0                                     # CAL in
    cut(top, "li", xs_[1], g[3])
    cut(top, "m1", xc_, g[3])
    hwire(top, "m1", xc_ - END, xs_[1] + END, g[3])
    vwire(top, "m2", xc_, 0.0, g[3] + END)
    kit.label(top, "CAL", "m2", xc_ - 0.13, 0.0, xc_ + 0.13, 0.6)
    sw = _switches(top, dc, y, [x_tsb, x_calb, x_cal1], outs)
    strip_to(top, sw[0].g, sum(y["vss"]) / 2)          # SOPH: gate on VSS
    stack(top, x_calb, y["swpad"])
    stack(top, x_cal1, y["swpad"])
    for s, net in zip(sw, ("OP", "VDD", "ON")):
        _drain(top, s, net, y, outs)
    return "dh", cx(sw[0].l)
