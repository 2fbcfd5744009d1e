#!/usr/bin/env python3
"""Injection pattern of the transistor ring at epsilon = 0."""
import argparse
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from simrun import loop_decks as split  # noqa: E402
import measure  # noqa: E402
from simrun.bench import simulator_cpu  # noqa: E402
from simrun.spice import BAND_BASE, bits, Corner, SimError, leaf_netlist, prepare, run, without_self_heating  # noqa: E402

F_REF = 500e6
T_REF = 1 / F_REF
M = 6
T_OUT = T_REF / M
CELLS = 36                       # VCDL cells in one reference period at M = 6
# Maximum step. T_out/100 runs the simulated ring 0.02 % slower than T_out/200 at the same code, which the tuning takes
# up, and moved the figures by at most 0.015 ps at typical; T_out/50 ran it 0.12 % slow.
FINE = T_OUT / 100
CHAIN = 4                        # VCDL cells after the receiver; delay read from cell 2 to cell CHAIN
TUNE_STOP = 2.5e-9               # ring read over the last half: 0.0003 % off a read from 1.5 to 3 ns
TUNE_RUNS = 4                    # one band probe, then steps on both lines (law, law, secant); three on band 8
PULL_IN = 3                      # reference cycles of injection before the measured ones
MEASURED = 2                     # reference cycles measured
REF_DELAY = 0.5e-9
FREQ_TOL = 5e-4                  # the free-running ring within 0.05 % of 6 f_ref
DELAY_TOL = 2e-3                 # the chain cell within 0.2 % of T_ref/36 (0.1 ps)
# Operating-point attempts in a fixed order. Both PTAT cores are held, which KLU takes only with a shunt. The shunt
# sits on the models' inner nodes too and loads the 10 uA bias mirrors: 1e8 made the fast corner's pulse 23 ps short
# and 1e9 still moves the swing reference by 1 mV, so none is under 1e10. The fast corner's first tuning run reaches
# no operating point with 1e12. The ladder is sticky: once a run needs a later setting every following run starts
# there, and the injection run must use the last tuning run's setting.
LADDER = ["gmin=1e-10 klu rshunt=1e12", "gmin=1e-10 klu rshunt=1e10", "gmin=1e-10 rshunt=1e10"]
LEVELS = ["ring", "pulse_generator"]
# Target of the pulse's 50 % width, short of T_out/2 in ps, by corner and M: the best point of the width sweep
# (benches/pulse_sweep.py, doc/design_notes.rst, Injection pattern).
TARGET_SHORT_PS = {("tt", 6): 25, ("slow", 6): 30, ("fast", 6): 20}


def target_width(corner_name, m=M):
    """Target width of the injection pulse in s, or None where the sweep has not set one."""
    short = TARGET_SHORT_PS.get((corner_name, m))
    return None if short is None else T_REF / (2 * m) - short * 1e-12


def line_load(name, units):
    """Static stand-in for cells left out of a run: their tail units on the VCDL line, whose voltage moves with the
    base current (the new pulse generator's extra units moved the chain's cell delay by 0.17 %)."""
    return [f"XQ{name} {name}_c tail_line {name}_e 0 npn13G2 Nx=1 m={units}",
            f"XR{name} {name}_e 0 0 rppd w=1u l=3.6u m={units}",
            f"XQ{name}_d1 {name}_d {name}_d {name}_c 0 npn13G2 Nx=1 m={units}",
            f"XQ{name}_d2 vcc vcc {name}_d 0 npn13G2 Nx=1 m={units}"]


def body(corner, band, v_line, v_ring, inject, tstop, data, options=LADDER[0], trim=16, pins=(), t_ref=T_REF,
         injection=None, chain=True, held=False):
    """Bench body; inject is False (free-running, kicked) or True (pulse generator enabled from t = 0).

    injection, when given, holds the lines that drive inj_p and inj_n in place of receiver 2 and the pulse generator
    (development sweeps only). chain=False puts the short VCDL chain's tail units on the line as a static load in
    its place, and held=True leaves only the pulse generator's disabled gate.
    """
    high, low = corner.vcc, corner.vcc - 0.3
    width = t_ref / 2 - 50e-12
    lines = ["* SUPPLIES", f"Vvcc vcc 0 {corner.vcc}", f"Vvdd vdd 0 {corner.vdd}",
             f"Vvl vline 0 {v_line:.6f}", f"Vvr vring 0 {v_ring:.6f}",
             "* REFERENCE, 50 OHM, 50 PS EDGES",
             f"Vrefp refsp 0 PULSE({low} {high} {REF_DELAY} 50p 50p {width} {t_ref})",
             f"Vrefn refsn 0 PULSE({high} {low} {REF_DELAY} 50p 50p {width} {t_ref})",
             "Rrefp refsp ref_p 50", "Rrefn refsn ref_n 50",
             "* CODES"]
    lines += bits("band", band, 4, corner.vdd) + bits("trim", trim, 5, corner.vdd)
    lines += [f"Vinj inj_s 0 {corner.vdd if inject else 0}", "Rinj inj_s inj_en 1k",
              "* BIAS, ONE TAIL DAC A LINE",
              "Xbias iu icp vmid vlo vhi swref vcc vdd 0 ptat_bias",
              "Xbias2 iu2 icp2 vmid2 vlo2 vhi2 swref2 vcc vdd 0 ptat_bias",
              "Xdacv band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 vline iu tail_line ring_x aux_line tail_feed"
              " ring_fx vcc vdd 0 tail_dac",
              "Xdacr band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 vring iu2 tail_x ring_line aux_x tail_fx"
              " ring_feed vcc vdd 0 tail_dac",
              # the unused lines of each DAC carry one tail unit, so their drivers sit as in use
              "XQrx rx_c ring_x rx_e 0 npn13G2 Nx=1", "XRrx rx_e 0 0 rppd w=1u l=3.6u", "Rrxc vcc rx_c 5k",
              "XQtx tx_c tail_x tx_e 0 npn13G2 Nx=1", "XRtx tx_e 0 0 rppd w=1u l=3.6u", "Rtxc vcc tx_c 5k",
              "XQax ax_c aux_x ax_e 0 npn13G2 Nx=1", "XRax ax_e 0 0 rppd w=1u l=3.6u", "Raxc vcc ax_c 5k",
              "Rrfx vcc ring_fx 5k", "Rtfx vcc tail_fx 5k",
              "Xrepv tail_line tail_feed load_v son soff swref vcc 0 replica_bias",
              "Xrepr ring_line ring_feed load_r son_r soff_r swref vcc 0 replica_bias",
              "* VCDL CHAIN AND INJECTION"]
    if chain:
        lines += ["* SHORT VCDL CHAIN (receiver, then cells with a tap dummy and 5 fF on each output)",
                  "Xrx ref_p ref_n c0_p c0_n soff son tail_line load_v vcc 0 delay_cell"]
        for k in range(1, CHAIN + 1):
            lines += [f"Xc{k} c{k - 1}_p c{k - 1}_n c{k}_p c{k}_n soff son tail_line load_v vcc 0 delay_cell",
                      f"Xtc{k} c{k}_p c{k}_n vcc 0 tap_dummy", f"Cc{k}p c{k}_p 0 5f", f"Cc{k}n c{k}_n 0 5f"]
        lines += [f"Xend c{CHAIN}_p c{CHAIN}_n ce_p ce_n soff son tail_line load_v vcc 0 delay_cell"]
    else:
        lines += ["* LINE LOAD OF THE VCDL CHAIN"] + line_load("cl", CHAIN + 2)
    if injection is None and held:
        # Tuning runs hold the gate alone with static inputs, which saves a third of each run. The generator's cells
        # are left off the line: as a static stand-in they cost the fast corner its operating point at band 2, and
        # their base current lowers the line by about 0.2 % of cell delay in the injection run.
        lines += ["* PULSE GENERATOR HELD OFF (its gate disabled with static inputs)",
                  "Xgate_held vcc vcc vcc vcc vcc vcc vcc vcc 0 inj_p inj_n tail_line load_v vcc vdd 0 pulse_gate"]
    elif injection is None:
        lines += ["* RECEIVER 2 AND PULSE GENERATOR (as in blocks/abitone.sp)",
                  "Xrx2 ref_p ref_n r2_p r2_n soff son tail_line load_v vcc 0 delay_cell",
                  "Xpg r2_p r2_n inj_en inj_p inj_n tail_line load_v son soff vcc vdd 0 pulse_generator",
                  "Xc2c_rx r2_p r2_n r2c vcc vdd 0 cml_to_cmos",
                  "Cwr2p r2_p 0 5f", "Cwr2n r2_n 0 5f"]
    else:
        lines += ["* SHAPED INJECTION SOURCE (development sweep, not the pulse generator)"] + list(injection)
    lines += ["* RING AND ITS LOADS",
              "Xring inj_p inj_n n0_p n0_n n1_p n1_n n2_p n2_n ring_line load_r son_r soff_r vcc 0 ring",
              "Xbuf n0_p n0_n out_p out_n aux_line vcc 0 output_buffer",
              "Cop out_p 0 200f", "Con out_n 0 200f",
              "Xdiv n1_p n1_n dv_p dv_n aux_line vcc 0 cml_divider",
              "Xtd2 n2_p n2_n vcc 0 tap_dummy"]
    if not inject:
        # a 40 uA, 100 ps kick starts the free-running ring at once
        lines += ["Ikick n0_n n0_p PULSE(0 40u 0.1n 20p 20p 100p 1)"]
    lines += list(pins)
    nodes = (["c2", f"c{CHAIN}"] if chain else []) + ["n0", "out", "inj", "ref"]
    lines += [f".options method=trap {options}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(f"v({node}_p) v({node}_n)" for node in nodes),
              f"tran 1p {tstop} 0 {FINE}",
              f"wrdata {data} " + " ".join(f"v({node}_p)-v({node}_n)" for node in nodes if node != "n0"),
              ".endc"]
    return "\n".join(lines)


class Ladder:
    """Solver settings tried in order; the index only moves on, so later runs keep the setting that converged."""

    def __init__(self):
        self.index = 0

    def run(self, folder, build, netlist, corner, title):
        errors = []
        for index in range(self.index, len(LADDER)):
            deck = prepare(folder, title, corner, build(LADDER[index]), netlist, levels=LEVELS)
            try:
                log = run(deck)
            except SimError as error:
                text = str(error).lower()
                if "operating point" not in text and "initial timepoint" not in text:
                    raise
                errors.append(f"{LADDER[index]}: {error}")
                continue
            self.index = index
            return log
        raise SimError(f"{folder}: no operating point with any setting: " + " | ".join(errors))


def columns(path):
    """Time and the differential signals of a run by node name (c2, c4, out, inj, ref)."""
    table = measure.read_wrdata(path)
    signals = {}
    for name, values in table.items():
        match = re.fullmatch(r"v\((\w+)_p\)-v\((\w+)_n\)", name)
        if match and match.group(1) == match.group(2):
            signals[match.group(1)] = values
    return table["time"], signals


def both_edges(t, v):
    return measure.crossings(t, v, 0.0), measure.crossings(t, v, 0.0, rising=False)


def tune_figures(path, tstop, chain=True):
    """Chain cell delay (mean of the first rising and falling edge, None without the chain) and the free-running
    ring frequency."""
    t, signals = columns(path)
    out = signals["out"]
    edges = measure.crossings(t, out, 0.0)
    steady = edges[edges > tstop / 2]
    if steady.size < 3:
        raise SimError(f"{path}: the free-running ring gave {steady.size} edges in the second half")
    freq = (steady.size - 1) / (steady[-1] - steady[0])
    if not chain:
        return None, float(freq)
    rise2, fall2 = both_edges(t, signals["c2"])
    risen, falln = both_edges(t, signals[f"c{CHAIN}"])
    delays = []
    for early, late in ((rise2, risen), (fall2, falln)):
        first = early[early > REF_DELAY]
        if first.size == 0:
            raise SimError(f"{path}: no chain edge")
        after = late[late > first[0]]
        if after.size == 0:
            raise SimError(f"{path}: no chain edge at cell {CHAIN}")
        delays.append((after[0] - first[0]) / (CHAIN - 2))
    return float(np.mean(delays)), float(freq)


def bias_pins(corner, netlist, folder):
    """.ic lines that hold both PTAT cores at the operating point of one core with resistive loads."""
    lines = ["* SUPPLIES", f"Vvcc vcc 0 {corner.vcc}", f"Vvdd vdd 0 {corner.vdd}",
             "* BIAS", "Xbias iu icp vmid vlo vhi swref vcc vdd 0 ptat_bias", "Riu iu 0 80k", "Ricp icp 0 80k"]
    values = split.operating_point(corner, netlist, folder, "Ring bench bias state", lines, [])
    pins = split.pin_lines(values, lambda node: node if node.startswith("xbias.") else None)
    return pins + split.pin_lines(values, lambda node: "xbias2." + node[6:] if node.startswith("xbias.") else None)


def tune(corner, netlist, work, log, ladder, pins, tune_runs=TUNE_RUNS, m=M, injection=None, chain=True):
    """Search of at most tune_runs runs: band from a probe at vctrl 0.6 V, then secant steps on each line's vctrl.

    Without the chain only the ring is searched, and the VCDL line follows the ring's law.
    """
    target_delay, target_freq = T_REF / (6 * m), m * F_REF

    def one(name, band, v_line, v_ring, tstop=TUNE_STOP):
        folder = work / name
        ladder.run(folder, lambda options: body(corner, band, v_line, v_ring, False, tstop, "tune.txt", options,
                                                pins=pins, injection=injection, chain=chain, held=True),
                   netlist, corner, "Ring bench tuning run")
        delay, freq = tune_figures(folder / "tune.txt", tstop, chain)
        cell = f"cell {delay * 1e12:.3f} ps, " if chain else ""
        log(f"{name}: band {band}, vline {v_line:.5f} V, vring {v_ring:.5f} V: {cell}ring {freq / 1e9:.5f} GHz")
        return delay, freq

    # the cell delay and the ring period go as 1/(BAND_BASE + band) at vmid, so one run at mid band gives the nearest band
    d8, f8 = one("tune0", 8, 0.6, 0.6)
    ratio = d8 / target_delay if chain else target_freq / f8
    band = min(max(int(round(ratio * (BAND_BASE + 8) - BAND_BASE)), 0), 15)
    # fine slope 0.6 per volt: delay and period both go about as 1/current
    law = lambda ratio: 0.6 + (ratio - 1) / 0.6
    v_ring = law(target_freq / (f8 * (BAND_BASE + band) / (BAND_BASE + 8)))
    v_line = law(d8 * (BAND_BASE + 8) / (BAND_BASE + band) / target_delay) if chain else v_ring
    # On the probe's own band the probe is the secant's first point, and a secant step that lands within a tenth of
    # both tolerances ends the search one run early.
    history = [(0.6, 0.6, d8, f8)] if band == 8 else []
    for step in range(1, tune_runs):
        delay, freq = one(f"tune{step}", band, v_line, v_ring)
        history.append((v_line, v_ring, delay, freq))
        close = abs(freq / target_freq - 1) <= FREQ_TOL / 10 and (
            not chain or abs(delay / target_delay - 1) <= DELAY_TOL / 10)
        if step == tune_runs - 1 or (len(history) >= 3 and close):
            break
        if len(history) == 1:
            # first step from the law, with the measured point
            v_line_next = v_line + (law(delay / target_delay) - 0.6) if chain else v_line
            v_ring_next = v_ring + (law(target_freq / freq) - 0.6)
        else:
            (a1, b1, d1, f1), (a2, b2, d2, f2) = history[-2], history[-1]
            v_line_next = a2 + (target_delay - d2) * (a2 - a1) / (d2 - d1) if chain and d2 != d1 else a2
            v_ring_next = b2 + (target_freq - f2) * (b2 - b1) / (f2 - f1) if f2 != f1 else b2
        v_line, v_ring = v_line_next, v_ring_next
    v_line, v_ring, delay, freq = history[-1]
    if abs(freq / target_freq - 1) > FREQ_TOL:
        raise SimError(f"the ring search ended {100 * (freq / target_freq - 1):+.3f} % off {m * F_REF / 1e9:.1f} GHz")
    if chain and abs(delay / target_delay - 1) > DELAY_TOL:
        raise SimError(f"the VCDL search ended {100 * (delay / target_delay - 1):+.3f} % off T_ref/{6 * m}")
    return band, v_line, v_ring, delay, freq


def pattern_figures(path, m=M, t_ref=T_REF, target=None):
    """Pulse width at stage 0's steering inputs, pattern and spur over the measured cycles, periods of the last.

    With a target width (s) the width's error from it is given too.
    """
    t, signals = columns(path)
    out, inj, ref = signals["out"], signals["inj"], signals["ref"]
    ref_rise = measure.crossings(t, ref, 0.0)
    out_rise = measure.crossings(t, out, 0.0)
    inj_rise, inj_fall = both_edges(t, inj)
    if ref_rise.size < MEASURED + 2:
        raise SimError(f"{path}: {ref_rise.size} reference edges, need {MEASURED + 2}")
    stop = ref_rise[-1]
    start = stop - MEASURED * t_ref
    # the last pulse that starts and ends inside the measured cycles
    starts = inj_rise[(inj_rise > start) & (inj_rise < stop)]
    if starts.size == 0:
        raise SimError(f"{path}: no injection pulse in the measured cycles")
    ends = inj_fall[inj_fall > starts[-1]]
    if ends.size == 0:
        raise SimError(f"{path}: the last injection pulse does not end")
    width = ends[0] - starts[-1]
    # one reference cycle of output periods, the first starting at the first output edge after a pulse starts
    cycle = out_rise[out_rise > starts[-1] - t_ref][:m + 1]
    if cycle.size < m + 1 or cycle[-1] > t[-1]:
        raise SimError(f"{path}: fewer than {m + 1} output edges after the pulse")
    figures = {"pulse_width_ps": width * 1e12}
    if target is not None:
        figures["pulse_width_error_ps"] = (width - target) * 1e12
        figures["pulse_width_error_abs_ps"] = abs(width - target) * 1e12
    figures["pattern_pp_ps"] = measure.dj_pp_ps(out_rise, t_ref, m, start, stop)
    figures["pattern_spur_dbc"] = measure.spur_dbc(t, out, t_ref, m, start, cycles=MEASURED)
    for k, period in enumerate(np.diff(cycle), start=1):
        figures[f"period_{k}_ps"] = period * 1e12
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="a corner of the limits file when signoff does not give one")
    parser.add_argument("--work", help="development: run folder")
    parser.add_argument("--m", type=int, default=M, choices=[6, 5], help="development: the 2.5 GHz tap")
    args = parser.parse_args()

    started = time.time()
    corner = Corner.named(args.corner) if args.corner else Corner.from_signoff()
    target = target_width(corner.name, args.m)
    if target is None and args.m == M:
        raise SimError(f"no target pulse width for corner {corner.name} at M = {args.m}")
    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or f"build/ring_pattern/{corner.name}")
    work.mkdir(parents=True, exist_ok=True)
    netlist = without_self_heating(leaf_netlist())

    def log(text):
        print(text, flush=True)

    ladder = Ladder()
    pins = bias_pins(corner, netlist, work / "bias")
    band, v_line, v_ring, delay, freq = tune(corner, netlist, work, log, ladder, pins, m=args.m)
    tuned_with = ladder.index
    tuning_cpu = simulator_cpu()
    log(f"band = {band}")
    log(f"vline_v = {v_line:.5f}")
    log(f"vring_v = {v_ring:.5f}")
    log(f"cell_delay_ps = {delay * 1e12:.4f}")
    log(f"free_running_error_pct = {100 * (freq / (args.m * F_REF) - 1):.4f}")
    if target is None:
        log(f"no target width at M = {args.m} for this corner: width printed without its error")
    else:
        log(f"target_width_ps = {target * 1e12:.2f}")

    tstop = REF_DELAY + (PULL_IN + MEASURED) * T_REF + 0.2e-9
    folder = work / "inject"
    ladder.run(folder, lambda options: body(corner, band, v_line, v_ring, True, tstop, "inject.txt", options,
                                            pins=pins),
               netlist, corner, "Ring bench injection run")
    if ladder.index != tuned_with:
        raise SimError(f"the injection run needed '{LADDER[ladder.index]}', the tuning runs '{LADDER[tuned_with]}'")
    log(f"cpu_tuning_s = {tuning_cpu:.0f}")
    log(f"cpu_injection_s = {simulator_cpu() - tuning_cpu:.0f}")
    log(f"solver = {ladder.index}")
    log(f"solver_setting: {LADDER[ladder.index]}")
    for name, value in pattern_figures(folder / "inject.txt", m=args.m, target=target).items():
        log(f"{name} = {value:.4f}")
    log(f"cpu_s = {simulator_cpu():.0f}")
    log(f"wall_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        spent = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"ring bench failed after {spent.ru_utime + spent.ru_stime:.0f} s of simulator CPU: {error}",
              file=sys.stderr)
        sys.exit(1)
