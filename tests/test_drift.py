"""Known-answer tests of the drift record (scripts/drift.py's code lines, scripts/drift_table.py)."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import drift  # noqa: E402
import drift_table as dt  # noqa: E402
from mismatch_table import RecordError  # noqa: E402

RUN = os.path.join(ROOT, "tests", "cases", "drift_run")


def levels(text):
    return {ln.split()[1]: float(ln.split()[3]) for ln in text.splitlines()}


def test_code_lines_sign_magnitude():
    assert levels(drift.code_lines(+37, 1.8)) == {"xc6": 1.8, "xc5": 1.8, "xc4": 0, "xc3": 0,
                                                  "xc2": 1.8, "xc1": 0, "xc0": 1.8}
    assert levels(drift.code_lines(-37, 1.8))["xc6"] == 0
    assert levels(drift.code_lines(0, 1.8)) == {f"xc{k}": 0 for k in range(7)}
    with pytest.raises(ValueError):
        drift.code_lines(64, 1.8)


def test_table_known_answers():
    text = dt.table(RUN, RUN, "ss_hot", "ss_cold", 2, 165.0, 0.5)
    assert "| 1 | +5 | +6 | +0.050 | +0.380 | +0.330 | +0.100 | -0.260 | -0.360 |" in text
    s = dt.summary([{"drift_mv": 0.33, "threshold_carried_mv": 0.38, "residual_there_mv": 0.05,
                     "residual_here_mv": 0.10, "code_carried": 5},
                    {"drift_mv": -0.18, "threshold_carried_mv": -0.20, "residual_there_mv": -0.02,
                     "residual_here_mv": 0.12, "code_carried": -3}],
                   [{"drift_mv": -0.36, "threshold_carried_mv": -0.26, "residual_there_mv": 0.10,
                     "residual_here_mv": 0.07, "code_carried": -6}], 165.0, 0.5)
    assert s["drift_mv"] == pytest.approx(0.36)          # the largest in magnitude, a negative one
    assert s["carried_mv"] == pytest.approx(0.38)
    assert s["residual_mv"] == pytest.approx(0.12)
    assert s["slope_uv_per_c"] == pytest.approx(360 / 165)
    assert s["recal_step_c"] == pytest.approx(0.38 / (0.36 / 165))
    assert s["code_max"] == 6


def test_worst_in_both_orders():
    a = [{"drift_mv": 0.1, "threshold_carried_mv": 0.1, "residual_there_mv": 0.0, "residual_here_mv": 0.0,
          "code_carried": 1}]
    b = [{"drift_mv": -0.4, "threshold_carried_mv": 0.2, "residual_there_mv": 0.0, "residual_here_mv": 0.3,
          "code_carried": -2}]
    assert dt.summary(a, b, 100.0, 0.5)["drift_mv"] == dt.summary(b, a, 100.0, 0.5)["drift_mv"] == 0.4


def test_missing_sample_fails(tmp_path):
    with pytest.raises(RecordError):
        dt.table(RUN, RUN, "ss_hot", "ss_cold", 3, 165.0, 0.5)
    assert dt.main(["x", RUN, RUN, str(tmp_path / "d.md"), "--samples", "3"]) == 1
    assert dt.main(["x", RUN, RUN, str(tmp_path / "d.md"), "--samples", "2"]) == 0
