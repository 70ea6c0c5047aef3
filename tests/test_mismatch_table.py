"""Known-answer tests of the mismatch record's table script (scripts/mismatch_table.py)."""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import mismatch_table as mt  # noqa: E402

RUN = os.path.join(ROOT, "tests", "cases", "mismatch_run")


def rows(order):
    return [{"raw_offset_mv": r, "residual_offset_mv": s, "trim_code": 0} for r, s in order]


def test_summary_known_answers():
    s = mt.summary(rows([(1.0, 0.1), (-1.0, 0.3), (0.5, 0.6)]))
    assert s["raw_mean"] == pytest.approx(1 / 6)
    assert s["raw_sigma"] == pytest.approx(math.sqrt(13 / 12))   # n - 1 in the denominator
    assert (s["worst_res"], s["worst_seed"]) == (0.6, 3)
    assert (s["within_05"], s["within_025"]) == (2, 1)


def test_worst_in_both_orders():
    assert mt.summary(rows([(0.5, 0.6), (-1.0, 0.3), (1.0, 0.1)]))["worst_seed"] == 1
    assert mt.summary(rows([(1.0, 0.1), (-1.0, 0.3), (0.5, 0.6)]))["worst_seed"] == 3


def test_table_from_run_folder():
    text = mt.table(RUN, ["ff_hot"], 3, "t")
    assert "| ff_hot | 3 | +0.167 | 1.041 | 0.600, 3 | 2 | 1 |" in text
    assert "| 2 | -1.000 | 0.300 | +4 |" in text


def test_missing_figure_fails():
    with pytest.raises(mt.RecordError, match="trim_code"):
        mt.table(RUN, ["ss_hot"], 3, "t")


def test_missing_sample_fails():
    with pytest.raises(mt.RecordError):
        mt.table(RUN, ["ff_hot"], 4, "t")


def test_garbled_number_fails():
    with pytest.raises(mt.RecordError, match="not a number"):
        mt.read_sample(os.path.join(RUN, "spec", "calib", "tt_sample_1", "run.log"))


def test_main_exit_code(tmp_path):
    assert mt.main(["x", RUN, str(tmp_path / "a.md"), "--corners", "ff_hot", "--samples", "3"]) == 0
    assert mt.main(["x", RUN, str(tmp_path / "b.md"), "--corners", "ss_hot", "--samples", "3"]) == 1


def test_variant_bench_and_swept_folder():
    text = mt.table(RUN, ["ss_hot_ioff_20u"], 2, "t", bench="calib_offset")
    assert "| ss_hot_ioff_20u | 2 | +10.900 | 0.424 | 0.210, 2 | 2 | 2 |" in text
    assert "| 1 | +11.200 | 0.080 | -38 |" in text
    with pytest.raises(mt.RecordError):
        mt.table(RUN, ["ss_hot_ioff_20u"], 2, "t")   # no such folder under calib


def test_other_figures():
    log = os.path.join(RUN, "spec", "calib_offset", "ss_hot_ioff_20u_sample_1", "run.log")
    assert mt.read_sample(log, ("trim_code",)) == {"trim_code": -38.0}
    with pytest.raises(mt.RecordError, match="code_here"):
        mt.read_sample(log, ("trim_code", "code_here"))
