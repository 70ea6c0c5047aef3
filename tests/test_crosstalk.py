"""Known-answer tests of the crosstalk bench: its controller (benches/cosim/crosstalk_ctrl.v) on
ideal comparators under Icarus (tests/cases/crosstalk_ctrl_tb.v), and the deck's measurement block
(benches/crosstalk.sp, from its first meas line to .endc) run by ngspice on synthetic searches
(tests/cases/crosstalk_synth.sp)."""
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def ctrl(tmp_path, **params):
    exe = tmp_path / "tb"
    defs = [f"-Pcrosstalk_ctrl_tb.{k}={v}" for k, v in params.items()]
    subprocess.run(["iverilog", "-g2012", *defs, "-o", str(exe),
                    os.path.join(CASES, "crosstalk_ctrl_tb.v"),
                    os.path.join(ROOT, "benches", "cosim", "crosstalk_ctrl.v")],
                   check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, timeout=60).stdout
    assert "timeout" not in out
    res = {int(k): int(v) for k, v in re.findall(r"^result (\d) = (-?\d+)$", out, re.M)}
    assert sorted(res) == [0, 1, 2, 3, 4, 5], out
    return res, int(re.search(r"^aerr = (\d+)$", out, re.M).group(1))


def within(res, th, shifts):
    """Each search ends at most its last step (1 uV) above its threshold: B decides 1 above."""
    return all(0 <= res[k] - (th + s) <= 1 for k, s in shifts.items())


def test_ctrl_finds_each_threshold(tmp_path):
    res, aerr = ctrl(tmp_path, TH=15537, RISE=3, FALL=-5)
    assert (res[1], res[2], res[3], res[4], res[5]) == (15538, 15538, 15540, 15532, 15538)
    assert within(res, 15537, {0: 0})
    assert aerr == 0


@pytest.mark.parametrize("th", [300, 9000, 21400, 32400])
def test_ctrl_range(tmp_path, th):
    res, _ = ctrl(tmp_path, TH=th, RISE=-40, FALL=70)
    assert within(res, th, {0: 0, 1: 0, 2: 0, 3: -40, 4: 70, 5: 0})


def test_ctrl_slow_same_answer(tmp_path):
    fast, _ = ctrl(tmp_path, TH=18000, RISE=11, FALL=-2)
    slow, _ = ctrl(tmp_path, TH=18000, RISE=11, FALL=-2, SLOW=1)
    assert fast == slow and within(slow, 18000, {1: 0, 2: 0, 3: 11, 4: -2, 5: 0})


def test_ctrl_counts_a_wrong_decision(tmp_path):
    # edge 40 lies in the warm-up search, where A's decisions are checked
    _, aerr = ctrl(tmp_path, BAD_A=40)
    assert aerr == 1


def block():
    with open(os.path.join(ROOT, "benches", "crosstalk.sp")) as f:
        text = f.read()
    start = text.index("meas tran xt_t0")
    return text[start:text.index(".endc", start)]


def figures(tmp_path, **params):
    with open(os.path.join(CASES, "crosstalk_synth.sp")) as f:
        synth = f.read()
    line = ".param " + " ".join(f"{k}={v}" for k, v in params.items())
    deck = ("crosstalk block on a synthetic input\n" + synth + (line + "\n" if params else "")
            + ".control\ntran 1n 3.2u\n" + block() + ".endc\n.end\n")
    path = tmp_path / "xt.sp"
    path.write_text(deck)
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=120)
    assert out.returncode == 0, out.stdout + out.stderr
    figs = dict(re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M))
    return {k: float(v) for k, v in figs.items()}


def test_block_known_answer(tmp_path):
    figs = figures(tmp_path)
    assert figs["th_held_mv"] == pytest.approx(16.566, abs=1e-6)
    assert figs["th_flip_rise_mv"] == pytest.approx(16.558, abs=1e-6)
    assert figs["shift_uv"] == pytest.approx(8.0, abs=1e-3)
    assert figs["floor_uv"] == pytest.approx(8.0, abs=1e-3)
    assert figs["step_uv"] == 1 and figs["a_errors"] == 0


def test_block_worst_over_both_held(tmp_path):
    figs = figures(tmp_path, c="16.56m", h="16.560m", fr="16.575m", ff="16.550m", h2="16.562m")
    assert figs["shift_uv"] == pytest.approx(15.0, abs=1e-3)
    assert figs["floor_uv"] == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("params", [
    {"aerr": 1},                                        # A missed its pattern
    {"fr": "16.813m"},                                  # a fine search at its range's edge
    {"w": "16.302m"},                                   # the warm-up at its range's edge
    {"c": "32.7m", "w": "32.7m", "h": "32.7m", "fr": "32.7m", "ff": "32.7m", "h2": "32.7m"},  # coarse
])
def test_block_no_shift_when_void(tmp_path, params):
    figs = figures(tmp_path, **params)
    assert "shift_uv" not in figs
