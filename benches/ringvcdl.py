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

from simrun import loop_decks as split  # noqa: E402
import measure  # noqa: E402
from simrun.spice import BAND_BASE, Corner, SimError, leaf_netlist, prepare, run, without_self_heating  # noqa: E402

F_REF = split.F_REF
T_REF = split.T_REF
M = split.M
MAX_STEP = split.COARSE_STEP

PROBE_BAND = 8
VMID = 0.6
# The typical probe runs at the band and vctrl where typical locks (signoff sim of this bench at typical on main after
# the ring band base), so that there it is the solved point at once. Mismatch samples run at typical too. Other
# corners probe band 8 at vmid.
PROBE = {"tt": (6, 0.5733)}
FINE_SLOPE = 0.6             # relative tail current a volt of vctrl
SECANT_STEPS = 1             # after the two starting runs
VCDL_TOLERANCE = 1e-12       # largest VCDL error left at the solved vctrl

TRIM_LOW, TRIM_HIGH = 0, 31
MID_CODE = 16
SLOPE_RUNS = 2               # runs at the band with the low code, for the ring's slope against vctrl
CHECK_RUNS = 3               # runs at codes where the search ended, until the worst of them is measured
GRID = 8                     # codes between the table's codes when the end codes alone miss
PHASES = 64                  # start phases of the monitor count, swept over one count
INTERPOLATION_TOLERANCE = 0.15   # %, half a trim step
# A run stops once the first tap 36 edge is through, and not before RUN_LEAST, so that the ring gives five
# periods after RING_SETTLE.
REF_START = 0.1e-9           # first reference edge
RUN_LEAST = 2.4e-9
RUN_LIMIT = 5e-9
STOP_STEP = 50e-12
RING_SETTLE = 0.5e-9         # ring edges before this are left out
RING_PERIODS = 4             # settled periods the reading needs at least
SETTLED = 2e-3               # leading periods further than this from the window's median are left out
MONITOR_DIVIDE = 4           # the CML divider; the TSPC stage is not in the deck
CORE_TOLERANCE = 1e-3        # largest start of a run's PTAT core off the bias deck

# Every run of this bench is one deck, the ring deck of the split bench with the reference running, and kit devices
# draw their mismatch in the order of the deck. Its runs therefore hold one sample, which each run proves by printing
# the mismatch parameters of its devices. The bias deck shares the blocks that SHARED names.
SHARED = re.compile(r"^[a-z]+\.(xbias|xdac|xrepv|xrepr|xvcdl|xc2c_fb|xc2c_ref|xrx2|xpg|xc2c_rx)\.")
FINGERPRINT = ["show q : area", "show n : delvto", "show r : resistance", "show c : capacitance"]


# DECKS

def bias_lines(corner):
    """The PTAT bias alone with the vdd-domain deck's load on iu, for the state that the CML decks hold."""
    return split.supply_lines(corner) + ["* BIAS", "Xbias iu icp vmid vlo vhi swref vcc vdd 0 ptat_bias",
                                          "Riu iu 0 80k"]


def reference_lines(corner, cycles=2):
    """The split bench's reference (50 Ohm, 50 ps edges) with its first edge at REF_START."""
    high, low, edge = corner.vcc, corner.vcc - 0.3, 50e-12
    points = [(0.0, low)]
    for cycle in range(cycles + 1):
        start = REF_START + cycle * T_REF
        points += [(start, low), (start + edge, high), (start + T_REF / 2, high), (start + T_REF / 2 + edge, low)]
    pos = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    neg = " ".join(f"{t:.6e} {2 * corner.vcc - 0.3 - v:.4f}" for t, v in points)
    return [f"Vrefp refsp 0 PWL({pos})", f"Vrefn refsn 0 PWL({neg})"]


def run_lines(corner, band, trim, vctrl):
    """The split bench's ring deck with the reference running, its first edge early, and the ring started."""
    reference = reference_lines(corner)
    lines = [reference.pop(0) if line.startswith(("Vrefp ", "Vrefn ")) else line
             for line in split.ring_deck(corner, band, trim, vctrl, cycles=2)]
    if reference:
        raise SimError("the ring deck holds no reference source to replace")
    # The ring's operating point is its unstable balance, from which it grew out of the first reference edge's
    # disturbance and reached its own period only near 2 ns. A 3 fC differential kick starts it at full swing
    # within one period, and being zero at DC it leaves the operating point as it was.
    return lines + ["* RING START", "Ikick n0_n n0_p PWL(0 0 5p 100u 35p 100u 40p 0)"]


def control(saves, data, columns, prints=()):
    """Transient until RUN_LEAST, then on in steps of STOP_STEP until the first tap 36 edge is through."""
    return ([".options method=trap {options}", ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames", "save " + " ".join(saves),
             f"stop when time > {RUN_LEAST:.6g}",
             f"tran 1p {RUN_LIMIT:.6g} 0 {MAX_STEP:.6g}",
             f"let stopat = {RUN_LEAST:.6g}",
             "let tap = vecmax(v(c36_p) - v(c36_n))",
             "while tap < 0",
             f"if stopat > {RUN_LIMIT - 2 * STOP_STEP:.6g}",
             "break",
             "end",
             f"let stopat = stopat + {STOP_STEP:.6g}",
             'set next = "$&stopat"',
             "delete all",
             "stop when time > $next",
             "resume",
             "let tap = vecmax(v(c36_p) - v(c36_n))",
             "end",
             "rusage time totiter traniter tranpoints trantime", f"wrdata {data} " + " ".join(columns)]
            + list(prints) + FINGERPRINT + [".endc"])


# SOLVER LADDER

# The PTAT core's state goes in as node sets, so KLU needs no rshunt and reaches the operating point in about 0.7 of
# the time it takes with the core held by .ic (each held node slows every iteration). With noopiter as well, KLU
# missed the operating point at the slow corner. A deck that misses it runs with the held core on the split bench's
# ladder. The slow corner's probe at band 8 missed it in some runs while its runs at band 12 reached it, so the
# bench's later decks start with the held core only after two such misses.
NODESET_SETTING = "gmin=1e-10 klu"
NODESET_MISSES = 2
# Every operating point reached with node sets came out of gmin stepping, and source stepping and the transient
# operating point never rescued a miss, so the node-set attempt skips them (a miss then costs 32 s instead of 40 s,
# sample 3, branch r1-ringvcdl).
NODESET_LADDER = "optran 1 1 0 0 10u 0"
nodesets_failed = []

# At the slow corner KLU misses the operating point of most held decks after about 45 s of gmin stepping, and the
# sparse solver then reaches it, so each deck starts with the setting that reached the last operating point.
last_setting = []


def attempt(folder, build, simulator=run):
    """The split bench's ladder, starting with the setting that reached the last operating point."""
    return split.attempt(folder, build, simulator, first=last_setting)[0]


def attempt_nodesets(folder, build, simulator=None):
    """The deck with the bias as node sets, then held by .ic on the ladder; build takes (options, held)."""
    simulator = simulator or run
    if len(nodesets_failed) < NODESET_MISSES:
        deck = build(NODESET_SETTING, False)
        try:
            log = simulator(deck)
            print(f"{folder}: operating point with {NODESET_SETTING}, bias as node sets", flush=True)
            return log
        except SimError as error:
            if "operating point" not in str(error).lower() and "initial timepoint" not in str(error).lower():
                raise
            nodesets_failed.append(str(error))
            # signoff takes ngspice's error lines in a bench's output for a failed run, so the log is kept instead
            missed = Path(deck).parent / "ngspice.log"
            if missed.exists():
                missed.rename(missed.with_name("nodesets.log"))
            print(f"{folder}: node sets missed the operating point, see nodesets.log; the core is held", flush=True)
    return attempt(folder, lambda options: build(options, True), simulator)


def simulate(corner, netlist, folder, title, lines, levels, bias=None):
    """Device parameters and log of a deck; bias holds the PTAT core's .ic lines, if any."""
    def build(options, held):
        pins = list(bias or []) if held else [re.sub(r"^\.ic ", ".nodeset ", line) for line in bias or []]
        start = next(index for index, line in enumerate(lines) if line.startswith(".options"))
        body = "\n".join(lines[:start] + pins + lines[start:]).replace("{options}", options)
        if not held:
            body = body.replace("\n.control\n", f"\n.control\n{NODESET_LADDER}\n", 1)
        return prepare(folder, title, corner, body, netlist, levels=levels, stdcells=True)

    if bias:
        log = attempt_nodesets(folder, build)
    else:
        log = attempt(folder, lambda options: build(options, True))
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
    return split.pin_lines(core), devices, core


def check_core(log, core, what, tolerance=CORE_TOLERANCE):
    """Fail unless the run started with every node of the PTAT core within tolerance of the bias deck."""
    start = {match.group(1): float(match.group(2)) for match in
             re.finditer(r"^v\((xbias\.\S+)\)\[0\] = ([-+0-9.eE]+)$", log, re.M)}
    missing = sorted(set(core) - set(start))
    if missing:
        raise SimError(f"{what}: the run printed no start value of {', '.join(missing[:3])}")
    node, worst = max(((node, abs(start[node] - value)) for node, value in core.items()), key=lambda item: item[1])
    if worst > tolerance:
        raise SimError(f"{what}: the PTAT core started {worst * 1e3:.2f} mV off the bias deck at {node}")
    return worst


class Run:
    """One run of the bench's deck: its vctrl and trim code, the VCDL delay of the first edge and the ring (None
    when the run did not measure it)."""

    def __init__(self, vctrl, trim, delay, frequency):
        self.vctrl, self.trim, self.delay, self.frequency = vctrl, trim, delay, frequency


def point_run(corner, netlist, folder, band, trim, vctrl, bias, ring=True):
    """D0 to tap 36 delay of the first reference edge, the free-running ring after RING_SETTLE, checked against the
    divider, and the run's device parameters. Without ring, a ring that cannot be read gives None."""
    pins, core = bias
    core_saves = [f"v({node})" for node in core]
    lines = run_lines(corner, band, trim, vctrl)
    lines += control(["v(n0_p)", "v(n0_n)", "v(dv_p)", "v(dv_n)", "v(d0_p)", "v(d0_n)", "v(c36_p)", "v(c36_n)"]
                     + core_saves, "run.txt", ["v(n0_p)-v(n0_n)", "v(dv_p)-v(dv_n)", "v(d0_p)-v(d0_n)",
                                               "v(c36_p)-v(c36_n)"],
                     ["print " + " ".join(f"{save}[0]" for save in core_saves)])
    devices, log = simulate(corner, netlist, folder, "Abitone ring and VCDL run", lines,
                            split.RING_LEVELS + split.VCDL_LEVELS, pins)
    check_core(log, core, str(folder))
    t, (n0, divided, d0, c36) = split.columns(Path(folder) / "run.txt", 4)
    errors = measure.delay_errors(measure.crossings(t, d0, 0.0), measure.crossings(t, c36, 0.0), T_REF, 0, 1)
    try:
        frequency = ring_frequency(t, n0, divided, folder)
    except SimError as error:
        if ring:
            raise
        print(f"{folder}: no ring reading ({error})", flush=True)
        frequency = None
    return Run(vctrl, trim, T_REF + float(errors[0]), frequency), devices


def ring_frequency(t, n0, divided, folder):
    frequency = settled_frequency(measure.crossings(t, n0, 0.0), RING_SETTLE, RING_PERIODS, f"{folder}: ring")
    # both divider edges count, because the window holds only one or two of its periods
    both = np.sort(np.concatenate([measure.crossings(t, divided, 0.0), measure.crossings(t, divided, 0.0, False)]))
    monitor = edge_frequency(both, RING_SETTLE, 2, f"{folder}: divider") / 2
    if abs(monitor * MONITOR_DIVIDE / frequency - 1) > 0.05:
        raise SimError(f"{folder}: the divider runs at {monitor / frequency:.3f} of the ring, not 1/{MONITOR_DIVIDE}")
    return frequency


def settled_frequency(rise, start, least, what):
    """Frequency over the periods after start, leaving out leading periods more than SETTLED off the median."""
    edges = np.asarray(rise)[np.asarray(rise) > start]
    periods = np.diff(edges)
    if periods.size < least:
        raise SimError(f"{what}: {periods.size} periods after {start * 1e9:g} ns, need {least}")
    median = np.median(periods)
    first = 0
    while first < periods.size and abs(periods[first] / median - 1) > SETTLED:
        first += 1
    if periods.size - first < least:
        raise SimError(f"{what}: {periods.size - first} settled periods after {start * 1e9:g} ns, need {least}")
    return (periods.size - first) / (edges[-1] - edges[first])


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
    """vctrl that the tail law I_u (BAND_BASE + band)(1 + 0.6 (vctrl - vmid)) gives for target, from one delay."""
    current = (BAND_BASE + band_from) * (1 + FINE_SLOPE * (vctrl - VMID)) * delay / target
    return VMID + (current / (BAND_BASE + band_to) - 1) / FINE_SLOPE


def pick_band(delay, vctrl, probe_band=PROBE_BAND):
    """Band whose delay at vmid lies nearest T_ref, by the tail law from one run at the probe band."""
    at_vmid = delay * (1 + FINE_SLOPE * (vctrl - VMID))
    return min(max(int(round(at_vmid * (BAND_BASE + probe_band) / T_REF - BAND_BASE)), 0), 15)


def solve_vctrl(delay_at, probe, band, probe_band=8, probe_vctrl=VMID):
    """(vctrl, delay) of every run at the band, the last within the tolerance unless the steps ran out.

    A starting point from the tail law, a second from the law's gain, then secant steps. The probe counts as a point
    when it ran at the band.
    """
    points = [(probe_vctrl, probe)] if band == probe_band else []
    for step in range(2 + SECANT_STEPS):
        if points and abs(points[-1][1] - T_REF) <= VCDL_TOLERANCE:
            break
        if len(points) >= 2:
            vctrl = secant(points, T_REF)
        elif points:
            vctrl = law_vctrl(points[-1][1], band, band, points[-1][0], T_REF)
        else:
            vctrl = law_vctrl(probe, probe_band, band, probe_vctrl, T_REF)
        points.append((vctrl, delay_at(step, vctrl)))
    return points


def ring_at(runs, vctrl):
    """Ring frequency at vctrl for every trim code that ran, and the codes that ran at vctrl itself.

    runs holds (vctrl, code, frequency). A code that ran only elsewhere moves along ln f against vctrl, with the
    slope of the last two runs of each code that ran at two vctrl, averaged over those codes.
    """
    by_code = {}
    for run_vctrl, code, frequency in runs:
        if frequency <= 0:
            raise SimError(f"ring frequency {frequency} at code {code}")
        by_code.setdefault(code, []).append((run_vctrl, frequency))
    slopes = []
    for points in by_code.values():
        (v0, f0), (v1, f1) = (points[-2], points[-1]) if len(points) > 1 else (points[0], points[0])
        if abs(v1 - v0) > 1e-6:
            slopes.append(np.log(f1 / f0) / (v1 - v0))
    table, measured = {}, set()
    for code, points in by_code.items():
        run_vctrl, frequency = min(points, key=lambda point: abs(point[0] - vctrl))
        if abs(run_vctrl - vctrl) <= 1e-9:
            measured.add(code)
        elif not slopes:
            raise SimError(f"code {code} ran at {run_vctrl:.6f} V only, and no code ran at two vctrl")
        else:
            frequency *= np.exp(np.mean(slopes) * (vctrl - run_vctrl))
        table[code] = float(frequency)
    return table, measured


def search_errors(codes, freqs, phases):
    """Code the logic's trim search ends on and its ring error in %, for each start phase of the count."""
    frequency = measure.ring_frequency(codes, freqs)
    found = []
    for phase in phases:
        code, _ = measure.trim_search(codes, freqs, F_REF, M, phase)
        found.append((code, (frequency(code) / (M * F_REF) - 1) * 100))
    return found


def trim_span_pct(codes, freqs, mid=MID_CODE, low=TRIM_LOW, high=TRIM_HIGH):
    """Smaller of the reach up to the top code and down to code 0, from mid, in % of the ring at mid."""
    table = dict(zip(codes, freqs))
    for code in (low, mid, high):
        if code not in table:
            raise SimError(f"no ring frequency at code {code}")
    up = table[high] / table[mid] - 1
    down = 1 - table[low] / table[mid]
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
    runs = []

    def show(found):
        for name, value in found.items():
            print(f"{name} = {value:.6g}", flush=True)

    pins, bias_devices, core = bias_pins(corner, netlist, work / "bias")
    clock.lap("bias")

    def point(name, band, trim, vctrl, ring=True):
        result, devices = point_run(corner, netlist, work / name, band, trim, vctrl, (pins, core), ring)
        if runs:
            check_same_sample(runs[0][1], devices, False, f"run {name}")
        else:
            shared = check_same_sample(bias_devices, devices, True, "first run against bias run")
            show({"shared_devices": shared})
        runs.append((result, devices))
        ring = "" if result.frequency is None else f", ring {result.frequency / 1e9:.6f} GHz at code {trim}"
        print(f"{name}: VCDL {result.delay * 1e12:.2f} ps at band {band} and {vctrl:.6f} V{ring}", flush=True)
        return result

    # BAND
    # The delay goes as 1/(BAND_BASE + band) at vmid, so one run at mid band predicts the band nearest to T_ref, as in the
    # loop bench. The law is a few % off across bands: a probe at band 2 picked band 1 at the fast corner, not 2.
    # The probe reads the ring too, so that at band 8 it is the first of the runs that give the ring's slope.
    probe_band, probe_vctrl = PROBE.get(corner.name, (PROBE_BAND, VMID))
    probe = point("probe", probe_band, TRIM_LOW, probe_vctrl, ring=False)
    band = pick_band(probe.delay, probe_vctrl, probe_band)
    print(f"VCDL {probe.delay * 1e12:.1f} ps at band {probe_band} and {probe_vctrl:g} V, band {band}", flush=True)
    at_band = [probe] if band == probe_band else []

    # VCDL SOLVED FOR T_REF
    # The first runs at the band take the low code and give the ring's slope against vctrl, the rest the top code.
    def delay_at(step, vctrl):
        low = sum(1 for result in at_band if result.trim == TRIM_LOW and result.frequency is not None)
        result = point(f"vcdl{step}", band, TRIM_LOW if low < SLOPE_RUNS else TRIM_HIGH, vctrl)
        at_band.append(result)
        return result.delay

    points = solve_vctrl(delay_at, probe.delay, band, probe_band, probe_vctrl)
    vctrl, delay = points[-1]
    residual = delay - T_REF
    clock.lap("vcdl")
    show({"band": band, "vctrl_v": vctrl, "vcdl_residual_ps": residual * 1e12, "vcdl_points": len(points)})
    if abs(residual) > VCDL_TOLERANCE:
        raise SimError(f"the VCDL is {residual * 1e12:.2f} ps off T_ref after {SECANT_STEPS} secant steps")

    # RING AT THE SOLVED VCTRL
    def table():
        return ring_at([(result.vctrl, result.trim, result.frequency) for result in at_band
                        if result.frequency is not None], vctrl)

    # Code 16 runs too: interpolated from codes 12 and 31 it read trim_span_pct 0.25 low in mismatch sample 7.
    for code in (TRIM_LOW, TRIM_HIGH):
        if code not in table()[0]:
            at_band.append(point(f"ring{code}", band, code, vctrl))
    if MID_CODE not in table()[1]:
        at_band.append(point(f"ring{MID_CODE}", band, MID_CODE, vctrl))
    clock.lap("ring")

    # COUNT-BASED TRIM SEARCH
    # Every code where the search ends runs at the solved vctrl, the worst first, and joins the table.
    checks = []
    for _ in range(CHECK_RUNS + 1):
        ring, measured = table()
        codes = sorted(ring)
        freqs = [ring[code] for code in codes]
        found = search_errors(codes, freqs, np.arange(PHASES) / PHASES)
        ended = sorted({code for code, _ in found})
        worst_code, worst_error = max(found, key=lambda item: abs(item[1]))
        if worst_code in measured or len(checks) == CHECK_RUNS:
            break
        predicted = measure.ring_frequency(codes, freqs)(worst_code)
        result = point(f"ring{worst_code}", band, worst_code, vctrl)
        at_band.append(result)
        deviation = (result.frequency / predicted - 1) * 100
        if abs(deviation) > INTERPOLATION_TOLERANCE:
            # The trim bits' own mismatch bends the ring against the code, so a miss across the whole span is
            # judged again between the codes of GRID around it (sample 3 read +0.154 % at code 23 from codes 0
            # and 31), and those codes join the table.
            low = worst_code // GRID * GRID
            bracket = (low, min(low + GRID, TRIM_HIGH))
            for code in bracket:
                if code not in measured and code != worst_code:
                    at_band.append(point(f"ring{code}", band, code, vctrl))
            ring, _ = table()
            predicted = measure.ring_frequency(bracket, [ring[code] for code in bracket])(worst_code)
            deviation = (result.frequency / predicted - 1) * 100
        checks.append((worst_code, deviation))
    if worst_code not in measured:
        raise SimError(f"the search still ends on unmeasured code {worst_code} after {CHECK_RUNS} check runs")
    print("trim search ends on " + ", ".join(
        f"code {code} ({sum(1 for c, _ in found if c == code)} of {PHASES} phases, "
        f"{next(e for c, e in found if c == code):+.3f} %)" for code in ended), flush=True)
    clock.lap("check")

    span, up, down = trim_span_pct(codes, freqs)
    show({f"ring_ghz_trim{code}": ring[code] / 1e9 for code in codes})
    show({"trim_up_pct": up, "trim_down_pct": down, "trim_span_pct": span,
          "trim_step_pct": ((ring[TRIM_HIGH] / ring[TRIM_LOW]) ** (1 / (TRIM_HIGH - TRIM_LOW)) - 1) * 100,
          "runs": len(runs), "sample_devices": len(runs[0][1])})
    measured_error = (ring[worst_code] / (M * F_REF) - 1) * 100
    interpolation = max((error for _, error in checks), key=abs, default=0.0)
    show({"trim_code": worst_code, "trim_code_low": ended[0], "trim_code_high": ended[-1],
          "error_signed_pct": worst_error, "error_pct": abs(worst_error),
          "ring_error_measured_pct": abs(measured_error), "interpolation_error_pct": interpolation})
    show({f"cpu_{name}_s": value for name, value in clock.parts.items()})
    show({"cpu_s": sum(clock.parts.values())})
    if abs(interpolation) > INTERPOLATION_TOLERANCE:
        code = next(code for code, error in checks if error == interpolation)
        raise SimError(f"the ring at code {code} is {interpolation:+.3f} % off its interpolated frequency, so the "
                       f"search ran on frequencies that the ring does not have")


if __name__ == "__main__":
    try:
        main()
    except (SimError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"ringvcdl bench failed after {split.Clock.total():.0f} s of simulator CPU: {error}", file=sys.stderr)
        sys.exit(1)
