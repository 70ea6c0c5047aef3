"""Known-answer tests of the dual deck's crosstalk block (benches/dual.sp, from its linearize line
to .endc), run by ngspice on a synthetic d and mark (tests/cases/dual_crosstalk_synth.sp)."""
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def block():
    with open(os.path.join(ROOT, "benches", "dual.sp")) as f:
        text = f.read()
    start = text.index("linearize v(xdut.op_b)")
    return text[start:text.index(".endc", start)]


def run(tmp_path, **params):
    with open(os.path.join(CASES, "dual_crosstalk_synth.sp")) as f:
        synth = f.read()
    line = ".param " + " ".join(f"{k}={v}" for k, v in params.items())
    deck = ("dual crosstalk block on a synthetic input\n" + synth + (line + "\n" if params else "")
            + ".control\ntran 0.5n 3.2u\n" + block() + ".endc\n.end\n")
    path = tmp_path / "xt.sp"
    path.write_text(deck)
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=120)
    assert out.returncode == 0, out.stdout + out.stderr
    figs = dict(re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M))
    return {k: float(v) for k, v in figs.items()}, out.stdout


def test_known_answer(tmp_path):
    # 0.9 mV at B's output over a gain of 9: 100 uV; held edges flat
    figs, _ = run(tmp_path)
    assert figs["gain_b"] == pytest.approx(9.0, rel=1e-6)
    assert figs["crosstalk_uv"] == pytest.approx(100.0, rel=1e-4)
    assert figs["crosstalk_floor_uv"] < 0.01


def test_double_disturbance_doubles(tmp_path):
    figs, _ = run(tmp_path, alt="1.8m")
    assert figs["crosstalk_uv"] == pytest.approx(200.0, rel=1e-4)


@pytest.mark.parametrize("edge", [30, 36])
def test_worst_edge_in_either_place(tmp_path, edge):
    # one switching edge 2.7 mV further out (on an even edge, with alt's + sign): 3.6 mV / 9
    figs, _ = run(tmp_path, extra="2.7m", extrak=edge)
    assert figs["crosstalk_uv"] == pytest.approx(400.0, rel=1e-4)


def test_drift_shows_in_the_floor(tmp_path):
    # 10 uV an edge: held edges 20-26 and 40-46 about their mean at edge 33, 13 edges at most
    # (130 uV); gain (18 mV + 20 edges x 10 uV) / 2 mV = 8.9
    figs, _ = run(tmp_path, drift="10u")
    assert figs["gain_b"] == pytest.approx(8.9, rel=1e-4)
    assert figs["crosstalk_floor_uv"] == pytest.approx(130e-6 / 8.9 * 1e6, rel=1e-4)
    assert figs["crosstalk_uv"] == pytest.approx((0.9e-3 + 30e-6) / 8.9 * 1e6, rel=1e-4)


def test_swapped_outputs_give_a_negative_gain(tmp_path):
    figs, _ = run(tmp_path, pol=-1)
    assert figs["gain_b"] == pytest.approx(-9.0, rel=1e-6)
    assert figs["crosstalk_uv"] < 0


@pytest.mark.parametrize("s_hi", [35, 37])
def test_wrong_mark_count_prints_no_figure(tmp_path, s_hi):
    figs, out = run(tmp_path, s_hi=s_hi)
    assert not {"gain_b", "crosstalk_uv", "crosstalk_floor_uv"} & set(figs)
    assert "no figure" in out
