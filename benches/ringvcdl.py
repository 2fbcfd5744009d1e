#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop_split as split  # noqa: E402
import measure  # noqa: E402
from simrun.spice import Corner, SimError, leaf_netlist, prepare, run, without_self_heating  # noqa: E402

F_REF = split.F_REF
T_REF = split.T_REF
M = split.M
MAX_STEP = split.COARSE_STEP

PROBE_BAND = 8
VMID = 0.6
FINE_SLOPE = 0.6             # relative tail current a volt of vctrl
SECANT_STEPS = 1             # after the two starting runs
VCDL_TOLERANCE = 1e-12       # largest VCDL error left at the solved vctrl
VCDL_TIME = split.REF_DELAY + 1.2 * T_REF   # D0 crosses 0.12 ns after the edge, so 14 % slow still fits
PROBE_TIME = split.REF_DELAY + 1.4 * T_REF  # band 8 is 20 % slow at the slow corner

TRIM_CODES = (0, 8, 16, 24, 31)
MID_CODE = 16
PHASES = 64                  # start phases of the monitor count, swept over one count
INTERPOLATION_TOLERANCE = 0.15   # %, half a trim step
RING_TIME = 4e-9
RING_SETTLE = 2e-9           # ring edges before this are left out
RING_EDGES = 5
MONITOR_DIVIDE = 4           # the CML divider; the TSPC stage is not in the deck

# Every deck of this bench opens with the same supplies, codes, bias, tail DAC, replicas and DLL path, and kit
# devices draw their mismatch in the order of the deck. The shared part therefore holds one sample in every run,
# which each run proves by printing the mismatch parameters of its devices.
SHARED = re.compile(r"^[a-z]+\.(xbias|xdac|xrepv|xrepr|xvcdl|xc2c_fb|xc2c_ref|xrx2|xpg|xc2c_rx)\.")
FINGERPRINT = ["show q : area", "show n : delvto", "show r : resistance", "show c : capacitance"]


# DECKS

def bias_lines(corner):
    """The PTAT bias alone with the vdd-domain deck's load on iu, for the state that the CML decks hold."""
    return split.supply_lines(corner) + ["* BIAS", "Xbias iu icp vmid vlo vhi swref vcc vdd 0 ptat_bias",
                                          "Riu iu 0 80k"]


def vcdl_lines(corner, band, vctrl):
    """The DLL path at the trim search's conditions: vctrl from the bench, injection off."""
    return (split.supply_lines(corner) + [f"Vvc vctrl 0 {vctrl:.6f}", "* REFERENCE"] + split.reference_lines(corner, 2)
            + split.code_lines(corner, band, MID_CODE) + split.bias_lines() + split.vcdl_lines(0.0))


def control(saves, tstop, data, columns):
    return ([".options method=trap {options}", ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames", "save " + " ".join(saves), f"tran 1p {tstop:.6g} 0 {MAX_STEP:.6g}",
             "rusage time totiter traniter tranpoints trantime", f"wrdata {data} " + " ".join(columns)]
            + FINGERPRINT + [".endc"])


# SOLVER LADDER

# At the slow corner KLU misses the operating point of most decks after about 45 s of gmin stepping, and the
# sparse solver then reaches it, so each deck starts with the setting that reached the last operating point.
last_setting = []


def attempt(folder, build, simulator=run):
    """The split bench's ladder, starting with the setting that reached the last operating point."""
    return split.attempt(folder, build, simulator, first=last_setting)[0]


def simulate(corner, netlist, folder, title, lines, levels):
    log = attempt(folder, lambda options: prepare(folder, title, corner, "\n".join(lines).replace("{options}", options),
                                                  netlist, levels=levels, stdcells=True))
    return device_values(log), log


# MISMATCH FINGERPRINT

def device_values(log):
    """Parameters that ngspice's show printed, by (device, parameter), as printed."""
    values = {}
    names = None
    for line in log.splitlines():
        fields = line.split()
        if len(fields) < 2:
            names = None
            continue
        if fields[0] == "device":
            names = fields[1:]
        elif names is not None and fields[0] != "model" and len(fields) == len(names) + 1:
            for name, value in zip(names, fields[1:]):
                values[(name, fields[0])] = value
    if not values:
        raise SimError("the run printed no device parameters")
    return values


def check_same_sample(reference, values, shared_only, what):
    """Fail unless every device of reference holds the same parameters in values."""
    keys = [key for key in reference if not shared_only or SHARED.match(key[0])]
    if not keys:
        raise SimError(f"{what}: no device to compare")
    missing = [key for key in keys if key not in values]
    changed = [key for key in keys if key in values and values[key] != reference[key]]
    if missing or changed:
        sample = (missing + changed)[:3]
        raise SimError(f"{what}: {len(missing)} devices missing and {len(changed)} changed against the first run,"
                       f" so the runs do not share one mismatch sample (e.g. {sample})")
    return len(keys)


# RUNS

def bias_pins(corner, netlist, folder):
    """.ic lines that hold the PTAT core at its own operating point, and the run's device parameters.

    The vdd-domain deck of the split bench also holds the PFD, the pump and both TSPC dividers with their clocks
    held low. Their dynamic nodes are set by leakage alone, and in mismatch sample 5 that deck reaches no operating
    point. Without the dividers or without the PFD it does, and the PTAT core then agrees within 1 uV.
    """
    lines = bias_lines(corner) + [".options method=trap {options}", ".control", "set num_threads=1", "op",
                                  "print all"] + FINGERPRINT + [".endc"]
    devices, log = simulate(corner, netlist, folder, "Abitone bias state", lines, [])
    values = split.op_values(log)
    core = {node: value for node, value in values.items() if node.startswith("xbias.")}
    if not core:
        raise SimError(f"{folder}: the operating point printed no node of the bias")
    return split.pin_lines(core), devices


def vcdl_run(corner, netlist, folder, band, vctrl, bias, tstop=VCDL_TIME):
    """D0 to tap 36 delay of the first reference edge, and the run's device parameters."""
    lines = vcdl_lines(corner, band, vctrl) + bias
    lines += control(["v(d0_p)", "v(d0_n)", "v(c36_p)", "v(c36_n)"], tstop, "vcdl.txt",
                     ["v(d0_p)-v(d0_n)", "v(c36_p)-v(c36_n)"])
    devices, _ = simulate(corner, netlist, folder, "Abitone VCDL run", lines, split.VCDL_LEVELS)
    t, (d0, c36) = split.columns(Path(folder) / "vcdl.txt", 2)
    errors = measure.delay_errors(measure.crossings(t, d0, 0.0), measure.crossings(t, c36, 0.0), T_REF, 0, 1)
    return T_REF + float(errors[0]), devices


def ring_run(corner, netlist, folder, band, trim, vctrl, bias):
    """Free-running ring frequency after RING_SETTLE, checked against the divider, and the run's device parameters."""
    lines = split.ring_deck(corner, band, trim, vctrl) + bias
    lines += control(["v(n0_p)", "v(n0_n)", "v(dv_p)", "v(dv_n)"], RING_TIME, "ring.txt",
                     ["v(n0_p)-v(n0_n)", "v(dv_p)-v(dv_n)"])
    result, _ = simulate(corner, netlist, folder, "Abitone ring run", lines, split.RING_LEVELS + split.VCDL_LEVELS)
    t, (n0, divided) = split.columns(Path(folder) / "ring.txt", 2)
    frequency = edge_frequency(measure.crossings(t, n0, 0.0), RING_SETTLE, RING_EDGES, f"{folder}: ring")
    # both divider edges count, because the window holds only one or two of its periods
    both = np.sort(np.concatenate([measure.crossings(t, divided, 0.0), measure.crossings(t, divided, 0.0, False)]))
    monitor = edge_frequency(both, RING_SETTLE, 2, f"{folder}: divider") / 2
    if abs(monitor * MONITOR_DIVIDE / frequency - 1) > 0.05:
        raise SimError(f"{folder}: the divider runs at {monitor / frequency:.3f} of the ring, not 1/{MONITOR_DIVIDE}")
    return frequency, result


def edge_frequency(rise, start, least, what):
    steady = rise[rise > start]
    if len(steady) < least:
        raise SimError(f"{what}: {len(steady)} rising edges after {start * 1e9:g} ns, need {least}")
    return (len(steady) - 1) / (steady[-1] - steady[0])


# SEARCHES

def secant(points, target):
    """vctrl where the delay meets target, from the last two (vctrl, delay) points."""
    (v0, d0), (v1, d1) = points[-2], points[-1]
    if d1 == d0 or v1 == v0:
        raise SimError("the secant points do not differ")
    slope = (d1 - d0) / (v1 - v0)
    if slope >= 0:
        raise SimError(f"the VCDL does not speed up with vctrl: {slope * 1e12:.0f} ps/V")
    return v1 + (target - d1) / slope


def law_vctrl(delay, band_from, band_to, vctrl, target):
    """vctrl that the tail law I_u (10 + band)(1 + 0.6 (vctrl - vmid)) gives for target, from one delay."""
    current = (10 + band_from) * (1 + FINE_SLOPE * (vctrl - VMID)) * delay / target
    return VMID + (current / (10 + band_to) - 1) / FINE_SLOPE


def solve_vctrl(delay_at, probe, band):
    """(vctrl, delay) of every run at the band, the last within the tolerance unless the steps ran out.

    A starting point from the tail law, a second from the law's gain, then secant steps. The probe counts as a
    point when it ran at the band.
    """
    points = [(VMID, probe)] if band == PROBE_BAND else []
    for step in range(2 + SECANT_STEPS):
        if points and abs(points[-1][1] - T_REF) <= VCDL_TOLERANCE:
            break
        if len(points) >= 2:
            vctrl = secant(points, T_REF)
        elif points:
            vctrl = law_vctrl(points[-1][1], band, band, points[-1][0], T_REF)
        else:
            vctrl = law_vctrl(probe, PROBE_BAND, band, VMID, T_REF)
        points.append((vctrl, delay_at(step, vctrl)))
    return points


def search_errors(codes, freqs, phases):
    """Code the logic's trim search ends on and its ring error in %, for each start phase of the count."""
    frequency = measure.ring_frequency(codes, freqs)
    found = []
    for phase in phases:
        code, _ = measure.trim_search(codes, freqs, F_REF, M, phase)
        found.append((code, (frequency(code) / (M * F_REF) - 1) * 100))
    return found


def trim_span_pct(codes, freqs, mid=MID_CODE):
    """Smaller of the reach up to the top code and down to code 0, from mid, in % of the ring at mid."""
    table = dict(zip(codes, freqs))
    for code in (0, mid, max(codes)):
        if code not in table:
            raise SimError(f"no ring frequency at code {code}")
    up = table[max(codes)] / table[mid] - 1
    down = 1 - table[0] / table[mid]
    return min(up, down) * 100, up * 100, down * 100


# BENCH

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="a corner of the limits file when signoff does not give one")
    parser.add_argument("--work", help="development: run folder")
    args = parser.parse_args()

    corner = Corner.named(args.corner) if args.corner else Corner.from_signoff()
    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or f"build/ringvcdl/{corner.name}")
    work.mkdir(parents=True, exist_ok=True)
    netlist = without_self_heating(leaf_netlist())
    clock = split.Clock()

    def show(found):
        for name, value in found.items():
            print(f"{name} = {value:.6g}", flush=True)

    bias, bias_devices = bias_pins(corner, netlist, work / "bias")
    clock.lap("bias")

    # BAND
    probe, first = vcdl_run(corner, netlist, work / "probe", PROBE_BAND, VMID, bias, tstop=PROBE_TIME)
    check_same_sample(bias_devices, first, True, "VCDL run against bias run")
    band = min(max(int(round(probe * (10 + PROBE_BAND) / T_REF - 10)), 0), 15)
    print(f"VCDL {probe * 1e12:.1f} ps at band {PROBE_BAND} and vmid, band {band}", flush=True)

    # VCDL SOLVED FOR T_REF
    def delay_at(step, vctrl):
        delay, last = vcdl_run(corner, netlist, work / f"vcdl{step}", band, vctrl, bias)
        check_same_sample(first, last, False, f"VCDL run {step}")
        print(f"VCDL {delay * 1e12:.2f} ps at {vctrl:.6f} V", flush=True)
        return delay

    points = solve_vctrl(delay_at, probe, band)
    vctrl, delay = points[-1]
    residual = delay - T_REF
    clock.lap("vcdl")
    show({"band": band, "vctrl_v": vctrl, "vcdl_residual_ps": residual * 1e12, "vcdl_points": len(points)})
    if abs(residual) > VCDL_TOLERANCE:
        raise SimError(f"the VCDL is {residual * 1e12:.2f} ps off T_ref after {SECANT_STEPS} secant steps")

    # RING AGAINST TRIM CODE
    table = {}
    ring_first = None
    for code in TRIM_CODES:
        frequency, result = ring_run(corner, netlist, work / f"ring{code}", band, code, vctrl, bias)
        if ring_first is None:
            ring_first = result
            shared = check_same_sample(first, result, True, "ring run against VCDL run")
        check_same_sample(ring_first, result, False, f"ring run at code {code}")
        table[code] = frequency
    freqs = [table[code] for code in TRIM_CODES]
    span, up, down = trim_span_pct(TRIM_CODES, freqs)
    clock.lap("ring")
    show({f"ring_ghz_trim{code}": frequency / 1e9 for code, frequency in zip(TRIM_CODES, freqs)})
    show({"trim_up_pct": up, "trim_down_pct": down, "trim_span_pct": span,
          "trim_step_pct": ((freqs[-1] / freqs[0]) ** (1 / (TRIM_CODES[-1] - TRIM_CODES[0])) - 1) * 100,
          "shared_devices": shared})

    # COUNT-BASED TRIM SEARCH
    found = search_errors(TRIM_CODES, freqs, np.arange(PHASES) / PHASES)
    codes = sorted({code for code, _ in found})
    worst_code, worst_error = max(found, key=lambda item: abs(item[1]))
    print("trim search ends on " + ", ".join(
        f"code {code} ({sum(1 for c, _ in found if c == code)} of {PHASES} phases, "
        f"{next(e for c, e in found if c == code):+.3f} %)" for code in codes), flush=True)

    # CHECK OF THE INTERPOLATION
    if worst_code in table:
        measured = table[worst_code]
    else:
        measured, result = ring_run(corner, netlist, work / f"ring{worst_code}", band, worst_code, vctrl, bias)
        check_same_sample(ring_first, result, False, f"ring run at code {worst_code}")
    measured_error = (measured / (M * F_REF) - 1) * 100
    clock.lap("check")
    show({"trim_code": worst_code, "trim_code_low": codes[0], "trim_code_high": codes[-1],
          "error_signed_pct": worst_error, "error_pct": abs(worst_error),
          "ring_error_measured_pct": abs(measured_error),
          "interpolation_error_pct": measured_error - worst_error})
    show({f"cpu_{name}_s": value for name, value in clock.parts.items()})
    show({"cpu_s": sum(clock.parts.values())})
    if abs(measured_error - worst_error) > INTERPOLATION_TOLERANCE:
        raise SimError(f"the ring at code {worst_code} is {measured_error - worst_error:+.3f} % off its interpolated "
                       f"frequency, so the search ran on frequencies that the ring does not have")


if __name__ == "__main__":
    try:
        main()
    except (SimError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"ringvcdl bench failed after {split.Clock.total():.0f} s of simulator CPU: {error}", file=sys.stderr)
        sys.exit(1)
