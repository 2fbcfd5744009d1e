#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import model_bench  # noqa: E402
import ring_pattern  # noqa: E402
from simrun import loop_decks as deck  # noqa: E402
from simrun.spice import (BAND_BASE, Corner, SimError, figures, leaf_netlist, mixed_netlist, prepare, run,  # noqa: E402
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

# The inner 31 VCDL cells of the settling run are the fitted model cell, because with every cell on transistors the
# run took over 15 minutes. Its node capacitance comes from two runs of the model VCDL at the block runs' lock
# estimate.
MODEL_NODES = (28e-15, 36e-15)

TRIM_CODES = (8, 24)

# TRANSISTOR RUN
# From the held start the injected phase settles with a time constant of about three reference cycles, and six
# cycles of pull-in left 3 ps of movement over the window at the slow corner.
PULL_IN = 12
WINDOW_CYCLES = 10
STEP_CYCLES = 8
PHASE_STEP = 33e-12
VCTRL_GUARD = 1e-3

# MODEL PARAMETERS
DELAY_REFERENCE = T_REF / 36     # cell delay at which the model's delay law is referenced
UNIT_CURRENT = 1.0               # uA, the law's normalization: only ratios of current enter it


def show(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"note: {text}", flush=True)


# BLOCK RUNS

def block_runs(corner, netlist, work, bias):
    """Band from a run at band 8, then two runs on that band for the VCDL gain and a first lock vctrl."""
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
    return band, gain, v_estimate, ((0.6, d_mid), (float(v_near), d_near))


# SETTLING RUN

def model_node(corner, netlist, work, band, vctrl):
    """Node capacitance of the model cell that puts the model VCDL at T_ref at vctrl, where the transistor runs'
    secant puts it.

    The model decks take no PTAT hold: with it the model VCDL reached no operating point at typical, and without it
    the PTAT core starts in its working state.
    """
    delays = [deck.vcdl_run(corner, netlist, work / f"model{index}", band, vctrl, [], cnode=cnode)
              for index, cnode in enumerate(MODEL_NODES)]
    (low, high), (d_low, d_high) = MODEL_NODES, delays
    if not d_high > d_low:
        raise SimError(f"the model VCDL is not slower with more node capacitance: {d_low * 1e12:.1f} ps at "
                       f"{low * 1e15:g} fF, {d_high * 1e12:.1f} ps at {high * 1e15:g} fF")
    cnode = low + (T_REF - d_low) * (high - low) / (d_high - d_low)
    if not 0.5 * low < cnode < 2 * high:
        raise SimError(f"the model cell needs {cnode * 1e15:.1f} fF, far outside its runs")
    show({f"model_vcdl_{index}_ps": delay * 1e12 for index, delay in enumerate(delays)})
    show({"model_cell_cnode_ff": cnode * 1e15})
    return cnode


def gate_command():
    return (f"{sys.executable} {ROOT / 'simrun/settle_gate.py'} --cycles {SETTLE_CYCLES} --every {SETTLE_EVERY}"
            f" --skip {SETTLE_SKIP} --tolerance {SETTLE_TOLERANCE} --drop {SETTLE_DROP}")


# MODEL PARAMETERS

def vcdl_law(points, vmid, band):
    """The model's tail and delay laws through two VCDL runs on one band.

    Two runs fix two numbers, so the delay exponent is held at one and the fine slope and the current at the
    reference delay are fitted: D(v) = 36 tau_0 I_0 / I(v) with I(v) = I_u (base + band) (1 + s (v - vmid)).
    """
    (v_low, d_low), (v_high, d_high) = points
    if not (d_low > 0 and d_high > 0 and v_high != v_low):
        raise measure.MeasureError(f"VCDL law: runs at {v_low} and {v_high} V gave {d_low} and {d_high} s")
    slope = (d_low - d_high) / (d_high * (v_high - vmid) - d_low * (v_low - vmid))
    if not 0 < slope < 10:
        raise measure.MeasureError(f"VCDL law: fine slope {slope:.4g} per V from runs of {d_low * 1e12:.1f} ps at "
                                   f"{v_low:.4f} V and {d_high * 1e12:.1f} ps at {v_high:.4f} V")
    current = UNIT_CURRENT * (BAND_BASE + band) * (1 + slope * (v_low - vmid))
    reference_current = current * d_low / (36 * DELAY_REFERENCE)
    return slope, reference_current


def ring_law(codes, frequencies, vctrl, slope, vmid, band, reference_current):
    """Ring frequency at trim 16 from the two trim runs, and the ring current ratio that puts it at vctrl."""
    step = model_bench.trim_step(codes, frequencies)
    (low, _), (f_low, _) = codes, frequencies
    f_mid = f_low / (1 + step / 100 * (low - model_bench.TRIM_MID))
    current = UNIT_CURRENT * (BAND_BASE + band) * (1 + slope * (vctrl - vmid))
    return step, f_mid, current / reference_current


def injection_body(corner, band, trim, vctrl, pins, options):
    """The model bench's injection run of the ring bench's circuit, at the loop's band, trim and settled vctrl."""
    lines = ring_pattern.body(corner, band, vctrl, vctrl, False, 1e-9, "inject.txt", options, trim=trim,
                              pins=pins).split("\n")
    first = model_bench.pulse_source(lines[model_bench.source_line(lines, "Vrefp")])[3][2]
    times, periods = model_bench.reference_edges(first)
    for name in ("Vrefp", "Vrefn"):
        number = model_bench.source_line(lines, name)
        lines[number] = model_bench.reference_pwl(lines[number], times, periods)
    number = model_bench.source_line(lines, "Vinj")
    node = lines[number].split()[1]
    inject_on = model_bench.INJECT_ON
    lines[number] = f"Vinj {node} 0 PWL(0 0 {inject_on:.9g} 0 {inject_on + 50e-12:.9g} {corner.vdd})"
    return model_bench.with_step(lines, times[-1] + T_REF * (1 + model_bench.LOCK_OFFSET) + 0.1e-9)


def model_parameters(corner, netlist, work, band, trim, vctrl, vcdl_points, trim_frequencies):
    """The model's parameter file from this bench's block runs and the model bench's pump, lag and injection decks,
    all at this corner and the settled state."""
    values, sources = {}, {}

    def keep(key, value, source):
        values[key] = float(value)
        sources[key] = source

    # PUMP, FILTER AND MONITOR
    folder = work / "dll"
    found = model_bench.checked(figures(run(prepare(folder, "Loop bench, pump, filter and monitor", corner,
                                                    model_bench.dll_body(corner), netlist, stdcells=True))),
                                ("vmid_v", "filter_capacitance_pf", "monitor_high_v", "monitor_low_v"), folder)
    pump = {state: model_bench.sweep_table(folder / f"pump_{state}.txt") for state in ("up", "down")}
    if not np.allclose(pump["up"][0], pump["down"][0]):
        raise SimError("the pump's up and down sweeps differ")
    current, mismatch = model_bench.pump_figures(pump["up"][0], {state: pump[state][1] for state in pump}, vctrl)
    vmid = found["vmid_v"]
    keep("vmid_v", vmid, "dll deck: vmid of ptat_bias at the operating point")
    keep("filter_capacitance_pf", found["filter_capacitance_pf"], "dll deck: loop_filter cell, AC current at 1 MHz")
    keep("monitor_high_v", found["monitor_high_v"], "dll deck: vctrl_monitor, high rises on a rising DC sweep")
    keep("monitor_low_v", found["monitor_low_v"], "dll deck: vctrl_monitor, low rises on a falling DC sweep")
    keep("charge_pump_current_ua", current * 1e6, f"dll deck: half the difference of the currents into vctrl held up "
                                                  f"and held down, at the settled {vctrl:.4f} V")
    folder = work / "lock"
    found = model_bench.checked(figures(run(prepare(folder, "Loop bench, pump in lock", corner,
                                                    model_bench.lock_body(corner, vctrl), netlist, stdcells=True))),
                                ("lock_charge",), folder)
    cycles = round((model_bench.LOCK_WINDOW[1] - model_bench.LOCK_WINDOW[0]) / T_REF)
    keep("pump_offset_ps", model_bench.pump_offset(-found["lock_charge"], cycles, current) * 1e12,
         f"lock deck: net charge a cycle in lock over the pump current, PFD at zero skew, vctrl {vctrl:.4f} V")

    # LAWS THROUGH THE BLOCK RUNS
    slope, reference_current = vcdl_law(vcdl_points, vmid, band)
    law = (f"VCDL block runs at band {band}, {vcdl_points[0][0]:.4f} and {vcdl_points[1][0]:.4f} V: the delay "
           "exponent held at one, the fine slope and the current for the reference delay fitted through both runs")
    keep("unit_current_ua", UNIT_CURRENT, "normalization of the fitted laws, which take only ratios of current")
    keep("band_base", BAND_BASE, "the DAC's base units; the law is fitted on the run's band alone")
    keep("fine_slope_per_v", slope, law)
    keep("cell_delay_ps", DELAY_REFERENCE * 1e12, "the delay at which the law is referenced, T_ref/36")
    keep("cell_current_ua", reference_current, law)
    keep("delay_exponent", 1.0, law)
    step, f_mid, ratio = ring_law(TRIM_CODES, trim_frequencies, vctrl, slope, vmid, band, reference_current)
    ring = f"trim runs at band {band} and the settled {vctrl:.4f} V, codes {TRIM_CODES[0]} and {TRIM_CODES[1]}"
    keep("trim_step_pct", step, ring)
    keep("ring_frequency_ghz", f_mid / 1e9, f"{ring}: the ring at code {model_bench.TRIM_MID} on the linear trim law")
    keep("ring_current_ratio", ratio, f"{ring}: puts that frequency at the settled vctrl")
    keep("ring_exponent", 1.0, "not measured here: the ring's slope on vctrl follows the VCDL's fitted law")
    keep("k_ring", 1.0, "the ring law is fitted on the VCDL's current, so the DAC's ring share is in ring_current_ratio")
    keep("ring_cut_units", 0.0, "the ring law is fitted on the run's band alone, where ring_current_ratio holds the cut")
    for key in ("fine_slope_temperature_exponent", "delay_drift_pct_per_c", "ratio_drift_pct_per_c"):
        keep(key, 0.0, "not measured here: the comparison runs at the corner's own temperature")
    keep("delay_vcc_pct_per_v", 0.0, "not measured here: vcc is held")

    # LAGS
    folder = work / "lag"
    vcdl_lag, ring_lag = model_bench.lag_figures(folder, run(prepare(folder, "Loop bench, vctrl lags", corner,
                                                                     model_bench.lag_body(corner, band, vctrl),
                                                                     netlist)))
    lag = (f"lag deck: {model_bench.LAG_STEP * 1e3:g} mV vctrl step at band {band} and {vctrl:.4f} V, 63 % of the "
           "settled move of a static cell's swing over its tail current")
    keep("vctrl_lag_ns", vcdl_lag, f"{lag}, VCDL line")
    keep("ring_lag_ns", ring_lag, f"{lag}, ring line")

    # INJECTION
    pins = ring_pattern.bias_pins(corner, netlist, work / "inject_bias")
    folder = work / "inject"
    ring_pattern.Ladder().run(folder, lambda options: injection_body(corner, band, trim, vctrl, pins, options),
                              netlist, corner, "Loop bench, injection run of the ring bench's circuit")
    found = model_bench.injection_figures(folder / "inject.txt")
    inject = f"inject deck: the ring bench's circuit at band {band}, trim {trim} and both lines at {vctrl:.4f} V"
    keep("beta", found["beta"], f"{inject}: share of a {found['reference_step_ps']:.1f} ps reference step that the "
                                "first injection removes")
    keep("lock_range_pct", found["lock_range_pct"], f"{inject}: locked phase at a slower reference, sine form")

    # CORNER
    keep("vctrl_min_v", 0.0, "pump output range: ground")
    keep("vctrl_max_v", corner.vdd, "pump output range: vdd at the corner")
    keep("ref_frequency_mhz", F_REF / 1e6, "the reference")
    keep("corner_temperature_c", corner.temp, "the corner")
    keep("corner_vcc_v", corner.vcc, "the corner")

    for key in ("fine_slope_per_v", "trim_step_pct", "charge_pump_current_ua", "filter_capacitance_pf",
                "pump_offset_ps", "vctrl_lag_ns", "ring_lag_ns", "beta", "lock_range_pct"):
        low, high = model_bench.SANE[key]
        if not low <= values[key] <= high:
            raise measure.MeasureError(f"{key} = {values[key]:.6g} lies outside its sane range {low:g} to {high:g}")
    show({f"model_{key}": values[key] for key in ("fine_slope_per_v", "cell_current_ua", "trim_step_pct",
                                                  "charge_pump_current_ua", "filter_capacitance_pf", "pump_offset_ps",
                                                  "vctrl_lag_ns", "ring_lag_ns", "beta", "lock_range_pct")})
    show({"model_pump_mismatch_pct": mismatch, "model_free_running_offset_pct": found["free_running_offset_pct"]})
    keys = model_bench.model_keys()
    if sorted(keys) != sorted(values):
        raise SimError(f"the bench writes {sorted(set(values) ^ set(keys))} differently from the model's keys")
    text = model_bench.parameter_text(corner.name, {key: values[key] for key in keys}, sources)
    path = work / "parameters.txt"
    path.write_text(text.replace("benches/model_bench.py from block runs", "benches/loop.py from its own runs", 1))
    return path


# MODEL COMPARISON

def model_run(binary, command, parameters, band, trim, work):
    result = subprocess.run([str(binary), command, str(parameters), str(band), str(trim)], capture_output=True,
                            text=True)
    (work / f"model_{command}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimError(f"model {command} exited {result.returncode}: {result.stderr.strip()}")
    return figures(result.stdout)


def model_series(found, prefix, count, command):
    values = [found.get(f"{prefix}{index}") for index in range(count)]
    if any(value is None or not math.isfinite(value) for value in values):
        raise SimError(f"model {command} printed {sum(value is not None for value in values)} of {count} "
                       f"values {prefix}*")
    return values


def model_comparison(binary, parameters, band, trim, work, settle_errors_ps, settle_asymptote_ps, step_phase_ps):
    """Settling run and transistor run against the model, as shares of their steps."""
    found = model_run(binary, "step", parameters, band, trim, work)
    model_step = [found.get(f"output_phase_ps_{cycle + 1}") for cycle in range(len(step_phase_ps))]
    if any(value is None or not math.isfinite(value) for value in model_step):
        raise SimError(f"model step printed no output phase for some of {len(step_phase_ps)} cycles")
    found = model_run(binary, "settle", parameters, band, trim, work)
    model_settle = model_series(found, "settle_error_ps_", len(settle_errors_ps), "settle")
    if "settle_error_final_ps" not in found:
        raise SimError("model settle printed no settle_error_final_ps")

    step_error = measure.share_error_pct(step_phase_ps, model_step, PHASE_STEP * 1e12)
    settle_error = measure.share_error_pct(measure.settle_shares(settle_errors_ps, settle_asymptote_ps),
                                           measure.settle_shares(model_settle, found["settle_error_final_ps"]), 1.0)
    print("model_step_phase_ps: " + " ".join(f"{value:.2f}" for value in model_step), flush=True)
    print("model_settle_error_ps: " + " ".join(f"{value:.2f}" for value in model_settle), flush=True)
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
    parser.add_argument("--pull-in", type=int, default=PULL_IN, help="development: cycles before the window")
    parser.add_argument("--settle-transistors", action="store_true",
                        help="development: the settling run with every VCDL cell on transistors")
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
    clock.lap("bias")
    settled = None
    settle_errors_ps = None
    if args.codes:
        band, trim, v_start = (float(value) for value in args.codes.split(","))
        band, trim = int(band), int(trim)
        missing.append("the settling run was left out (--codes)")
    else:
        # BLOCK RUNS
        band, gain, v_estimate, vcdl_points = block_runs(corner, netlist, work, bias)
        clock.lap("blocks")
        if args.stop_after == "blocks":
            return

        # SETTLING RUN
        vstart = v_estimate - SETTLE_START / gain
        if args.settle_transistors:
            cnode, cells = None, "every VCDL cell on transistors"
        else:
            cnode = model_node(corner, netlist, work, band, v_estimate)
            cells = (f"the {len(deck.MODEL_CELLS)} inner VCDL cells behavioural (cells 2 to 28 and 31 to 34, the model "
                     f"cell at {cnode * 1e15:.2f} fF fitted to this bench's VCDL runs), the others on transistors")
            show({"settle_behavioural_cells": len(deck.MODEL_CELLS)})
            clock.lap("model_cell")
        note(f"settling run: {cells}, ring held still, from {vstart:.4f} V, at most {SETTLE_CYCLES} cycles, its "
             f"fit checked every {SETTLE_EVERY} cycles from cycle {SETTLE_FIRST_CHECK}")
        errors, vctrl = deck.settle_run(corner, netlist, work / "settle", band, vstart, SETTLE_CYCLES,
                                        bias if cnode is None else [], gate_command(), SETTLE_FIRST_CHECK, cnode)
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
    step_edge = args.pull_in + WINDOW_CYCLES + 1
    cycles = step_edge + STEP_CYCLES
    tstop = deck.REF_DELAY + (cycles + 0.75) * T_REF
    pins = deck.loop_pins(corner, netlist, work / "loop", band, trim, v_start, bias)
    folder = work / "loop"
    deck.attempt(folder, lambda options: deck.prepare(
        folder, "Abitone closed loop", corner,
        deck.loop_body(corner, band, trim, v_start, pins, cycles, step_edge, PHASE_STEP, tstop,
                       deck.max_step(deck.LOOP_STEPS), options, "loop.txt"),
        netlist, levels=deck.LEVELS, stdcells=True))
    found, response = deck.loop_figures(corner, folder / "loop.txt", args.pull_in, WINDOW_CYCLES, STEP_CYCLES)
    clock.lap("transistor")
    note("freq_error_ppm, spur_dbc, dj_pp_ps, power_mw, dll_error_ps and vcdl_error_* come from the transistor run, "
         f"reference cycles {args.pull_in} to {args.pull_in + WINDOW_CYCLES}; settle_* from the settling run")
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
    # The model starts from the transistor run's codes with parameters from this bench's own runs at the corner.
    if settled is not None and not args.no_model:
        folder = work / "model"
        folder.mkdir(parents=True, exist_ok=True)
        parameters = model_parameters(corner, netlist, folder, band, trim, v_start, vcdl_points, freqs)
        clock.lap("model")
        binary = model_bench.model_binary(folder)
        clock.lap("model_build")
        compared = model_comparison(binary, parameters, band, trim, folder, settle_errors_ps[:settled["cycles"]],
                                    settled["asymptote"], response)
        note("model_error_step_pct compares the transistor run's output phase after its 33 ps reference step, "
             "model_error_settle_pct the settling run's per-cycle VCDL error from 30 ps, each as a share of its step")
        show(compared)
    else:
        note("model_error_pct is not printed: " + ("; ".join(missing) or "the model comparison was left out"))

    # the model's build is a compiler's CPU, not the simulator's, as in the model bench
    simulated = {name: value for name, value in clock.parts.items() if name != "model_build"}
    show({f"cpu_{name}_s": value for name, value in clock.parts.items()})
    show({"cpu_s": sum(simulated.values())})
    show({"wall_s": time.time() - started})


if __name__ == "__main__":
    try:
        main()
    except (SimError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"loop bench failed after {deck.Clock.total():.0f} s of simulator CPU: {error}", file=sys.stderr)
        sys.exit(1)
