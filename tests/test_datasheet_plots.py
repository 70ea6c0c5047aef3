"""Known-answer cases of the datasheet plots' file readers (scripts/datasheet_plots.py)."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import datasheet_plots as dp  # noqa: E402

CASES = os.path.join(HERE, "cases")
MISSING = os.path.join(CASES, "ds_no_such_file.txt")


def case(name):
    return os.path.join(CASES, name)


def trim_file(tmp_path, codes=range(-63, 64), lsb=0.25):
    # wrdata layout of benches/trim.sp: header, then t and 0.25 mV a code
    p = tmp_path / "trim_shift.txt"
    p.write_text(" tcode shift_mv\n" + "".join(f"{t:.10e} {lsb * t:.10e}\n" for t in codes))
    return str(p)


def test_trim_reads_every_code(tmp_path):
    t, sh = dp.read_trim_shift(trim_file(tmp_path))
    assert list(t) == list(range(-63, 64))
    assert sh[0] == pytest.approx(-15.75)
    assert sh[126] == pytest.approx(15.75)
    assert sh[63] == 0.0


def test_trim_short_fails(tmp_path):
    with pytest.raises(dp.DataError, match="126 codes"):
        dp.read_trim_shift(trim_file(tmp_path, codes=range(-63, 63)))


def test_trim_garbled_fails():
    with pytest.raises(dp.DataError, match="not a row of numbers"):
        dp.read_trim_shift(case("ds_trim_shift_garbled.txt"))


def test_trim_missing_fails():
    with pytest.raises(dp.DataError, match="cannot read"):
        dp.read_trim_shift(MISSING)


def test_noise_reads_density():
    f, d = dp.read_noise_density(case("ds_noise_density_ok.txt"))
    assert list(f) == [1e3, 1e4, 1e5]
    assert d[1] == pytest.approx(1e-7)


def test_noise_garbled_fails():
    with pytest.raises(dp.DataError, match="expected 2"):
        dp.read_noise_density(case("ds_noise_density_garbled.txt"))


def test_noise_missing_fails():
    with pytest.raises(dp.DataError, match="cannot read"):
        dp.read_noise_density(MISSING)


def test_noise_wrong_header_fails():
    # a trim file is not a noise file
    with pytest.raises(dp.DataError, match="header"):
        dp.read_noise_density(case("ds_trim_shift_garbled.txt"))


def test_model_fit_reads_both_sections():
    m = dp.read_model_fit(case("ds_model_fit_ok.txt"))
    assert list(m["level_mv"]) == [1, 4, 16]
    assert m["tr_up"][0] == pytest.approx(0.8)
    assert m["tr_dn"][2] == pytest.approx(0.65)
    assert m["md_up"][1] == pytest.approx(0.775)
    assert m["noise_uv"] == pytest.approx(55.0)


def test_model_fit_without_model_fails():
    with pytest.raises(dp.DataError, match="no model section"):
        dp.read_model_fit(case("ds_model_fit_garbled.txt"))


def test_model_fit_missing_fails():
    with pytest.raises(dp.DataError, match="cannot read"):
        dp.read_model_fit(MISSING)


def test_yield_reads_residuals():
    r = dp.read_yield(case("ds_yield_ok.txt"))
    assert list(r) == pytest.approx([0.09883, -0.103852, 0.26])


def test_yield_garbled_fails():
    with pytest.raises(dp.DataError, match="garbled"):
        dp.read_yield(case("ds_yield_garbled.txt"))


def test_yield_missing_fails():
    with pytest.raises(dp.DataError, match="cannot read"):
        dp.read_yield(MISSING)


def test_views_split_extracted_and_schematic():
    ext, sch = dp.read_views(case("ds_cells_ok.spice"))
    assert ext == ["gustwake_preamp"]
    assert sch == ["gustwake_bias"]


def test_views_garbled_fails():
    with pytest.raises(dp.DataError, match="not a cells file"):
        dp.read_views(case("ds_cells_garbled.spice"))


def test_views_missing_fails():
    with pytest.raises(dp.DataError, match="cannot read"):
        dp.read_views(MISSING)


def test_plot_fails_on_a_missing_corner(tmp_path):
    with pytest.raises(SystemExit) as e:
        dp.main(["trim", str(tmp_path), "--out", str(tmp_path / "x.png")])
    assert "cannot read" in str(e.value.code)
    assert not (tmp_path / "x.png").exists()
