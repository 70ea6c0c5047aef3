"""Known-answer cases of the datasheet's table printer (scripts/datasheet_tables.py)."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import datasheet_tables as dt  # noqa: E402


def put(run, rel, text):
    p = run / rel
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)


@pytest.fixture
def run(tmp_path):
    r = tmp_path / "run"
    put(r, "spec/delay/tt/run.log", "Doing analysis\ntdelay_up_ns = 0.8\ntdelay_dn_ns = 0.7\n")
    put(r, "spec/delay/ff_hot/run.log", "tdelay_up_ns = 0.6\ntdelay_dn_ns = 0.5\n")
    # calib samples: raw offsets 1, 2, 3, 4 (sigma 1.2910), residuals unequal in both orders
    for k, (raw, res) in enumerate([(1.0, 0.05), (2.0, 0.20), (3.0, 0.10), (4.0, 0.01)], 1):
        put(r, f"spec/calib/tt_sample_{k}/run.log", f"raw_offset_mv = {raw}\nresidual_offset_mv = {res}\n")
    put(r, "spec/logic/tt/command.log", "failures = 0\nunknown_outputs = 2\n")
    return r


def test_plain_figure(run):
    assert dt.figure(str(run), "delay", "tt", "tdelay_up_ns") == pytest.approx(0.8)
    assert dt.figure(str(run), "logic", "tt", "unknown_outputs") == 2


def test_samples_in_order(run):
    v = dt.figure(str(run), "calib", "tt", "raw_offset_mv")
    assert v == [1.0, 2.0, 3.0, 4.0]
    assert dt.reduce(v, "sigma") == pytest.approx(1.2909944, rel=1e-6)


def test_worst_in_both_orders(run):
    res = dt.figure(str(run), "calib", "tt", "residual_offset_mv")
    assert dt.reduce(res, "max") == pytest.approx(0.20)
    assert dt.reduce(list(reversed(res)), "max") == pytest.approx(0.20)


def test_scale(run):
    assert dt.reduce(2.0e7, 1e-6) == pytest.approx(20.0)


def test_missing_bench_corner_or_figure_fails(run):
    with pytest.raises(ValueError):
        dt.figure(str(run), "trim", "tt", "range_mv")
    with pytest.raises(ValueError):
        dt.figure(str(run), "delay", "ss_hot", "tdelay_up_ns")
    with pytest.raises(ValueError):
        dt.figure(str(run), "delay", "tt", "tdelay_ns")


def test_garbled_figure_fails(run):
    put(run, "spec/delay/tt/run.log", "tdelay_up_ns = 0.8.1\n")
    with pytest.raises(ValueError):
        dt.figure(str(run), "delay", "tt", "tdelay_up_ns")


def test_sigma_needs_two():
    with pytest.raises(ValueError):
        dt.sigma([1.0])


def test_fill_replaces_blocks_and_needs_one(run, monkeypatch):
    monkeypatch.setitem(dt.TABLES, "logic", lambda r: "TABLE\n")
    text = "head\n<!-- generated: logic -->\nold\n<!-- end generated -->\ntail\n"
    out = dt.fill(text, str(run), "run X")
    assert "old" not in out and "TABLE" in out and "run X" in out
    assert out.startswith("head\n") and out.endswith("tail\n")
    with pytest.raises(ValueError):
        dt.fill("no block here\n", str(run), "run X")
    with pytest.raises(ValueError):
        dt.fill("<!-- generated: nosuch -->\n<!-- end generated -->\n", str(run), "run X")


def test_main_fails_without_run(tmp_path):
    assert dt.main([str(tmp_path / "none"), "--name", "x"]) == 1
