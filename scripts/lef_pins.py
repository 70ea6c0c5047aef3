#!/usr/bin/env python3
"""Pin map of a macro from its LEF: each pin's side, position along that side, layer and
direction, in the LEF's order, as a Markdown table (the datasheet's pin map).

Usage: python3 scripts/lef_pins.py build/lef/gustwake.lef
       python3 scripts/lef_pins.py --write doc/datasheet.md build/lef/gustwake.lef ...
With --write, the text between "<!-- pin map: CELL -->" and "<!-- end pin map -->" is replaced by
CELL's table, for each LEF given (make pin-map).
A pin's side is the cell edge its shape touches (the origin is the cell's lower left corner);
its position is the centre of the shape along that edge, in um from the left (top, bottom) or
from the bottom (left, right). A shape in a corner counts on the top or bottom edge; one that
touches no edge, or both the top and the bottom, is an error.
"""
import re
import sys

LAYERS = {"met1": "m1", "met2": "m2", "met3": "m3", "met4": "m4", "met5": "m5"}


def parse(text):
    """(macro name, (width, height), [(pin, direction, use, layer, (x0, y0, x1, y1))])"""
    name, size, pins = None, None, []
    origin = (0.0, 0.0)
    pin = direction = use = layer = None
    shapes = []
    for k, raw in enumerate(text.splitlines(), 1):
        t = raw.replace(";", " ").split()
        if not t:
            continue
        if t[0] == "MACRO":
            name = t[1]
        elif t[0] == "ORIGIN" and pin is None:
            origin = (float(t[1]), float(t[2]))
        elif t[0] == "SIZE" and pin is None:
            size = (float(t[1]), float(t[3]))
        elif t[0] == "PIN":
            pin, direction, use, layer, shapes = t[1], None, None, None, []
        elif pin and t[0] == "DIRECTION":
            direction = t[1]
        elif pin and t[0] == "USE":
            use = t[1]
        elif pin and t[0] == "LAYER":
            layer = t[1]
        elif pin and t[0] == "RECT":
            x0, y0, x1, y1 = (float(v) for v in t[1:5])
            shapes.append((layer, (x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1])))
        elif pin and t[0] == "END" and len(t) > 1 and t[1] == pin:
            if not shapes:
                raise ValueError(f"line {k}: pin {pin} has no shape")
            for lay, box in shapes:
                pins.append((pin, direction, use, lay, box))
            pin = None
    if name is None or size is None or not pins:
        raise ValueError("no MACRO, SIZE or PIN found")
    return name, size, pins


def side(box, size, tol=0.01):
    """The edge a shape touches, and its centre along that edge."""
    x0, y0, x1, y1 = box
    w, h = size
    hits = [s for s, on in (("top", abs(y1 - h) <= tol), ("bottom", abs(y0) <= tol),
                            ("left", abs(x0) <= tol), ("right", abs(x1 - w) <= tol)) if on]
    if not hits or ("top" in hits and "bottom" in hits):
        raise ValueError(f"shape {box} touches {hits or 'no edge'} of a {w} x {h} cell")
    s = hits[0]
    return s, ((x0 + x1) / 2 if s in ("top", "bottom") else (y0 + y1) / 2)


def table(text):
    name, size, pins = parse(text)
    lines = [f"{name}: {size[0]:.3f} x {size[1]:.3f} um",
             "", "| pin | side | position (um) | layer | direction |", "|---|---|---|---|---|"]
    for pin, direction, use, lay, box in pins:
        s, pos = side(box, size)
        kind = (use or "").lower() if use in ("POWER", "GROUND") else (direction or "").lower()
        lines.append(f"| {pin} | {s} | {pos:.2f} | {LAYERS.get(lay, lay)} | {kind} |")
    return "\n".join(lines)


def write(doc, lefs):
    """Replace each named pin-map block of the document with its LEF's table."""
    with open(doc) as f:
        text = f.read()
    for path in lefs:
        with open(path) as f:
            lef = f.read()
        cell = parse(lef)[0]
        mark = re.compile(rf"(<!-- pin map: {re.escape(cell)} -->\n)(.*?)(<!-- end pin map -->)", re.S)
        if not mark.search(text):
            raise ValueError(f"{doc}: no pin-map block for {cell}")
        text = mark.sub(lambda m: m.group(1) + table(lef) + "\n" + m.group(3), text, count=1)
    with open(doc, "w") as f:
        f.write(text)


if __name__ == "__main__":
    if len(sys.argv) >= 4 and sys.argv[1] == "--write":
        write(sys.argv[2], sys.argv[3:])
    elif len(sys.argv) == 2:
        with open(sys.argv[1]) as f:
            print(table(f.read()))
    else:
        raise SystemExit(__doc__)
