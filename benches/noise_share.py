"""Preamp bench, post script: share of the preamp's output noise power from its loads and trim path.

Reads noise_contrib.txt, which the preamp deck prints from its .noise summary plot
(`print all`: "name = value", integrated rms per device and per noise part), and prints
loads_trim_pct; on a missing or garbled file it prints no figure (the share's row then fails). Contributions are sorted by instance path and device kind, never by a device's
schematic name, so an extracted preamp's renumbered devices count alike:
  loads      resistor contributions under the preamp's instance (xpre)
  trim path  every contribution under the trim DAC (xtrim), the bias block (xbias) and the
             bench's bias mirror (xib), the trim current's source
Usage: python3 benches/noise_share.py [FILE]   (default: $SIGNOFF_DIR/noise_contrib.txt)
"""
import os
import re
import sys

LINE = re.compile(r"^\s*(\S+)\s*=\s*([-+]?(?:nan|inf|[0-9.]+(?:[eE][-+]?[0-9]+)?))\s*$", re.I)
TRIM_PATH = ("xtrim", "xbias", "xib")
PREAMP = "xpre"


def parse(text):
    """{vector name: value} of the output-noise lines; raises ValueError on a garbled line."""
    out = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("inoise"):
            continue
        m = LINE.match(line)
        if not m:
            raise ValueError(f"line {n} is not 'name = number': {line.strip()[:80]}")
        out[m.group(1).lower()] = float(m.group(2))
    if "onoise_total" not in out:
        raise ValueError("no onoise_total line")
    return out


def device_totals(vectors):
    """(kind, top instance, rms) of each device's total, the name that its noise parts (".id",
    "_thermal", ...) extend. ngspice's own totals, which onoise_total sums, are taken as they are;
    the kit's model can give a part of an off device as nan, which ngspice leaves out of both."""
    parents = set()
    for name in vectors:
        for sep in (".", "_"):
            if sep in name:
                parents.add(name.rsplit(sep, 1)[0])
    out = []
    for name, v in vectors.items():
        if name == "onoise_total" or name not in parents:
            continue
        if name.startswith("onoise_total_r."):
            kind, path = "r", name[len("onoise_total_r."):].split(".")
        elif name.startswith("onoise_total."):
            kind, *path = name[len("onoise_total."):].split(".")
        else:
            continue
        if len(path) >= 2:
            out.append((kind, path[0], v))
    return out


def loads_trim_pct(vectors):
    """100 x (loads + trim path noise power) / total output noise power."""
    total = vectors["onoise_total"] ** 2
    if total <= 0:
        raise ValueError("onoise_total is not positive")
    devs = device_totals(vectors)
    if not any(top == PREAMP for _, top, _ in devs):
        raise ValueError("no contribution under the preamp's instance")
    part = 0.0
    for kind, top, v in devs:
        if top in TRIM_PATH or (top == PREAMP and kind == "r"):
            if v != v:
                raise ValueError(f"{kind} under {top}: a device's noise is not a number")
            part += v * v
    return 100.0 * part / total


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."),
                                                      "noise_contrib.txt")
    try:
        with open(path) as f:
            pct = loads_trim_pct(parse(f.read()))
    except (OSError, ValueError) as e:
        # No figure: the share's row fails for want of it, while the deck's own figures
        # (noise_uv among them) stand; a non-zero exit would void the whole run.
        print(f"noise_share: {path}: {e}", file=sys.stderr)
        return 0
    print(f"loads_trim_pct = {pct:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
