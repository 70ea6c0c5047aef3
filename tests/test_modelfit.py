"""Known-answer cases of the model check's measurements (scripts/modelfit.py)."""
import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import modelfit  # noqa: E402

CASES = os.path.join(HERE, "cases")
LEVELS = [1, 2, 4, 8, 16, 32]
NAMES = [f"td_{d}_{v}mv_ns" for v in LEVELS for d in ("up", "dn")]


def case(name):
    return open(os.path.join(CASES, name)).read()


def test_parse_reads_every_figure():
    f = modelfit.parse_figures(case("mc_delay_ok.log"), NAMES)
    assert f["td_up_1mv_ns"] == pytest.approx(0.9)
    assert f["td_dn_1mv_ns"] == pytest.approx(0.8)
    assert f["td_up_8mv_ns"] == pytest.approx(0.9 - 0.05 * math.log(8), abs=1e-6)


def test_parse_missing_fails():
    with pytest.raises(ValueError, match="missing"):
        modelfit.parse_figures(case("mc_delay_missing.log"), NAMES)


def test_parse_garbled_fails():
    with pytest.raises(ValueError, match="garbled"):
        modelfit.parse_figures(case("mc_delay_garbled.log"), NAMES)


def test_parse_nan_fails():
    with pytest.raises(ValueError):
        modelfit.parse_figures("gain = nan\n", ["gain"])


def test_worst_in_both_orders():
    assert modelfit.worst_delay(0.8, 0.7) == 0.8
    assert modelfit.worst_delay(0.7, 0.8) == 0.8


def test_worst_rejects_swapped_edge():
    # a target edge found before its trigger gives a negative delay
    with pytest.raises(ValueError):
        modelfit.worst_delay(-0.8, 0.7)
    with pytest.raises(ValueError):
        modelfit.worst_delay(0.8, 0.0)


def test_fit_recovers_known_law():
    f = modelfit.parse_figures(case("mc_delay_ok.log"), NAMES)
    a, tau = modelfit.fit_log_delay([2, 4, 8, 16], [f[f"td_up_{v}mv_ns"] for v in (2, 4, 8, 16)])
    assert a == pytest.approx(0.9, abs=1e-5)
    assert tau == pytest.approx(0.05, abs=1e-5)


def test_fit_sees_a_factor_of_two():
    v = [2, 4, 8, 16]
    _, tau1 = modelfit.fit_log_delay(v, [1.0 - 0.05 * math.log(x) for x in v])
    _, tau2 = modelfit.fit_log_delay(v, [1.0 - 0.10 * math.log(x) for x in v])
    assert tau2 == pytest.approx(2 * tau1, rel=1e-9)


def test_fit_rejects_rising_delay():
    # delays that grow with overdrive: levels and delays swapped, not a latch
    v = [2, 4, 8, 16]
    with pytest.raises(ValueError, match="does not fall"):
        modelfit.fit_log_delay(v, [1.0 + 0.05 * math.log(x) for x in v])


def test_fit_rejects_bad_input():
    with pytest.raises(ValueError):
        modelfit.fit_log_delay([2], [1.0])
    with pytest.raises(ValueError):
        modelfit.fit_log_delay([2, 4], [1.0])
    with pytest.raises(ValueError):
        modelfit.fit_log_delay([0, 4], [1.0, 0.9])


def test_t0_from_fit():
    # t = T0 + tau ln(Vs / (A V)): with A = 10, Vs = 0.9 V, at V = 1 mV, t = T0 + tau ln(90)
    a, tau = 1.0, 0.05
    t0 = modelfit.model_t0(a, tau, 10.0, 0.9)
    assert t0 + tau * math.log(0.9 / (10.0 * 1e-3)) == pytest.approx(a)
    with pytest.raises(ValueError):
        modelfit.model_t0(a, tau, 0.0, 0.9)


def test_delay_error():
    assert modelfit.delay_error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert modelfit.delay_error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert modelfit.delay_error_pct(2.0, 1.0) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        modelfit.delay_error_pct(1.0, 0.0)


def test_yield_known_answer():
    s = modelfit.yield_summary(modelfit.read_yield(case("yield_ok.txt")))
    # |r| = 0.10 0.20 0.30 0.45 0.55 0.05 0.25 0.26
    assert s["draws"] == 8
    assert s["yield_05_pct"] == pytest.approx(700 / 8)
    assert s["yield_025_pct"] == pytest.approx(400 / 8)
    assert s["residual_max_mv"] == pytest.approx(0.55)
    assert s["residual_p50_mv"] == pytest.approx((0.25 + 0.26) / 2)


def test_yield_worst_in_both_orders():
    assert modelfit.yield_summary([0.1, -0.6])["residual_max_mv"] == pytest.approx(0.6)
    assert modelfit.yield_summary([-0.6, 0.1])["residual_max_mv"] == pytest.approx(0.6)


def test_yield_garbled_or_empty_fails():
    with pytest.raises(ValueError, match="garbled"):
        modelfit.read_yield(case("yield_garbled.txt"))
    with pytest.raises(ValueError):
        modelfit.read_yield("")


def test_dual_yield_known_answer():
    # worse channel of each wake-up: 0.20, 0.30, 0.45, 0.60, 0.24 (b, a, b, b, a at a tie)
    pairs = modelfit.read_yield_dual(case("yield_dual_ok.txt"))
    assert pairs[1] == (pytest.approx(-0.3), pytest.approx(0.05))
    worse = modelfit.worse_channel(pairs)
    assert worse == pytest.approx([-0.2, -0.3, 0.45, -0.6, 0.24])
    s = modelfit.yield_summary(worse)
    assert s["draws"] == 5
    assert s["yield_05_pct"] == pytest.approx(80.0)
    assert s["yield_025_pct"] == pytest.approx(40.0)
    assert s["residual_max_mv"] == pytest.approx(0.6)


def test_dual_worse_channel_in_both_orders():
    assert modelfit.worse_channel([(0.1, -0.6)]) == [-0.6]
    assert modelfit.worse_channel([(-0.6, 0.1)]) == [-0.6]
    with pytest.raises(ValueError):
        modelfit.worse_channel([])


def test_dual_yield_garbled_or_empty_fails():
    with pytest.raises(ValueError, match="garbled"):
        modelfit.read_yield_dual(case("yield_dual_garbled.txt"))
    # a single-channel file is not a two-channel one
    with pytest.raises(ValueError, match="garbled"):
        modelfit.read_yield_dual(case("yield_ok.txt"))
    with pytest.raises(ValueError):
        modelfit.read_yield_dual("")
    with pytest.raises(ValueError, match="not finite"):
        modelfit.read_yield_dual("0 1.0 -3 nan -0.5 2 -0.2\n")


def test_hyst_left():
    # 8 LSB, half period one time constant: 8/e; twice the time constant leaves more
    assert modelfit.hyst_left_lsb(8, 25.0, 25.0) == pytest.approx(8 / math.e)
    assert modelfit.hyst_left_lsb(8, 25.0, 5.0) == pytest.approx(8 * math.exp(-5.0))
    assert modelfit.hyst_left_lsb(8, 25.0, 10.0) > modelfit.hyst_left_lsb(8, 25.0, 5.0)
    with pytest.raises(ValueError):
        modelfit.hyst_left_lsb(8, 25.0, 0.0)
    with pytest.raises(ValueError):
        modelfit.hyst_left_lsb(8, -25.0, 5.0)


def test_top_schematic_wires_leaves():
    t = modelfit.top_netlist(case("top_schematic.spice"), "top")
    assert t["kind"] == "schematic"
    assert t["leaves"] == ["leaf_a"]
    assert t["label"] == "* top"


def test_top_extracted_is_flat():
    t = modelfit.top_netlist(case("top_extracted.spice"), "TOP")
    assert t["kind"] == "extracted"
    assert t["leaves"] == []
    assert t["devices"] == 3
    assert t["label"] == "* top, extracted by Magic"


def test_top_missing_or_empty_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        modelfit.top_netlist(case("top_schematic.spice"), "gustwake")
    with pytest.raises(ValueError, match="empty"):
        modelfit.top_netlist(".subckt top A B\n.ends top\n", "top")


def test_settling_fit_recovers_known_law():
    t = [10.0, 15.0, 20.0, 25.0]
    tau, k = modelfit.fit_settling(t, [1.2 * math.exp(-x / 6.8) for x in t])
    assert tau == pytest.approx(6.8, rel=1e-9)
    assert k == pytest.approx(1.2, rel=1e-9)
    # the fit's share half a period on is the law's
    assert modelfit.hyst_left_lsb(8, 25.0, tau, k) == pytest.approx(8 * 1.2 * math.exp(-25 / 6.8))


def test_settling_fit_sees_a_slower_pole_and_a_smaller_share():
    t = [10.0, 15.0, 20.0, 25.0]
    tau1, k1 = modelfit.fit_settling(t, [math.exp(-x / 6.6) for x in t])
    tau2, k2 = modelfit.fit_settling(t, [0.8 * math.exp(-x / 7.2) for x in t])
    assert tau2 > tau1 and k2 < k1
    assert k1 == pytest.approx(1.0, rel=1e-9)


def test_settling_fit_rejects_bad_input():
    t = [10.0, 15.0, 20.0, 25.0]
    # a share that crossed to the new side, or one that grows, is no settling
    with pytest.raises(ValueError, match="positive"):
        modelfit.fit_settling(t, [0.2, 0.1, 0.0, -0.01])
    with pytest.raises(ValueError, match="does not fall"):
        modelfit.fit_settling(t, [math.exp(x / 6.8) for x in t])
    with pytest.raises(ValueError):
        modelfit.fit_settling([10.0], [0.2])
    with pytest.raises(ValueError):
        modelfit.fit_settling([10.0, 10.0], [0.2, 0.1])


def test_hyst_left_with_share():
    assert modelfit.hyst_left_lsb(8, 25.0, 5.0, 1.25) == pytest.approx(10 * math.exp(-5.0))
    with pytest.raises(ValueError):
        modelfit.hyst_left_lsb(8, 25.0, 5.0, 0.0)


def test_worst_step_known_answer():
    # tests/cases/mc_step_ok.log: k exp(-t / tau) for su (1.13, 6.74), sd (1.21, 6.77),
    # mu (0.78, 6.90), md (1.19, 6.85); md leaves most at 25 ns
    f = modelfit.parse_figures(case("mc_step_ok.log"), modelfit.step_names())
    lab, left, tau, k = modelfit.worst_step(f, 25)
    assert lab == "md"
    assert left == pytest.approx(1.19 * math.exp(-25 / 6.85), rel=1e-7)
    assert tau == pytest.approx(6.85, rel=1e-6)
    assert k == pytest.approx(1.19, rel=1e-6)


def test_worst_step_in_either_order():
    f = modelfit.parse_figures(case("mc_step_ok.log"), modelfit.step_names())
    g = dict(f)
    for t in modelfit.STEP_TIMES_NS:
        g[f"share_su_{t}ns"], g[f"share_md_{t}ns"] = f[f"share_md_{t}ns"], f[f"share_su_{t}ns"]
    assert modelfit.worst_step(g, 25)[0] == "su"
    with pytest.raises(ValueError):
        modelfit.worst_step(f, 30)
