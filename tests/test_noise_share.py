"""Known-answer tests of the preamp bench's noise-share post script (benches/noise_share.py)."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import noise_share  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def share(name):
    with open(os.path.join(CASES, name)) as f:
        return noise_share.loads_trim_pct(noise_share.parse(f.read()))


def test_known_share():
    # load 1e-4 and trim unit 1e-4 rms over a 5e-4 total: (1 + 1) / 25 = 8 %; the pair (4e-4),
    # the latch and the switch's nan are not counted, and no device twice (totals and parts)
    assert share("noise_contrib_ok.txt") == pytest.approx(8.0, rel=1e-9)


def test_extracted_names_count_alike():
    assert share("noise_contrib_extracted.txt") == pytest.approx(8.0, rel=1e-9)


def test_pair_and_load_swapped_moves_the_share():
    # pair 1e-4 and load 4e-4: (16 + 1) / 25 = 68 %
    assert share("noise_contrib_swapped.txt") == pytest.approx(68.0, rel=1e-9)


def test_total_doubled_quarters_the_share():
    with open(os.path.join(CASES, "noise_contrib_ok.txt")) as f:
        text = f.read().replace("onoise_total = 5.0", "onoise_total = 10.0")
    assert noise_share.loads_trim_pct(noise_share.parse(text)) == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("name", ["noise_contrib_garbled.txt", "noise_contrib_no_total.txt"])
def test_garbled_or_incomplete_fails(name):
    with pytest.raises(ValueError):
        share(name)


def test_missing_file_prints_no_figure(tmp_path, capsys):
    # no figure (the share's row fails for want of it); exit 0 so the deck's own figures stand
    assert noise_share.main(["noise_share.py", str(tmp_path / "none.txt")]) == 0
    out = capsys.readouterr()
    assert "loads_trim_pct" not in out.out
    assert "none.txt" in out.err


def test_garbled_file_prints_no_figure(capsys):
    noise_share.main(["noise_share.py", os.path.join(CASES, "noise_contrib_garbled.txt")])
    assert "loads_trim_pct" not in capsys.readouterr().out


def test_nan_device_in_the_counted_paths_fails():
    with open(os.path.join(CASES, "noise_contrib_ok.txt")) as f:
        text = f.read().replace("xu0_0.msky130_fd_pr__nfet_01v8 = 1.0000000000e-04",
                                "xu0_0.msky130_fd_pr__nfet_01v8 = nan")
    with pytest.raises(ValueError):
        noise_share.loads_trim_pct(noise_share.parse(text))


def test_nan_part_under_a_device_total_takes_the_total():
    # ngspice leaves a nan part out of its device total and of onoise_total: the total stands
    with open(os.path.join(CASES, "noise_contrib_ok.txt")) as f:
        text = f.read().replace("xu0_0.msky130_fd_pr__nfet_01v8.id = 1.0000000000e-04",
                                "xu0_0.msky130_fd_pr__nfet_01v8.id = -nan")
    assert noise_share.loads_trim_pct(noise_share.parse(text)) == pytest.approx(8.0, rel=1e-9)


def test_no_preamp_contribution_fails():
    with open(os.path.join(CASES, "noise_contrib_ok.txt")) as f:
        text = "\n".join(l for l in f.read().splitlines() if ".xpre." not in l)
    with pytest.raises(ValueError):
        noise_share.loads_trim_pct(noise_share.parse(text))
