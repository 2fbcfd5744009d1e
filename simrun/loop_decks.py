import re
import resource
from pathlib import Path

import numpy as np

import measure
from .spice import ROOT, SimError, bits, prepare, run
from .vcdl import netlist as vcdl_netlist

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

MODEL_CELLS = tuple(range(2, 29)) + tuple(range(31, 35))   # the rest drive or feed a tap selector
RING_TIME = 5e-9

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
    return [vcdl_netlist("vcdl_model", MODEL_CELLS, f"cnode={cnode:.5g}"),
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


def settle_errors(path, count=None):
    """VCDL error and vctrl at each D0 edge of the settling run whose tap 36 edge the data hold."""
    t, (d0, c36, vctrl) = columns(path, 3)
    d0_rise = measure.crossings(t, d0, 0.0)
    d0_rise = d0_rise[d0_rise > DLL_RELEASE]
    complete = int(np.sum(d0_rise + T_REF * 1.25 < t[-1]))
    if count is not None:
        complete = min(complete, count)
    if complete < 1:
        raise SimError(f"{path}: no complete VCDL cycle")
    errors = measure.delay_errors(d0_rise, measure.crossings(t, c36, 0.0), T_REF, 0, complete)
    return errors, np.interp(d0_rise[:complete], t, vctrl)


def checkpoint_time(cycles):
    """A time by which the tap edge of cycle cycles - 1 is through."""
    return REF_DELAY + (cycles + 0.5) * T_REF


def gate_lines(gate, checkpoints):
    """Control lines that stop the run at each checkpoint and resume it while the gate script says so.

    The gate writes a one-point raw file whose vector going is 1 to go on and next the next stop time.
    """
    return [f"stop when time > {checkpoints[0]:.6g}",
            "{analysis}",
            "set going = 1",
            "while $going > 0.5",
            "wrdata settle.txt v(d0_p)-v(d0_n) v(c36_p)-v(c36_n) v(vctrl)",
            f"shell {gate}",
            "load gate.raw",
            'set going = "$&going"',
            'set next = "$&next"',
            "destroy",
            "setplot tran1",
            "if $going > 0.5",
            "delete all",
            "stop when time > $next",
            "resume",
            "end",
            "end"]


def settle_run(corner, netlist, folder, band, vstart, cycles, bias, gate, first_check, cnode=None):
    """The DLL closed with the ring held still, stopped by the gate script once it is settled; per-cycle VCDL error
    and vctrl at each D0 edge. With cnode the inner VCDL cells are the fitted model cell."""
    folder = Path(folder)
    pins = settle_pins(corner, netlist, folder, band, vstart, bias, cnode)
    tstop = checkpoint_time(cycles) + 0.1e-9
    body = (supply_lines(corner) + ["* REFERENCE"] + reference_lines(corner, cycles + 2)
            + code_lines(corner, band, 16) + release_lines(corner) + bias_lines() + vcdl_lines(corner.vdd, cnode)
            + ["* PFD, PUMP AND FILTER",
               "Xpfd refc fb dll_en up dn vdd 0 pfd",
               "Xcp up dn dll_en vctrl vmid icp vdd 0 charge_pump",
               "Xlf vctrl 0 loop_filter",
               "Xmon vctrl vhi vlo vctrl_high vctrl_low vdd 0 vctrl_monitor",
               "* PRESET", f".ic v(vctrl)={vstart}"] + pins)
    saves = ["v(d0_p)", "v(d0_n)", "v(c36_p)", "v(c36_n)", "v(vctrl)"]
    body += [".options method=trap {options}", ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames", "save " + " ".join(saves)]
    body += gate_lines(gate, [checkpoint_time(first_check)])
    body += ["rusage time totiter traniter tranpoints trantime", ".endc"]
    text = "\n".join(body).replace("{analysis}", f"tran 1p {tstop:.6g} 0 {COARSE_STEP}")
    for name in ("settle.txt", "gate.raw"):
        (folder / name).unlink(missing_ok=True)
    attempt(folder, lambda options: prepare(folder, "Abitone settling run", corner, text.replace("{options}", options),
                                            netlist, levels=VCDL_LEVELS, stdcells=True))
    return settle_errors(folder / "settle.txt", cycles)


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


def loop_body(corner, band, trim, vctrl0, pins, cycles, step_at, step, tstop, max_step, options, data):
    lines = supply_lines(corner) + ["* REFERENCE"] + reference_lines(corner, cycles + 2, step_at, step)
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


def loop_figures(corner, path, first, window, after):
    """Figures of the window reference cycles from reference edge first, and the output phase in the after cycles
    that follow the reference step at the next edge but one."""
    t, (ref, out, d0, c36, vctrl, ivcc, ivdd) = columns(path, 7)
    ref_rise = measure.crossings(t, ref, 0.0)
    out_rise = measure.crossings(t, out, 0.0)
    d0_rise = measure.crossings(t, d0, 0.0)
    if len(ref_rise) < first + window + 1:
        raise SimError(f"{len(ref_rise)} reference edges, need {first + window + 1}")
    start, stop = ref_rise[first], ref_rise[first + window]
    first_d0 = int(np.sum(d0_rise < start))
    errors = measure.delay_errors(d0_rise, measure.crossings(t, c36, 0.0), T_REF, first_d0, window)
    sampled = np.interp(d0_rise[first_d0:first_d0 + window + 1], t, vctrl)
    found = {
        "freq_error_ppm": measure.freq_error_ppm(out_rise, ref_rise, M, T_REF, first),
        "output_edges": float(np.sum((out_rise >= start) & (out_rise < stop))),
        "spur_dbc": measure.spur_dbc(t, out, T_REF, M, start),
        "dj_pp_ps": measure.dj_pp_ps(out_rise, T_REF, M, start, stop),
        "power_mw": measure.power_mw(t, {"vcc": (corner.vcc, ivcc), "vdd": (corner.vdd, ivdd)}, start, stop),
        "vcdl_error_mean_ps": float(np.mean(errors)) * 1e12,
        "vcdl_error_start_ps": float(errors[0]) * 1e12,
        "vcdl_error_end_ps": float(errors[-1]) * 1e12,
        "vctrl_window_start_v": float(sampled[0]),
        "vctrl_change_mv": float(sampled[-1] - sampled[0]) * 1e3,
    }
    # cycles counted from half an output period before the first output edge of the window
    anchor = out_rise[out_rise >= start][0] - T_OUT / 2
    before = window + 1
    response = measure.step_response_ps(out_rise, T_REF, M, anchor + before * T_REF, before, after)
    return found, response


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
