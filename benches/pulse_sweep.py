#!/usr/bin/env python3
"""Width sweep of the injection pulse on the transistor ring, with a shaped source in place of the pulse generator."""
import argparse
import csv
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ring_pattern as ring  # noqa: E402
import measure  # noqa: E402
from simrun.bench import run_bench, simulator_cpu  # noqa: E402
from simrun.spice import Corner, leaf_netlist, without_self_heating  # noqa: E402

SHORTS_PS = [35, 30, 25, 20, 15]      # pulse 50 % width short of T_out/2
EPS_PCT = [-0.4, 0.0, 0.4]            # free-running ring against M times the reference
# First-order edges of the shaped pulse, as a share of the locked cell delay. The gate's output at stage 0 rises
# in 81 ps and falls in 114 ps from 10 to 90 % at typical (ring bench), about 2.2 time constants of 0.8 cell delays.
# The first sweep used 1.06, the former NOR's 137 and 124 ps.
TAU_PER_DELAY = 0.8
PULSE_DELAY = 0.1e-9                  # pulse start after the reference edge, about receiver and gate
# Tuning runs hold stage 0's steering inputs at the levels that the shaped source leaves between pulses, the ring
# replica's, and use the same deck as the injection runs. Held at the VCDL replica's son and soff, the ring ran
# 0.75 % faster at typical in a deck without the VCDL chain than in the tuning deck with it.
HELD = ["Rheld_p inj_p soff_r 1", "Rheld_n inj_n son_r 1"]


def drive_width(width, tau):
    """Width of the square pulse whose first-order response is width wide at its 50 % points."""
    # response width = drive + tau ln(1 - exp(-drive/tau)), solved by bisection
    low, high = width, width + 10 * tau
    for _ in range(60):
        middle = (low + high) / 2
        if middle + tau * math.log(1 - math.exp(-middle / tau)) < width:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def shaped_source(t_ref, width, tau):
    """Lines that drive stage 0's steering inputs between the replica's static levels with a filtered pulse."""
    start, drive = ring.REF_DELAY + PULSE_DELAY, drive_width(width, tau) - 1e-12
    return [f"Vshape shape_s 0 PULSE(0 1 {start} 1p 1p {drive} {t_ref})",
            "Rshape shape_s shape 1k", f"Cshape shape 0 {tau / 1e3}",
            "Binj_p inj_p 0 V = v(soff_r) + (v(son_r) - v(soff_r)) * v(shape)",
            "Binj_n inj_n 0 V = v(son_r) - (v(son_r) - v(soff_r)) * v(shape)"]


def tuned(corner, netlist, work, log, m, pins, chain=False):
    """Band, line voltages, ring frequency and solver setting at M, kept in the run folder; without the chain the
    VCDL line follows the ring's law."""
    saved = work / f"m{m}" / "tuned.txt"
    if saved.exists():
        band, v_line, v_ring, delay, freq, index = saved.read_text().split()
        log(f"m{m}: tuning from {saved}")
        band, v_line, v_ring, delay, freq = int(band), float(v_line), float(v_ring), float(delay), float(freq)
        setting = ring.LADDER[int(index)]
    else:
        ladder = ring.Ladder()
        band, v_line, v_ring, delay, freq = ring.tune(corner, netlist, work / f"m{m}", log, ladder, pins, m=m,
                                                      injection=HELD, chain=chain)
        delay = ring.T_REF / (6 * m)
        setting = ring.LADDER[ladder.index]
        saved.write_text(f"{band} {v_line!r} {v_ring!r} {delay!r} {freq!r} {ladder.index}\n")
    log(f"m{m}_band = {band}")
    log(f"m{m}_vline_v = {v_line:.5f}")
    log(f"m{m}_vring_v = {v_ring:.5f}")
    log(f"m{m}_free_running_error_pct = {100 * (freq / (m * ring.F_REF) - 1):.4f}")
    return band, v_line, v_ring, freq, setting


def sweep_m(corner, netlist, work, log, m, pins, jobs, chain=False, shorts=SHORTS_PS, eps_list=EPS_PCT,
            tau_per_delay=TAU_PER_DELAY):
    """Every shortfall and epsilon at M; rows of the sweep table."""
    band, v_line, v_ring, freq, setting = tuned(corner, netlist, work, log, m, pins, chain)

    def one(short_ps, eps_pct):
        # epsilon through the reference period, from the ring's measured free-running frequency
        t_ref = m / freq * (1 + eps_pct / 100)
        width = t_ref / (2 * m) - short_ps * 1e-12
        tau = tau_per_delay * t_ref / (6 * m)
        tstop = ring.REF_DELAY + (ring.PULL_IN + ring.MEASURED) * t_ref + 0.2e-9
        folder = work / f"m{m}" / f"short{short_ps:g}_eps{eps_pct:+.1f}_tau{tau_per_delay:g}"
        # a finished run of an interrupted sweep is read again, never rerun (wrdata writes only at the end)
        if not (folder / "inject.txt").exists():
            run_case(folder, t_ref, width, tau, tstop)
        figures = ring.pattern_figures(folder / "inject.txt", m=m, t_ref=t_ref)
        log(f"m{m} short {short_ps} ps, eps {eps_pct:+.1f} %: width {figures['pulse_width_ps']:.2f} ps, "
            f"pattern {figures['pattern_pp_ps']:.3f} ps, spur {figures['pattern_spur_dbc']:.2f} dBc")
        return [m, short_ps, eps_pct, figures["pulse_width_ps"], figures["pattern_pp_ps"],
                figures["pattern_spur_dbc"]]

    def run_case(folder, t_ref, width, tau, tstop):
        deck = ring.prepare(folder, "Pulse width sweep, shaped injection source", corner,
                            ring.body(corner, band, v_line, v_ring, True, tstop, "inject.txt", setting, pins=pins,
                                      t_ref=t_ref, injection=shaped_source(t_ref, width, tau), chain=chain),
                            netlist, levels=ring.LEVELS)
        ring.run(deck)

    cases = [(short, eps) for short in shorts for eps in eps_list]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda case: one(*case), cases))


def pick(rows, log):
    """Best shortfall at each M from the sweep table's rows."""
    for m in sorted({int(row["m"]) for row in rows}, reverse=True):
        points = [(row["short_ps"], row["eps_pct"], row["pattern_pp_ps"], row["pattern_spur_dbc"])
                  for row in rows if int(row["m"]) == m]
        short, pattern, spur = measure.best_width(points)
        t_out = ring.T_REF / m
        log(f"m{m}_best_short_ps = {short:g}")
        log(f"m{m}_target_width_ps = {(t_out / 2) * 1e12 - short:.2f}")
        log(f"m{m}_target_cell_delays = {((t_out / 2) * 1e12 - short) / (t_out / 6 * 1e12):.4f}")
        log(f"m{m}_worst_pattern_pp_ps = {pattern:.3f}")
        log(f"m{m}_worst_spur_dbc = {spur:.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--m", type=int, nargs="+", default=[6, 5], choices=[6, 5])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", help="run folder")
    parser.add_argument("--pick", nargs="+", help="pick the best point again from saved sweep tables")
    parser.add_argument("--shorts", type=float, nargs="+", default=SHORTS_PS, help="shortfalls of T_out/2 in ps")
    parser.add_argument("--eps", type=float, nargs="+", default=EPS_PCT, help="epsilon values in %%")
    parser.add_argument("--tau", type=float, default=TAU_PER_DELAY,
                        help="time constant of the source's edges in cell delays")
    parser.add_argument("--chain", action="store_true",
                        help="keep the VCDL chain in every run (fast: the ring-only tuning lost its operating point)")
    args = parser.parse_args()

    def log(text):
        print(text, flush=True)

    if args.pick:
        pick([row for path in args.pick for row in measure.read_sweep(path)], log)
        return
    if not args.corner:
        parser.error("--corner is needed for a sweep")

    started = time.time()
    log("injection: shaped source in place of the pulse generator (development sweep, not the IP)")
    log(f"source edges: first order, {args.tau:g} cell delays")
    corner = Corner.named(args.corner)
    work = Path(args.work or f"build/pulse_sweep/{corner.name}")
    work.mkdir(parents=True, exist_ok=True)
    netlist = without_self_heating(leaf_netlist())
    pins = ring.bias_pins(corner, netlist, work / "bias")
    rows = []
    for m in args.m:
        rows += sweep_m(corner, netlist, work, log, m, pins, args.jobs, args.chain, args.shorts, args.eps, args.tau)
    table = work / f"sweep_m{''.join(str(m) for m in args.m)}_tau{args.tau:g}.csv"
    with open(table, "w", encoding="ascii", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(measure.pulse.COLUMNS)
        writer.writerows(rows)
    log(f"table: {table}")
    pick(measure.read_sweep(table), log)
    log(f"cpu_s = {simulator_cpu():.0f}")
    log(f"wall_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    run_bench(main, "pulse sweep")
