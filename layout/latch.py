"""gustwake_latch layout (gdstk): StrongARM, SR latch, output inverters, PD gate and clock buffer.

Bottom to top, mirrored about x = 0 (A side, OP, left): VSS rail; tail; the input pair in two rows
of four 4/0.15 devices (B A B A under A B A B); the cross-coupled NMOS between two p-taps that m2
ties to the VSS rail; the resets and cross-coupled PMOS; the VDD rail; the SR latch and output
inverters (CMOS columns on shared gate lines), the PD gate and clock buffer to their left; VSS rail.
Devices are the kit's Magic generators (kit.devices), single finger. Wiring: li strips and gate
lines, m1 across, m2 up. Units are um.
"""
import os

import gdstk

import kit
from kit import END, TW, Dev, cut, hwire, implant_fill, rect, stack, strip_to, tap_rail, text, vwire

_GEN = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8",
        "h": "sky130_fd_pr__pfet_01v8_hvt"}


def _spec(kind, w, l=0.15):
    return (_GEN[kind], {"w": w, "l": l, "nf": 1, "guard": 0, "topc": 1, "botc": 0,
                         "viasrc": 0, "viadrn": 0, "viagate": 0, "full_metal": 0})


SPECS = {
    "n4": _spec("n", 4), "n1": _spec("n", 1), "n15": _spec("n", 1.5), "n065": _spec("n", 0.65),
    "n042": _spec("n", 0.42), "nt": _spec("n", 2, 0.5), "p1": _spec("p", 1), "p065": _spec("p", 0.65),
    "h042": _spec("h", 0.42), "h065": _spec("h", 0.65), "h13": _spec("h", 1.3), "h3": _spec("h", 3),
}


def build(workdir):
    dc = kit.devices(SPECS, os.path.abspath(workdir))   # Magic runs in workdir: a relative path breaks
    top = gdstk.Cell("gustwake_latch")

    def dev(kind, x, y, flip=False):
        return Dev(top, dc[kind], x, y, flip)

    def origin_for_top(kind, ytop):
        """Origin y that puts an unflipped device's diff top at ytop."""
        (_, _, _, d1), = kit.shapes(dc[kind], "diff")
        return ytop - d1

    def origin_for_bottom_flipped(kind, ybot):
        """Origin y that puts a flipped device's diff bottom at ybot."""
        (_, _, _, d1), = kit.shapes(dc[kind], "diff")
        return ybot + d1

    XL, XR = -7.45, 4.3                       # block edges (rails span them)
    XVL = -7.2                                # VSS m2 strap between the rails, away from OP/ON
    XOP, XON = -2.7, 2.7                      # OP / ON m2
    XDP, XDN = -2.28, 2.28                    # dp / dn m2
    XCK = -3.28                               # ck m2, down from the clock buffer to the resets
    XCKS = (-4.0, 4.0)                        # ck m2 pair, resets to the tail: alike beside OP and ON
    XA, XB = -0.28, 0.28                      # a / b m2
    XT = (-3.35, 3.35)                        # p-taps by the cross-coupled NMOS, m2 to VSS: mid OP/ON-ck

    # ---- bottom VSS rail, tail device -----------------------------------------------------------
    tap_rail(top, XL, -0.25, XR, 0.25, "p")
    mt = dev("nt", -0.395, 1.7)               # drain strip on the axis (x = 0)
    strip_to(top, mt.l, 0.0)                  # source to VSS
    y_tail_mt = Dev.cy(mt.d)
    stack(top, 0.0, y_tail_mt)
    y_ck0 = Dev.cy(mt.g)
    cut(top, "li", Dev.cx(mt.g), y_ck0)
    for xv in XCKS:
        cut(top, "m1", xv, y_ck0)
    hwire(top, "m1", XCKS[0] - END, XCKS[1] + END, y_ck0)

    # ---- input pair: lower row B A B A (gates down), upper row A B A B (gates up) ----------------
    xs = [-1.5, -0.5, 0.5, 1.5]
    y_onl, y_opl = y_ck0 + 1.35, y_ck0 + 1.8  # kept off the ck track: alike coupling to OP and ON
    y_padl = y_opl + 0.45
    n4_pad = max(Dev.cy(b) for b in kit.shapes(dc["n4"], "li"))
    y_l = y_padl + n4_pad
    low = {x: dev("n4", x, y_l, flip=True) for x in xs}
    side_l = {-1.5: "B", -0.5: "A", 0.5: "B", 1.5: "A"}
    (_, d0, _, d1), = kit.shapes(dc["n4"], "diff")
    yc_l = Dev.cy(low[-1.5].d)
    y_up = y_l - 2 * d0 + 0.5                 # diffs 0.5 apart: poly ends 0.13 past them, 0.21 apart (poly.2)
    up = {x: dev("n4", x, y_up) for x in xs}
    side_u = {-1.5: "A", -0.5: "B", 0.5: "A", 1.5: "B"}
    yc_u = Dev.cy(up[-1.5].d)
    y_pads_u = Dev.cy(up[-1.5].g)
    y_opu, y_onu = y_pads_u + 0.45, y_pads_u + 0.9

    rows = [(low, side_l, yc_l, {"dp": yc_l - 1.15, "tail": yc_l, "dn": yc_l + 1.15}, y_opl, y_onl),
            (up, side_u, yc_u, {"dn": yc_u - 1.15, "tail": yc_u, "dp": yc_u + 1.15}, y_opu, y_onu)]
    for devs, side, yc, tr, y_op, y_on in rows:
        spans = {"dp": [XDP], "dn": [XDN], "tail": [0.0], "op": [XOP], "on": [XON]}
        for x, d in devs.items():
            src, drn = (d.l, d.r) if x < 0 else (d.r, d.l)
            net = "dp" if side[x] == "A" else "dn"
            for b, n in ((src, "tail"), (drn, net)):
                cut(top, "li", Dev.cx(b), tr[n])
                spans[n].append(Dev.cx(b))
            g = "op" if side[x] == "A" else "on"
            yg = y_op if g == "op" else y_on
            strip_to(top, d.g, yg - 0.085 if yg < Dev.cy(d.g) else yg + 0.085)
            cut(top, "li", x, yg)
            spans[g].append(x)
        for n, y in list(tr.items()) + [("op", y_op), ("on", y_on)]:
            hwire(top, "m1", min(spans[n]) - END, max(spans[n]) + END, y)
        for n, xv in (("dp", XDP), ("dn", XDN), ("tail", 0.0)):
            cut(top, "m1", xv, tr[n])
        cut(top, "m1", XOP, y_op)
        cut(top, "m1", XON, y_on)
    y_tail_u = yc_u
    implant_fill(top, list(low.values()) + list(up.values()), "nsdm")
    y_dp_low = yc_l - 1.15
    y_dn_low = yc_l - 1.15 + 2.3
    # tail, OP, ON m2
    vwire(top, "m2", 0.0, y_tail_mt - END, y_tail_u + END)
    vwire(top, "m2", XOP, -0.25, y_opu + END)
    vwire(top, "m2", XON, -0.25, y_onu + END)

    # ---- cross-coupled NMOS (gates up), p-taps beside them ----------------------------------------
    li_top_u = y_onu + 0.085
    n1_libot = min(b[1] for b in kit.shapes(dc["n1"], "li"))
    y3 = li_top_u + 0.17 - n1_libot + 0.005
    mna, mnb = dev("n1", -0.5, y3), dev("n1", 0.5, y3)
    y3b = Dev.cy(mna.d)
    for d, xs_, xv, xab in ((mna, mna.l, XDP, XA), (mnb, mnb.r, XDN, XB)):
        cut(top, "li", Dev.cx(xs_), y3b)
        hwire(top, "m1", min(xv, Dev.cx(xs_)) - END, max(xv, Dev.cx(xs_)) + END, y3b)
        cut(top, "m1", xv, y3b)
        stack(top, xab, y3b)
    implant_fill(top, (mna, mnb), "nsdm")
    # the rails reach these NMOS (LU.2) only round the n-well's ends: a tap each side, m2 to VSS
    for xt in XT:
        tap_rail(top, xt - 0.25, y3b - 0.25, xt + 0.25, y3b + 0.25, "p")
        cut(top, "m1", xt, y3b)
        cut(top, "m1", xt, 0.0)
        vwire(top, "m2", xt, -END, y3b + END)

    # ---- gap: gate lines b (x -0.5) and a (x 0.5), cross tracks, ck to the resets ---------------
    y_n3pad = Dev.cy(mna.g)
    y_ga, y_gb, y_ck = y_n3pad + 0.45, y_n3pad + 0.9, y_n3pad + 1.35
    p1_pad = max(Dev.cy(b) for b in kit.shapes(dc["p1"], "li"))
    p065_pad = max(Dev.cy(b) for b in kit.shapes(dc["p065"], "li"))
    y4 = y_ck + p1_pad
    mpa, mpb = dev("p1", -0.5, y4, True), dev("p1", 0.5, y4, True)
    y4r = y_ck + p065_pad
    ra, rb = dev("p065", -1.5, y4r, True), dev("p065", 1.5, y4r, True)
    rdp, rdn = dev("p065", -2.5, y4r, True), dev("p065", 2.5, y4r, True)
    implant_fill(top, (rdp, ra, mpa, mpb, rb, rdn), "psdm")
    for nd, pd in ((mna, mpa), (mnb, mpb)):
        rect(top, "li", nd.g[0], nd.g[1], nd.g[2], pd.g[3])
    cut(top, "m1", XA, y_ga)
    cut(top, "li", 0.5, y_ga)
    hwire(top, "m1", XA - END, 0.5 + END, y_ga)
    cut(top, "m1", XB, y_gb)
    cut(top, "li", -0.5, y_gb)
    hwire(top, "m1", -0.5 - END, XB + END, y_gb)
    for d in (rdp, ra, rb, rdn):
        cut(top, "li", d.x, y_ck)
    for xv in (XCK,) + XCKS:
        cut(top, "m1", xv, y_ck)
    hwire(top, "m1", XCKS[0] - END, XCKS[1] + END, y_ck)
    for xv in XCKS:
        vwire(top, "m2", xv, y_ck0 - END, y_ck + END)

    # ---- P4 body: a and b links, dp and dn to their resets ---------------------------------------
    y4b = Dev.cy(ra.d)
    for rr, mp, xab, sgn in ((ra, mpa, XA, -1), (rb, mpb, XB, 1)):
        xr = Dev.cx(rr.l if sgn < 0 else rr.r)
        xm = Dev.cx(mp.r if sgn < 0 else mp.l)
        cut(top, "li", xr, y4b)
        cut(top, "li", xm, y4b)
        hwire(top, "m1", min(xr, xm) - END, max(xr, xm) + END, y4b)
        cut(top, "m1", xab, y4b)
    stack(top, Dev.cx(rdp.r), y4b)
    stack(top, Dev.cx(rdn.l), y4b)
    assert abs(Dev.cx(rdp.r) - XDP) < 1e-6 and abs(Dev.cx(rdn.l) - XDN) < 1e-6
    y_d0 = min(y_dp_low, y_dn_low) - END     # dp and dn m2 alike in length (dn's lower end a stub)
    vwire(top, "m2", XDP, y_d0, y4b + END)
    vwire(top, "m2", XDN, y_d0, y4b + END)
    # VDD sources of P4 up to the rail
    p4_top = max(d.d[3] for d in (mpa, ra))
    y_vdd0 = p4_top + 0.3
    y_vdd1 = y_vdd0 + 0.5
    for b in (rdp.l, ra.r, mpa.l, mpb.r, rb.l, rdn.r):
        strip_to(top, b, y_vdd0 + 0.25)
    tap_rail(top, XL, y_vdd0, XR, y_vdd1, "n", inset=0.3)   # nwell encloses the tap by 0.18 (diff/tap.10)
    y_vdd = (y_vdd0 + y_vdd1) / 2

    # ---- P5 (hvt, gates up) and N6 (gates down): SR latch, outputs, PD gate, clock buffer --------
    cols = [  # x, P kind, P strips (l, r), N kind, N strips (l, r), gate net
        (-6.5, "h042", ("VDD", "pdb"), "n042", ("VSS", "pdb"), "PD"),
        (-5.5, "h065", ("VDD", "ckb"), "n1", ("VSS", "gx"), "pdb"),
        (-4.5, "h065", ("VDD", "ckb"), "n1", ("gx", "ckb"), "CLK"),
        (-3.5, "h3", ("VDD", "ck"), "n15", ("VSS", "ck"), "ckb"),
        (-2.5, "h13", ("OUTN", "VDD"), "n065", ("OUTN", "VSS"), "q"),
        (-1.5, "h065", ("q", "VDD"), "n1", ("q", "sx1"), "qb"),
        (-0.5, "h065", ("q", "VDD"), "n1", ("sx1", "VSS"), "a"),
        (0.5, "h065", ("VDD", "qb"), "n1", ("VSS", "sx2"), "b"),
        (1.5, "h065", ("VDD", "qb"), "n1", ("sx2", "qb"), "q"),
        (2.5, "h13", ("VDD", "OUTP"), "n065", ("VSS", "OUTP"), "qb"),
    ]
    h3_d0 = kit.shapes(dc["h3"], "diff")[0][1]
    h3_d1 = kit.shapes(dc["h3"], "diff")[0][3]
    y5t = y_vdd1 + 0.3 + (h3_d1 - h3_d0)       # diff tops of P5 (the 3 um device's bottom 0.3 above the rail)
    y5b = y5t - 0.21                           # P5 body track
    pdev, ndev = {}, {}
    for x, pk, _, nk, _, _ in cols:
        pdev[x] = dev(pk, x, origin_for_top(pk, y5t))
    y_p5pad = Dev.cy(pdev[-6.5].g)
    y_l1, y_l2, y_l3 = y_p5pad + 0.3, y_p5pad + 0.75, y_p5pad + 1.2
    y_n6pad = y_l3 + 0.45
    n1_pad = max(Dev.cy(b) for b in kit.shapes(dc["n1"], "li"))
    n1_d1 = kit.shapes(dc["n1"], "diff")[0][3]
    y6b = y_n6pad + (n1_pad - n1_d1)          # N6 diff bottoms
    for x, pk, _, nk, _, _ in cols:
        ndev[x] = dev(nk, x, origin_for_bottom_flipped(nk, y6b), True)
    y6t = max(d.d[3] for d in ndev.values())
    implant_fill(top, pdev.values(), "psdm")
    implant_fill(top, ndev.values(), "nsdm")
    y6n = y6b + 0.21                           # N6 body track
    y_vss0 = y6t + 0.3
    y_vss1 = y_vss0 + 0.5
    tap_rail(top, XL, y_vss0, XR, y_vss1, "p")

    # gate lines
    for x, *_ in cols:
        rect(top, "li", x - 0.165, Dev.cy(pdev[x].g), x + 0.165, Dev.cy(ndev[x].g))
    # sources to the rails, other strips collected by net
    body = {}
    for x, _, pn, _, nn, _ in cols:
        for d, nets, rail, yb, key in ((pdev[x], pn, "VDD", y5b, "p"), (ndev[x], nn, "VSS", y6n, "n")):
            for b, n in zip((d.l, d.r), nets):
                if n == rail:
                    strip_to(top, b, y_vdd if rail == "VDD" else (y_vss0 + y_vss1) / 2)
                else:
                    body.setdefault((key, n), []).append(Dev.cx(b))
    # body links on m1 and the m2 drops
    drops = {"pdb": -6.28, "ckb": -4.28, "ck": XCK, "OUTN": -2.72, "q": -1.72, "qb": 1.72, "OUTP": 2.72}
    for (key, n), xs_ in body.items():
        yb = y5b if key == "p" else y6n
        for x in xs_:
            cut(top, "li", x, yb, pads=(len(xs_) == 1))
        if len(xs_) > 1:
            hwire(top, "m1", min(xs_) - END, max(xs_) + END, yb)
        if n in drops:
            assert drops[n] in [round(v, 3) for v in xs_], (n, xs_)
            cut(top, "m1", drops[n], yb, pads=(len(xs_) == 1))

    # gate-zone tracks: (net, level, x of the m2 drop or None, gate columns, left port edge)
    def track(y, xs_, xv=None, x0=None):
        for x in xs_:
            cut(top, "li", x, y)
        pts = list(xs_) + ([xv] if xv is not None else [])
        if xv is not None:
            cut(top, "m1", xv, y)
        lo = x0 if x0 is not None else min(pts) - END
        hwire(top, "m1", lo, max(pts) + END, y)

    track(y_l1, [-2.5, 1.5], drops["q"])
    track(y_l1, [-4.5], None, XL)             # CLK
    track(y_l2, [-1.5, 2.5], drops["qb"])
    track(y_l2, [-6.5], None, XL)             # PD
    track(y_l3, [-0.5], XA)
    track(y_l3, [0.5], XB)
    track(y_l3, [-5.5], drops["pdb"])
    track(y_l3, [-3.5], drops["ckb"])

    # m2 drops
    vwire(top, "m2", drops["pdb"], y5b - END, y6n + END)
    vwire(top, "m2", drops["ckb"], y5b - END, y6n + END)
    vwire(top, "m2", drops["q"], y5b - END, y6n + END)
    vwire(top, "m2", drops["qb"], y5b - END, y6n + END)
    vwire(top, "m2", XCK, y_ck - END, y6n + END)
    vwire(top, "m2", drops["OUTN"], y5b - END, y_vss1)
    vwire(top, "m2", drops["OUTP"], y5b - END, y_vss1)
    vwire(top, "m2", XA, y3b - END, y_l3 + END)
    vwire(top, "m2", XB, y3b - END, y_l3 + END)

    # VSS strap between the rails
    cut(top, "m1", XVL, 0.0)
    cut(top, "m1", XVL, (y_vss0 + y_vss1) / 2)
    vwire(top, "m2", XVL, -0.25, y_vss1)

    # n-well over P4, the VDD rail and P5
    y_nw0 = min(mpa.d[1], ra.d[1]) - 0.6
    y_nw1 = y5t + 0.6
    rect(top, "nwell", XL, y_nw0, XR, y_nw1)

    # ports
    kit.label(top, "VSS", "m1", XL, -0.25, XR, 0.25)
    kit.label(top, "VDD", "m1", XL, y_vdd0, XR, y_vdd1)
    kit.label(top, "OP", "m2", XOP - TW / 2, -0.25, XOP + TW / 2, 0.45)
    kit.label(top, "ON", "m2", XON - TW / 2, -0.25, XON + TW / 2, 0.45)
    kit.label(top, "CLK", "m1", XL, y_l1 - TW / 2, XL + 0.5, y_l1 + TW / 2)
    kit.label(top, "PD", "m1", XL, y_l2 - TW / 2, XL + 0.5, y_l2 + TW / 2)
    kit.label(top, "OUTN", "m2", drops["OUTN"] - TW / 2, y_vss1 - 0.7, drops["OUTN"] + TW / 2, y_vss1)
    kit.label(top, "OUTP", "m2", drops["OUTP"] - TW / 2, y_vss1 - 0.7, drops["OUTP"] + TW / 2, y_vss1)

    # inner nets that benches probe or hold, named without pins
    text(top, "tail", "m2", 0.0, (y_tail_mt + y_tail_u) / 2)
    text(top, "dp", "m2", XDP, y3b)
    text(top, "dn", "m2", XDN, y3b)
    text(top, "a", "m2", XA, y_gb)
    text(top, "b", "m2", XB, y_ga)
    text(top, "ck", "m2", XCKS[1], (y_ck0 + y_ck) / 2)
    text(top, "q", "m2", drops["q"], y_l2)
    text(top, "qb", "m2", drops["qb"], y_l1)
    text(top, "ckb", "m2", drops["ckb"], y_l2)
    text(top, "pdb", "m2", drops["pdb"], y_l2)
    text(top, "gx", "m1", -5.0, y6n)
    text(top, "sx1", "m1", -1.0, y6n)
    text(top, "sx2", "m1", 1.0, y6n)
    return top
