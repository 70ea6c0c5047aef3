"""Measurements of the model check: reading figures from ngspice and Icarus logs, fitting the
model's delay law, comparing delays and summing up a calibration yield.

Every function fails (ValueError) on a missing, garbled or impossible input, never returning a
default figure.
"""
import math
import re

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(text, names):
    """The figures `names` from lines "name = number" in `text` (the last of each wins)."""
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m and m.group(1) in names:
            try:
                value = float(m.group(2))
            except ValueError:
                raise ValueError(f"garbled figure: {line.strip()!r}")
            if not math.isfinite(value):
                raise ValueError(f"figure not finite: {line.strip()!r}")
            found[m.group(1)] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise ValueError("missing figures: " + ", ".join(missing))
    return found


def worst_delay(up_ns, dn_ns):
    """The worse of both polarities; a delay at or below zero is a swapped edge, not a figure."""
    for d in (up_ns, dn_ns):
        if not d > 0.0:
            raise ValueError(f"delay {d} ns is not positive (swapped or missed edge)")
    return max(up_ns, dn_ns)


def fit_log_delay(levels_mv, delays_ns):
    """Least squares of t = a - tau ln(V / 1 mV); returns (a_ns, tau_ns).

    tau must come out positive: a delay that does not fall with overdrive is not a latch."""
    if len(levels_mv) != len(delays_ns) or len(levels_mv) < 2:
        raise ValueError("need two or more (level, delay) pairs of equal count")
    if any(not v > 0.0 for v in levels_mv):
        raise ValueError("levels must be positive")
    x = [math.log(v) for v in levels_mv]
    n = len(x)
    mx = sum(x) / n
    my = sum(delays_ns) / n
    sxx = sum((xi - mx) ** 2 for xi in x)
    if sxx == 0.0:
        raise ValueError("levels must differ")
    sxy = sum((xi - mx) * (yi - my) for xi, yi in zip(x, delays_ns))
    tau = -sxy / sxx
    if not tau > 0.0:
        raise ValueError(f"delay does not fall with overdrive (tau = {tau:.4g} ns)")
    a = my + tau * mx
    return a, tau


def model_t0(a_ns, tau_ns, gain, v_swing):
    """T0 of t = T0 + tau ln(V_swing / (A V)) from the fit t = a - tau ln(V / 1 mV)."""
    if not gain > 0.0 or not v_swing > 0.0:
        raise ValueError("gain and swing must be positive")
    return a_ns - tau_ns * math.log(v_swing / (gain * 1.0e-3))


def delay_error_pct(model_ns, transistor_ns):
    """|model - transistors| / transistors, in %."""
    if not transistor_ns > 0.0 or not model_ns > 0.0:
        raise ValueError("delays must be positive")
    return abs(model_ns - transistor_ns) / transistor_ns * 100.0


def read_yield(text):
    """Residuals (mV, signed) from the yield bench's lines "draw offset code residual"."""
    res = []
    for k, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 4:
            raise ValueError(f"yield line {k} garbled: {line!r}")
        try:
            int(parts[0]), float(parts[1]), int(parts[2])
            r = float(parts[3])
        except ValueError:
            raise ValueError(f"yield line {k} garbled: {line!r}")
        if not math.isfinite(r):
            raise ValueError(f"yield line {k} not finite: {line!r}")
        res.append(r)
    if not res:
        raise ValueError("no yield lines")
    return res


def read_yield_dual(text):
    """(residual a, residual b) pairs (mV, signed) from the two-channel yield bench's lines
    "wake-up offset_a code_a residual_a offset_b code_b residual_b"."""
    pairs = []
    for k, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 7:
            raise ValueError(f"dual yield line {k} garbled: {line!r}")
        try:
            int(parts[0]), float(parts[1]), int(parts[2]), float(parts[4]), int(parts[5])
            ra, rb = float(parts[3]), float(parts[6])
        except ValueError:
            raise ValueError(f"dual yield line {k} garbled: {line!r}")
        if not (math.isfinite(ra) and math.isfinite(rb)):
            raise ValueError(f"dual yield line {k} not finite: {line!r}")
        pairs.append((ra, rb))
    if not pairs:
        raise ValueError("no dual yield lines")
    return pairs


def worse_channel(pairs):
    """For each wake-up the residual (signed) of the channel farther from zero."""
    if not pairs:
        raise ValueError("no residual pairs")
    return [a if abs(a) >= abs(b) else b for a, b in pairs]


def fit_settling(times_ns, shares):
    """Least squares of ln s = ln k - t / tau over the unsettled shares s of a code step at times
    t after it; returns (tau_ns, k), k the share at the change. Every share must be positive
    (still on the old side) and tau must come out positive: a share that grows is no settling."""
    if len(times_ns) != len(shares) or len(times_ns) < 2:
        raise ValueError("need two or more (time, share) pairs of equal count")
    if any(not s > 0.0 for s in shares):
        raise ValueError(f"unsettled shares must be positive: {shares}")
    n = len(times_ns)
    y = [math.log(s) for s in shares]
    mt = sum(times_ns) / n
    my = sum(y) / n
    stt = sum((t - mt) ** 2 for t in times_ns)
    if stt == 0.0:
        raise ValueError("times must differ")
    slope = sum((t - mt) * (yi - my) for t, yi in zip(times_ns, y)) / stt
    if not slope < 0.0:
        raise ValueError(f"share does not fall with time (slope {slope:.4g} /ns)")
    return -1.0 / slope, math.exp(my - slope * mt)


STEP_LABELS = ("su", "sd", "mu", "md")
STEP_TIMES_NS = (10, 15, 20, 25)


def step_names():
    """The figures of the model's step deck (benches/model/mc_step.sp)."""
    return ([f"share_{lab}_{t}ns" for lab in STEP_LABELS for t in STEP_TIMES_NS]
            + [f"step_{lab}_mv" for lab in STEP_LABELS])


def worst_step(figures, half_period_ns):
    """The transition that leaves most of its step at the next decision (half_period_ns, one of
    the deck's times), and the fit of its settling: (label, share left then, tau_ns, k)."""
    if half_period_ns not in STEP_TIMES_NS:
        raise ValueError(f"{half_period_ns} ns is not a time of the step deck")
    left = {lab: figures[f"share_{lab}_{half_period_ns}ns"] for lab in STEP_LABELS}
    lab = max(STEP_LABELS, key=lambda x: left[x])
    tau, k = fit_settling(list(STEP_TIMES_NS),
                          [figures[f"share_{lab}_{t}ns"] for t in STEP_TIMES_NS])
    return lab, left[lab], tau, k


def hyst_left_lsb(step_lsb, half_period_ns, tau_ns, k=1.0):
    """Part of a code step still unsettled half a period later (LSB): k of the step left at the
    change, decaying with tau."""
    if not tau_ns > 0.0 or not half_period_ns > 0.0 or not step_lsb >= 0.0 or not k > 0.0:
        raise ValueError("time constant, half period and share must be positive, the step not "
                         "negative")
    return step_lsb * k * math.exp(-half_period_ns / tau_ns)


def top_netlist(text, top):
    """How the netlist `text` defines the subcircuit `top`: its first definition (ngspice ignores
    a later one), read by structure. A top that instantiates subcircuits defined in the netlist is
    the schematic wiring the leaves; one with devices only is a flat extraction. Returns
    {"kind": "schematic" or "extracted", "leaves": [names], "devices": count, "label": the
    netlist's comment line naming the cell, or ""}."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    defined = {ln.split()[1].lower() for ln in lines
               if ln.lower().startswith(".subckt ") and len(ln.split()) > 1}
    name = top.lower()
    label = ""
    body = None
    for ln in lines:
        low = ln.strip().lower()
        if body is None:
            if re.match(r"^\*\s*" + re.escape(name) + r"(,|\s*$)", low):
                label = ln.strip()
            elif low.startswith(".subckt ") and low.split()[1] == name:
                body = []
        elif low.startswith(".ends"):
            break
        elif low and not low.startswith("*"):
            body.append(ln.split())
    if body is None:
        raise ValueError(f"no subcircuit {top} in the netlist")
    leaves = set()
    devices = 0
    for tok in body:
        if tok[0][0].lower() == "x":
            model = [t for t in tok[1:] if "=" not in t][-1].lower()
            if model in defined and model != name:
                leaves.add(model)
                continue
        if tok[0][0].lower() in "xmrcdlq":
            devices += 1
    if not leaves and not devices:
        raise ValueError(f"subcircuit {top} is empty")
    return {"kind": "schematic" if leaves else "extracted", "leaves": sorted(leaves),
            "devices": devices, "label": label}


def quantile(values, q):
    """The q-quantile (0..1) by linear interpolation between order statistics."""
    if not values:
        raise ValueError("no values")
    s = sorted(values)
    pos = q * (len(s) - 1)
    lo = int(math.floor(pos))
    hi = min(lo + 1, len(s) - 1)
    return s[lo] + (s[hi] - s[lo]) * (pos - lo)


def yield_summary(residuals_mv):
    """Share within 0.5 and 0.25 mV (in %) and quantiles of |residual| (mV)."""
    mags = [abs(r) for r in residuals_mv]
    n = len(mags)
    if n == 0:
        raise ValueError("no residuals")
    return {
        "draws": n,
        "yield_05_pct": 100.0 * sum(1 for m in mags if m <= 0.5) / n,
        "yield_025_pct": 100.0 * sum(1 for m in mags if m <= 0.25) / n,
        "residual_p50_mv": quantile(mags, 0.5),
        "residual_p99_mv": quantile(mags, 0.99),
        "residual_max_mv": max(mags),
    }
