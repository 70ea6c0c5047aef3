"""Known-answer tests of scripts/main_report.py, on the synthetic cases of tests/cases
(written by tests/cases/make_wave_cases.py)."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import main_report  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
EXPECTED = [(62.5e-9, -1e-3, 0), (112.5e-9, -1e-3, 0), (162.5e-9, 1e-3, 1),
            (212.5e-9, 1e-3, 1), (262.5e-9, -1e-3, 0)]


@pytest.fixture
def wave():
    return main_report.read_wave(os.path.join(CASES, "wave_ok.txt"))


def test_decisions_known_answer(wave):
    got = main_report.decisions(wave, 1.8)
    assert len(got) == len(EXPECTED)
    for (te, vin, outp, exp), (te0, vin0, outp0) in zip(got, EXPECTED):
        assert te == pytest.approx(te0, abs=0.2e-9)
        assert vin == pytest.approx(vin0)
        assert outp == outp0
        assert exp == outp0  # every decision of the case is right


def test_reads_at_rising_edge_not_after_it(wave):
    # OUTP changes 2 ns after the 112.5 and 212.5 ns edges: a read after the edge (or on the
    # falling edge) would see the new decision there, not the one a user samples.
    got = {round(te * 1e9, 1): outp for te, _, outp, _ in main_report.decisions(wave, 1.8)}
    assert got[112.5] == 0 and got[212.5] == 1


def test_wrong_decision_flagged(wave):
    wave["outp"][(wave["time"] > 165e-9) & (wave["time"] < 214e-9)] = 0.0
    got = main_report.decisions(wave, 1.8)
    wrong = [te for te, _, outp, exp in got if outp != exp]
    assert [round(t * 1e9, 1) for t in wrong] == [212.5]


def test_sign_of_input(wave):
    wave["vd"] = -wave["vd"]
    got = main_report.decisions(wave, 1.8)
    assert [exp for _, _, _, exp in got] == [1, 1, 0, 0, 1]


def test_found_code(wave):
    assert main_report.found_code(wave) == -7


def test_no_ready(wave):
    wave["ready"][:] = 0.0
    assert main_report.found_code(wave) is None
    assert main_report.decisions(wave, 1.8) == []
    assert main_report.main([os.path.join(CASES, "wave_ok.txt"), "--vdd", "1.8"]) == 0


def test_missing_column_fails():
    with pytest.raises(main_report.WaveError):
        main_report.read_wave(os.path.join(CASES, "wave_short.txt"))


def test_garbled_fails():
    with pytest.raises(main_report.WaveError):
        main_report.read_wave(os.path.join(CASES, "wave_garbled.txt"))


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        main_report.read_wave(os.path.join(CASES, "no_such_wave.txt"))
