"""sky130A drawing primitives shared by the gustwake layout cells (gdstk).

Devices come from the kit's own Magic generators (`devices`) and are placed with `place` or, a
single-finger MOSFET with its terminals, `Dev`; everything between them (wires, cuts and via
stacks, taps, implants, labels) is drawn here. Units are um. Rules cited by their sky130 names.
"""
import math
import os
import subprocess
import tempfile

import gdstk

GRID = 0.005

# (layer, datatype) of the drawing layers
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "via4": (71, 44), "m5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "capm": (89, 44), "rpm": (86, 20),
    # thick oxide, native and threshold-implant markers (the generators' devices carry them)
    "hvi": (75, 20), "hvntm": (125, 20), "lvtn": (125, 44), "hvtp": (78, 44), "areaid_lvn": (81, 60),
}
# label and pin purposes of the routing layers
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
PIN = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16), "m5": (72, 16)}

# Cut layers between routing layers: (cut, lower, upper, cut size, cut space,
#   lower enclosure, lower enclosure on one pair of opposite sides, upper enclosure, same)
CUTS = {
    ("li", "m1"): ("mcon", 0.17, 0.19, 0.0, 0.0, 0.03, 0.06),      # ct.1-2, ct.4, m1.4-5
    ("m1", "m2"): ("via1", 0.15, 0.17, 0.055, 0.085, 0.055, 0.085),  # via.1a-2, via.4a-5a, m2.4-5
    ("m2", "m3"): ("via2", 0.20, 0.20, 0.04, 0.085, 0.065, 0.065),   # via2.1a-2, via2.4-5, m3.4
    ("m3", "m4"): ("via3", 0.20, 0.20, 0.06, 0.09, 0.065, 0.065),    # via3.1-2, via3.4-5, m4.3
    ("m4", "m5"): ("via4", 0.80, 0.80, 0.19, 0.19, 0.31, 0.31),      # via4.1-2, via4.4, m5.3
}
STACK = ["li", "m1", "m2", "m3", "m4", "m5"]

# single-cut wiring
TW = 0.26      # m1 and m2 track width: via1 enclosure 0.055 across (via.4a, m2.4)
END = 0.16     # track end past a cut's centre: 0.085 via1 end enclosure (via.5a, m2.5)
PAD = 0.16     # half the long side of a lone cut's pad (0.26 x 0.32)


def snap(v):
    return round(round(v / GRID) * GRID, 6)


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on a drawing layer, corners in any order, snapped to the grid."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    lay, dt = L[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))
    return (x0, y0, x1, y1)


def cuts(cell, layer, size, space, x0, y0, x1, y1):
    """As many cuts on `layer` as fit, centred in the box (which already holds the enclosures)."""
    nx = max(1, int((x1 - x0 + space) // (size + space)))
    ny = max(1, int((y1 - y0 + space) // (size + space)))
    sx = x0 + (x1 - x0 - (nx * size + (nx - 1) * space)) / 2
    sy = y0 + (y1 - y0 - (ny * size + (ny - 1) * space)) / 2
    for i in range(nx):
        for j in range(ny):
            cx = snap(sx + i * (size + space))
            cy = snap(sy + j * (size + space))
            rect(cell, layer, cx, cy, cx + size, cy + size)


def hwire(cell, layer, x0, x1, y, w=TW):
    """A horizontal wire centred on y."""
    return rect(cell, layer, x0, y - w / 2, x1, y + w / 2)


def vwire(cell, layer, x, y0, y1, w=TW):
    """A vertical wire centred on x."""
    return rect(cell, layer, x - w / 2, y0, x + w / 2, y1)


def cut(cell, lower, x, y, pads=False, vertical=True):
    """One cut from `lower` to the next layer up, centred on (x, y); with pads, a 0.26 x 0.32 pad on
    each routing layer it joins (long side vertical or horizontal), for cuts that no wire encloses."""
    up = STACK[STACK.index(lower) + 1]
    name, size = CUTS[(lower, up)][:2]
    h = size / 2
    rect(cell, name, x - h, y - h, x + h, y + h)
    if pads:
        a, b = (TW / 2, PAD) if vertical else (PAD, TW / 2)
        for layer in (lower, up):
            if layer != "li":
                rect(cell, layer, x - a, y - b, x + a, y + b)


def stack(cell, x, y, upper="m2", vertical=True):
    """li to `upper` at (x, y) on a device strip: mcon, then via1 (and via2) with their pads."""
    layer = "li"
    while layer != upper:
        cut(cell, layer, x, y, pads=True, vertical=vertical)
        layer = STACK[STACK.index(layer) + 1]


def via(cell, lower, upper, x0, y0, x1, y1):
    """Cuts from `lower` to `upper` (adjacent or not) filling the box x0..x1, y0..y1, which is
    also drawn on every routing layer of the stack. The larger enclosure goes on the box's long
    sides' ends (the two sides across its longer dimension), the smaller on the others."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    i0, i1 = STACK.index(lower), STACK.index(upper)
    for k in range(i0, i1):
        lo, up = STACK[k], STACK[k + 1]
        name, size, space, e_lo, e_lo2, e_up, e_up2 = CUTS[(lo, up)]
        e, e2 = max(e_lo, e_up), max(e_lo2, e_up2)
        ex, ey = (e2, e) if x1 - x0 >= y1 - y0 else (e, e2)
        if x1 - x0 < size + 2 * ex or y1 - y0 < size + 2 * ey:
            raise ValueError(f"via {lo}-{up}: box {x1 - x0:.3f} x {y1 - y0:.3f} um too small")
        cuts(cell, name, size, space, x0 + ex, y0 + ey, x1 - ex, y1 - ey)
    for k in range(i0, i1 + 1):
        rect(cell, STACK[k], x0, y0, x1, y1)


def text(cell, name, layer, x, y):
    """A net name on metal, no pin: names an inner net without making it a port."""
    lay, dt = LABEL[layer]
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=lay, texttype=dt))


def label(cell, name, layer, x0, y0, x1, y1):
    """A port: the metal, its pin shape and its name at the centre."""
    rect(cell, layer, x0, y0, x1, y1)
    lay, dt = PIN[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=lay, datatype=dt))
    text(cell, name, layer, (x0 + x1) / 2, (y0 + y1) / 2)


def tap_rail(cell, x0, y0, x1, y1, kind="p", inset=0.0):
    """A straight tap strip (kind "p": substrate, "n": n-well) under li and m1, contacted all along
    its longer side; the tap (not the metal) stops `inset` short of each end, inside an n-well
    that ends there."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    imp = "psdm" if kind == "p" else "nsdm"
    along_x = x1 - x0 >= y1 - y0
    t0, t1 = (x0 + inset, x1 - inset) if along_x else (y0 + inset, y1 - inset)
    tx0, ty0, tx1, ty1 = (t0, y0, t1, y1) if along_x else (x0, t0, x1, t1)
    rect(cell, "tap", tx0, ty0, tx1, ty1)
    rect(cell, imp, tx0 - 0.125, ty0 - 0.125, tx1 + 0.125, ty1 + 0.125)   # psd.5a / nsd.5a
    rect(cell, "li", x0, y0, x1, y1)
    rect(cell, "m1", x0, y0, x1, y1)
    cuts(cell, "licon", 0.17, 0.17, tx0 + 0.12, ty0 + 0.12, tx1 - 0.12, ty1 - 0.12)   # licon.5a-c
    ex, ey = (0.06, 0.165) if along_x else (0.165, 0.06)                           # ct.4, m1.4-5
    cuts(cell, "mcon", 0.17, 0.19, x0 + ex, y0 + ey, x1 - ex, y1 - ey)


def tap_ring(cell, x0, y0, x1, y1, width=0.5, kind="p"):
    """A substrate (kind "p": tap in psdm) or n-well (kind "n": tap in nsdm, inside nwell) contact
    ring whose outer edge is the box: four tap rails, the sides between the top and bottom."""
    tap_rail(cell, x0, y0, x1, y0 + width, kind)
    tap_rail(cell, x0, y1 - width, x1, y1, kind)
    tap_rail(cell, x0, y0 + width, x0 + width, y1 - width, kind)
    tap_rail(cell, x1 - width, y0 + width, x1, y1 - width, kind)
    if kind == "n":
        rect(cell, "nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)      # nwell.5 enclosure


MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")


def devices(specs, workdir):
    """Draw every device of `specs` with the kit's Magic generators in one Magic run.

    specs: {name: (generator, {parameter: value})}, e.g.
        {"pair": ("sky130_fd_pr__nfet_01v8", {"w": 5.5, "l": 1, "nf": 2, "guard": 0})}
    Returns {name: gdstk.Cell}: each device as its own cell, origin where Magic put it.
    """
    workdir = os.path.abspath(workdir)   # Magic runs inside it
    os.makedirs(workdir, exist_ok=True)
    gds = os.path.join(workdir, "devices.gds")
    lines = ["drc off", "load gw_devices -silent", "edit"]
    order = list(specs)
    for k, name in enumerate(order):
        gen, par = specs[name]
        args = " ".join(f"{p} {v}" for p, v in par.items())
        lines.append(f"box {k * 200}um 0 {k * 200}um 0")
        lines.append(f"magic::gencell sky130::{gen} {name} {args}")
    lines += ["select top cell", f"gds write {gds}", "quit -noprompt"]
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", dir=workdir, delete=False) as f:
        f.write("\n".join(lines) + "\n")
        script = f.name
    if os.path.exists(gds):
        os.remove(gds)
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script],
                         cwd=workdir, capture_output=True, text=True, timeout=600)
    if run.returncode != 0 or not os.path.exists(gds):
        raise RuntimeError(f"Magic device generation failed:\n{run.stdout[-3000:]}\n{run.stderr[-3000:]}")
    lib = gdstk.read_gds(gds)
    top = next(c for c in lib.cells if c.name == "gw_devices")
    refs = sorted(top.references, key=lambda r: r.origin[0])
    if len(refs) != len(order):
        raise RuntimeError(f"Magic drew {len(refs)} of {len(order)} devices")
    out = {}
    for name, ref in zip(order, refs):
        cell = ref.cell
        cell.name = f"gw_{name}"
        out[name] = cell
    return out


def shapes(cell, layer):
    """Bounding boxes of a device cell's shapes on one layer (to find its terminals)."""
    lay, dt = L[layer]
    out = []
    for p in cell.get_polygons(include_paths=True, layer=lay, datatype=dt):
        (a, b), (c, d) = p.bounding_box()
        out.append((a, b, c, d))
    return out


def place(top, cell, x, y, flip=False, mirror=False):
    """A reference to `cell` with its origin at (x, y); flip mirrors it in y, mirror in x."""
    origin = (snap(x), snap(y))
    if mirror:
        top.add(gdstk.Reference(cell, origin, rotation=math.pi, x_reflection=not flip))
    else:
        top.add(gdstk.Reference(cell, origin, x_reflection=flip))


class Dev:
    """A generated single-finger MOSFET placed with its origin at (x, y); flip puts the gate
    contact below the channel. Terminals in top-cell coordinates: gate pad g, strips l and r
    (left and right source/drain li), diff box d; any other layer from shapes."""

    def __init__(self, top, cell, x, y, flip=False):
        place(top, cell, x, y, flip)
        self.x, self._cell, self._y, self._s = x, cell, y, (-1 if flip else 1)
        self.d, = self.shapes("diff")
        li = self.shapes("li")
        inside = [b for b in li if b[1] <= self.d[1] + 0.05 and b[3] >= self.d[3] - 0.05]
        self.l, self.r = sorted(inside, key=lambda b: b[0])
        self.g, = [b for b in li if b not in inside]

    def shapes(self, layer):
        """Bounding boxes of the device's shapes on one layer, in top-cell coordinates."""
        out = []
        for (a0, b0, a1, b1) in shapes(self._cell, layer):
            ya, yb = sorted((self._y + self._s * b0, self._y + self._s * b1))
            out.append((self.x + a0, ya, self.x + a1, yb))
        return out

    @staticmethod
    def cx(b):
        return (b[0] + b[2]) / 2

    @staticmethod
    def cy(b):
        return (b[1] + b[3]) / 2


def implant_fill(cell, devs, layer):
    """One implant box over a row of devices, so that the gaps between their own boxes
    (under the 0.38 um nsdm.1 / psdm.1 spacing) are filled."""
    boxes = [b for d in devs for b in d.shapes(layer)]
    rect(cell, layer, min(b[0] for b in boxes), min(b[1] for b in boxes),
         max(b[2] for b in boxes), max(b[3] for b in boxes))


def strip_to(cell, b, y):
    """Extend a li strip (or pad) vertically to y."""
    rect(cell, "li", b[0], min(b[1], y), b[2], max(b[3], y))
