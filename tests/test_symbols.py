"""The tops' xschem symbols (xschem/*.sym) against their schematics and LEFs: pins in the .subckt's
order (which is the LEF's), each on the LEF's side, and in the LEF's order along that side.
Needs build/lef/CELL.lef (make lef; make test builds it)."""
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import lef_pins  # noqa: E402

CELLS = ["gustwake", "gustwake_dual"]


def subckt_ports(cell):
    with open(os.path.join(ROOT, "spice", cell + ".spice")) as f:
        text = re.sub(r"\n\+", " ", f.read())
    m = re.search(rf"^\.subckt {cell} (.*)$", text, re.M)
    return m.group(1).split()


def symbol_pins(cell):
    """[(name, x, y)] in the file's order (xschem's @pinlist order)."""
    pins = []
    with open(os.path.join(ROOT, "xschem", cell + ".sym")) as f:
        for line in f:
            m = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=\w+\}", line)
            if m:
                x0, y0, x1, y1 = (float(v) for v in m.groups()[:4])
                pins.append((m.group(5), (x0 + x1) / 2, (y0 + y1) / 2))
    return pins


@pytest.mark.parametrize("cell", CELLS)
def test_symbol_order_is_the_subckt_order(cell):
    assert [p[0] for p in symbol_pins(cell)] == subckt_ports(cell)


@pytest.mark.parametrize("cell", CELLS)
def test_symbol_sides_follow_the_lef(cell):
    path = os.path.join(ROOT, "build", "lef", cell + ".lef")
    with open(path) as f:
        name, size, pins = lef_pins.parse(f.read())
    lef = {p: lef_pins.side(box, size) for p, _, _, _, box in pins}
    assert [p for p, *_ in pins] == subckt_ports(cell)
    sym = {n: (x, y) for n, x, y in symbol_pins(cell)}
    for side, sign in (("top", -1), ("bottom", 1)):
        on_side = [p for p in lef if lef[p][0] == side]
        assert all(sym[p][1] * sign > 0 for p in on_side), side
        assert sorted(on_side, key=lambda p: lef[p][1]) == sorted(on_side, key=lambda p: sym[p][0])
    assert all(s in ("top", "bottom") for s, _ in lef.values())
