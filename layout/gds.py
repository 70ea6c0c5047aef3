"""Writes build/gds/CELL.gds for each drawn block in CELLS (make gds).

Usage: python3 layout/gds.py [--out DIR] [CELL ...]   (default: build/gds, every cell)
"""
import importlib
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

OUT = "build/gds"
# cell: module, or module:function (the tops, which draw their blocks again as references)
CELLS = {"gustwake_preamp": "preamp", "gustwake_latch": "latch", "gustwake_inswitch": "inswitch",
         "gustwake_bias": "bias", "gustwake_trimdac": "trimdac",
         "gustwake": "top:build_single", "gustwake_dual": "top:build_dual"}


def main(args):
    out = OUT
    if args[:1] == ["--out"]:
        out, args = args[1], args[2:]
    os.makedirs(out, exist_ok=True)
    for name in args or CELLS:
        module, _, func = CELLS[name].partition(":")
        top = getattr(importlib.import_module(module), func or "build")(os.path.join(out, "dev_" + name))
        if top.name != name:
            raise SystemExit(f"{name}: the builder returned cell {top.name}")
        lib = gdstk.Library(name)
        lib.add(top, *top.dependencies(True))
        lib.write_gds(os.path.join(out, name + ".gds"))
        print(f"{out}/{name}.gds")


if __name__ == "__main__":
    main(sys.argv[1:])
