#!/usr/bin/env python3
"""The datasheet's tables from one `signoff run` of signoff/gustwake.toml.

    python3 scripts/datasheet_tables.py RUN --name "NAME OF THE RUN" --write doc/datasheet.md doc/yield.md

RUN is the run's out folder (build/signoff/gustwake after make signoff or CI). Each figure is read
from the printed "name = value" lines of its bench's run folder (spec/BENCH/CORNER/run.log, or
command.log for a command bench; the calib bench over its samples). In each file given to
--write, the text between "<!-- generated: TABLE -->" and "<!-- end generated -->" is replaced by
that table; without --write the tables are printed. A missing run folder, figure or marker fails.
"""
import argparse
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import modelfit  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
EXT = "extracted"
MODEL = "model"

# (parameter, unit, bench, figure, source, how over samples) for the per-corner table
ELECTRICAL = [
    ("Residual offset after calibration, worst of 8 seeds", "mV", "calib", "residual_offset_mv", EXT, "max"),
    ("Offset before trim, sigma of 8 seeds", "mV", "calib", "raw_offset_mv", EXT, "sigma"),
    ("Decision delay at 1 mV, OUTP rising", "ns", "delay", "tdelay_up_ns", EXT, None),
    ("Decision delay at 1 mV, OUTP falling", "ns", "delay", "tdelay_dn_ns", EXT, None),
    ("Wake-up, pd_req release to the first calibrated decision", "us", "function", "twake_us", EXT, None),
    ("Supply current at 20 MHz, running", "uA", "power", "idd_ua", EXT, None),
    ("Supply current in power-down, clock running", "uA", "power", "ipd_ua", EXT, None),
    ("Preamp input-referred noise, 1 kHz to 10 GHz (estimate)", "uV rms", "preamp", "noise_uv", EXT, None),
    ("Latch noise referred to the input (estimate)", "uV rms", "latchnoise", "referred_uv", EXT, None),
    ("Comparator noise a decision, root sum of both", "uV rms", "modelcheck", "noise_uv", EXT, None),
    ("Preamp gain, full trim code", "", "preamp", "gain", EXT, None),
    ("Preamp bandwidth", "MHz", "preamp", "bw_hz", EXT, 1e-6),
    ("Trim range, smaller end", "mV", "trim", "range_mv", EXT, None),
    ("Trim LSB, mean step", "mV", "trim", "lsb_mv", EXT, None),
    ("Trim step, largest", "mV", "trim", "step_mv", EXT, None),
    ("Half unit during calibration", "mV", "trim", "half_mv", EXT, None),
    ("Clocked threshold at code 0", "mV", "threshold", "th_0_mv", EXT, None),
    ("Clocked steps around code 0, difference", "mV", "threshold", "step_asym_mv", EXT, None),
    ("Input switch on-resistance, largest", "ohm", "switch", "ron_max_ohm", EXT, None),
    ("Preamp tail VDS above VDSAT", "mV", "preamp", "tail_margin_mv", EXT, None),
    ("Preamp output common mode", "V", "preamp", "vcm_out_v", EXT, None),
    ("Model delay at 1 mV against the transistors, worse edge", "%", "modelcheck", "delay_error_pct", MODEL, None),
    ("Hysteresis window at a run code of 0, hyst = 1 (2 LSB)", "mV", "trim", "win1_mv", EXT, None),
    ("Hysteresis window at a run code of 0, hyst = 2 (4 LSB)", "mV", "trim", "win2_mv", EXT, None),
    ("Hysteresis window at a run code of 0, hyst = 3 (8 LSB)", "mV", "trim", "win4_mv", EXT, None),
    ("Hysteresis window, hyst = 3, least over run codes -59 to +59", "mV", "trim", "win4_min_mv", EXT, None),
    ("Hysteresis window, hyst = 3, largest over run codes -59 to +59", "mV", "trim", "win4_max_mv", EXT, None),
    ("Hysteresis window, hyst = 3, at a run code of +63", "mV", "trim", "win4_p63_mv", EXT, None),
    ("Hysteresis step (8 LSB) left at the next decision", "LSB", "hystep", "left_lsb", EXT, None),
    ("The same step in the model, fitted to the transistors' step", "LSB", "modelcheck", "hyst_step_left_lsb", MODEL, None),
    ("Latch reset noise referred to the input (estimate, in the latch row)", "uV rms", "latchnoise", "referred_reset_uv", EXT, None),
    ("VBD from its final value at the first magnitude vote, one channel", "mV", "biasup", "vbd_err_mv", EXT, None),
    ("VBD from its final value at the first magnitude vote, two channels", "mV", "biasup", "vbd_err_dual_mv", EXT, None),
    ("Bias loop phase margin, least of four cases", "deg", "biasloop", "pm_min_deg", EXT, None),
]

# The two-channel top (gustwake_dual), per corner as the electrical table
DUAL = [
    ("Wrong or missing decisions, both channels (96 checks)", "", "dual", "errors", EXT, None),
    ("Wake-up, pd_req release to the first calibrated decision of both", "us", "dual", "twake_us", EXT, None),
    ("Channel B's threshold shift from channel A flipping, B at code +63", "uV", "crosstalk", "shift_uv", EXT, None),
    ("The same between two searches with A held (the figure's resolution)", "uV", "crosstalk", "floor_uv", EXT, None),
    ("Channel B's threshold at code +63, A held", "mV", "crosstalk", "th_held_mv", EXT, None),
    ("Supply current at 20 MHz, both channels running", "uA", "dual_power", "idd_ua", EXT, None),
    ("Supply current in power-down, clock running", "uA", "dual_power", "ipd_ua", EXT, None),
    ("Calibration yield within 0.5 mV, both channels, 1000 wake-ups", "%", "modelcheck", "yield_dual_05_pct", MODEL, None),
    ("Residual offset, worse channel, largest of 1000 wake-ups", "mV", "modelcheck", "residual_dual_max_mv", MODEL, None),
]

YIELD = [
    ("draws", "yield_draws", "{:.0f}"),
    ("within 0.5 mV (%)", "yield_05_pct", "{:.1f}"),
    ("within 0.25 mV (%)", "yield_025_pct", "{:.1f}"),
    ("median (mV)", "residual_p50_mv", "{:.3f}"),
    ("99th percentile (mV)", "residual_p99_mv", "{:.3f}"),
    ("largest (mV)", "residual_max_mv", "{:.3f}"),
    ("noise a vote (uV rms)", "noise_uv", "{:.1f}"),
    ("trim LSB, model (mV)", "lsb_p_mv", "{:.3f}"),
]

LOGIC = [
    ("Self-checking bench around the model: failed checks", "failures", "{:.0f}", "logic"),
    ("Reset test: outputs unknown", "unknown_outputs", "{:.0f}", "logic"),
    ("Worst setup slack, both tops, slow and fast, 5 % derate (ns)", "setup_slack_ns", "{:.3f}", "flow"),
    ("Worst hold slack, both tops, slow and fast, 5 % derate (ns)", "hold_slack_ns", "{:.3f}", "flow"),
    ("Router violations, both tops", "route_violations", "{:.0f}", "flow"),
    ("gustwake_cal: setup slack (ns)", "cal_setup_slack_ns", "{:.3f}", "flow"),
    ("gustwake_cal: hold slack (ns)", "cal_hold_slack_ns", "{:.3f}", "flow"),
    ("gustwake_cal: instances", "cal_instances", "{:.0f}", "flow"),
    ("gustwake_cal_dual: setup slack (ns)", "dual_setup_slack_ns", "{:.3f}", "flow"),
    ("gustwake_cal_dual: hold slack (ns)", "dual_hold_slack_ns", "{:.3f}", "flow"),
    ("gustwake_cal_dual: instances", "dual_instances", "{:.0f}", "flow"),
]

MARK = re.compile(r"(<!-- generated: (\w+) -->\n)(.*?)(<!-- end generated -->)", re.S)


def run_log(folder):
    for name in ("run.log", "command.log"):
        p = os.path.join(folder, name)
        if os.path.isfile(p):
            return open(p).read()
    raise ValueError(f"no run.log or command.log in {folder}")


def figure(run, bench, corner, name):
    """One figure of a bench at a corner; over the samples, the list of them."""
    spec = os.path.join(run, "spec", bench)
    if not os.path.isdir(spec):
        raise ValueError(f"no runs of bench {bench} in {run}")
    plain = os.path.join(spec, corner)
    if os.path.isdir(plain):
        return modelfit.parse_figures(run_log(plain), [name])[name]
    samples = sorted((d for d in os.listdir(spec) if d.startswith(corner + "_sample_")),
                     key=lambda d: int(d.rsplit("_", 1)[1]))
    if not samples:
        raise ValueError(f"bench {bench} has no run at {corner}")
    return [modelfit.parse_figures(run_log(os.path.join(spec, d)), [name])[name] for d in samples]


def sigma(values):
    """Sample standard deviation (n - 1)."""
    if len(values) < 2:
        raise ValueError("a sigma needs two values or more")
    m = sum(values) / len(values)
    return math.sqrt(sum((v - m) ** 2 for v in values) / (len(values) - 1))


def reduce(value, how):
    if isinstance(value, list):
        if how == "max":
            return max(value)
        if how == "sigma":
            return sigma(value)
        raise ValueError("a figure over samples needs max or sigma")
    if isinstance(how, float):
        return value * how
    return value


def fmt(v):
    if v == 0:
        return "0"
    a = abs(v)
    if a >= 100:
        return f"{v:.1f}"
    if a >= 10:
        return f"{v:.2f}"
    return f"{v:.3f}"


def electrical(run, rows=None):
    lines = ["| parameter | unit | source | tt | ss_cold | ss_hot | ff_hot | min | max |",
             "|---|---|---|---|---|---|---|---|---|"]
    for label, unit, bench, name, source, how in (ELECTRICAL if rows is None else rows):
        cells, vals = [], []
        for c in CORNERS:
            spec = os.path.join(run, "spec", bench)
            here = os.path.isdir(os.path.join(spec, c)) or any(
                d.startswith(c + "_sample_") for d in (os.listdir(spec) if os.path.isdir(spec) else []))
            if not here:
                cells.append("-")
                continue
            v = reduce(figure(run, bench, c, name), how)
            vals.append(v)
            cells.append(fmt(v))
        if not vals:
            raise ValueError(f"{bench}.{name}: no corner ran")
        lines.append(f"| {label} | {unit} | {source} | " + " | ".join(cells)
                     + f" | {fmt(min(vals))} | {fmt(max(vals))} |")
    return "\n".join(lines) + "\n"


def yield_table(run):
    lines = ["| | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for label, name, f in YIELD:
        lines.append(f"| {label} | " + " | ".join(f.format(figure(run, "modelcheck", c, name))
                                                  for c in CORNERS) + " |")
    return "\n".join(lines) + "\n"


def logic_table(run):
    lines = ["| check | figure | bench |", "|---|---|---|"]
    for label, name, f, bench in LOGIC:
        lines.append(f"| {label} | {f.format(figure(run, bench, 'tt', name))} | {bench} |")
    return "\n".join(lines) + "\n"


def dual_table(run):
    return electrical(run, DUAL)


TABLES = {"electrical": electrical, "dual": dual_table, "yield": yield_table, "logic": logic_table}


def fill(text, run, name):
    """Replace every generated block of text; each names its table."""
    found = []

    def one(m):
        table = m.group(2)
        if table not in TABLES:
            raise ValueError(f"unknown generated table {table!r}")
        found.append(table)
        return m.group(1) + f"*From {name}; printed by scripts/datasheet_tables.py.*\n\n" \
            + TABLES[table](run) + m.group(4)

    out = MARK.sub(one, text)
    if not found:
        raise ValueError("no generated block in the file")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run")
    ap.add_argument("--name", required=True, help="the run, as the datasheet names it")
    ap.add_argument("--write", nargs="*", default=[])
    a = ap.parse_args(argv)
    try:
        if not os.path.isdir(os.path.join(a.run, "spec")):
            raise ValueError(f"{a.run} is not a signoff run folder (no spec/)")
        if not a.write:
            for t, f in TABLES.items():
                print(f"## {t}\n\n{f(a.run)}")
            return 0
        for path in a.write:
            text = fill(open(path).read(), a.run, a.name)
            with open(path, "w") as f:
                f.write(text)
    except (ValueError, OSError) as e:
        print(f"datasheet_tables: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
