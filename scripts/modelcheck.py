#!/usr/bin/env python3
"""modelcheck: the real-number model (model/gustwake_model.sv) against the transistors, at the
run's corner. A command bench of signoff/gustwake.toml, run once a corner:

1. simulates the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the drawn blocks
   extracted): benches/model/mc_blocks.sp (gain and its -3 dB frequency, noise, threshold shift
   of each trim bit and of the half unit, the code-0 threshold), benches/latchnoise.sp (the
   latch's noise referred to the input), and on the top that the bench lists in its cells
   (its extraction, the top being drawn; the first line printed says which netlist of the top was
   compared)
   benches/model/mc_delay.sp (the whole macro's delay at 1 to 32 mV) and
   benches/model/mc_step.sp (the settling of the hysteresis step's four 8 LSB transitions);
2. fits the model: GAIN, NOISE_UV (preamp and latch noise, root sum of squares), W_P*, W_N*,
   H_MV, T0 and TAU of each edge of OUTP from the delays at 2 to 16 mV (1 mV is left out of the
   fit), and TAU_OUT_NS and K_STEP from the transition that leaves most of its step at the next
   rising edge: its unsettled share s(t) = K_STEP exp(-t / TAU_OUT_NS), least squares of ln s at
   10 to 25 ns;
3. runs the model in Icarus: benches/model/tb_delay.sv (delay at 1 mV as the delay bench drives
   the transistors), benches/model/tb_step.sv (the 8 LSB step left at the next rising edge, held
   to the fit's law within 1e-4 LSB), benches/model/tb_yield.sv (N_DRAWS wake-ups of
   gustwake_cal) and benches/model/tb_yield_dual.sv (N_DRAWS wake-ups of gustwake_cal_dual, two
   models with their own offsets), all at hyst = 0;
4. prints delay_error_pct = |model - transistors| / transistors at 1 mV, the worse of the two
   edges of OUTP, the yield's distribution, the two-channel yield by the worse channel of each
   wake-up (yield_dual_05_pct, yield_dual_025_pct, residual_dual_max_mv), and the 8 LSB step left
   at the next decision by the model (hyst_step_left_lsb), by the transistors
   (hyst_step_left_tr_lsb) and their difference, with 1 / (2 pi f3dB) of the gain (tau_ac_ns)
   beside the fitted time constant.

Writes model_params.svh, model_params_dual.svh, model_fit.txt, step_fit.txt, yield.txt and
yield_dual.txt in $SIGNOFF_DIR. Exits non-zero when a simulation fails or a figure is missing.
"""
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import modelfit  # noqa: E402
from simrun import LOGIC, env, icarus, spice, write_spiceinit  # noqa: E402

LEVELS_MV = [1, 2, 4, 8, 16, 32]
FIT_LEVELS_MV = [2, 4, 8, 16]
N_DRAWS = 1000
HALF_PERIOD_NS = 25.0   # 20 MHz: a code change to the next decision
HYST_STEP_LSB = 8       # the largest hysteresis step, 2 h at hyst = 3
TOP = "gustwake"


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    rundir = env("SIGNOFF_DIR")
    corner = env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    write_spiceinit(rundir)

    # the top's netlist that the delay deck simulates
    top = modelfit.top_netlist(open(netlist).read(), TOP)
    how = ("wires " + " ".join(top["leaves"]) if top["kind"] == "schematic"
           else f"flat, {top['devices']} devices and wire capacitors")
    print(f"top netlist compared: {TOP} {top['kind']} ({how}; {top['label'] or 'no label'}) "
          f"in {netlist}")

    # 1. blocks
    blocks = modelfit.parse_figures(
        spice("benches/model/mc_blocks.sp", "mc_blocks", header, netlist, rundir),
        ["gain", "tau_ac_ns", "f3db_mhz", "noise_uv", "null0_mv", "h_mv"]
        + [f"w_p{k}_mv" for k in range(6)] + [f"w_n{k}_mv" for k in range(6)])
    latch = modelfit.parse_figures(
        spice("benches/latchnoise.sp", "mc_latchnoise", header, netlist, rundir), ["referred_uv"])
    dnames = [f"td_{d}_{v}mv_ns" for v in LEVELS_MV for d in ("up", "dn")]
    delays = modelfit.parse_figures(
        spice("benches/model/mc_delay.sp", "mc_delay", header, netlist, rundir), dnames)
    steps = modelfit.parse_figures(
        spice("benches/model/mc_step.sp", "mc_step", header, netlist, rundir),
        modelfit.step_names())

    # 2. fit, each edge of OUTP on its own
    v_swing = vdd / 2
    gain = blocks["gain"]
    fit = {}
    for edge in ("up", "dn"):
        a, tau = modelfit.fit_log_delay(FIT_LEVELS_MV,
                                        [delays[f"td_{edge}_{v}mv_ns"] for v in FIT_LEVELS_MV])
        fit[edge] = (modelfit.model_t0(a, tau, gain, v_swing), tau)
    noise = math.hypot(blocks["noise_uv"], latch["referred_uv"])
    # the step's settling, from the transition that leaves most at the next decision
    step_lab, step_left, tau_out, k_step = modelfit.worst_step(steps, int(HALF_PERIOD_NS))
    params = {"GAIN": gain, "TAU_OUT_NS": tau_out, "K_STEP": k_step,
              "T0_R_NS": fit["up"][0], "TAU_R_NS": fit["up"][1], "T0_F_NS": fit["dn"][0],
              "TAU_F_NS": fit["dn"][1], "V_SWING": v_swing, "H_MV": blocks["h_mv"]}
    for k in range(6):
        params[f"W_P{k}"] = blocks[f"w_p{k}_mv"]
        params[f"W_N{k}"] = blocks[f"w_n{k}_mv"]
    # one model m; the two-channel bench's models ma and mb
    for name, insts in (("model_params.svh", ["m"]), ("model_params_dual.svh", ["ma", "mb"])):
        with open(os.path.join(rundir, name), "w") as f:
            f.write(f"// Generated by scripts/modelcheck.py at corner {corner}: the model's "
                    "parameters fitted from block simulations (NOISE_UV and the offset set by "
                    "each bench).\n")
            for inst in insts:
                for k, v in params.items():
                    f.write(f"defparam {inst}.{k} = {v:.6g};\n")
    with open(os.path.join(rundir, "model_fit.txt"), "w") as f:
        f.write(f"# modelcheck at {corner}: level_mv transistor_up_ns transistor_dn_ns\n")
        for v in LEVELS_MV:
            f.write(f"{v} {delays[f'td_up_{v}mv_ns']:.5f} {delays[f'td_dn_{v}mv_ns']:.5f}\n")
        f.write(f"# noise_uv {noise:.4f} null0_mv {blocks['null0_mv']:.5f}\n")
    with open(os.path.join(rundir, "step_fit.txt"), "w") as f:
        f.write(f"# modelcheck at {corner}: transition share_10ns share_15ns share_20ns "
                "share_25ns step_mv\n")
        for lab in modelfit.STEP_LABELS:
            f.write(f"{lab} " + " ".join(f"{steps[f'share_{lab}_{t}ns']:.6f}"
                                         for t in modelfit.STEP_TIMES_NS)
                    + f" {steps[f'step_{lab}_mv']:.4f}\n")
        f.write(f"# fit on {step_lab}: TAU_OUT_NS {tau_out:.5f} K_STEP {k_step:.5f}\n")

    # 3. the model in Icarus: delay at each level, as the delay deck drives the transistors
    mnames = [f"model_{d}_{v}mv_ns" for v in LEVELS_MV for d in ("up", "dn")]
    mdel = modelfit.parse_figures(
        icarus("tb_delay", ["benches/model/tb_delay.sv", "model/gustwake_model.sv"], "tb_delay",
               rundir, params=[f"tb_delay.V_OS_MV={blocks['null0_mv']:.6g}"]), mnames)
    with open(os.path.join(rundir, "model_fit.txt"), "a") as f:
        f.write("# level_mv model_up_ns model_dn_ns\n")
        for v in LEVELS_MV:
            f.write(f"{v} {mdel[f'model_up_{v}mv_ns']:.5f} {mdel[f'model_dn_{v}mv_ns']:.5f}\n")
    # each edge against its own: the worse error stands
    err = {e: modelfit.delay_error_pct(mdel[f"model_{e}_1mv_ns"], delays[f"td_{e}_1mv_ns"])
           for e in ("up", "dn")}
    tr_1 = modelfit.worst_delay(delays["td_up_1mv_ns"], delays["td_dn_1mv_ns"])
    model_1 = modelfit.worst_delay(mdel["model_up_1mv_ns"], mdel["model_dn_1mv_ns"])

    # calibration yield: N_DRAWS offsets, noise in every vote
    icarus("tb_yield", ["benches/model/tb_yield.sv", "model/gustwake_model.sv"] + LOGIC,
           "tb_yield", rundir,
           params=[f"tb_yield.N_DRAWS={N_DRAWS}", f"tb_yield.NOISE_UV={noise:.6g}"])
    ysum = modelfit.yield_summary(modelfit.read_yield(open(os.path.join(rundir, "yield.txt")).read()))
    if ysum["draws"] != N_DRAWS:
        sys.exit(f"modelcheck: yield.txt holds {ysum['draws']} draws, not {N_DRAWS}")
    # both channels: N_DRAWS wake-ups, each judged by its worse channel
    icarus("tb_yield_dual", ["benches/model/tb_yield_dual.sv", "model/gustwake_model.sv"] + LOGIC,
           "tb_yield_dual", rundir,
           params=[f"tb_yield_dual.N_DRAWS={N_DRAWS}", f"tb_yield_dual.NOISE_UV={noise:.6g}"])
    pairs = modelfit.read_yield_dual(open(os.path.join(rundir, "yield_dual.txt")).read())
    if len(pairs) != N_DRAWS:
        sys.exit(f"modelcheck: yield_dual.txt holds {len(pairs)} wake-ups, not {N_DRAWS}")
    dsum = modelfit.yield_summary(modelfit.worse_channel(pairs))
    dmax = {ch: max(abs(p[i]) for p in pairs) for i, ch in enumerate("ab")}

    # the hysteresis step in the model, against its own equation
    mstep = modelfit.parse_figures(
        icarus("tb_step", ["benches/model/tb_step.sv", "model/gustwake_model.sv"], "tb_step",
               rundir), ["model_share_md_25ns"])
    hyst_model = HYST_STEP_LSB * mstep["model_share_md_25ns"]
    hyst_law = modelfit.hyst_left_lsb(HYST_STEP_LSB, HALF_PERIOD_NS, tau_out, k_step)
    if abs(hyst_model - hyst_law) > 1e-4:
        sys.exit(f"modelcheck: the model leaves {hyst_model:.6g} LSB of the step, its equation "
                 f"{hyst_law:.6g}")
    hyst_tr = HYST_STEP_LSB * step_left

    # 4. figures
    out = {
        "gain": gain, "noise_uv": noise, "preamp_noise_uv": blocks["noise_uv"],
        "latch_noise_referred_uv": latch["referred_uv"], "lsb_p_mv": blocks["w_p0_mv"],
        "lsb_n_mv": blocks["w_n0_mv"], "half_mv": blocks["h_mv"], "null0_mv": blocks["null0_mv"],
        "t0_rise_ns": fit["up"][0], "tau_rise_ns": fit["up"][1], "t0_fall_ns": fit["dn"][0],
        "tau_fall_ns": fit["dn"][1], "transistor_delay_ns": tr_1, "model_delay_ns": model_1,
        "delay_error_rise_pct": err["up"], "delay_error_fall_pct": err["dn"],
        "delay_error_pct": max(err.values()), "yield_draws": ysum["draws"],
        "yield_05_pct": ysum["yield_05_pct"], "yield_025_pct": ysum["yield_025_pct"],
        "residual_p50_mv": ysum["residual_p50_mv"], "residual_p99_mv": ysum["residual_p99_mv"],
        "residual_max_mv": ysum["residual_max_mv"],
        "tau_out_ns": tau_out, "k_step": k_step, "tau_ac_ns": blocks["tau_ac_ns"],
        "f3db_mhz": blocks["f3db_mhz"],
        "hyst_step_left_lsb": hyst_model, "hyst_step_left_tr_lsb": hyst_tr,
        "hyst_step_error_lsb": abs(hyst_model - hyst_tr),
        "yield_dual_wake_ups": dsum["draws"], "yield_dual_05_pct": dsum["yield_05_pct"],
        "yield_dual_025_pct": dsum["yield_025_pct"],
        "residual_dual_p50_mv": dsum["residual_p50_mv"],
        "residual_dual_p99_mv": dsum["residual_p99_mv"],
        "residual_dual_max_mv": dsum["residual_max_mv"], "residual_dual_a_max_mv": dmax["a"],
        "residual_dual_b_max_mv": dmax["b"],
    }
    for k, v in out.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
