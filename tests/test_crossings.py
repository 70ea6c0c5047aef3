"""Known-answer tests of the crossings record's reader (scripts/crossings.py)."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import crossings  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_figures_and_rows():
    figs, rows = crossings.parse(read("crossings_ok.log"))
    assert figs[("switch", "ff_hot_lv")]["ron_max_ohm"] == pytest.approx(139.47)
    assert figs[("biasup", "ss_cold_hv")]["vbd_err_mv"] == pytest.approx(0.0466)
    assert crossings.VOID in figs[("preamp", "ss_cold_hv")]
    assert [r.split(",")[0] for r in rows] == ["row switch_ron", "row vbd_settle", "row trim_step"]


def test_record_lists_void_runs_and_missed_rows():
    figs, rows = crossings.parse(read("crossings_ok.log"))
    text, bad = crossings.record(figs, rows, "cmd", "date")
    assert "| input switches | switch.ron_max_ohm | 103 | 139 | *void* |" in text
    assert any(b.startswith("preamp at ss_cold_hv: void") for b in bad)
    assert any(b.startswith("row trim_step, missed") for b in bad)
    assert not any("switch_ron" in b for b in bad)
    assert any(b == "trim at ff_hot_lv: void (no output)" for b in bad)


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        crossings.parse(read("crossings_garbled.log"))
