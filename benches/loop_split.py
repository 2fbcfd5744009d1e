#!/usr/bin/env python3
"""Split loop bench, in development: block runs, the settling run of the DLL, the trim search, then the whole loop."""
import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import gen_vcdl  # noqa: E402
import measure  # noqa: E402
from simrun.spice import (BAND_BASE, bits, Corner, SimError, leaf_netlist, mixed_netlist, prepare, run,  # noqa: E402
                          without_self_heating)

F_REF = 500e6
T_REF = 1 / F_REF
M = 6
T_OUT = T_REF / M
# Maximum steps are whole half picoseconds: with T_out/50 itself (6.667 ps) the slow corner's settling run stopped
# on a step of one unit in the last place at a reference edge (33.5 ns), and with 6.5 ps it ran on.
COARSE_STEP = 6.5e-12        # 51 steps an output period
LOOP_STEPS = 50              # at least this many steps an output period in the transistor run
REF_DELAY = 0.5e-9
# While dll_en is low the pump's preset buffer drives vctrl toward vmid at up to 25 mV/ns: a 0.3 ns release moved
# vctrl by 7.6 mV at the fast corner and the ring out of lock. The PFD still waits for falling reference edges.
DLL_RELEASE = 1e-12

# Operating-point attempts in a fixed order. KLU takes an .ic only on a node with a diagonal entry, which a node
# between rppd terminals lacks, so a deck with held nodes skips the settings without a shunt.
# A larger shunt would move the held state away from the deck that takes it, so none is tried.
LADDER = ["gmin=1e-10 klu", "gmin=1e-10 klu rshunt=1e12", "gmin=1e-10", "gmin=1e-10 rshunt=1e12"]

SETTLE_START = 30e-12        # VCDL error at the start of the settling run, VCDL slow
SETTLE_CYCLES = 24
SETTLE_STEP = COARSE_STEP   # the same as the block runs, whose delays the settled state is mapped through
SETTLE_SKIP = 10             # cycles left out of the fit while the delay still lags vctrl
SETTLE_TOLERANCE = 0.2       # ps
SETTLE_DROP = 3

MODEL_CELLS = tuple(range(2, 29)) + tuple(range(31, 35))   # the rest drive or feed a tap selector
MODEL_CNODE = (30e-15, 36e-15)  # two trial node capacitances for the model cell fit

TRIM_CODES = (8, 24)
RING_TIME = 5e-9

PULL_IN = 3                  # reference cycles before the window
WINDOW_CYCLES = 10
STEP_CYCLES = 8
PHASE_STEP = 33e-12
VCTRL_GUARD = 1e-3

LEVELS = ["vcdl", "ring", "pulse_generator", "monitor_divider", "reference_divider", "abitone"]
VCDL_LEVELS = ["vcdl", "pulse_generator"]
RING_LEVELS = ["ring"]


# DECK PIECES

def reference_lines(corner, cycles, step_at=None, step=0.0):
    """Differential reference through 50 Ohm with 50 ps edges; edges from cycle step_at on come step seconds late."""
    high, low = corner.vcc, corner.vcc - 0.3
    edge = 50e-12
    points = [(0.0, low)]
    for cycle in range(cycles + 1):
        start = REF_DELAY + cycle * T_REF + (step if step_at is not None and cycle >= step_at else 0.0)
        points += [(start, low), (start + edge, high), (start + T_REF / 2, high), (start + T_REF / 2 + edge, low)]
    pos = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    neg = " ".join(f"{t:.6e} {2 * corner.vcc - 0.3 - v:.4f}" for t, v in points)
    return [f"Vrefp refsp 0 PWL({pos})", f"Vrefn refsn 0 PWL({neg})", "Rrefp refsp ref_p 50", "Rrefn refsn ref_n 50"]


def supply_lines(corner):
    return ["* SUPPLIES", f"Vvcc vcc 0 {corner.vcc}", f"Vvdd vdd 0 {corner.vdd}"]


def code_lines(corner, band, trim):
    return ["* CODES"] + bits("band", band, 4, corner.vdd) + bits("trim", trim, 5, corner.vdd) + [
        f"Vmsel msel_s 0 {corner.vdd}", "Rmsel msel_s m_sel 1k"]


def bias_lines():
    return ["* BIAS",
            "Xbias iu icp vmid vlo vhi swref vcc vdd 0 ptat_bias",
            "Xdac band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 vctrl iu tail_line ring_line aux_line tail_feed ring_feed"
              " vcc vdd 0"
            " tail_dac",
            "Xrepv tail_line tail_feed load_v son soff swref vcc 0 replica_bias",
            "Xrepr ring_line ring_feed load_r son_r soff_r swref vcc 0 replica_bias"]


def model_vcdl(cnode):
    """The VCDL with its inner cells as the fitted model cell, as subcircuit vcdl_model."""
    return [gen_vcdl.netlist("vcdl_model", MODEL_CELLS, f"cnode={cnode:.5g}"),
            (ROOT / "benches/behavioural/vcdl_model_cell.sp").read_text()]


def vcdl_lines(inj_en, cnode=None, held_ring=True):
    """VCDL, both PFD converters, receiver 2 and the pulse generator on the tail line, and the ring cells held still."""
    vcdl = "vcdl" if cnode is None else "vcdl_model"
    swref = "" if cnode is None else " swref"
    lines = ([] if cnode is None else model_vcdl(cnode)) + [
        "* DLL PATH",
        "Xvcdl ref_p ref_n d0_p d0_n c30_p c30_n c36_p c36_n tap_p tap_n dref_p dref_n m_sel tail_line load_v son soff"
        f" vcc vdd 0{swref} {vcdl}",
        "Xc2c_fb tap_p tap_n fb vcc vdd 0 cml_to_cmos",
        "Xc2c_ref dref_p dref_n refc vcc vdd 0 cml_to_cmos",
        "* INJECTION",
        f"Vinj inj_s 0 {inj_en}", "Rinj inj_s inj_en 1k",
        "Xrx2 ref_p ref_n r2_p r2_n soff son tail_line load_v vcc 0 delay_cell",
        "Xpg r2_p r2_n inj_en inj_p inj_n tail_line load_v son soff vcc vdd 0 pulse_generator",
        "Xc2c_rx r2_p r2_n r2c vcc vdd 0 cml_to_cmos",
        "Cr2c r2c 0 3f",
        "Cwr2p r2_p 0 5f", "Cwr2n r2_n 0 5f"]
    if held_ring:
        lines += [
            "* RING HELD STILL",
            # The ring's own cells with the feedback uncrossed form a latch, so the ring line and the pulse
            # generator see their real loads and the deck has no 3 GHz node.
            "Xr0 n2_p n2_n n0_p n0_n inj_p inj_n ring_line load_r vcc 0 delay_cell",
            "Xr1 n0_p n0_n n1_p n1_n soff_r son_r ring_line load_r vcc 0 delay_cell",
            "Xr2 n1_p n1_n n2_p n2_n soff_r son_r ring_line load_r vcc 0 delay_cell",
            "Xbuf n0_p n0_n out_p out_n aux_line vcc 0 output_buffer",
            "Cop out_p 0 200f", "Con out_n 0 200f",
            "Xdiv n1_p n1_n dv_p dv_n aux_line vcc 0 cml_divider",
            "Xtd2 n2_p n2_n vcc 0 tap_dummy"]
    return lines


def control(options, saves, analysis, data, columns):
    return [f".options method=trap {options}",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "save " + " ".join(saves), analysis, "rusage time totiter traniter tranpoints trantime",
            f"wrdata {data} " + " ".join(columns), ".endc"]


# RUNS

def attempt(folder, build, simulator=run, first=None):
    """Run a deck with each solver setting of the ladder until one reaches an operating point.

    first, when given, is a list holding the setting that reached the last operating point. It is tried first and
    updated, so a bench whose decks all need a later setting does not repeat the failing ones.
    """
    errors = []
    order = list(first or []) + [options for options in LADDER if options not in (first or [])]
    for options in order:
        deck = build(options)
        if "rshunt" not in options and re.search(r"^\.(ic|nodeset) ", Path(deck).read_text(), re.M):
            continue
        try:
            log = simulator(deck)
            if first is not None:
                first[:] = [options]
            print(f"{folder}: operating point with {options}", flush=True)
            return log, options
        except SimError as error:
            if "operating point" not in str(error).lower() and "initial timepoint" not in str(error).lower():
                raise
            errors.append(f"{options}: {error}")
    raise SimError(f"{folder}: no operating point with any setting: " + " | ".join(errors))


def op_values(log):
    """Node voltages of a 'print all' after an operating point."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^([A-Za-z0-9_.]+) = ([-+0-9.eE]+)$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def columns(path, count):
    table = measure.read_wrdata(path)
    names = list(table)
    if len(names) != count + 1:
        raise SimError(f"{path}: {len(names) - 1} vectors, expected {count}")
    return table["time"], [table[name] for name in names[1:]]


# BLOCK RUNS

def vcdl_deck(corner, band, vctrl, cnode=None, trim=16):
    """Bias, DAC, VCDL with its converters, receiver 2 and pulse generator, vctrl from the bench.

    inj_en is high as in lock, so that the pulse generator loads the tail line as it does in the loop.
    """
    return (supply_lines(corner) + [f"Vvc vctrl 0 {vctrl}"] + ["* REFERENCE"] + reference_lines(corner, 2)
            + code_lines(corner, band, trim) + bias_lines() + vcdl_lines(corner.vdd, cnode))


def vcdl_run(corner, netlist, folder, band, vctrl, bias, cnode=None, tstop=3.6e-9):
    """D0 to tap 36 delay of the first reference edge."""
    body = vcdl_deck(corner, band, vctrl, cnode) + bias
    saves = ["v(d0_p)", "v(d0_n)", "v(c36_p)", "v(c36_n)"]
    body += control("{options}", saves, f"tran 1p {tstop} 0 {COARSE_STEP}", "vcdl.txt",
                    ["v(d0_p)-v(d0_n)", "v(c36_p)-v(c36_n)"])
    attempt(folder, lambda options: prepare(folder, "Abitone VCDL run", corner,
                                            "\n".join(body).replace("{options}", options), netlist,
                                            levels=VCDL_LEVELS, stdcells=True))
    t, (d0, c36) = columns(Path(folder) / "vcdl.txt", 2)
    d0_rise = measure.crossings(t, d0, 0.0)
    errors = measure.delay_errors(d0_rise, measure.crossings(t, c36, 0.0), T_REF, 0, 1)
    return T_REF + float(errors[0])


def ring_deck(corner, band, trim, vctrl, cycles=0):
    """Free-running ring with its output buffer, divider and tap dummy, injection off, vctrl from the bench.

    The VCDL and pulse generator stay in, with the reference held low, because the line drivers of the tail DAC
    do not start with a bare transistor load on the tail line. With cycles the reference runs, so that one run
    measures the VCDL too.
    """
    low = corner.vcc - 0.3
    reference = (["* REFERENCE"] + reference_lines(corner, cycles) if cycles else
                 ["* REFERENCE HELD LOW", f"Vrefp refsp 0 {low}", f"Vrefn refsn 0 {corner.vcc}",
                  "Rrefp refsp ref_p 50", "Rrefn refsn ref_n 50"])
    return (supply_lines(corner) + [f"Vvc vctrl 0 {vctrl}"] + reference
            + code_lines(corner, band, trim) + bias_lines() + vcdl_lines(0.0, held_ring=False)
            + ["* RING",
               "Xring inj_p inj_n n0_p n0_n n1_p n1_n n2_p n2_n ring_line load_r son_r soff_r vcc 0 ring",
               "Xbuf n0_p n0_n out_p out_n aux_line vcc 0 output_buffer",
               "Cop out_p 0 200f", "Con out_n 0 200f",
               "Xdiv n1_p n1_n dv_p dv_n aux_line vcc 0 cml_divider",
               "Xc2c_mon dv_p dv_n dvc vcc vdd 0 cml_to_cmos",
               "Xtd2 n2_p n2_n vcc 0 tap_dummy"])


def ring_run(corner, netlist, folder, band, trim, vctrl, bias):
    """Frequency of the free-running ring over the second half of the run."""
    body = ring_deck(corner, band, trim, vctrl) + bias
    body += control("{options}", ["v(n0_p)", "v(n0_n)"], f"tran 1p {RING_TIME} 0 {COARSE_STEP}", "ring.txt",
                    ["v(n0_p)-v(n0_n)"])
    attempt(folder, lambda options: prepare(folder, "Abitone ring run", corner,
                                            "\n".join(body).replace("{options}", options), netlist,
                                            levels=RING_LEVELS + VCDL_LEVELS, stdcells=True))
    t, (n0,) = columns(Path(folder) / "ring.txt", 1)
    rise = measure.crossings(t, n0, 0.0)
    steady = rise[rise > RING_TIME / 2]
    if len(steady) < 5:
        raise SimError(f"{folder}: the ring gave {len(steady)} edges in the second half of the run")
    return (len(steady) - 1) / (steady[-1] - steady[0])


# HELD STATE

def digital_body(corner, vctrl):
    """The vdd-domain state-holding blocks at the loop's bias and start, with vctrl and their inputs held."""
    lines = ["* SUPPLIES", f"Vvcc vcc 0 {corner.vcc}", f"Vvdd vdd 0 {corner.vdd}", f"Vvc vctrl 0 {vctrl}",
             "Vdll dll_en 0 0", "Vref refc 0 0", "Vfb fb 0 0", "Vdvc dvc 0 0", "Vr2c r2c 0 0",
             "* BLOCKS",
             "Xbias iu icp vmid vlo vhi swref vcc vdd 0 ptat_bias",
             "Riu iu 0 80k",
             "Xpfd refc fb dll_en up dn vdd 0 pfd",
             "Xcp up dn dll_en vctrl vmid icp vdd 0 charge_pump",
             "Xmdiv dvc mon vdd 0 monitor_divider",
             "Xrdiv r2c clk_logic vdd 0 reference_divider"]
    return lines


def operating_point(corner, netlist, folder, title, lines, levels):
    """Node voltages of a deck's operating point.

    An op analysis ignores .ic, so held nodes become node sets here.
    """
    body = [re.sub(r"^\.ic ", ".nodeset ", line) for line in lines]
    body += [".options method=trap {options}", ".control", "set num_threads=1", "op", "print all", ".endc"]
    log, _ = attempt(folder, lambda options: prepare(
        folder, title, corner, "\n".join(body).replace("{options}", options), netlist, levels=levels, stdcells=True))
    values = op_values(log)
    if not values:
        raise SimError(f"{folder}: the operating point printed no node")
    return values


def digital_state(corner, netlist, folder, vctrl):
    return operating_point(corner, netlist, folder, "Abitone vdd-domain state", digital_body(corner, vctrl),
                           ["monitor_divider", "reference_divider"])


def pin_lines(values, rename=lambda node: node):
    """.ic lines that hold the given nodes; nodes that rename maps to None are left free."""
    names = []
    for node, value in values.items():
        if DEVICE_NODES.search(node):
            continue
        target = rename(node)
        if target is not None:
            names.append(f"v({target})={value:.6g}")
    return [".ic " + " ".join(names[index:index + 6]) for index in range(0, len(names), 6)]


# The pump's bias (icp) is unloaded in the CML deck, so its state comes from the vdd-domain deck.
PUMP = re.compile(r"^(xpfd\.|xcp\.|icp$)")
# Nodes inside the kit's device models are left free: each held node costs time at every iteration of the
# operating point, and these follow from the nodes around them.
DEVICE_NODES = re.compile(r"\.(d?t|s1|1)$")
SOURCE_NODES = re.compile(r"^(vcc|vdd|vctrl|refsp|refsn|.*_s)$")


def bias_pins(corner, netlist, folder):
    """.ic lines that hold the PTAT core and its mirrors at the operating point of the vdd-domain deck.

    The core has a second state at zero current, and a deck of CML blocks reaches no operating point at some codes
    and vctrl without this hold.
    """
    values = digital_state(corner, netlist, folder, 0.6)
    return pin_lines(values, lambda node: node if node.startswith("xbias.") else None)


def release_lines(corner):
    # dll_en starts low so the PFD leaves reset on a falling reference edge, as the sequencer releases it
    return [f"Vdll dll_s 0 PWL(0 0 {DLL_RELEASE} 0 {DLL_RELEASE + 50e-12} {corner.vdd})", "Rdll dll_s dll_en 1k"]


# SETTLING RUN

def settle_pins(corner, netlist, folder, band, vctrl, bias, cnode):
    """Every node of the settling deck held at the operating points of its CML and vdd-domain parts."""
    cml = operating_point(corner, netlist, folder / "state_cml", "Abitone CML state",
                          vcdl_deck(corner, band, vctrl, cnode) + bias, VCDL_LEVELS)
    digital = digital_state(corner, netlist, folder / "state_vdd", vctrl)
    return (pin_lines(cml, lambda node: None if SOURCE_NODES.match(node) or PUMP.match(node) else node)
            + pin_lines(digital, lambda node: node if PUMP.match(node) else None))


def settle_run(corner, netlist, folder, band, vstart, cycles, bias, cnode=None):
    """The DLL closed with the ring held still; per-cycle VCDL error and vctrl at each D0 edge."""
    pins = settle_pins(corner, netlist, Path(folder), band, vstart, bias, cnode)
    tstop = REF_DELAY + (cycles + 1.5) * T_REF
    body = (supply_lines(corner) + ["* REFERENCE"] + reference_lines(corner, cycles + 2)
            + code_lines(corner, band, 16) + release_lines(corner) + bias_lines() + vcdl_lines(corner.vdd, cnode)
            + ["* PFD, PUMP AND FILTER",
               "Xpfd refc fb dll_en up dn vdd 0 pfd",
               "Xcp up dn dll_en vctrl vmid icp vdd 0 charge_pump",
               "Xlf vctrl 0 loop_filter",
               "Xmon vctrl vhi vlo vctrl_high vctrl_low vdd 0 vctrl_monitor",
               "* PRESET", f".ic v(vctrl)={vstart}"] + pins)
    saves = ["v(d0_p)", "v(d0_n)", "v(c36_p)", "v(c36_n)", "v(vctrl)"]
    body += control("{options}", saves, f"tran 1p {tstop} 0 {SETTLE_STEP}", "settle.txt",
                    ["v(d0_p)-v(d0_n)", "v(c36_p)-v(c36_n)", "v(vctrl)"])
    attempt(folder, lambda options: prepare(folder, "Abitone settling run", corner,
                                            "\n".join(body).replace("{options}", options), netlist,
                                            levels=VCDL_LEVELS, stdcells=True))
    t, (d0, c36, vctrl) = columns(Path(folder) / "settle.txt", 3)
    d0_rise = measure.crossings(t, d0, 0.0)
    d0_rise = d0_rise[d0_rise > DLL_RELEASE]
    count = int(np.sum(d0_rise + T_REF * 1.25 < t[-1]))
    if count < cycles:
        raise SimError(f"{folder}: {count} complete VCDL cycles, expected {cycles}")
    errors = measure.delay_errors(d0_rise, measure.crossings(t, c36, 0.0), T_REF, 0, cycles)
    return errors, np.interp(d0_rise[:cycles], t, vctrl)


# TRANSISTOR RUN

PORTS = re.compile(r"^(ref_p|ref_n|out_p|out_n|mon|clk_logic|vctrl_high|vctrl_low|band\d|trim\d|m_sel|dll_en|inj_en)$")
RING_PARTS = re.compile(r"^(xring\.|xbuf\.|xdiv\.|xc2c_mon\.|xtd2\.|n[012]_[pn]$|dv_[pn]$|dvc$|out_[pn]$)")
HELD_RING = re.compile(r"^(xr[012]\.|xbuf\.|xdiv\.|xtd2\.|n[012]_[pn]$|dv_[pn]$|out_[pn]$)")


def loop_pins(corner, netlist, folder, band, trim, vctrl, bias):
    """Every node of the top cell held at the operating points of its CML, ring and vdd-domain parts."""
    # The CML state carries the run's trim too: the DAC's ring path filter settles in about 43 ns, so a state taken
    # at another code ran the ring 0.6 % slow through the whole window.
    cml = operating_point(corner, netlist, folder / "state_cml", "Abitone CML state",
                          vcdl_deck(corner, band, vctrl, trim=trim) + bias, VCDL_LEVELS)
    ring = operating_point(corner, netlist, folder / "state_ring", "Abitone ring state",
                           ring_deck(corner, band, trim, vctrl) + bias, RING_LEVELS + VCDL_LEVELS)
    digital = digital_state(corner, netlist, folder / "state_vdd", vctrl)

    def inside(node):
        return node if PORTS.match(node) else "xdut." + node

    inner = re.compile(r"^(xpfd|xcp|xmdiv|xrdiv)\.|^(mon|clk_logic|icp)$")
    return (pin_lines(cml, lambda node: None if SOURCE_NODES.match(node) or PORTS.match(node) or HELD_RING.match(node)
                      or PUMP.match(node) else inside(node))
            + pin_lines(ring, lambda node: inside(node) if RING_PARTS.match(node) else None)
            + pin_lines(digital, lambda node: inside(node) if inner.match(node) else None))


def loop_body(corner, band, trim, vctrl0, pins, cycles, step_at, tstop, max_step, options, data):
    lines = supply_lines(corner) + ["* REFERENCE"] + reference_lines(corner, cycles + 2, step_at, PHASE_STEP)
    lines += code_lines(corner, band, trim) + release_lines(corner) + [f"Vinj inj_s 0 {corner.vdd}",
                                                                        "Rinj inj_s inj_en 1k"]
    lines += ["* DEVICE UNDER TEST",
              "Xdut ref_p ref_n out_p out_n mon clk_logic vctrl_high vctrl_low band0 band1 band2 band3"
              " trim0 trim1 trim2 trim3 trim4 m_sel dll_en inj_en vcc vdd 0 abitone",
              "* SAMPLER LOAD",
              "Cop out_p 0 200f", "Con out_n 0 200f",
              "* PRESET",
              f".ic v(xdut.vctrl)={vctrl0}"] + pins
    saves = ["v(ref_p)", "v(ref_n)", "v(out_p)", "v(out_n)", "v(xdut.d0_p)", "v(xdut.d0_n)", "v(xdut.c36_p)",
             "v(xdut.c36_n)", "v(xdut.vctrl)", "i(vvcc)", "i(vvdd)"]
    lines += control(options, saves, f"tran 1p {tstop} 0 {max_step:.6g}", data,
                     ["v(ref_p)-v(ref_n)", "v(out_p)-v(out_n)", "v(xdut.d0_p)-v(xdut.d0_n)",
                      "v(xdut.c36_p)-v(xdut.c36_n)", "v(xdut.vctrl)", "i(vvcc)", "i(vvdd)"])
    return "\n".join(lines)


def loop_figures(corner, path, first):
    """Figures of the ten reference cycles from reference edge first, and the output after the step that follows."""
    t, (ref, out, d0, c36, vctrl, ivcc, ivdd) = columns(path, 7)
    ref_rise = measure.crossings(t, ref, 0.0)
    out_rise = measure.crossings(t, out, 0.0)
    d0_rise = measure.crossings(t, d0, 0.0)
    if len(ref_rise) < first + WINDOW_CYCLES + 1:
        raise SimError(f"{len(ref_rise)} reference edges, need {first + WINDOW_CYCLES + 1}")
    start, stop = ref_rise[first], ref_rise[first + WINDOW_CYCLES]
    first_d0 = int(np.sum(d0_rise < start))
    errors = measure.delay_errors(d0_rise, measure.crossings(t, c36, 0.0), T_REF, first_d0, WINDOW_CYCLES)
    sampled = np.interp(d0_rise[first_d0:first_d0 + WINDOW_CYCLES + 1], t, vctrl)
    found = {
        "freq_error_ppm": measure.freq_error_ppm(out_rise, ref_rise, M, T_REF, first),
        "output_edges": float(np.sum((out_rise >= start) & (out_rise < stop))),
        "spur_dbc": measure.spur_dbc(t, out, T_REF, M, start),
        "dj_pp_ps": measure.dj_pp_ps(out_rise, T_REF, M, start, stop),
        "power_mw": measure.power_mw(t, {"vcc": (corner.vcc, ivcc), "vdd": (corner.vdd, ivdd)}, start, stop),
        "dll_error_ps": abs(float(np.mean(errors))) * 1e12,
        "vcdl_error_start_ps": float(errors[0]) * 1e12,
        "vcdl_error_end_ps": float(errors[-1]) * 1e12,
        "vctrl_window_start_v": float(sampled[0]),
        "vctrl_change_mv": float(sampled[-1] - sampled[0]) * 1e3,
    }
    if STEP_CYCLES:
        # cycles counted from half an output period before the first output edge of the window
        anchor = out_rise[out_rise >= start][0] - T_OUT / 2
        before = WINDOW_CYCLES + 1
        response = measure.step_response_ps(out_rise, T_REF, M, anchor + before * T_REF, before, STEP_CYCLES)
        found.update({f"step_phase_ps_{cycle + 1}": float(value) for cycle, value in enumerate(response)})
    return found


def max_step(steps):
    """The largest whole half picosecond that gives at least steps an output period."""
    return np.floor(T_OUT / steps / 0.5e-12) * 0.5e-12


class Clock:
    """Simulator CPU of the children, by part of the bench."""

    def __init__(self):
        self.mark = self.total()
        self.parts = {}

    @staticmethod
    def total():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def lap(self, name):
        now = self.total()
        self.parts[name] = now - self.mark
        self.mark = now


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--transistors", help="development: comma list of leaves as transistors, others behavioural")
    parser.add_argument("--corner", help="a corner of the limits file when signoff does not give one")
    parser.add_argument("--work", help="development: run folder")
    parser.add_argument("--stop-after", choices=["blocks", "settle", "trim"], help="development: end after a part")
    parser.add_argument("--codes", help="development: band,trim,vctrl for the transistor run alone")
    parser.add_argument("--settle-model", action="store_true",
                        help="development: settling run with the inner VCDL cells as the fitted model cell")
    parser.add_argument("--steps", type=int, default=LOOP_STEPS, help="development: steps an output period")
    args = parser.parse_args()

    corner = Corner.named(args.corner) if args.corner else Corner.from_signoff()
    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or f"build/loop/{corner.name}")
    work.mkdir(parents=True, exist_ok=True)
    netlist = mixed_netlist(args.transistors.split(",")) if args.transistors is not None else leaf_netlist()
    netlist = without_self_heating(netlist)
    clock = Clock()
    failures = []

    def log(text):
        print(text, flush=True)

    def show(found):
        for name, value in found.items():
            log(f"{name} = {value:.6g}")

    bias = bias_pins(corner, netlist, work / "bias")
    if args.codes:
        band, trim, v_settled = (float(value) for value in args.codes.split(","))
        band, trim = int(band), int(trim)
    else:
        # BLOCK RUNS
        # The delay goes as 1/(BAND_BASE + band) at vmid, so one run at mid band predicts the band nearest to T_ref.
        probe = vcdl_run(corner, netlist, work / "band8", 8, 0.6, bias)
        band = min(max(int(round(probe * (BAND_BASE + 8) / T_REF - BAND_BASE)), 0), 15)
        log(f"block run: VCDL {probe * 1e12:.1f} ps at band 8 and vmid, band {band}")
        d_mid = probe if band == 8 else vcdl_run(corner, netlist, work / "vmid", band, 0.6, bias)
        # second point from the tail law's 0.6 per volt, at least 20 mV away
        v_near = 0.6 + (d_mid / T_REF - 1) / 0.6
        v_near = 0.6 + np.copysign(max(abs(v_near - 0.6), 0.02), v_near - 0.6)
        d_near = vcdl_run(corner, netlist, work / "vnear", band, v_near, bias)
        gain = (d_mid - d_near) / (v_near - 0.6)
        if gain <= 0:
            raise SimError(f"the VCDL does not speed up with vctrl: {gain * 1e12:.0f} ps/V")
        v_estimate = v_near + (d_near - T_REF) / gain
        log(f"block run: VCDL {d_mid * 1e12:.1f} ps at 0.6 V and {d_near * 1e12:.1f} ps at {v_near:.4f} V, "
            f"gain {gain * 1e12:.0f} ps/V, lock estimate {v_estimate:.4f} V")

        # MODEL CELL FIT
        cnode, model_gain = None, gain
        if args.settle_model:
            # The node capacitance of the model cell is set so that the VCDL with model inner cells gives T_ref at the
            # lock estimate, as the transistor VCDL does there.
            trials = [vcdl_run(corner, netlist, work / f"model{index}", band, v_estimate, bias, cnode)
                      for index, cnode in enumerate(MODEL_CNODE)]
            slope = (trials[1] - trials[0]) / (MODEL_CNODE[1] - MODEL_CNODE[0])
            if slope <= 0:
                raise SimError("the model cell's delay does not grow with its node capacitance")
            cnode = MODEL_CNODE[0] + (T_REF - trials[0]) / slope
            model_near = vcdl_run(corner, netlist, work / "model_near", band, v_near, bias, cnode)
            model_gain = (T_REF - model_near) / (v_near - v_estimate)
            log(f"model cell: node {cnode * 1e15:.2f} fF, VCDL {model_near * 1e12:.1f} ps at {v_near:.4f} V against "
                f"{d_near * 1e12:.1f} ps on transistors, gain {model_gain * 1e12:.0f} ps/V against "
                f"{gain * 1e12:.0f} ps/V")
        clock.lap("block")
        show({"band": band, "vcdl_gain_ps_per_v": gain * 1e12, "vctrl_estimate_v": v_estimate})
        if cnode is not None:
            show({"model_cnode_ff": cnode * 1e15, "model_gain_ps_per_v": model_gain * 1e12})
        if args.stop_after == "blocks":
            return

        # SETTLING RUN
        # Started with the VCDL 30 ps slow, vctrl below lock, so the pump must raise vctrl.
        vstart = v_estimate - SETTLE_START / model_gain
        if cnode is None:
            log(f"settling run: every VCDL cell on transistors, {SETTLE_CYCLES} cycles from {vstart:.4f} V (about "
                f"9 s of CPU a nanosecond at typical; the model cell deck stopped on its time step at the fast corner)")
        else:
            log(f"settling run: {len(MODEL_CELLS)} inner VCDL cells as the model cell fitted above, because with "
                f"every cell on transistors the run takes about 9 s of CPU a nanosecond; {SETTLE_CYCLES} cycles from "
                f"{vstart:.4f} V")
        errors, vctrl = settle_run(corner, netlist, work / "settle", band, vstart, SETTLE_CYCLES, bias, cnode)
        errors_ps = errors * 1e12
        log("settling run: VCDL error per cycle (ps) " + " ".join(f"{e:.2f}" for e in errors_ps))
        log("settling run: vctrl per cycle (V) " + " ".join(f"{v:.5f}" for v in vctrl))
        try:
            fit = measure.settle_check(errors_ps[SETTLE_SKIP:], SETTLE_TOLERANCE, SETTLE_DROP)
        except measure.MeasureError as error:
            failures.append(f"no settling fit: {error}")
            fit = {"asymptote": float("nan"), "ratio": float("nan"), "spread": float("nan"), "rms": float("nan"),
                   "remaining": float("nan"), "settled": False}
        # An unsettled fit extrapolates badly, so the later runs then start from the last cycle instead, and the
        # bench fails at its end with every figure printed.
        settled_error = fit["asymptote"] if fit["settled"] else errors_ps[-1]
        if cnode is None:
            v_settled = (measure.asymptote_at_ratio(vctrl[SETTLE_SKIP:], fit["ratio"]) if fit["settled"]
                         else vctrl[-1])
        else:
            # the model's delay matches only at the lock estimate, so the transistor VCDL's gain maps the delay
            v_settled = v_estimate - settled_error * 1e-12 / gain
        clock.lap("settle")
        log(f"settling criterion: the asymptotes of the fits with the last 0 to {SETTLE_DROP} cycles left off lie "
            f"within {SETTLE_TOLERANCE} ps, and the fit's rms residual is under {SETTLE_TOLERANCE} ps")
        show({"settle_error_start_ps": errors_ps[0], "settle_asymptote_ps": fit["asymptote"],
              "settle_ratio": fit["ratio"], "settle_cycles": SETTLE_CYCLES, "settle_spread_ps": fit["spread"],
              "settle_rms_ps": fit["rms"], "settle_remaining_ps": fit["remaining"],
              "settle_error_end_ps": errors_ps[-1], "vctrl_last_v": vctrl[-1], "vctrl_settled_v": v_settled})
        if not fit["settled"]:
            failures.append(f"the settling run did not settle in {SETTLE_CYCLES} cycles (asymptote spread "
                            f"{fit['spread']:.2f} ps, rms {fit['rms']:.2f} ps)")
        if args.stop_after == "settle":
            return

        # TRIM SEARCH
        freqs = [ring_run(corner, netlist, work / f"ring{code}", band, code, v_settled, bias) for code in TRIM_CODES]
        trim, windows = measure.trim_search(TRIM_CODES, freqs, F_REF, M)
        step = (freqs[1] / freqs[0]) ** (1 / (TRIM_CODES[1] - TRIM_CODES[0])) - 1
        clock.lap("trim")
        log("trim search: " + ", ".join(f"code {code} count {count}/{target:g}" for code, count, target in windows))
        show({f"ring_ghz_trim{code}": freq / 1e9 for code, freq in zip(TRIM_CODES, freqs)})
        show({"trim_step_pct": step * 100, "trim": trim})
        if args.stop_after == "trim":
            return


    # TRANSISTOR RUN

    # the reference steps at the edge after the window's last
    step_edge = PULL_IN + WINDOW_CYCLES + 1
    cycles = step_edge + STEP_CYCLES
    tstop = REF_DELAY + (cycles + 0.75) * T_REF
    pins = loop_pins(corner, netlist, work / "loop", band, trim, v_settled, bias)
    folder = work / "loop"
    attempt(folder, lambda options: prepare(
        folder, "Abitone closed loop", corner,
        loop_body(corner, band, trim, v_settled, pins, cycles, step_edge, tstop, max_step(args.steps), options,
                  "loop.txt"),
        netlist, levels=LEVELS, stdcells=True))
    found = loop_figures(corner, folder / "loop.txt", PULL_IN)
    clock.lap("transistor")
    show(found)
    show({f"cpu_{name}_s": value for name, value in clock.parts.items()})
    show({"cpu_s": sum(clock.parts.values())})
    if abs(found["vctrl_change_mv"]) > VCTRL_GUARD * 1e3:
        failures.append(f"vctrl moved by {found['vctrl_change_mv']:+.2f} mV over the window, more than "
                        f"{VCTRL_GUARD * 1e3:g} mV, so the transistor run did not start from the settled state")
    if failures:
        raise SimError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (SimError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"loop bench failed after {Clock.total():.0f} s of simulator CPU: {error}", file=sys.stderr)
        sys.exit(1)
