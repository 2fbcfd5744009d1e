#!/usr/bin/env python3
import argparse
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import cell  # noqa: E402
import measure  # noqa: E402
import ring_pattern  # noqa: E402
from measure import MeasureError, injection  # noqa: E402
from simrun.bench import run_bench, simulator_cpu  # noqa: E402
from simrun.spice import Corner, SimError, bits, figures, leaf_netlist, prepare, run, without_self_heating  # noqa: E402

# output_buffer and cml_divider load the rings of the random jitter estimate and of the injection run, whose pulse
# generator needs pulse_gate and cml_to_cmos
CELLS = ["delay_cell", "replica_bias", "tail_dac", "ptat_bias", "tap_dummy", "pfd", "charge_pump", "loop_filter",
         "vctrl_monitor", "output_buffer", "cml_divider", "pulse_gate", "cml_to_cmos"]
F_REF = 500e6
T_REF = 1 / F_REF
VLOW, VMID, VHIGH = cell.VLOW, cell.VMID, cell.VHIGH
BANDS = range(16)
TEMPS = (-40, 27, 125)

# DELAY AND RING RUNS
# One anchor run at band 8 and 0.6 V, then the codes whose line currents should give these cell delays, and the
# 3.0 GHz band at vmid. The laws are fitted over the delays of both lock points, 55.6 ps at 3.0 GHz and 66.7 ps at
# 2.5 GHz. Each run spends 7 to 13 s on its operating point, so no code is run twice.
ANCHOR = (8, VMID)
TARGET_DELAYS = (50e-12, 61e-12, 72e-12)
# Three ring periods after the cell bench's 1.2 ns at 2.2 GHz. The cell bench's 5 ns moved no fitted key by more
# than 0.06 % and the ratio drift by 0.2 % of itself (the same runs cut at 3 ns, typical).
MAP_STOP = 3.0e-9
DELAY_3G0 = cell.DELAY_3G0
DELAY_2G5 = cell.DELAY_2G5
RING_3G0 = 3.0e9
FIT_DELAYS = (45e-12, 80e-12)
FIT_RINGS = (2.2e9, 3.5e9)
TRIM_CODES = (8, 24)
TRIM_MID = cell.TRIM_MID

# PUMP, FILTER AND MONITOR
PUMP_SWEEP = (0.35, 0.85, 0.025)
# The net charge a cycle still falls by a few % a cycle after the start, so cycles 3 to 5 read about 20 % over the
# charge pump bench's window of cycles 7 to 11 (0.48 against 0.40 ps at typical), for half the CPU.
LOCK_CYCLES = 7
LOCK_WINDOW = (6.5e-9, 12.5e-9)
LOCK_STEP = 5e-12                  # a 50 ps limit reads the net charge up to 5 ps off (charge pump bench)
FILTER_FREQUENCY = 1e6
MONITOR_STEP = 0.001

# LAGS FROM VCTRL
# A vctrl step at the 3.0 GHz lock point, with static cells on both lines, gives the lag of each line's delay (a
# cell's swing over its tail current) from vctrl. The settled levels come from DC at both levels.
LAG_STEP = 0.005
LAG_AT = 1e-9
LAG_STOP = 150e-9              # twice the ring line's 53 to 71 ns lag over the corners
LAG_MAX_STEP = 0.4e-9          # 0.2 ns read both lags within 0.1 % at typical
LAG_SETTLED = 0.05             # the level before the step within this share of the step of the DC levels

# INJECTION RUN
# A free-running probe of the ring bench's circuit on the laws' codes shows how far its lines must move for 55.6 ps
# and 3.0 GHz. On the moved lines one run lets the ring run free from a kick until INJECT_ON, which gives its own
# offset, then reference edges 1 to STEP_CYCLE - 1 pull it in, edge STEP_CYCLE comes STEP late, and from edge
# OFFSET_CYCLE on the reference period is LOCK_OFFSET longer, so that the ring runs that much ahead of it.
M = 6
T_OUT = T_REF / M
PROBE_STOP = 2.0e-9
INJECT_ON = 2.0e-9             # after reference edge 0, so that edge 1 gives the first pulse
FREE_WINDOW = (0.9e-9, INJECT_ON)
STEP = 33e-12                  # the model's reference step
STEP_CYCLE = 4
OFFSET_CYCLE = 6
LOCK_OFFSET = 0.01
LAST_CYCLE = 9
FIRST_PHASE = 2                # the first cycle whose edge is taken
EDGE_MARGIN = 0.15 * T_OUT     # the edge taken is the last one at least this long before the next pulse
# 50 points a ring period, not the ring bench's 200: the phases are compared within one run, and at typical 200 took
# three times the CPU and moved beta by 0.05 %.
INJECT_MAX_STEP = T_OUT / 50

# SANE RANGES
# A fitted figure outside these stops the bench. Each is several times wider than the spread over the three corners.
SANE = {
    "unit_current_ua": (2, 40),
    "band_base": (2, 12),
    "fine_slope_per_v": (0.2, 1.5),
    "fine_slope_temperature_exponent": (-3, 3),
    "vmid_v": (0.5, 0.7),
    "cell_current_ua": (40, 500),
    "delay_exponent": (0.4, 1.6),
    "delay_drift_pct_per_c": (-0.3, 0.3),
    "ring_current_ratio": (0.2, 5),
    "ring_exponent": (0.3, 1.6),
    "ring_cut_units": (-1, 3),
    "trim_step_pct": (0.1, 1),
    "ratio_drift_pct_per_c": (-0.1, 0.1),
    "charge_pump_current_ua": (40, 250),
    "filter_capacitance_pf": (0.5, 10),
    "pump_offset_ps": (-20, 20),
    "monitor_high_v": (0.7, 0.95),
    "monitor_low_v": (0.25, 0.5),
    "vctrl_lag_ns": (0.2, 60),
    "ring_lag_ns": (0.2, 120),
    "beta": (0.05, 1.9),
    "lock_range_pct": (0.1, 20),
}
LAW_ERROR_LIMIT = 2.0     # %, tail law against the DC sweep on the bands it is fitted on
FIT_ERROR_LIMIT = 2.0     # %, delay and ring power laws against their runs

# Each command's figures, by the model's name and the name printed here
MODEL_COMMANDS = {
    "cold_start": {"lock_time_us": "lock_time_us", "band": "cold_start_band", "trim": "cold_start_trim",
                   "vctrl_v": "cold_start_vctrl_v", "ring_error_pct": "cold_start_ring_error_pct"},
    "lock_2g5": {"lock_2g5": "lock_2g5", "band_2g5": "band_2g5", "trim_2g5": "trim_2g5"},
    "bandwidth": {"dll_bandwidth_mhz": "dll_bandwidth_mhz", "k_vcdl_ns_per_v": "k_vcdl_ns_per_v", "alpha": "dll_alpha"},
    "ramp": {"ramp_locked": "ramp_locked", "ramp_ring_error_max_pct": "ramp_ring_error_max_pct",
             "ramp_vctrl_min_v": "ramp_vctrl_min_v", "ramp_vctrl_max_v": "ramp_vctrl_max_v"},
}


# FITS

def finite_positive(values, name):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise MeasureError(f"{name}: expected finite positive values, got {values}")
    return array


def tail_law(line, vmid, bands=BANDS):
    """I_u, the base b and the fine slope s of I = I_u (b + band) (1 + s (vctrl - vmid)), fitted on the given bands,
    from line currents at every band, with the law's worst error on those bands and on all.

    line maps band to {vctrl: current}, with VLOW, VMID and VHIGH at each band. The DAC's base is cell.BAND_BASE by
    design; the fit gives the effective one, since the current a unit falls as the code grows.
    """
    if sorted(line) != list(BANDS):
        raise MeasureError(f"tail law: bands {sorted(line)}, expected 0 to 15")
    bands = list(bands)
    if len(bands) < 2 or not set(bands) <= set(BANDS):
        raise MeasureError(f"tail law: cannot fit on bands {bands}")
    slopes, at_mid = [], []
    for band in BANDS:
        low, mid, high = finite_positive([line[band][v] for v in (VLOW, VMID, VHIGH)], f"band {band} currents")
        if not low < mid < high:
            raise MeasureError(f"tail law: band {band} current does not rise with vctrl ({low}, {mid}, {high})")
        slope = (high - low) / ((VHIGH - VLOW) * mid)
        slopes.append(slope)
        at_mid.append(mid * (1 + slope * (vmid - VMID)))
    at_mid = np.array(at_mid)
    if np.any(np.diff(at_mid) <= 0):
        raise MeasureError("tail law: the line current does not rise with the band code")
    unit, offset = np.polyfit(bands, at_mid[bands], 1)
    base = offset / unit
    if not (unit > 0 and base > 0):
        raise MeasureError(f"tail law: step {unit:.4g} and base {base:.4g} from bands {bands}")
    slope = float(np.mean(np.array(slopes)[bands]))

    def worst(over):
        return max(abs(unit * (base + band) * (1 + slope * (v - vmid)) / line[band][v] - 1) * 100
                   for band in over for v in (VLOW, VMID, VHIGH))
    return float(unit), float(base), slope, worst(bands), worst(BANDS)


def slope_of(currents):
    """Relative fine slope about vctrl 0.6 V from line currents at VLOW, VMID and VHIGH."""
    return (currents[VHIGH] - currents[VLOW]) / ((VHIGH - VLOW) * currents[VMID])


def temperature_exponent(slopes, corner_temp):
    """p of s(T) = s0 (T0 / T)^p from fine slopes at several temperatures (kelvin inside)."""
    if corner_temp not in slopes or len(slopes) < 2:
        raise MeasureError(f"temperature exponent: need the corner's {corner_temp} C and one more, got {list(slopes)}")
    temps = sorted(slopes)
    x = np.log((corner_temp + 273.15) / (np.array(temps) + 273.15))
    y = np.log(finite_positive([slopes[t] for t in temps], "fine slopes") / slopes[corner_temp])
    return float(np.dot(x, y) / np.dot(x, x))


def power_law(currents, values, target, window):
    """Exponent e of value = value(I0) (I / I0)^e fitted over the points whose values lie in window, the current I0
    where the fit gives target, and its worst error in %."""
    currents = finite_positive(currents, "currents")
    values = finite_positive(values, "values")
    if currents.shape != values.shape:
        raise MeasureError("power law: currents and values differ in length")
    inside = (values >= window[0]) & (values <= window[1])
    if np.sum(inside) < 3:
        raise MeasureError(f"power law: {int(np.sum(inside))} points between {window[0]:g} and {window[1]:g}, need 3")
    x, y = np.log(currents[inside]), np.log(values[inside])
    if np.ptp(x) < 0.05:
        raise MeasureError("power law: the runs span under 5 % of current")
    exponent, offset = np.polyfit(x, y, 1)
    if not values.min() <= target <= values.max():
        raise MeasureError(f"power law: {target:g} lies outside the runs ({values.min():g} to {values.max():g})")
    reference = math.exp((math.log(target) - offset) / exponent)
    worst = float(np.max(np.abs(np.exp(np.polyval([exponent, offset], x) - y) - 1)) * 100)
    return float(exponent), reference, worst


def ring_cut(currents, bands, base, values, target, window):
    """Band steps c that the ring's current lacks against the VCDL line's, with the power law of the ring against
    its own current I (base - c + band) / (base + band) that fits the runs best, as (c, exponent, I0, worst %)."""
    currents = finite_positive(currents, "currents")
    bands = np.asarray(bands, dtype=float)
    if bands.shape != currents.shape:
        raise MeasureError("ring cut: currents and bands differ in length")
    best = None
    for cut in np.arange(-2, 4.0001, 0.01):
        units = base - cut + bands
        if np.min(units) <= 0.5:
            continue
        exponent, reference, worst = power_law(currents * units / (base + bands), values, target, window)
        if best is None or worst < best[3]:
            best = (float(cut), exponent, reference, worst)
    if best is None:
        raise MeasureError(f"ring cut: no cut leaves the ring current positive on bands {bands.min():g} and up")
    return best


def trim_step(codes, frequencies, mid=TRIM_MID):
    """Relative step s of f = f_mid (1 + s (trim - mid)) from two codes, in %."""
    (low, high), (f_low, f_high) = codes, finite_positive(frequencies, "ring frequencies")
    if high <= low:
        raise MeasureError("trim step: codes must rise")
    if f_high <= f_low:
        raise MeasureError(f"trim step: the ring is not faster at code {high} ({f_high:g}) than at {low} ({f_low:g})")
    ratio = f_high / f_low
    return float((ratio - 1) / ((high - mid) - ratio * (low - mid)) * 100)


def drift(values, corner_temp):
    """Least-squares slope of value / value(T0) - 1 against T - T0, in % a degree."""
    if corner_temp not in values or len(values) < 2:
        raise MeasureError(f"drift: need the corner's {corner_temp} C and one more, got {list(values)}")
    temps = np.array(sorted(values), dtype=float) - corner_temp
    relative = finite_positive([values[t] for t in sorted(values)], "drift values") / values[corner_temp] - 1
    return float(np.dot(temps, relative) / np.dot(temps, temps) * 100)


def pump_figures(sweep, currents, vctrl):
    """Pump current at vctrl from DC sweeps held up and held down. currents maps 'up' and 'down' to the current into
    vctrl along sweep."""
    sweep = measure.checks.vector(sweep, "pump sweep")
    up = measure.checks.vector(currents["up"], "up current")
    down = measure.checks.vector(currents["down"], "down current")
    if not sweep[0] <= vctrl <= sweep[-1] or up.shape != sweep.shape or down.shape != sweep.shape:
        raise MeasureError(f"pump: vctrl {vctrl:.3f} V outside the sweep, or sweeps of unequal length")
    i_up, i_down = float(np.interp(vctrl, sweep, up)), float(np.interp(vctrl, sweep, down))
    if i_up <= 0 or i_down >= 0:
        raise MeasureError(f"pump: up gives {i_up:g} A and down {i_down:g} A into vctrl, expected + and -")
    mismatch = 2 * (i_up + i_down) / (i_up - i_down) * 100
    return (i_up - i_down) / 2, mismatch


def pump_offset(charge, cycles, current):
    """Net charge a cycle into vctrl as time at the pump current; positive acts as a late VCDL."""
    if cycles < 1 or not math.isfinite(charge) or not current > 0:
        raise MeasureError(f"pump offset: charge {charge}, cycles {cycles}, current {current}")
    return charge / cycles / current


def lock_vctrl(unit, base, slope, vmid, band, current):
    """vctrl where the tail law gives current on a band."""
    return vmid + (current / (unit * (base + band)) - 1) / slope


def check_sane(values):
    for key, (low, high) in SANE.items():
        value = values[key]
        if not (math.isfinite(value) and low <= value <= high):
            raise MeasureError(f"{key} = {value:.6g} lies outside its sane range {low:g} to {high:g}")


# PARAMETER FILE

def parameter_text(corner_name, values, sources):
    """The model's parameter file: every key with the run that gave it."""
    missing = [key for key in values if key not in sources]
    if missing:
        raise MeasureError(f"no source named for {missing}")
    lines = [f"# Corner {corner_name}, written by benches/model_bench.py from block runs at this corner."]
    width = max(len(f"{key} = {values[key]:.6g}") for key in values)
    for key, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{key} is not finite")
        entry = f"{key} = {value:.6g}"
        lines.append(f"{entry:<{width}}  # {sources[key]}")
    return "\n".join(lines) + "\n"


def write_parameters(path, corner_name, values, sources):
    """The parameter file in the model's own key order."""
    keys = model_keys()
    if sorted(keys) != sorted(values):
        raise SimError(f"the bench writes {sorted(set(values) ^ set(keys))} differently from the model's keys")
    Path(path).write_text(parameter_text(corner_name, {key: values[key] for key in keys}, sources))
    return Path(path)


def model_keys(source=ROOT / "model/parameters.cpp"):
    """The keys that the model reads, from its field table."""
    return re.findall(r'\{"([a-z0-9_]+)", &Parameters::', Path(source).read_text())


def model_figures(text, names, command):
    """The named figures that a model command printed; its first name must be there."""
    found = figures(text)
    if names[0] not in found or not math.isfinite(found[names[0]]):
        raise SimError(f"model {command} printed no {names[0]}")
    return {name: found[name] for name in names if name in found and math.isfinite(found[name])}


# DECKS

class TrimmedRun(cell.Run):
    def __init__(self, band, vctrl, temp, stop, trim=TRIM_MID):
        super().__init__(band, vctrl, temp, stop)
        self.trim = trim


def trim_lines(code, vdd):
    """The trim bits of the cell bench's deck, set after its reset."""
    return [f"alter @vtrim{bit}[dc]={vdd if (code >> bit) & 1 else 0.0}" for bit in range(5)]


def tran_script(runs, vdd):
    base = cell.tran_script(runs)

    def script(index):
        lines = base(index)
        where = lines.index("reset") + 2     # after reset and the temperature
        return lines[:where] + trim_lines(runs[index].trim, vdd) + lines[where:]
    return script


class FixedStart:
    """The cell bench's start point, already found."""

    def __init__(self, pairs):
        self.found = pairs

    def pairs(self):
        return self.found


def attempt(corner, netlist, folder, title, jobs, script, collect, cells=True, nodesets=()):
    """The cell bench's ladder, with node sets only when given; a DC deck takes the DC ladder."""
    start = FixedStart(nodesets) if nodesets else None
    settings = cell.LADDER if cells else cell.DC_LADDER
    return cell.attempt(corner, netlist, folder, title, jobs, script, collect, cells=cells, start_point=start,
                        settings=settings)


def transient(corner, netlist, folder, title, runs, nodesets):
    """The runs at the corner's temperature in one deck, first without the start point's node sets, then with them
    for the runs left, and the runs at other temperatures in another deck, node sets first.

    At the corner's temperature node sets took each operating point twice the CPU (13 against 7 s at typical), and
    at slow some reached none. At -40 C the typical corner reached none without them.
    """
    script, collect = tran_script(runs, corner.vdd), cell.tran_collect(runs, corner.vcc)
    here = [index for index, job in enumerate(runs) if job.temp == corner.temp]
    found = {}
    if here:
        try:
            found.update(attempt(corner, netlist, folder, title, here, script, collect))
        except SimError:
            # the runs that did finish are kept from the folders of the attempt
            for place in sorted(Path(folder).glob("try*")):
                for index in here:
                    if index not in found and (result := collect(place, index)) is not None:
                        found[index] = result
            waiting = [index for index in here if index not in found]
            found.update(attempt(corner, netlist, Path(folder) / "nodesets", title, waiting, script, collect,
                                      nodesets=nodesets))
    elsewhere = [index for index in range(len(runs)) if index not in here]
    if elsewhere:
        found.update(attempt(corner, netlist, Path(folder) / "temperatures", title, elsewhere, script, collect,
                                  nodesets=nodesets))
    return [found[index] for index in range(len(runs))]


def dll_body(corner):
    """Bias, a pump held in one state on a forced vctrl, the filter on an AC source and the monitor."""
    sweep = " ".join(f"{value:g}" for value in PUMP_SWEEP)
    lines = ["* SUPPLIES", f"Vvcc vcc 0 {corner.vcc}", f"Vvdd vdd 0 {corner.vdd}",
             "* BIAS",
             "Xbias iu icp vmid vlo vhi swref vcc vdd 0 ptat_bias",
             "Riu iu 0 80k",
             "* PUMP",
             "Vup up_s 0 0", "Rup up_s up 1k", "Vdn dn_s 0 0", "Rdn dn_s dn 1k",
             f"Ven en_s 0 {corner.vdd}", "Ren en_s en 1k",
             f"Vvc vctrl 0 {VMID}",
             "Xcp up dn en vctrl vmid icp vdd 0 charge_pump",
             "* FILTER",
             f"Vf filter 0 dc {VMID} ac 1",
             "Xlf filter 0 loop_filter",
             "* MONITOR",
             f"Vm vm 0 {VMID}",
             "Xmon vm vhi vlo high low vdd 0 vctrl_monitor",
             "Chigh high 0 5f", "Clow low 0 5f",
             ".options klu",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "op", "let vmid_level = v(vmid)", "echo vmid_v = $&vmid_level"]
    for state, (up, down) in (("up", (corner.vdd, 0)), ("down", (0, corner.vdd))):
        lines += [f"alter vup dc={up}", f"alter vdn dc={down}", f"dc vvc {sweep}",
                  f"wrdata pump_{state}.txt i(vvc)", "destroy all"]
    threshold = corner.vdd / 2
    lines += ["alter vup dc=0", "alter vdn dc=0",
              f"ac lin 1 {FILTER_FREQUENCY:g} {FILTER_FREQUENCY:g}",
              f"let filter_pf = abs(imag(i(vf)))/(2*pi*{FILTER_FREQUENCY:g})*1e12",
              "echo filter_capacitance_pf = $&filter_pf", "destroy all",
              # Both sweeps start at 0.6 V, between the sane ranges of the two thresholds, where each comparator has
              # one state whatever its hysteresis. Starts at 0.3 and 0.95 V gave the same thresholds on 40 % more
              # iterations.
              f"dc vm {VMID} 0.95 {MONITOR_STEP}",
              "let monitor_high = 1e30",
              f"meas dc monitor_high find v(vm) when v(high)={threshold} rise=1",
              "echo monitor_high_v = $&monitor_high", "destroy all",
              f"dc vm {VMID} 0.3 -{MONITOR_STEP}",
              "let monitor_low = 1e30",
              f"meas dc monitor_low find v(vm) when v(low)={threshold} rise=1",
              "echo monitor_low_v = $&monitor_low",
              ".endc"]
    return "\n".join(lines)


def lock_body(corner, vctrl):
    """PFD at zero skew into the pump on a held vctrl, with the loop's bias: the pump's net charge in lock."""
    period = T_REF
    lines = ["* SUPPLIES", f"Vvcc vcc 0 {corner.vcc}", f"Vvdd vdd 0 {corner.vdd}", f"Von on 0 {corner.vdd}",
             "* BIAS",
             "Xbias iu icp vmid vlo vhi swref vcc vdd 0 ptat_bias",
             "Riu iu 0 80k",
             "* DRIVERS",
             ".subckt driver in out vdd",
             "Xa in_n in vdd 0 sg13g2_inv_1",
             "Xb out in_n vdd 0 sg13g2_inv_2",
             ".ends",
             f"Vclock clock 0 pulse(0 {corner.vdd} 1n 50p 50p {period / 2 - 50e-12:.6g} {period:.6g} {LOCK_CYCLES})",
             "Xref clock ref vdd driver",
             "Xfb clock fb vdd driver",
             "* PFD AND PUMP",
             "Xpfd ref fb on up dn vdd 0 pfd",
             f"Vlevel level 0 {vctrl:.5f}",
             "Vsense level vctrl 0",
             "Xcp up dn on vctrl vmid icp vdd 0 charge_pump",
             # Gmin stepping failed at typical and slow and took 2,900 of the operating point's 3,200 iterations at
             # typical before source stepping found it, so the deck goes to source stepping at once. At fast, where
             # gmin stepping converged, this moved the net charge by 1.4 %.
             ".options method=trap gminsteps=0",
             ".control", "set num_threads=1",
             f"tran 1p {LOCK_WINDOW[1] + 0.5e-9:.6g} 0 {LOCK_STEP:.6g}",
             "let charge = 1e30",
             f"meas tran charge integ i(vsense) from={LOCK_WINDOW[0]:.6g} to={LOCK_WINDOW[1]:.6g}",
             "echo lock_charge = $&charge",
             ".endc"]
    return "\n".join(lines)


def lag_body(corner, band, vctrl):
    """The tail DAC and both replicas on static cells, with a vctrl step at LAG_AT: DC at both levels, then the
    step's transient."""
    high, low = corner.vcc, corner.vcc - 0.3
    final = vctrl + LAG_STEP
    lines = ["* SUPPLIES", f"Vvcc vcc 0 {corner.vcc}", f"Vvdd vdd 0 {corner.vdd}",
             "* VCTRL, 50 OHM INTO THE LOOP FILTER",
             f"Vstep vs 0 PWL(0 {vctrl:.6f} {LAG_AT:.6g} {vctrl:.6f} {LAG_AT + 0.1e-9:.6g} {final:.6f})",
             "Rs vs vctrl 50", "Xlf vctrl 0 loop_filter",
             "* CODES"]
    lines += bits("band", band, 4, corner.vdd) + bits("trim", TRIM_MID, 5, corner.vdd)
    lines += ["* BIAS AND DAC",
              "Xbias iu icp vmid vlo vhi swref vcc vdd 0 ptat_bias",
              "XMcp icp icp 0 0 sg13_lv_nmos w=8u l=2u ng=1 m=2",
              "Xdac band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 vctrl iu tail_line ring_line aux_line "
              "tail_feed ring_feed vcc vdd 0 tail_dac",
              "* LINE LOADS OF THE CELL BENCH",
              "Vcol col 0 0.8",
              "Vprobe col probe_c 0", "XQprobe probe_c tail_line probe_e 0 npn13G2 Nx=1",
              "XRprobe probe_e 0 0 rppd w=1u l=3.6u",
              f"XQline col tail_line line_e 0 npn13G2 Nx=1 m={cell.LINE_UNITS - 1}",
              f"XRline line_e 0 0 rppd w=1u l=3.6u m={cell.LINE_UNITS - 1}",
              f"XMgates vcc load_v vcc vcc sg13_hv_pmos w=9u l=0.4u ng=6 m={cell.LOAD_GATES}",
              f"XQaux col aux_line aux_e 0 npn13G2 Nx=1 m={cell.AUX_UNITS}",
              f"XRaux aux_e 0 0 rppd w=1u l=3.6u m={cell.AUX_UNITS}",
              "Vring col ring_c 0", "XQring ring_c ring_line ring_e 0 npn13G2 Nx=1",
              "XRring ring_e 0 0 rppd w=1u l=3.6u",
              "* REPLICAS",
              "Xrepv tail_line tail_feed load_v son soff swref vcc 0 replica_bias",
              "Xrepr ring_line ring_feed load_r son_r soff_r swref vcc 0 replica_bias",
              "* STATIC CELLS, FIVE FOR THE CHAIN AND THREE FOR THE RING",
              f"Vinp inp 0 {high}", f"Vinn inn 0 {low}"]
    lines += [f"Xc{k} inp inn c{k}_p c{k}_n soff son tail_line load_v vcc 0 delay_cell" for k in range(5)]
    lines += [f"Xr{k} inp inn r{k}_p r{k}_n soff_r son_r ring_line load_r vcc 0 delay_cell" for k in range(3)]
    proxies = ["let vcdl_proxy = (v(c0_p)-v(c0_n))/i(vprobe)", "let ring_proxy = (v(r0_p)-v(r0_n))/i(vring)"]
    lines += [".options method=trap klu gmin=1e-10",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vstep {vctrl:.6f} {final:.6f} {LAG_STEP:g}"] + proxies + [
              "let v0 = vcdl_proxy[0]", "let v1 = vcdl_proxy[1]", "let r0 = ring_proxy[0]", "let r1 = ring_proxy[1]",
              "echo lag_dc $&v0 $&v1 $&r0 $&r1", "destroy all",
              f"tran 20p {LAG_STOP:.6g} 0 {LAG_MAX_STEP:.6g}"] + proxies + [
              "wrdata lag.txt vcdl_proxy ring_proxy",
              ".endc"]
    return "\n".join(lines)


def lag_ns(t, proxy, settled, name):
    """Time from the step to 63 % of the settled move of a delay proxy, in ns.

    settled holds the DC levels before and after the step. The proxy may first move the wrong way; the first
    crossing of the 63 % level in the settled direction counts.
    """
    t = measure.checks.vector(t, f"{name} time")
    proxy = measure.checks.vector(proxy, name)
    if proxy.shape != t.shape:
        raise MeasureError(f"{name}: time and proxy differ in length")
    before, after = settled
    move = after - before
    if not (math.isfinite(move) and abs(move) > 1e-6 * abs(before)):
        raise MeasureError(f"{name}: the DC levels {before:g} and {after:g} do not move with the step")
    start = proxy[t < LAG_AT]
    if start.size == 0 or abs(start[-1] - before) > LAG_SETTLED * abs(move):
        raise MeasureError(f"{name}: the run starts {start[-1] if start.size else float('nan'):g} against the DC "
                           f"level {before:g}, not settled")
    level = before + 0.632 * move
    crossed = measure.crossings(t, (proxy - level) * np.sign(move), 0.0)
    crossed = crossed[crossed > LAG_AT]
    if crossed.size == 0:
        raise MeasureError(f"{name}: no 63 % crossing within {t[-1] * 1e9:g} ns")
    return float(crossed[0] - LAG_AT - 0.05e-9) * 1e9


def lag_figures(folder, log):
    """VCDL and ring lags in ns from the lag deck's printed DC levels and its transient."""
    found = re.findall(r"^lag_dc (\S+) (\S+) (\S+) (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise MeasureError(f"{folder}: the lag deck printed {len(found)} DC lines, expected one")
    try:
        levels = [float(value) for value in found[0]]
    except ValueError:
        raise MeasureError(f"{folder}: garbled DC line of the lag deck: {' '.join(found[0])}") from None
    tran = measure.read_wrdata(Path(folder) / "lag.txt")
    if list(tran) != ["time", "vcdl_proxy", "ring_proxy"]:
        raise MeasureError(f"{folder}: lag.txt holds {list(tran)}, expected time and two proxies")
    return (lag_ns(tran["time"], tran["vcdl_proxy"], levels[:2], "vcdl"),
            lag_ns(tran["time"], tran["ring_proxy"], levels[2:], "ring"))


def sweep_table(path):
    """Sweep and one vector of a DC wrdata file."""
    try:
        lines = Path(path).read_text().split("\n")
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != 2 or rows.shape[0] < 3 or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: expected a sweep and one vector in at least three rows")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasureError(f"{path}: the sweep does not rise")
    return rows[:, 0], rows[:, 1]


def checked(found, names, where):
    missing = [name for name in names if name not in found or abs(found[name]) >= 1e29]
    if missing:
        raise SimError(f"{where}: no measure for {', '.join(missing)}")
    return found


# INJECTION RUN

def reference_edges(delay):
    """Rising reference edges 0 to LAST_CYCLE, and the nominal period in force at each."""
    times, periods = [delay], [T_REF]
    for cycle in range(1, LAST_CYCLE + 1):
        period = T_REF * (1 + LOCK_OFFSET) if cycle >= OFFSET_CYCLE else T_REF
        times.append(times[-1] + period + (STEP if cycle == STEP_CYCLE else 0))
        periods.append(period)
    return times, periods


def source_line(lines, name):
    """Index of the one line that places source name."""
    found = [number for number, line in enumerate(lines) if line.split()[:1] == [name]]
    if len(found) != 1:
        raise SimError(f"the ring bench's deck places {name} {len(found)} times, expected once")
    return found[0]


def spice_value(text):
    """A SPICE number with its scale suffix (50p, 1.2, 3meg)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*", text.strip(), re.I)
    if not match:
        raise SimError(f"not a SPICE number: {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match.group(1)) * scale.get((match.group(2) or "").lower(), 1.0)


def pulse_source(line):
    """Name, nodes and the seven fields of a PULSE source line."""
    match = re.match(r"^(\S+)\s+(\S+)\s+(\S+)\s+PULSE\(([^)]*)\)\s*$", line, re.I)
    if not match:
        raise SimError(f"the ring bench's reference is not a PULSE source: {line}")
    fields = [spice_value(value) for value in match.group(4).split()]
    if len(fields) != 7:
        raise SimError(f"the ring bench's reference PULSE has {len(fields)} fields: {line}")
    return match.group(1), match.group(2), match.group(3), fields


def reference_pwl(line, times, periods):
    """The ring bench's PULSE reference source as a PWL through the given rising edges, same levels and edges.

    Each falling edge keeps its place in the nominal period, so a step moves the following edges only.
    """
    name, plus, minus, (low, high, _, rise, fall, width, period) = pulse_source(line)
    points = [(0.0, low)]
    for start, nominal in zip(times, periods):
        high_for = width + (nominal - period) / 2
        points += [(start, low), (start + rise, high), (start + rise + high_for, high),
                   (start + rise + high_for + fall, low)]
    text = " ".join(f"{time:.9g} {level:.6g}" for time, level in points)
    return f"{name} {plus} {minus} PWL({text})"


def injection_body(corner, band, v_line, v_ring, pins, options):
    """The ring bench's free-running deck with injection turned on at INJECT_ON and the reference stepped and
    offset, at the injection run's time step."""
    lines = ring_pattern.body(corner, band, v_line, v_ring, False, 1e-9, "inject.txt", options, trim=TRIM_MID,
                              pins=pins).split("\n")
    times, periods = reference_edges(pulse_source(lines[source_line(lines, "Vrefp")])[3][2])
    if not times[0] + T_REF / 2 < INJECT_ON < times[1] - T_REF / 8:
        raise SimError(f"the ring bench's reference starts at {times[0]:g} s, so injection cannot start between its "
                       "first two edges")
    for name in ("Vrefp", "Vrefn"):
        number = source_line(lines, name)
        lines[number] = reference_pwl(lines[number], times, periods)
    number = source_line(lines, "Vinj")
    node = lines[number].split()[1]
    lines[number] = f"Vinj {node} 0 PWL(0 0 {INJECT_ON:.9g} 0 {INJECT_ON + 50e-12:.9g} {corner.vdd})"
    return with_step(lines, times[-1] + T_REF * (1 + LOCK_OFFSET) + 0.1e-9)


def injection_figures(path):
    """The ring's free-running offset, beta and the lock range from the injection run's waveforms."""
    t, signals = ring_pattern.columns(path)
    missing = {"out", "inj", "ref"} - set(signals)
    if missing:
        raise MeasureError(f"{path}: no column for {', '.join(sorted(missing))}")
    out, inj, ref = signals["out"], signals["inj"], signals["ref"]
    out_rise = measure.crossings(t, out, 0.0)
    ref_rise = measure.crossings(t, ref, 0.0)
    pulse_rise, pulse_fall = ring_pattern.both_edges(t, inj)
    offset_zero = injection.free_running_offset(out_rise, *FREE_WINDOW, M * F_REF)

    # pulses by reference cycle, from edge 1 on
    pulse_rise = pulse_rise[pulse_rise > INJECT_ON]
    if pulse_rise.size < LAST_CYCLE or ref_rise.size < LAST_CYCLE + 1:
        raise MeasureError(f"{pulse_rise.size} injection pulses and {ref_rise.size} reference edges, need "
                           f"{LAST_CYCLE} and {LAST_CYCLE + 1}")
    starts = np.concatenate([[np.nan], pulse_rise[:LAST_CYCLE]])
    ends = np.array([np.nan] + [pulse_fall[pulse_fall > start][0] if np.any(pulse_fall > start) else np.nan
                                for start in starts[1:]])
    if not np.all(np.isfinite(ends[1:])):
        raise MeasureError("an injection pulse does not end")
    for cycle in range(1, LAST_CYCLE + 1):
        if not ref_rise[cycle] < starts[cycle] < ref_rise[cycle] + T_REF / 2:
            raise MeasureError(f"injection pulse {cycle} starts {(starts[cycle] - ref_rise[cycle]) * 1e12:.1f} ps "
                               "after its reference edge")
    middles = (starts + ends) / 2

    # phases of the last edge before each next pulse against the pulse middles, cycles FIRST_PHASE to LAST_CYCLE
    anchor = starts[FIRST_PHASE + 1] - EDGE_MARGIN - T_OUT
    phases = injection.edge_phases(out_rise, middles[FIRST_PHASE:], anchor, 0, LAST_CYCLE - FIRST_PHASE + 1, M)
    step = (middles[STEP_CYCLE] - middles[STEP_CYCLE - 1]) - (middles[STEP_CYCLE - 1] - middles[STEP_CYCLE - 2])
    beta, beta_second, settling = injection.beta_from_step(phases, STEP_CYCLE - FIRST_PHASE, step)

    # the locked phase before the step with its settling carried on, and the settled phase at the offset
    ring_period = T_OUT / (1 + offset_zero)
    phase_zero = phases[STEP_CYCLE - 1 - FIRST_PHASE] + settling * (1 - beta) / beta
    # Once realigned, the edge phase moves by under 0.1 ps a cycle at 200 steps a period, either way.
    phase_offset = injection.settled(phases[-3:], limit=0.02 * T_OUT, floor=0.2e-12)
    reference_offset = float(np.mean(np.diff(ref_rise[OFFSET_CYCLE - 1:LAST_CYCLE + 1]))) / T_REF - 1
    offset = (1 + offset_zero) * (1 + reference_offset) - 1
    lock, angle = injection.lock_range(phase_zero / ring_period, offset_zero, phase_offset / ring_period, offset, M)
    return {
        "free_running_offset_pct": offset_zero * 100,
        "reference_step_ps": step * 1e12,
        "beta": beta,
        "beta_second": beta_second,
        "settling_before_step_ps": settling * 1e12,
        "reference_offset_pct": reference_offset * 100,
        "offset_phase_shift_ps": (phase_offset - phase_zero) * 1e12,
        "lock_range_pct": lock * 100,
        "lock_angle_rad": angle,
        "beta_of_sine": 2 * math.pi * lock * M * math.cos(angle),
    }


def with_step(lines, stop):
    """The deck's tran line at the injection run's time step."""
    found = [number for number, line in enumerate(lines) if line.startswith("tran ")]
    if len(found) != 1:
        raise SimError(f"the ring bench's deck has {len(found)} tran lines, expected one")
    lines[found[0]] = f"tran 1p {stop:.9g} 0 {INJECT_MAX_STEP:.6g}"
    return "\n".join(lines)


def probe_body(corner, band, v_line, v_ring, pins, options, stop):
    """The ring bench's free-running deck at the injection run's time step."""
    return with_step(ring_pattern.body(corner, band, v_line, v_ring, False, stop, "probe.txt", options, trim=TRIM_MID,
                                       pins=pins).split("\n"), stop)


def injection_parameters(corner, netlist, work, band, v_line, v_ring, values):
    """beta and the lock range from the ring bench's circuit: a free-running probe on the laws' codes, then one
    injection run with both lines moved by the fitted laws to 55.6 ps and 3.0 GHz."""
    lap = Laps()
    pins = ring_pattern.bias_pins(corner, netlist, work / "inject_bias")
    ladder = ring_pattern.Ladder()
    folder = work / "probe"
    ladder.run(folder, lambda options: probe_body(corner, band, v_line, v_ring, pins, options, PROBE_STOP),
               netlist, corner, "Model bench, free-running probe of the ring bench's circuit")
    delay, frequency = ring_pattern.tune_figures(folder / "probe.txt", PROBE_STOP)
    lap("probe")
    slope = values["fine_slope_per_v"]
    v_line += ((delay / DELAY_3G0) ** (1 / values["delay_exponent"]) - 1) / slope
    v_ring += ((RING_3G0 / frequency) ** (1 / values["ring_exponent"]) - 1) / slope
    show("probe_cell_delay_ps", delay * 1e12)
    show("probe_ring_error_pct", (frequency / RING_3G0 - 1) * 100)
    if not (VLOW <= v_line <= VHIGH and VLOW <= v_ring <= VHIGH):
        raise SimError(f"the probe moves vline to {v_line:.3f} V and vring to {v_ring:.3f} V, outside the fine range")

    folder = work / "inject"
    ladder.run(folder, lambda options: injection_body(corner, band, v_line, v_ring, pins, options), netlist, corner,
               "Model bench, injection run of the ring bench's circuit")
    lap("inject")
    return v_line, v_ring, injection_figures(folder / "inject.txt")


# MODEL

def model_binary(work):
    """The model built from this tree into the run folder, so that no other run's build is used."""
    folder = work / "model"
    result = subprocess.run([str(ROOT / "model/build.sh"), str(folder)], capture_output=True, text=True)
    binary = folder / "abitone_model"
    if result.returncode != 0 or not binary.exists():
        raise SimError(f"model build failed: {result.stderr.strip()[-400:]}")
    return binary


def run_model(binary, command, parameters):
    result = subprocess.run([str(binary), command, str(parameters)], capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr.strip()


class Clock:
    """Simulator CPU of the decks, apart from the model's build and runs."""

    def __init__(self):
        self.spent = 0.0
        self.mark = None

    def start(self):
        self.mark = simulator_cpu()

    def stop(self):
        self.spent += simulator_cpu() - self.mark


def noise_hook():
    """benches/noise_rj.py, if it is there, for the random jitter estimate at typical."""
    path = ROOT / "benches/noise_rj.py"
    if not path.exists():
        return None
    spec = importlib.util.spec_from_file_location("noise_rj", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module if hasattr(module, "measure") else None


def show(name, value, form=".6g"):
    print(f"{name} = {value:{form}}", flush=True)


class Laps:
    """Simulator CPU of each deck, printed as it finishes."""

    def __init__(self):
        self.mark = simulator_cpu()

    def __call__(self, name):
        now = simulator_cpu()
        show(f"cpu_{name}_s", now - self.mark, ".0f")
        self.mark = now


def block_parameters(corner, netlist, work):
    """Every key of the model's parameter file, each with the run that gave it, from block runs at the corner.

    Also returns the 3.0 GHz band, the vctrl where the fitted laws put 55.6 ps on it, and the ring line's vctrl
    where they put the ring at 3.0 GHz. beta and the lock range come from the injection run (main).
    """
    values, sources = {}, {}
    lap = Laps()

    def keep(key, value, source):
        values[key] = float(value)
        sources[key] = source

    # START POINT
    seed = (8, VMID, corner.temp)
    nodesets = attempt(corner, netlist, work / "start", "Model bench, start point", [seed], cell.seed_script,
                            cell.seed_collect)[seed]
    lap("start")

    # PUMP, FILTER AND MONITOR
    folder = work / "dll"
    found = checked(figures(run(prepare(folder, "Model bench, pump, filter and monitor", corner, dll_body(corner),
                                        netlist, stdcells=True))),
                    ("vmid_v", "filter_capacitance_pf", "monitor_high_v", "monitor_low_v"), folder)
    vmid = found["vmid_v"]
    pump = {state: sweep_table(folder / f"pump_{state}.txt") for state in ("up", "down")}
    pump_sweep = pump["up"][0]
    if pump_sweep.shape != pump["down"][0].shape or not np.allclose(pump_sweep, pump["down"][0]):
        raise SimError("the pump's up and down sweeps differ")
    pump_currents = {state: table[1] for state, table in pump.items()}
    lap("dll")
    keep("vmid_v", vmid, "dll deck: vmid of ptat_bias at the operating point")
    keep("filter_capacitance_pf", found["filter_capacitance_pf"],
         f"dll deck: loop_filter cell, AC current at {FILTER_FREQUENCY / 1e6:g} MHz")
    keep("monitor_high_v", found["monitor_high_v"], "dll deck: vctrl_monitor, high rises on a rising DC sweep")
    keep("monitor_low_v", found["monitor_low_v"], "dll deck: vctrl_monitor, low rises on a falling DC sweep")

    # LINE CURRENTS
    others = [temp for temp in TEMPS if temp != corner.temp]
    jobs = [(band, corner.temp) for band in BANDS] + [(band, temp) for temp in others for band in (0, 8, 15)]
    dc = attempt(corner, netlist, work / "codes", "Model bench, line currents", jobs, cell.dc_script,
                      cell.dc_collect, cells=False, nodesets=nodesets)
    lap("codes")
    line = {band: dc[band, corner.temp]["line"] for band in BANDS}
    slopes = {temp: float(np.mean([slope_of(dc[b, temp]["line"]) for b in (0, 8, 15)])) for temp in TEMPS}
    keep("fine_slope_temperature_exponent", temperature_exponent(slopes, corner.temp),
         f"codes deck: fine slope at bands 0, 8 and 15 at {', '.join(str(t) for t in TEMPS)} C")

    # DELAY AND RING AGAINST LINE CURRENT
    anchor = transient(corner, netlist, work / "anchor", "Model bench, anchor run",
                       [TrimmedRun(*ANCHOR, corner.temp, MAP_STOP)], nodesets)[0]
    lap("anchor")
    codes = [(band, v) for band in BANDS for v in (VLOW, VMID, VHIGH)]
    currents = np.array([line[band][v] for band, v in codes])
    chosen = []
    for delay in TARGET_DELAYS:
        # delay nearly as 1/I from the anchor
        wanted = anchor["line"] * anchor["delay"] / delay
        code = codes[int(np.argmin(np.abs(np.log(currents / wanted))))]
        if code not in chosen:
            chosen.append(code)
    band_3g0, band_2g5 = (min(BANDS, key=lambda b: abs(np.log(line[b][VMID] / (anchor["line"] * anchor["delay"] / d))))
                          for d in (DELAY_3G0, DELAY_2G5))
    home = (band_3g0, VMID)
    if home not in chosen:
        chosen.append(home)

    # TAIL LAW
    # The band current per unit falls by up to 11 % from band 0 to band 15, so the law is fitted on the bands of both
    # lock points and one either side, where the band search makes its close decisions. Its farther bits test bands
    # whose ring is several band steps from the target.
    near = range(max(min(band_3g0, band_2g5) - 1, 0), min(max(band_3g0, band_2g5) + 1, 15) + 1)
    unit, base, slope, law_error, law_error_all = tail_law(line, vmid, near)
    show("tail_law_error_pct", law_error)
    show("tail_law_error_all_pct", law_error_all)
    if law_error > LAW_ERROR_LIMIT:
        raise SimError(f"the tail law misses the DC sweep by {law_error:.2f} % on bands {near[0]} to {near[-1]}, "
                       f"over {LAW_ERROR_LIMIT} %")
    keep("unit_current_ua", unit * 1e6, f"codes deck: VCDL line's probe unit at bands {near[0]} to {near[-1]} and "
                                        f"vmid, DC sweep")
    keep("band_base", base, f"codes deck: the same fit, the DAC's {cell.BAND_BASE} base units and the fall of the "
                            f"current a unit with the code")
    keep("fine_slope_per_v", slope, f"codes deck: mean over bands {near[0]} to {near[-1]} of the line current's slope "
                                    f"about vctrl 0.6 V")
    runs = [TrimmedRun(b, v, corner.temp, MAP_STOP) for b, v in chosen if (b, v) != ANCHOR]
    runs += [TrimmedRun(*home, corner.temp, MAP_STOP, trim) for trim in TRIM_CODES]
    runs += [TrimmedRun(*home, temp, MAP_STOP) for temp in others]
    results = transient(corner, netlist, work / "map", "Model bench, delay and ring", runs, nodesets)
    lap("map")
    runs.append(TrimmedRun(*ANCHOR, corner.temp, MAP_STOP))
    results.append(anchor)
    for job, result in zip(runs, results):
        if job.temp == corner.temp and abs(result["line"] / line[job.band][job.vctrl] - 1) > 1e-3:
            raise SimError(f"band {job.band}, vctrl {job.vctrl}: probe at {result['line']:.5g} A in the transient run, "
                           f"{line[job.band][job.vctrl]:.5g} A in the DC sweep")
    mapped = [result for job, result in zip(runs, results) if job.temp == corner.temp and job.trim == TRIM_MID]
    map_currents = [found["line"] for found in mapped]
    exponent, current_3g0, delay_error = power_law(map_currents, [found["delay"] for found in mapped], DELAY_3G0,
                                                   FIT_DELAYS)
    # The ring path lacks about one band unit of the VCDL path's base (RING BAND BASE of tail_dac), so the ring is
    # fitted against its own current, with the cut that fits it best.
    map_bands = [job.band for job, result in zip(runs, results) if job.temp == corner.temp and job.trim == TRIM_MID]
    cut, ring_exponent, ring_current, ring_error = ring_cut(map_currents, map_bands, base,
                                                            [1 / found["period"] for found in mapped], RING_3G0, FIT_RINGS)
    show("delay_fit_error_pct", delay_error)
    show("ring_fit_error_pct", ring_error)
    if max(delay_error, ring_error) > FIT_ERROR_LIMIT:
        raise SimError(f"a power law misses its runs by {max(delay_error, ring_error):.2f} %, over {FIT_ERROR_LIMIT} %")
    map_text = (f"map and anchor decks: {len(mapped)} chain and ring runs at trim {TRIM_MID}, "
                f"{MAP_STOP * 1e9:g} ns each")
    keep("cell_delay_ps", DELAY_3G0 * 1e12, "the delay at which the law is referenced, 55.6 ps for 3.0 GHz")
    keep("cell_current_ua", current_3g0 * 1e6, f"{map_text}: VCDL line current for 55.6 ps on the fitted law")
    keep("delay_exponent", -exponent, f"{map_text}: cell delay over cells 3 and 4 against line current, "
                                      f"{FIT_DELAYS[0] * 1e12:g} to {FIT_DELAYS[1] * 1e12:g} ps")

    # RING LAW
    # The ring runs on its own line, whose current is a fixed share of the VCDL line's. The ring is fitted against the
    # VCDL line current, so that share sits inside ring_current_ratio and k_ring is one.
    keep("ring_frequency_ghz", RING_3G0 / 1e9, "the frequency at which the ring law is referenced")
    keep("ring_current_ratio", ring_current / current_3g0,
         f"{map_text}: ring current for a 3.0 GHz ring over the VCDL line current for 55.6 ps")
    keep("ring_cut_units", cut, f"{map_text}: band steps of the VCDL line that the ring's current lacks, fitted with "
                                f"the ring law")
    keep("ring_exponent", ring_exponent, f"{map_text}: ring frequency against the ring's current, "
                                         f"{FIT_RINGS[0] / 1e9:g} to {FIT_RINGS[1] / 1e9:g} GHz")
    keep("k_ring", 1.0, "the ring law is fitted on the VCDL line current, so the DAC's ring share is in "
                        "ring_current_ratio")

    # TRIM AND TEMPERATURE AT THE 3.0 GHZ BAND
    at_home = {(job.trim, job.temp): result for job, result in zip(runs, results) if (job.band, job.vctrl) == home}
    trim_frequencies = [1 / at_home[trim, corner.temp]["period"] for trim in TRIM_CODES]
    keep("trim_step_pct", trim_step(TRIM_CODES, trim_frequencies),
         f"map deck: ring at trim {TRIM_CODES[0]} and {TRIM_CODES[1]}, band {band_3g0}, vctrl {VMID} V")
    delays = {temp: at_home[TRIM_MID, temp]["delay"] for temp in TEMPS}
    ring_speed = {temp: 6 * at_home[TRIM_MID, temp]["delay"] / at_home[TRIM_MID, temp]["period"] for temp in TEMPS}
    keep("delay_drift_pct_per_c", drift(delays, corner.temp),
         f"map deck: cell delay at band {band_3g0} and vctrl {VMID} V at -40, 27 and 125 C")
    keep("ratio_drift_pct_per_c", drift(ring_speed, corner.temp),
         "map deck: ring frequency times six cell delays, same runs")
    keep("delay_vcc_pct_per_v", 0.0, "not measured: no bench moves vcc yet, so the model holds the delay on vcc")

    # PUMP
    v_lock = lock_vctrl(unit, base, slope, vmid, band_3g0, current_3g0)
    if not VLOW <= v_lock <= VHIGH:
        raise SimError(f"the fitted laws put 55.6 ps at {v_lock:.3f} V on band {band_3g0}, outside the fine range")
    current, mismatch = pump_figures(pump_sweep, pump_currents, v_lock)
    folder = work / "lock"
    found = checked(figures(run(prepare(folder, "Model bench, pump in lock", corner, lock_body(corner, v_lock),
                                        netlist, stdcells=True))), ("lock_charge",), folder)
    lap("lock")
    # Vsense carries the current from the held level to the pump, so the charge into vctrl is its negative integral
    offset = pump_offset(-found["lock_charge"], round((LOCK_WINDOW[1] - LOCK_WINDOW[0]) / T_REF), current)
    keep("charge_pump_current_ua", current * 1e6,
         f"dll deck: half the difference of the currents into vctrl held up and held down, at {v_lock:.3f} V")
    keep("pump_offset_ps", offset * 1e12, f"lock deck: net charge a cycle in lock over the pump current, PFD at zero "
                                          f"skew, vctrl {v_lock:.3f} V")
    show("vctrl_lock_v", v_lock)
    show("pump_mismatch_pct", mismatch)

    # the ring line's own DAC gives the ring the VCDL line's law less the cut, so its vctrl follows from the ring law's
    # current
    v_ring = lock_vctrl(unit, base - cut, slope, vmid, band_3g0, ring_current)
    if not VLOW <= v_ring <= VHIGH:
        raise SimError(f"the fitted laws put a 3.0 GHz ring at vring {v_ring:.3f} V on band {band_3g0}, outside "
                       "the fine range")
    show("vring_lock_v", v_ring)

    # LAGS
    folder = work / "lag"
    vcdl_lag, ring_lag = lag_figures(folder, run(prepare(folder, "Model bench, vctrl lags", corner,
                                                         lag_body(corner, band_3g0, v_lock), netlist)))
    lap("lag")
    lag_text = (f"lag deck: {LAG_STEP * 1e3:g} mV vctrl step at band {band_3g0} and {v_lock:.3f} V, 63 % of the "
                "settled move of a static cell's swing over its tail current")
    keep("vctrl_lag_ns", vcdl_lag, f"{lag_text}, VCDL line")
    keep("ring_lag_ns", ring_lag, f"{lag_text}, ring line")

    # UNMEASURED AND CORNER VALUES
    keep("vctrl_min_v", 0.0, "pump output range: ground")
    keep("vctrl_max_v", corner.vdd, "pump output range: vdd at the corner")
    keep("ref_frequency_mhz", F_REF / 1e6, "the reference")
    keep("corner_temperature_c", corner.temp, "the corner")
    keep("corner_vcc_v", corner.vcc, "the corner")
    print("note: delay_vcc_pct_per_v is zero, not measured by this bench", flush=True)
    return values, sources, band_3g0, v_lock, v_ring


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="a corner of the limits file when signoff does not give one")
    parser.add_argument("--work", help="run folder")
    args = parser.parse_args()

    corner = Corner.named(args.corner) if args.corner else Corner.from_signoff()
    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or f"build/model_bench/{corner.name}").resolve()
    work.mkdir(parents=True, exist_ok=True)
    netlist = without_self_heating(leaf_netlist(CELLS))
    clock = Clock()

    clock.start()
    values, sources, band_3g0, v_lock, v_ring = block_parameters(corner, netlist, work)
    clock.stop()

    # INJECTION
    clock.start()
    before = clock.spent
    v_line, v_ring, found = injection_parameters(corner, netlist, work, band_3g0, v_lock, v_ring, values)
    clock.stop()
    for name, value in found.items():
        show(name, value)
    show("cpu_injection_s", clock.spent - before, ".0f")
    deck = (f"inject deck: the ring bench's circuit (benches/ring_pattern.py) at band {band_3g0}, vline {v_line:.3f} "
            f"V, vring {v_ring:.3f} V, trim {TRIM_MID}")
    values["beta"] = found["beta"]
    sources["beta"] = (f"{deck}: share of a {found['reference_step_ps']:.1f} ps reference step that the first "
                       "injection removes")
    values["lock_range_pct"] = found["lock_range_pct"]
    sources["lock_range_pct"] = (f"{deck}: locked phase at a {found['reference_offset_pct']:.2f} % slower reference "
                                 "against the phase without offset, sine form")
    check_sane(values)

    parameters = write_parameters(work / "parameters.txt", corner.name, values, sources)
    for key, value in values.items():
        show(f"parameter_{key}", value)

    # MODEL RUNS
    binary = model_binary(work)
    failures, printed = [], {}
    for command, names in MODEL_COMMANDS.items():
        code, text, error = run_model(binary, command, parameters)
        (work / f"model_{command}.log").write_text(text + error)
        if code != 0:
            failures.append(f"model {command} exited {code}: {error}")
            continue
        for name, value in model_figures(text, list(names), command).items():
            show(names[name], value)
            printed[names[name]] = value

    # RANDOM JITTER
    # An estimate, stated at typical only. It starts from the 3.0 GHz codes found here and runs the same model on
    # this parameter file.
    blocks_cpu = clock.spent
    if corner.name == "tt" and not failures:
        noise = noise_hook()
        if noise is None:
            raise SimError("benches/noise_rj.py with its measure function is missing, so there is no rj_ps")
        clock.start()
        try:
            found = noise.measure(corner, netlist, work / "rj", band=band_3g0, trim=int(printed["cold_start_trim"]),
                                  vring=v_lock, vctrl=v_lock, parameter_file=parameters, model=binary,
                                  log=lambda text: print(f"rj: {text}", flush=True))
        except (SimError, MeasureError, OSError, KeyError, ValueError) as error:
            failures.append(f"random jitter estimate: {error}")
            found = {}
        clock.stop()
        for name, value in found.items():
            if name.startswith("cpu_"):
                show(f"rj_{name}", value, ".0f")
            else:
                show(name if name.startswith("rj_") else f"rj_{name}", value)

    show("cpu_blocks_s", blocks_cpu, ".0f")
    show("cpu_s", clock.spent, ".0f")
    if failures:
        raise SimError("; ".join(failures))


if __name__ == "__main__":
    run_bench(main, "model bench")
