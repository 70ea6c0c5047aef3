"""Known-answer tests of the measurement helpers in sizing/sweep.py (no simulator needed)."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
import sweep  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
NUT = 1.3 * 0.02585  # n * kT/q of the synthetic device


def ekv(v):
    """EKV-like drain current and its analytical gm/ID: weak inversion peak 1/(n Ut) = 29.8."""
    u = v / (2 * NUT)
    q = np.log1p(np.exp(u))
    ident = q ** 2
    gm = 2 * q * (np.exp(u) / (1 + np.exp(u))) / (2 * NUT)
    return ident, gm


def test_read_wrdata_columns():
    d = sweep.read_wrdata(os.path.join(CASES, "sizing_wrdata_ok.txt"))
    assert list(d)[0] == "v-sweep"
    assert d["@m.xs1.msky130_fd_pr__nfet_01v8[gm]"][1] == pytest.approx(4e-8)


def test_read_wrdata_garbled_and_missing_fail():
    with pytest.raises(sweep.SweepError):
        sweep.read_wrdata(os.path.join(CASES, "sizing_wrdata_garbled.txt"))
    with pytest.raises(sweep.SweepError):
        sweep.read_wrdata(os.path.join(CASES, "no_such_file.txt"))


@pytest.mark.parametrize("target", [5.0, 10.0, 18.0, 22.0])
def test_at_gmid_lands_on_target(target):
    v = np.linspace(-0.6, 1.2, 361)
    ident, gm = ekv(v)
    gmid = sweep.gmid_curve(v, ident, gm)
    vg, idv = sweep.at_gmid(v, gmid, target, ident)
    # the analytical gm/ID at the returned bias is the target, and the current matches the curve
    i_a, gm_a = ekv(np.array([vg]))
    assert gm_a[0] / i_a[0] == pytest.approx(target, rel=0.01)
    assert idv == pytest.approx(i_a[0], rel=0.02)


def test_at_gmid_orders_and_unreachable():
    v = np.linspace(-0.6, 1.2, 361)
    ident, gm = ekv(v)
    gmid = sweep.gmid_curve(v, ident, gm)
    v5 = sweep.at_gmid(v, gmid, 5.0)[0]
    v20 = sweep.at_gmid(v, gmid, 20.0)[0]
    assert v5 > v20  # a lower gm/ID sits at a higher overdrive
    assert sweep.at_gmid(v, gmid, 1.0 / NUT + 1.0) is None  # above the peak: not reached


def test_gmid_curve_rejects_zero_current():
    with pytest.raises(sweep.SweepError):
        sweep.gmid_curve([0, 1], [0.0, 1e-6], [1e-6, 1e-5])


def test_sheet_and_end_known_and_both_orders():
    # R = 100 + 300 L / W, W = 0.5 um
    w = 0.5
    r = [100 + 300 * l / w for l in (10, 20)]
    assert sweep.sheet_and_end([10, 20], r, w) == pytest.approx((300, 100))
    assert sweep.sheet_and_end([20, 10], r[::-1], w) == pytest.approx((300, 100))
    with pytest.raises(sweep.SweepError):
        sweep.sheet_and_end([10, 10], r, w)


def test_missing_kit_fails_clearly(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sweep.SweepError, match="kit models not found"):
        sweep.kit_paths()
