"""gustwake_preamp layout (gdstk; single devices from the kit's Magic generators).

Bottom to top: the two MIM capacitors, the tail, the input pair, the load resistors; the last
three each in a substrate tap ring (shared sides). x = 0 is the axis of symmetry; um.
"""
import os

import gdstk

import kit

NAME = "gustwake_preamp"

# pair: 12 units a side in two rows of 12 (+ a dummy at each end); row 2 is row 1 mirrored in y
# about the gate channel, with A and B swapped (A: gate GN, drain OP; B: gate GP, drain ON)
PX = 2.2                                   # unit pitch
ROW1 = "ABBAABABBAAB"
ROW2 = "BAABBABAABBA"
YC = 6.8675                                # gate channel centre (row 1 gate pads below it)
T_LO, T_MID, T_HI = (-5.1, -3.6), (-0.905, 0.595), (3.3, 4.8)   # row 1 m2 tracks: ON, s, OP
G_N = (6.2, 6.7)                           # GN track; GP is its mirror
X_TR = 13.0                                # m2 tracks span -X_TR..X_TR

# tail: two 10-finger 20/1 devices
XT, YT = 7.3, -17.9

# loads: 3 bars a side and a dummy at each end, pitch RX, positions -4..4 (no 0); from the left
# D A B B | A A B D, so each side's centroid is on the axis and the mirror swaps A and B
RX = 2.48
LBAR = 9.5                                 # drawn and extracted
YB = 28.2

# rings (tail, pair, loads): x inner and outer edge, y bounds; neighbours share a side
RIN, ROUT = 15.6, 16.1
RINGS = ((-29.5, -6.4), (-6.9, 20.6), (20.1, 38.4))

# capacitors, CW x CW um, placed by their m3 plates' top and outer edges (the generator's plate
# runs 0.2 past the MIM at the top, 1.66 at the outer side), where the plates' ties and the top's
# vias to the grounded plate sit; the output columns OP, ON at the outer bars' x
CW = 18.6
X_OUT = 21.83                              # outer edge of their m3 plates
Y_CAP = -32.5                              # top of their m3 plates
XC, YCAP = X_OUT - (CW / 2 + 0.93), Y_CAP - (CW / 2 + 0.2)
Y_TOP = 40.0                               # ports at the top edge
W3 = 0.4                                   # half width of the m3 columns


def ym(y):
    return 2 * YC - y


def span(t):
    return (ym(t[1]), ym(t[0]))


def unit_x(i):
    return (i - 6.5) * PX


def build(workdir):
    dev = kit.devices({
        "unit_t": ("sky130_fd_pr__nfet_01v8", {"w": 11, "l": 1, "nf": 1, "guard": 0, "botc": 0}),
        "unit_b": ("sky130_fd_pr__nfet_01v8", {"w": 11, "l": 1, "nf": 1, "guard": 0, "topc": 0}),
        "tail": ("sky130_fd_pr__nfet_01v8", {"w": 20, "l": 1, "nf": 10, "guard": 0}),
        # a 2 um bar from the 2p85 generator (its width limits set to 2): a generic res_high_po
        "bar": ("sky130_fd_pr__res_high_po_2p85",
                {"w": 2, "wmin": 2, "wmax": 2, "l": LBAR, "guard": 0}),
        "cap": ("sky130_fd_pr__cap_mim_m3_1", {"w": CW, "l": CW}),
    }, os.path.abspath(workdir))
    top = gdstk.Cell(NAME)

    # --- rings: tail, pair, loads (shared horizontal sides)
    for y0, y1 in RINGS:
        kit.tap_ring(top, -ROUT, y0, ROUT, y1)

    pair(top, dev)
    tail(top, dev)
    loads(top, dev)
    caps(top, dev)

    # --- ports
    kit.label(top, "VSS", "m1", -ROUT, -25.0, -RIN, -23.0)
    kit.label(top, "VDD", "m2", -1.4, Y_TOP - 1.0, 1.4, Y_TOP)
    kit.label(top, "GN", "m3", -12 - W3, Y_TOP - 1.0, -12 + W3, Y_TOP)
    kit.label(top, "GP", "m3", 12 - W3, Y_TOP - 1.0, 12 + W3, Y_TOP)
    kit.label(top, "VBT", "m2", -0.4, Y_CAP + 1.5, 0.4, Y_CAP + 2.5)
    kit.label(top, "OP", "m3", bar_x(-3) - W3, Y_CAP + 1.3, bar_x(-3) + W3, Y_CAP + 2.3)
    kit.label(top, "ON", "m3", bar_x(3) - W3, Y_CAP + 1.3, bar_x(3) + W3, Y_CAP + 2.3)
    kit.text(top, "s", "m3", 0.0, -9.5)                              # tail node, probed by benches
    return top


def pair(top, dev):
    """Two rows of units, their m2 tracks, gate stubs and dummies; m3 columns OP, ON, s, GN, GP."""
    tracks = {  # net: [(y0, y1)] of its m2 tracks in both rows
        "ON": [T_LO, span(T_HI)], "s": [T_MID, span(T_MID)], "OP": [T_HI, span(T_LO)],
        "GN": [G_N], "GP": [span(G_N)],
    }
    for net, ts in tracks.items():
        for (y0, y1) in ts:
            kit.rect(top, "m2", -X_TR, y0, X_TR, y1)
    track = {1: {"A": T_HI, "B": T_LO, "s": T_MID}, 2: {"A": span(T_LO), "B": span(T_HI), "s": span(T_MID)}}
    for row, pattern, cell in ((1, ROW1, dev["unit_t"]), (2, ROW2, dev["unit_b"])):
        y = 0.0 if row == 1 else 2 * YC
        units = [kit.Dev(top, cell, unit_x(i), y) for i in range(14)]
        kit.implant_fill(top, units, "nsdm")                                      # nsdm.1
        for i, u in enumerate(units):
            x = u.x
            if i in (0, 13):
                dummy(top, u)
                continue
            side = pattern[i - 1]
            lx, rx = kit.Dev.cx(u.l), kit.Dev.cx(u.r)
            d, s = (lx, rx) if x < 0 else (rx, lx)
            for xs, t in ((d, track[row][side]), (s, track[row]["s"])):
                drop(top, xs, t)
            # gate stub: row 1 on the pad's outer side, row 2 on its inner side
            out = -1 if x < 0 else 1
            sx = x + out * 0.27 if row == 1 else x - out * 0.27
            g = G_N if side == "A" else span(G_N)
            gc = (g[0] + g[1]) / 2
            pad, = [b for b in u.shapes("m1") if b[1] < kit.Dev.cy(u.g) < b[3]]    # gate m1 pad
            y0, y1 = (pad[1], gc + 0.165) if row == 1 else (gc - 0.165, pad[3])
            kit.rect(top, "m1", sx - 0.135, y0, sx + 0.135, y1)
            kit.via(top, "m1", "m2", sx - 0.135, gc - 0.165, sx + 0.135, gc + 0.165)
    # m3 columns and their vias to the tracks
    cols = {"OP": bar_x(-3), "ON": bar_x(3), "s": 0.0, "GN": -12.0, "GP": 12.0}
    for net, x in cols.items():
        for (y0, y1) in tracks[net]:
            kit.via(top, "m2", "m3", x - W3, y0, x + W3, y1)
    kit.rect(top, "m3", -12 - W3, G_N[0], -12 + W3, Y_TOP)
    kit.rect(top, "m3", 12 - W3, span(G_N)[0], 12 + W3, Y_TOP)


def drop(top, x, t):
    """Via1 from a device's m1 strip at x to the m2 track t = (y0, y1)."""
    kit.via(top, "m1", "m2", x - 0.135, t[0] + 0.1, x + 0.135, t[1] - 0.1)


def dummy(top, u):
    """A dummy unit: drain, source and gate on one m1 plate, joined to the ring."""
    m1 = u.shapes("m1")
    ring = -RIN - 0.2 if u.x < 0 else RIN + 0.2
    inner = max(b[2] for b in m1) if u.x < 0 else min(b[0] for b in m1)
    kit.rect(top, "m1", ring, min(b[1] for b in m1), inner, max(b[3] for b in m1))


def tail(top, dev):
    """Two 10-finger devices; m2 tracks s and VSS; gate bars on VBT."""
    cell = dev["tail"]
    strips = sorted(s for s in kit.shapes(cell, "m1") if s[3] - s[1] > 15)
    ts, tv = (YT + 2.0, YT + 5.0), (YT - 5.0, YT - 2.0)
    kit.rect(top, "m2", -13.5, ts[0], 13.5, ts[1])
    kit.rect(top, "m2", -ROUT, tv[0], ROUT, tv[1])
    for xd in (-XT, XT):
        kit.place(top, cell, xd, YT)
        for k, s in enumerate(strips):
            xs = xd + (s[0] + s[2]) / 2
            drop(top, xs, tv if k % 2 == 0 else ts)
    for x0, x1 in ((-ROUT, -RIN), (RIN, ROUT)):
        kit.via(top, "m1", "m2", x0, tv[0], x1, tv[1])
    kit.via(top, "m2", "m3", -W3, ts[0], W3, ts[1])
    # gate bars over the pads, VBT down through the ring
    kit.rect(top, "m1", -XT - 6.6, YT + 10.16, XT + 6.6, YT + 10.6)
    kit.rect(top, "m1", -XT - 6.6, YT - 10.6, XT + 6.6, YT - 10.16)
    kit.via(top, "m1", "m2", -0.4, YT - 10.6, 0.4, YT - 10.16)
    kit.rect(top, "m2", -0.4, Y_CAP + 1.5, 0.4, YT - 10.16)
    # s column from the tail to the pair
    kit.rect(top, "m3", -W3, ts[0], W3, span(T_MID)[1])


def loads(top, dev):
    """A side in series: VDD at the top head of bar 1, bottom heads 1-2, top heads 2-(-3), OP at
    the bottom head of bar -3; B is its mirror (bars -1, -2, 3, ON at the bottom of 3)."""
    cell = dev["bar"]
    for k in (-4, -3, -2, -1, 1, 2, 3, 4):
        kit.place(top, cell, bar_x(k), YB)
    # one rpm and one psdm over the bank (rpm.2, psdm.1)
    y0, y1 = YB - LBAR / 2 - 2.28, YB + LBAR / 2 + 2.28
    kit.rect(top, "rpm", bar_x(-4) - 1.2, y0, bar_x(4) + 1.2, y1)
    kit.rect(top, "psdm", bar_x(-4) - 1.11, y0 + 0.09, bar_x(4) + 1.11, y1 - 0.09)
    h0, h1 = LBAR / 2 - 0.055, LBAR / 2 + 2.05       # head pads (m1) from the bar centre
    head = {"top": (YB + h0, YB + h1), "bot": (YB - h1, YB - h0)}
    # dummies: both heads to the ring
    for k in (-4, 4):
        ring = -RIN - 0.2 if k < 0 else RIN + 0.2
        for h in head.values():
            kit.rect(top, "m1", bar_x(k), h[0], ring, h[1])
    # bottom hops 1-2 and -1 - -2 (m1)
    hb = head["bot"]
    kit.rect(top, "m1", bar_x(1), hb[0], bar_x(2), hb[1])
    kit.rect(top, "m1", bar_x(-2), hb[0], bar_x(-1), hb[1])
    # top hops: A (2 to -3) on m2 at the heads, B (-2 to 3) on m2 above them with m1 stubs
    ya = (YB + 4.9, YB + 5.7)
    yb = (YB + 7.3, YB + 8.1)
    kit.rect(top, "m2", bar_x(-3) - W3, ya[0], bar_x(2) + W3, ya[1])
    for k in (-3, 2):
        kit.via(top, "m1", "m2", bar_x(k) - W3, ya[0], bar_x(k) + W3, ya[1])
    kit.rect(top, "m2", bar_x(-2) - W3, yb[0], bar_x(3) + W3, yb[1])
    for k in (-2, 3):
        kit.rect(top, "m1", bar_x(k) - W3, YB + 6.5, bar_x(k) + W3, yb[1])
        kit.via(top, "m1", "m2", bar_x(k) - W3, yb[0], bar_x(k) + W3, yb[1])
    # VDD: T(-1), T(1) up to an m1 bar, then m2 through the ring
    yv = (YB + 8.6, YB + 9.4)
    for k in (-1, 1):
        kit.rect(top, "m1", bar_x(k) - W3, YB + 6.5, bar_x(k) + W3, yv[1])
    kit.rect(top, "m1", bar_x(-1) - W3, yv[0], bar_x(1) + W3, yv[1])
    kit.via(top, "m1", "m2", -1.4, yv[0], 1.4, yv[1])
    kit.rect(top, "m2", -1.4, yv[0], 1.4, Y_TOP)
    # outputs: B(-3) = OP and B(3) = ON down to the m3 columns
    for k in (-3, 3):
        kit.via(top, "m1", "m3", bar_x(k) - W3, hb[0] + 0.2, bar_x(k) + W3, hb[1] - 0.2)


def bar_x(k):
    return (k - 0.5 if k > 0 else k + 0.5) * RX


def caps(top, dev):
    """CA (OP) left, mirrored; CB (ON) right. Top plates from the output columns by m4; bottom
    plates (m3) to the tail ring."""
    cell = dev["cap"]
    kit.place(top, cell, -XC, YCAP, mirror=True)
    kit.place(top, cell, XC, YCAP)
    for k in (-3, 3):
        x = bar_x(k)
        kit.rect(top, "m3", x - W3, Y_CAP + 1.3, x + W3, YB - 6.0)     # capm.2b, capm.11
        kit.via(top, "m3", "m4", x - W3, Y_CAP + 1.3, x + W3, Y_CAP + 2.3)
        kit.rect(top, "m4", x - W3, Y_CAP - 1.0, x + W3, Y_CAP + 2.3)
        x0, x1 = sorted((k / 3 * 13.5, k / 3 * 15.9))
        y0 = RINGS[0][0]
        kit.rect(top, "m3", x0, Y_CAP - 0.5, x1, y0 + 0.5)
        kit.via(top, "m1", "m3", x0, y0, x1, y0 + 0.5)
