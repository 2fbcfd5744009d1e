#!/usr/bin/env python3
import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from simrun import loop_decks as deck  # noqa: E402
from simrun.spice import (BAND_BASE, Corner, SimError, figures, leaf_netlist, mixed_netlist,  # noqa: E402
                          without_self_heating)

F_REF, T_REF, M, T_OUT = deck.F_REF, deck.T_REF, deck.M, deck.T_OUT

# SETTLING RUN
SETTLE_START = 30e-12        # VCDL slow by this much at the start, vctrl below lock
SETTLE_CYCLES = 40           # the cap
SETTLE_TOLERANCE = 0.2       # ps
SETTLE_DROP = 3
# The delay follows vctrl about five reference cycles late. Fits begun at cycle 8 (slow) and 12 (typical) claimed a
# settled asymptote 1.5 and 2 ps below that of the whole 40 cycles, while fits begun at cycle 10 agreed with it.
SETTLE_SKIP = 10
SETTLE_FIRST_CHECK = SETTLE_SKIP + SETTLE_DROP + 5
SETTLE_EVERY = 2             # cycles between the run's own checks of its fit

TRIM_CODES = (8, 24)

# TRANSISTOR RUN
# From the held start the injected phase settles with a time constant of about three reference cycles, and six
# cycles of pull-in left 3 ps of movement over the window at the slow corner.
PULL_IN = 12
WINDOW_CYCLES = 10
STEP_CYCLES = 8
PHASE_STEP = 33e-12
VCTRL_GUARD = 1e-3

# MODEL
# The model's parameters come from the model bench's block and injection runs, about 600 s of CPU at typical, which
# fits beside a settling run stopped by cycle 30 but not beside one of 40 cycles. The model's own DLL settles from
# 30 ps within about 25 cycles, so a run that needs more is already far from it, and model_error_pct is then not
# printed, which fails its row.
MODEL_CYCLES = 30


def show(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"note: {text}", flush=True)


# BLOCK RUNS

def block_runs(corner, netlist, work, bias):
    """Band from a run at band 8, then the VCDL gain and a first lock vctrl from two runs on that band."""
    # The delay goes as 1/(BAND_BASE + band) at vmid, so one run at mid band predicts the band nearest to T_ref.
    probe = deck.vcdl_run(corner, netlist, work / "band8", 8, 0.6, bias)
    band = min(max(int(round(probe * (BAND_BASE + 8) / T_REF - BAND_BASE)), 0), 15)
    d_mid = probe if band == 8 else deck.vcdl_run(corner, netlist, work / "vmid", band, 0.6, bias)
    # second point from the tail law's 0.6 per volt, at least 20 mV away
    v_near = 0.6 + (d_mid / T_REF - 1) / 0.6
    v_near = 0.6 + np.copysign(max(abs(v_near - 0.6), 0.02), v_near - 0.6)
    d_near = deck.vcdl_run(corner, netlist, work / "vnear", band, v_near, bias)
    gain = (d_mid - d_near) / (v_near - 0.6)
    if gain <= 0:
        raise SimError(f"the VCDL does not speed up with vctrl: {gain * 1e12:.0f} ps/V")
    v_estimate = v_near + (d_near - T_REF) / gain
    show({"block_vcdl_band8_ps": probe * 1e12, "band": band, "block_vcdl_vmid_ps": d_mid * 1e12,
          "block_vnear_v": v_near, "block_vcdl_vnear_ps": d_near * 1e12, "vcdl_gain_ps_per_v": gain * 1e12,
          "vctrl_estimate_v": v_estimate})
    return band, gain, v_estimate


# SETTLING RUN

def gate_command():
    return (f"{sys.executable} {ROOT / 'simrun/settle_gate.py'} --cycles {SETTLE_CYCLES} --every {SETTLE_EVERY}"
            f" --skip {SETTLE_SKIP} --tolerance {SETTLE_TOLERANCE} --drop {SETTLE_DROP}")


# MODEL COMPARISON

def model_parameters(corner, work):
    """The model's parameter file from the model bench's block and injection runs at this corner."""
    import model_bench

    netlist = without_self_heating(leaf_netlist(model_bench.CELLS))
    values, sources, band, v_lock, v_ring = model_bench.block_parameters(corner, netlist, work)
    v_line, v_ring, found = model_bench.injection_parameters(corner, netlist, work, band, v_lock, v_ring, values)
    deck_text = f"inject deck of the loop bench's model runs at band {band}, vline {v_line:.3f} V, vring {v_ring:.3f} V"
    values["beta"] = found["beta"]
    sources["beta"] = f"{deck_text}: share of a {found['reference_step_ps']:.1f} ps step that the first injection removes"
    values["lock_range_pct"] = found["lock_range_pct"]
    sources["lock_range_pct"] = f"{deck_text}: locked phase at a slower reference, sine form"
    model_bench.check_sane(values)
    show({"model_beta": values["beta"], "model_lock_range_pct": values["lock_range_pct"]})
    return model_bench.write_parameters(work / "parameters.txt", corner.name, values, sources), model_bench


def model_run(bench, binary, command, parameters, work):
    code, text, error = bench.run_model(binary, command, parameters)
    (work / f"model_{command}.log").write_text(text + error)
    if code != 0:
        raise SimError(f"model {command} exited {code}: {error}")
    return figures(text)


def model_comparison(corner, work, settle_errors_ps, settle_asymptote_ps, step_phase_ps):
    """Settling run and transistor run against the model on parameters from this bench's own block runs."""
    work = work / "model"
    work.mkdir(parents=True, exist_ok=True)
    parameters, bench = model_parameters(corner, work)
    binary = bench.model_binary(work)

    found = model_run(bench, binary, "step", parameters, work)
    model_step = [found.get(f"output_phase_ps_{cycle + 1}", math.nan) for cycle in range(len(step_phase_ps))]
    found = model_run(bench, binary, "settle", parameters, work)
    model_settle = [found.get(f"settle_error_ps_{cycle}", math.nan) for cycle in range(len(settle_errors_ps))]
    model_final = found.get("settle_error_final_ps", math.nan)

    step_error = measure.share_error_pct(step_phase_ps, model_step, PHASE_STEP * 1e12)
    settle_error = measure.share_error_pct(measure.settle_shares(settle_errors_ps, settle_asymptote_ps),
                                           measure.settle_shares(model_settle, model_final), 1.0)
    print("model_step_phase_ps: " + " ".join(f"{value:.2f}" for value in model_step), flush=True)
    print("model_settle_error_ps: " + " ".join(f"{value:.2f}" for value in model_settle), flush=True)
    note("model_error_step_pct compares the transistor run's output phase after its 33 ps reference step, "
         "model_error_settle_pct the settling run's per-cycle VCDL error from 30 ps, each as a share of its step")
    return {"model_error_step_pct": step_error, "model_error_settle_pct": settle_error,
            "model_error_pct": max(step_error, settle_error)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--transistors", help="development: comma list of leaves as transistors, others behavioural")
    parser.add_argument("--corner", help="a corner of the limits file when signoff does not give one")
    parser.add_argument("--work", help="development: run folder")
    parser.add_argument("--stop-after", choices=["blocks", "settle", "trim"], help="development: end after a part")
    parser.add_argument("--codes", help="development: band,trim,vctrl for the transistor run alone")
    parser.add_argument("--no-model", action="store_true", help="development: leave out the model comparison")
    args = parser.parse_args()

    started = time.time()
    corner = Corner.named(args.corner) if args.corner else Corner.from_signoff()
    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or f"build/loop/{corner.name}").resolve()
    work.mkdir(parents=True, exist_ok=True)
    netlist = mixed_netlist(args.transistors.split(",")) if args.transistors is not None else leaf_netlist()
    netlist = without_self_heating(netlist)
    clock = deck.Clock()
    missing = []

    # Every deck holds the PTAT core at the operating point of the vdd-domain deck.
    bias = deck.bias_pins(corner, netlist, work / "bias")
    settled = None
    settle_errors_ps = None
    if args.codes:
        band, trim, v_start = (float(value) for value in args.codes.split(","))
        band, trim = int(band), int(trim)
        missing.append("the settling run was left out (--codes)")
    else:
        # BLOCK RUNS
        band, gain, v_estimate = block_runs(corner, netlist, work, bias)
        clock.lap("blocks")
        if args.stop_after == "blocks":
            return

        # SETTLING RUN
        # With every VCDL cell on transistors the run costs about 10 s of CPU a nanosecond, so the cap of 40 cycles
        # takes 13 to 14 minutes. The run therefore checks its own fit every two cycles and stops once settled. The
        # inner cells as the fitted model cell reached no operating point at typical or fast.
        vstart = v_estimate - SETTLE_START / gain
        note(f"settling run: every VCDL cell on transistors, ring held still, from {vstart:.4f} V, at most "
             f"{SETTLE_CYCLES} cycles, its fit checked every {SETTLE_EVERY} cycles from cycle {SETTLE_FIRST_CHECK}")
        errors, vctrl = deck.settle_run(corner, netlist, work / "settle", band, vstart, SETTLE_CYCLES, bias,
                                        gate_command(), SETTLE_FIRST_CHECK)
        settle_errors_ps = errors * 1e12
        cycles, fit = measure.settled_at(settle_errors_ps, SETTLE_TOLERANCE, SETTLE_DROP, SETTLE_SKIP)
        clock.lap("settle")
        print("settle_error_per_cycle_ps: " + " ".join(f"{value:.2f}" for value in settle_errors_ps), flush=True)
        print("settle_vctrl_per_cycle_v: " + " ".join(f"{value:.5f}" for value in vctrl), flush=True)
        show({"settle_error_start_ps": settle_errors_ps[0], "settle_error_end_ps": settle_errors_ps[-1],
              "settle_cycles_run": len(settle_errors_ps), "settle_vctrl_start_v": vctrl[0],
              "settle_vctrl_end_v": vctrl[-1]})
        if fit is not None:
            show({"settle_fit_asymptote_ps": fit["asymptote"], "settle_fit_ratio": fit["ratio"],
                  "settle_fit_spread_ps": fit["spread"], "settle_fit_rms_ps": fit["rms"]})
        if cycles is not None:
            v_start = measure.asymptote_at_ratio(vctrl[SETTLE_SKIP:cycles], fit["ratio"])
            settled = {"cycles": cycles, "asymptote": fit["asymptote"], "ratio": fit["ratio"]}
            show({"settle_cycles": cycles, "settle_e_inf_ps": fit["asymptote"], "settle_r": fit["ratio"],
                  "vctrl_settled_v": v_start})
        else:
            if len(settle_errors_ps) < SETTLE_CYCLES:
                raise SimError(f"the settling run stopped after {len(settle_errors_ps)} cycles without a settled fit")
            # No settled state: the later runs start where the settling run ended, and the figures that need the
            # settled state are not printed.
            v_start = float(vctrl[-1])
            missing.append(f"the settling run did not settle within {SETTLE_CYCLES} cycles (fit spread and rms "
                           f"under {SETTLE_TOLERANCE} ps), so the later runs start from its last cycle at "
                           f"{v_start:.4f} V")
        if args.stop_after == "settle":
            return

        # TRIM SEARCH
        freqs = [deck.ring_run(corner, netlist, work / f"ring{code}", band, code, v_start, bias)
                 for code in TRIM_CODES]
        trim, windows = measure.trim_search(TRIM_CODES, freqs, F_REF, M)
        clock.lap("trim")
        show({f"trim_ring_ghz_{code}": freq / 1e9 for code, freq in zip(TRIM_CODES, freqs)})
        show({"trim": trim})
        if args.stop_after == "trim":
            return

    # TRANSISTOR RUN
    # the reference steps at the edge after the window's last
    step_edge = PULL_IN + WINDOW_CYCLES + 1
    cycles = step_edge + STEP_CYCLES
    tstop = deck.REF_DELAY + (cycles + 0.75) * T_REF
    pins = deck.loop_pins(corner, netlist, work / "loop", band, trim, v_start, bias)
    folder = work / "loop"
    deck.attempt(folder, lambda options: deck.prepare(
        folder, "Abitone closed loop", corner,
        deck.loop_body(corner, band, trim, v_start, pins, cycles, step_edge, PHASE_STEP, tstop,
                       deck.max_step(deck.LOOP_STEPS), options, "loop.txt"),
        netlist, levels=deck.LEVELS, stdcells=True))
    found, response = deck.loop_figures(corner, folder / "loop.txt", PULL_IN, WINDOW_CYCLES, STEP_CYCLES)
    clock.lap("transistor")
    note("freq_error_ppm, spur_dbc, dj_pp_ps, power_mw, dll_error_ps and vcdl_error_* come from the transistor run, "
         f"reference cycles {PULL_IN} to {PULL_IN + WINDOW_CYCLES}")
    show({"vctrl_transistor_start_v": v_start})
    show(found)
    show({f"step_phase_ps_{cycle + 1}": value for cycle, value in enumerate(response)})
    guard_ok = abs(found["vctrl_change_mv"]) <= VCTRL_GUARD * 1e3
    if not guard_ok:
        missing.append(f"vctrl moved by {found['vctrl_change_mv']:+.2f} mV over the window, more than "
                       f"{VCTRL_GUARD * 1e3:g} mV")
    if settled is not None and guard_ok:
        show({"dll_error_ps": abs(found["vcdl_error_mean_ps"])})
    else:
        note("dll_error_ps is not printed: " + "; ".join(missing))

    # MODEL COMPARISON
    if settled is not None and settled["cycles"] > MODEL_CYCLES:
        missing.append(f"the settling run needed {settled['cycles']} cycles, more than the {MODEL_CYCLES} that leave "
                       "room for the model's parameter runs")
    if settled is not None and settled["cycles"] <= MODEL_CYCLES and not args.no_model:
        compared = model_comparison(corner, work, settle_errors_ps[:settled["cycles"]], settled["asymptote"],
                                    response)
        clock.lap("model")
        show(compared)
    else:
        note("model_error_pct is not printed: " + ("; ".join(missing) or "the model comparison was left out"))

    show({f"cpu_{name}_s": value for name, value in clock.parts.items()})
    show({"cpu_s": sum(clock.parts.values())})
    show({"wall_s": time.time() - started})


if __name__ == "__main__":
    try:
        main()
    except (SimError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"loop bench failed after {deck.Clock.total():.0f} s of simulator CPU: {error}", file=sys.stderr)
        sys.exit(1)
