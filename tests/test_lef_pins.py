"""Known-answer tests of scripts/lef_pins.py on a LEF written for them (tests/cases)."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import lef_pins  # noqa: E402


def case():
    with open(os.path.join(ROOT, "tests", "cases", "lef_pins_case.lef")) as f:
        return f.read()


def test_sides_and_positions():
    name, size, pins = lef_pins.parse(case())
    assert name == "cellx" and size == (20.0, 10.005)
    got = {p: lef_pins.side(box, size) for p, _, _, _, box in pins}
    assert got["VSS"][0] == "top" and got["VSS"][1] == pytest.approx(1.0)   # corner: top
    assert got["A"][0] == "bottom" and got["A"][1] == pytest.approx(5.13)
    assert got["Y"][0] == "right" and got["Y"][1] == pytest.approx(4.505)


def test_table_keeps_the_lef_order():
    rows = [r for r in lef_pins.table(case()).splitlines() if r.startswith("| ") and "---" not in r]
    assert [r.split("|")[1].strip() for r in rows[1:]] == ["VSS", "A", "Y"]
    assert "| Y | right | 4.50 | m3 | output |" in rows


def test_inner_pin_is_an_error():
    text = case().replace("RECT 18.000 4.000 20.000 5.000", "RECT 10.000 4.000 11.000 5.000")
    with pytest.raises(ValueError):
        lef_pins.table(text)


def test_no_macro_is_an_error():
    with pytest.raises(ValueError):
        lef_pins.parse("VERSION 5.7 ;\n")


def test_write_replaces_only_its_block(tmp_path):
    lef = tmp_path / "cellx.lef"
    lef.write_text(case())
    doc = tmp_path / "doc.md"
    doc.write_text("head\n<!-- pin map: cellx -->\nold\n<!-- end pin map -->\ntail\n")
    lef_pins.write(str(doc), [str(lef)])
    text = doc.read_text()
    assert text.startswith("head\n<!-- pin map: cellx -->\ncellx: 20.000 x 10.005 um\n")
    assert "old" not in text and text.endswith("<!-- end pin map -->\ntail\n")
    doc.write_text("no block\n")
    with pytest.raises(ValueError):
        lef_pins.write(str(doc), [str(lef)])
