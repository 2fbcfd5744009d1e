#!/usr/bin/env python3
import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure  # noqa: E402
from simrun.spice import BAND_BASE, Corner, SimError, leaf_netlist, prepare, run, without_self_heating  # noqa: E402

CELLS = ["delay_cell", "replica_bias", "tail_dac", "ptat_bias", "tap_dummy", "output_buffer", "cml_divider"]
VLOW, VMID, VHIGH = 0.35, 0.6, 0.85
BANDS = range(16)
TRIM_MID = 16
DELAY_3G0 = 55.6e-12
DELAY_2G5 = 66.7e-12
TEMPS = (-40, 27, 125)
LOCK_SPAN = 0.05             # vctrl either side of the lock estimate
TMAX = 5e-12
MAP_ERROR_LIMIT = 1.0        # %, map against a direct run at the corner's own temperature

# Operating-point attempts in a fixed order, each rerunning only what the earlier ones left out. The bias, DAC and cells
# together reach NaN from a cold start at some codes. Node sets from a start point let Newton converge at once at the
# fast corner (53 iterations) but not at typical or slow, where gmin stepping with them is slow because KLU slows every
# iteration with node sets (14 against 10 s an operating point at typical). So the first attempt is Newton alone from
# node sets, which fails within about 2 s a job (a new setting runs one job first, so at typical and slow it fails only
# there), and the second gmin stepping without node sets but with a 1e12 shunt on every node, without which KLU missed
# three operating points. The shunt loads the 10 uA mirrors a thousandth as much as the 1e9 that moved the swing
# reference by 1 mV. The sparse solver reached one fast-corner lock run that KLU missed.
LADDER = [("gmin=1e-10 klu gminsteps=0 srcsteps=0", True), ("gmin=1e-10 klu rshunt=1e12", False),
          ("gmin=1e-10 klu", True), ("gmin=1e-10", False), ("gmin=1e-9 klu", False), ("gmin=1e-9 klu", True)]
DC_LADDER = [("gmin=1e-10 klu", True), ("gmin=1e-10 klu", False), ("gmin=1e-9 klu", True), ("gmin=1e-9 klu", False)]

# CURRENT MAP
# The cell delay and the ring period depend on band and vctrl only through the line currents, so a DC sweep of
# the DAC at every code gives the currents and a few transient runs across the corner's range give delay and period
# against current. The map runs are the codes whose currents lie nearest to equal ratios from the lowest to the
# highest.
MAP_RUNS = 8

# RUN LENGTHS
# After the start kick the ring's period settles in about 1 ns, then creeps by about 0.1 % over the next 5 ns while
# its replica follows the oscillating load. Map runs read it from 1.2 ns, lock runs from 5 ns.
CHAIN_STOP = 1.2e-9          # the rising source edge through cell 4 at the slowest code (0.91 ns at slow)
# Chain runs are near 55.6 ps a cell, where the edge leaves cell 4 by 0.4 ns. They stop early, since the chain is
# static after its edge and the run's time points up to the stop do not depend on it.
CHAIN_RUN_STOP = 0.8e-9
MAP_STOP = 5e-9              # two ring periods after 1.2 ns at band 0 and 0.35 V (1.0 GHz at slow)
MAP_RING_FROM = 1.2e-9
LOCK_STOP = 8e-9
LOCK_RING_FROM = 5e-9

# LINE LOADS
LINE_UNITS = 43              # VCDL line units of the top cell that are not in the bench
LOAD_GATES = 82              # their hv PMOS loads on the VCDL load line
AUX_UNITS = 35

# BAND LAW

# MEASURED CELLS
# VCDL cell 3 and the three ring stages: inputs, outputs, subcircuit, static steering levels and tail line.
RULE_CELLS = {
    "c3": ("c2_p", "c2_n", "c3_p", "c3_n", "xc3", "soff", "son", "tail_line"),
    "r0": ("n2_n", "n2_p", "n0_p", "n0_n", "xring.x0", "soff_r", "son_r", "ring_line"),
    "r1": ("n0_p", "n0_n", "n1_p", "n1_n", "xring.x1", "soff_r", "son_r", "ring_line"),
    "r2": ("n1_p", "n1_n", "n2_p", "n2_n", "xring.x2", "soff_r", "son_r", "ring_line"),
}
INNER = ("emit", "inject", "common", "degen")

# The static chain holds one device of each pair at full power from the operating point on, where a clocked VCDL
# toggles it every nanosecond, so its self-heating is an upper bound (design notes, npn13G2 self-heating).
SELF_HEATING = ("delay_cell", "tap_dummy", "output_buffer", "cml_divider")


class Run:
    def __init__(self, band, vctrl, temp, stop):
        self.band, self.vctrl, self.temp, self.stop = band, vctrl, temp, stop
        # a chain run ends before the ring is read, so its deck carries the ring as tail units
        self.ring = stop > CHAIN_STOP


class StartPoint:
    """Node sets from one operating point, computed when a ladder step first asks for them."""

    def __init__(self, corner, netlist, folder):
        self.corner, self.netlist, self.folder = corner, netlist, folder
        self.found = None

    def pairs(self):
        if self.found is None:
            seed = (8, VMID, self.corner.temp)
            self.found = attempt(self.corner, self.netlist, self.folder, "Delay cell bench, start point", [seed],
                                 seed_script, seed_collect)[seed]
        return self.found


def code_lines(name, width, vdd, fixed=None):
    """Code inputs through 1 kOhm, each bit from .param NAME unless the code is fixed."""
    lines = []
    for bit in range(width):
        if fixed is None:
            level = f"{{{vdd}*(floor({name}/{2 ** bit})-2*floor({name}/{2 ** (bit + 1)}))}}"
        else:
            level = vdd if (fixed >> bit) & 1 else 0.0
        lines += [f"V{name}{bit} {name}{bit}_s 0 {level}", f"R{name}{bit} {name}{bit}_s {name}{bit} 1k"]
    return lines


def saved_vectors(ring=True):
    nodes = ["c2_p", "c2_n", "c4_p", "c4_n"] + (["n0_p", "n0_n"] if ring else ["ring_line"])
    for name, (in_p, in_n, out_p, out_n, prefix, off, on, tail) in RULE_CELLS.items():
        if ring or not name.startswith("r"):
            nodes += [in_p, in_n, out_p, out_n, off, on, tail] + [f"{prefix}.{inner}" for inner in INNER]
    return [f"v({node})" for node in dict.fromkeys(nodes)] + ["i(vprobe)"]


def ring_units(ring_cells):
    """Tail units for the buffer and divider on the aux line and for ring cells (and replica) on the ring line."""
    return [f"XQaux col aux_line aux_e 0 npn13G2 Nx=1 m={AUX_UNITS}",
            f"XRaux aux_e 0 0 rppd w=1u l=3.6u m={AUX_UNITS}",
            f"XQring col ring_line ring_e 0 npn13G2 Nx=1 m={ring_cells}",
            f"XRring ring_e 0 0 rppd w=1u l=3.6u m={ring_cells}"]


def circuit(corner, options, cells=True, nodesets=(), ring=True):
    """Bias and DAC with their line loads; with cells, the replicas, a VCDL chain and a ring as well.

    Without the ring its cells and loads are tail units on their lines, as in the DC deck.
    """
    high, low = corner.vcc, corner.vcc - 0.3
    lines = ["* SUPPLIES", f"Vvcc vcc 0 {corner.vcc}", f"Vvdd vdd 0 {corner.vdd}",
             f".param band=0 vc={VMID}", "Vvc vctrl 0 {vc}",
             "* CODES"]
    lines += code_lines("band", 4, corner.vdd) + code_lines("trim", 5, corner.vdd, TRIM_MID)
    lines += [
        "* BIAS AND DAC",
        "Xbias iu icp vmid vlo vhi swref vcc vdd 0 ptat_bias",
        "XMcp icp icp 0 0 sg13_lv_nmos w=8u l=2u ng=1 m=2",
        "Xdac band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 vctrl iu tail_line ring_line aux_line tail_feed ring_feed"
              " vcc vdd 0"
        " tail_dac",
        "* LINE LOADS",
        # collectors of the units not in the deck at a delay cell's common node
        "Vcol col 0 0.8",
        "Vprobe col probe_c 0",
        "XQprobe probe_c tail_line probe_e 0 npn13G2 Nx=1",
        "XRprobe probe_e 0 0 rppd w=1u l=3.6u"]
    # the DC deck stands a unit in for each replica and cell
    vcdl_units = LINE_UNITS - 1 + (0 if cells else 6)
    lines += [f"XQline col tail_line line_e 0 npn13G2 Nx=1 m={vcdl_units}",
              f"XRline line_e 0 0 rppd w=1u l=3.6u m={vcdl_units}"]
    if not cells:
        lines += ring_units(4)
        return lines + list(nodesets) + [f".options method=trap {options}"]
    lines += [
        f"XMgates vcc load_v vcc vcc sg13_hv_pmos w=9u l=0.4u ng=6 m={LOAD_GATES}",
        "* REPLICAS",
        "Xrepv tail_line tail_feed load_v son soff swref vcc 0 replica_bias",
        "Xrepr ring_line ring_feed load_r son_r soff_r swref vcc 0 replica_bias",
        "* REFERENCE",
        f"Vsrc_p src_p 0 pulse({low} {high} 50p 50p 50p 2n 4n)",
        f"Vsrc_n src_n 0 pulse({high} {low} 50p 50p 50p 2n 4n)",
        "Rsrc_p src_p c0_p 50",
        "Rsrc_n src_n c0_n 50",
        "* VCDL CHAIN",
    ]
    for k in range(1, 6):
        lines += [f"Xc{k} c{k - 1}_p c{k - 1}_n c{k}_p c{k}_n soff son tail_line load_v vcc 0 delay_cell",
                  f"Xtd{k} c{k}_p c{k}_n vcc 0 tap_dummy",
                  f"Cwc{k}p c{k}_p 0 5f", f"Cwc{k}n c{k}_n 0 5f"]
    if not ring:
        lines += ["* RING AND ITS LOADS AS TAIL UNITS"] + ring_units(3)
        return lines + list(nodesets) + [f".options method=trap {options}"]
    lines += ["* RING",
              "Xring soff_r son_r n0_p n0_n n1_p n1_n n2_p n2_n ring_line load_r son_r soff_r vcc 0 ring",
              f".ic v(n0_p)={high} v(n0_n)={low}",
              "* RING LOADS",
              # as in the top cell, where the buffer and divider are the aux line's units
              "Xbuf n0_p n0_n out_p out_n aux_line vcc 0 output_buffer",
              "Cop out_p 0 200f", "Con out_n 0 200f",
              "Xdiv n1_p n1_n dv_p dv_n aux_line vcc 0 cml_divider",
              "Xtr2 n2_p n2_n vcc 0 tap_dummy",
              # the level shifter's input; unequal, as in the divider bench, so that the divider starts
              "Cdvp dv_p 0 5f", "Cdvn dv_n 0 6f"]
    return lines + list(nodesets) + [f".options method=trap {options}"]


def start(band, vctrl, temp):
    # reset starts each operating point afresh; one started from the last run's end state can run to NaN
    return [f"alterparam band={band}", f"alterparam vc={vctrl:.6f}", "reset", f"option temp={temp}"]


def attempt(corner, netlist, folder, title, jobs, script, collect, cells=True, start_point=None, ring=True,
            settings=LADDER, dropped=None, proven=None):
    """Run jobs in one deck, then rerun the ones without a result with the next setting of the ladder.

    A setting that gives no result for any of several jobs goes into dropped, which later decks leave out. With
    proven given, a setting not yet in it first runs one job alone, and a failure there drops it at once.
    """
    results, waiting = {}, list(jobs)
    dropped = set() if dropped is None else dropped
    ladder = [(options, use) for options, use in settings if (start_point or not use) and (options, use) not in dropped]
    for step, setting in enumerate(ladder):
        place = Path(folder) / f"try{step}"
        if proven is not None and setting not in proven and len(waiting) > 1:
            # a failed operating point costs about 2 s a job, and a setting that fails at a corner fails most jobs
            first = run_setting(corner, netlist, Path(folder) / f"try{step}probe", title, waiting[:1], script, collect,
                                setting, cells, start_point, ring)
            if not first:
                dropped.add(setting)
                continue
            proven.add(setting)
            results.update(first)
            waiting = waiting[1:]
        found = run_setting(corner, netlist, place, title, waiting, script, collect, setting, cells, start_point, ring)
        results.update(found)
        if len(waiting) > 1 and not found:
            dropped.add(setting)
        waiting = [key for key in waiting if key not in results]
        if not waiting:
            return results
    raise SimError(f"{folder}: no result with any setting for {waiting}")


def run_setting(corner, netlist, place, title, keys, script, collect, setting, cells, start_point, ring):
    """One deck of the jobs keys with one setting of the ladder; the results that it gave."""
    options, use = setting
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for key in keys:
        lines += script(key)
    sets = nodeset_lines(start_point.pairs(), cells, ring) if use else []
    # the bench's own units too: with self-heating in them the operating point moved with the netlist order
    body = without_self_heating("\n".join(circuit(corner, options, cells, sets, ring) + lines + [".endc"]))
    # a failed run is only known by its missing result, which the next setting retries
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        run(prepare(place, title, corner, body, netlist, levels=["ring"]))
    except SimError:
        pass
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{place}: {len(keys)} jobs, {spent:.1f} s", file=sys.stderr, flush=True)
    found = {}
    for key in keys:
        value = collect(place, key)
        if value is not None:
            found[key] = value
    return found


# START POINT

def seed_script(key):
    band, vctrl, temp = key
    return start(band, vctrl, temp) + ["op", "print all", "destroy all"]


def seed_collect(place, key):
    # KLU takes no node set on a node that only rppd terminals or a source touch
    skip = {"vcc", "vdd", "vctrl", "col", "src_p", "src_n", "vmid", "vlo", "vhi"}
    pairs = []
    for line in (place / "ngspice.log").read_text().splitlines():
        match = re.match(r"^([a-z0-9_.]+) = ([-+0-9.e]+)$", line.strip())
        if not match:
            continue
        node = match.group(1)
        if node in skip or node.endswith("_s") or node.split(".")[-1] in ("t", "s1", "dt", "1"):
            continue
        # node sets inside the ring's loads ran the transient out of memory with KLU
        if node.startswith(("xbuf.", "xdiv.")):
            continue
        pairs.append((node, f"v({node})={float(match.group(2)):.6g}"))
    if len(pairs) < 100:
        return None
    return pairs


def nodeset_lines(pairs, cells=True, ring=True):
    # the DC deck has no chain, ring or reference, and a chain deck no ring
    if not cells:
        pairs = [(node, text) for node, text in pairs
                 if not re.match(r"^(c\d_|n\d_|src_|xc\d|xtd\d|xtr\d|xring|xrep|xbuf|xdiv|out_|dv_|load_|son|soff)",
                                 node)]
    elif not ring:
        # without the ring's steering bases soff_r touches only rppd terminals
        pairs = [(node, text) for node, text in pairs
                 if not re.match(r"^(n\d_|xtr\d|xring|xbuf|xdiv|out_|dv_|soff_r$)", node)]
    texts = [text for _, text in pairs]
    return [".nodeset " + " ".join(texts[k:k + 8]) for k in range(0, len(texts), 8)]


# DC SWEEP OF THE CODES

def dc_script(key):
    band, temp = key
    return start(band, VMID, temp) + dc_sweep(band, temp)


def code_script(vdd):
    """dc_script for a deck of codes at its own temperature, with the band bits set by alter and no reset.

    Each sweep then starts from the state that the last one left, which took the 16 codes from 33 to 21 s at slow
    with equal results. A transient's end state is no such start (start).
    """
    def script(key):
        band, temp = key
        bits = [f"alter vband{bit} dc={vdd if (band >> bit) & 1 else 0.0}" for bit in range(4)]
        return bits + [f"alter vvc dc={VMID}", f"option temp={temp}"] + dc_sweep(band, temp)
    return script


def dc_sweep(band, temp):
    return [f"dc vvc {VLOW} {VHIGH} {VMID - VLOW}",
            "let line = i(vprobe)", "let ring = v(ring_line)",
            "let l0 = line[0]", "let l1 = line[1]", "let l2 = line[2]",
            "let r0 = ring[0]", "let r1 = ring[1]", "let r2 = ring[2]",
            f"echo dc {band} {temp} $&l0 $&l1 $&l2 $&r0 $&r1 $&r2",
            "destroy all"]


def dc_collect(place, key):
    band, temp = key
    log = (place / "ngspice.log").read_text()
    match = re.search(rf"^dc {band} {temp} (.+)$", log, re.M)
    if not match:
        return None
    values = [float(x) for x in match.group(1).split()]
    if len(values) != 6 or not all(np.isfinite(values)) or min(values) <= 0:
        raise SimError(f"{place}: garbled DC result for band {band}: {match.group(1)}")
    return {"line": dict(zip((VLOW, VMID, VHIGH), values[:3])), "ring": dict(zip((VLOW, VMID, VHIGH), values[3:]))}


# TRANSIENT RUNS

def tran_script(runs):
    def script(index):
        job = runs[index]
        return start(job.band, job.vctrl, job.temp) + [
            "save " + " ".join(saved_vectors(job.ring)),
            f"tran 1p {job.stop:.4g} 0 {TMAX:.4g}",
            f"wrdata run{index}.txt " + " ".join(saved_vectors(job.ring)),
            "destroy all"]
    return script


def tran_collect(runs, vcc):
    def collect(place, index):
        path = place / f"run{index}.txt"
        if not path.exists():
            return None
        table = measure.read_wrdata(path)
        if abs(table["time"][-1] - runs[index].stop) > 1e-12:
            return None
        return figures_of_run(table, vcc, runs[index])
    return collect


def differential(table, name):
    return table[f"v({name}_p)"] - table[f"v({name}_n)"]


def figures_of_run(table, vcc, job):
    t = table["time"]

    # CELL DELAY
    # Two cells on the rising edge; cell 1 has shaped the source edge by then.
    first = t < CHAIN_STOP
    start_edge = measure.crossings(t[first], differential(table, "c2")[first], 0.0)
    stop_edge = measure.crossings(t[first], differential(table, "c4")[first], 0.0)
    if len(start_edge) != 1 or len(stop_edge) != 1 or stop_edge[0] < start_edge[0]:
        raise measure.MeasureError(f"{len(start_edge)} and {len(stop_edge)} chain edges, expected one each in order")
    found = {"delay": float(stop_edge[0] - start_edge[0]) / 2,
             "line": float(table["i(vprobe)"][0]), "ring": float(table["v(ring_line)"][0])}

    # RING PERIOD AND DUTY
    if job.stop > CHAIN_STOP:
        ring_from = LOCK_RING_FROM if job.stop >= LOCK_STOP else MAP_RING_FROM
        ring = differential(table, "n0")
        rises = measure.crossings(t, ring, 0.0, True)
        falls = measure.crossings(t, ring, 0.0, False)
        rises = rises[rises > ring_from]
        if len(rises) < 3:
            raise measure.MeasureError(f"{len(rises)} ring edges after {ring_from:g} s, need three")
        period = (rises[-1] - rises[0]) / (len(rises) - 1)
        high = falls[(falls > rises[0]) & (falls < rises[-1])]
        found["period"] = float(period)
        found["duty"] = float(np.mean(((high - rises[0]) % period) / period))

    # DEVICE RULES
    # Every npn13G2 of the cell, ring cells after their start kick, chain cell 3 over the whole run.
    vce, vbc = [], []
    for name, (in_p, in_n, out_p, out_n, prefix, off, on, line) in RULE_CELLS.items():
        if name.startswith("r") and not job.ring:
            continue
        after = t > (MAP_RING_FROM if name.startswith("r") else 0.0)
        if not after.any():
            continue
        node = {key: table[f"v({prefix}.{key})"][after] for key in INNER}
        node.update({key: table[f"v({key})"][after] for key in (in_p, in_n, out_p, out_n, off, on, line)})
        worst = device_rules(node, vcc, (in_p, in_n, out_p, out_n, off, on, line))
        vce.append(worst[0])
        vbc.append(worst[1])
    found["vce"] = max(vce)
    found["vbc"] = max(vbc)
    return found


def device_rules(node, vcc, names):
    """Worst collector-emitter and forward collector-base voltage over the eight npn13G2 of one delay cell.

    node maps the cell's inner nodes (INNER) and its ports, named by names, to voltage arrays.
    """
    in_p, in_n, out_p, out_n, off, on, line = (node[name] for name in names)
    emit, inject, common, degen = (node[key] for key in INNER)
    supply = np.full(len(emit), vcc)
    # collector, base, emitter
    devices = [(out_n, in_p, emit), (out_p, in_n, emit),                       # signal pair
               (out_n, supply, inject), (out_p, supply, supply),               # injection pair
               (inject, off, common), (emit, off, common), (emit, on, common),  # steering
               (common, line, degen)]                                          # tail unit
    if not all(np.all(np.isfinite(terminal)) for device in devices for terminal in device):
        raise measure.MeasureError("device voltages are not finite")
    vce = max(float(np.max(c - e)) for c, b, e in devices)
    vbc = max(float(np.max(b - c)) for c, b, e in devices)
    return vce, vbc


def heating_cells(netlist, heating):
    """selft=0 on every npn13G2 outside the subcircuits named in heating."""
    parts, inside = [], None
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower()
        parts.append(line if inside in heating else without_self_heating(line).rstrip("\n"))
        if words and words[0].lower() == ".ends":
            inside = None
    return "\n".join(parts) + "\n"


# MAPS

def mapped(points, current):
    """Quadratic in log-log through the three map points nearest to current (or line voltage)."""
    x = np.log([p[0] for p in points])
    y = np.log([p[1] for p in points])
    order = np.argsort(x)
    x, y = x[order], y[order]
    where = np.log(current)
    if where < x[0] - 1e-3 or where > x[-1] + 1e-3:
        raise SimError(f"{current:.4g} lies outside the map ({np.exp(x[0]):.4g} to {np.exp(x[-1]):.4g})")
    nearest = np.sort(np.argsort(np.abs(x - where))[:3])
    return float(np.exp(np.polyval(np.polyfit(x[nearest], y[nearest], 2), where)))


def band_figures(delay):
    """Overlap of adjacent bands and room at the two lock delays, on the VCDL cell delay."""
    fast = np.array([delay[b, VHIGH] for b in BANDS])
    slow = np.array([delay[b, VLOW] for b in BANDS])
    span = slow - fast
    overlap = []
    for b in BANDS[:-1]:
        shared = min(slow[b], slow[b + 1]) - max(fast[b], fast[b + 1])
        overlap.append(100 * shared / max(span[b], span[b + 1]))
    reach = {}
    for label, target in (("2g5", DELAY_2G5), ("3g0", DELAY_3G0)):
        room = 100 * np.minimum(target - fast, slow - target) / target
        best = int(np.argmax(room))
        reach[label] = (float(room[best]), best)
    mid = np.array([delay[b, VMID] for b in BANDS])
    step = 100 * (mid[:-1] / mid[1:] - 1)
    return min(overlap), int(np.argmin(overlap)), reach, float(step.min()), float(step.max())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="a corner of the limits file when signoff does not give one")
    parser.add_argument("--work", help="run folder")
    parser.add_argument("--self-heating", action="store_true",
                        help="development: delay cells, tap dummies and ring loads keep npn13G2 self-heating")
    args = parser.parse_args()

    corner = Corner.named(args.corner) if args.corner else Corner.from_signoff()
    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or f"build/cell/{corner.name}")
    work.mkdir(parents=True, exist_ok=True)
    # npn13G2 runs with selft=0, as in the loop's decks. The static chain would otherwise hold one device of each
    # pair at full power, where the VCDL toggles it every nanosecond against a thermal time constant of about 5 ns.
    netlist = leaf_netlist(CELLS)
    netlist = heating_cells(netlist, SELF_HEATING) if args.self_heating else without_self_heating(netlist)

    def show(name, value, form=".4g"):
        print(f"{name} = {value:{form}}", flush=True)

    start_point = StartPoint(corner, netlist, work / "start")
    dropped, proven = set(), set()

    def transient(folder, title, runs):
        ring = any(job.ring for job in runs)
        if any(job.ring != ring for job in runs):
            raise SimError(f"{folder}: chain runs and ring runs in one deck")
        found = attempt(corner, netlist, work / folder, title, list(range(len(runs))), tran_script(runs),
                        tran_collect(runs, corner.vcc), start_point=start_point, ring=ring, dropped=dropped,
                        proven=proven)
        return [found[index] for index in range(len(runs))]

    # LINE CURRENTS AT EVERY CODE
    dc = attempt(corner, netlist, work / "codes", "Delay cell bench, line currents", [(b, corner.temp) for b in BANDS],
                 code_script(corner.vdd), dc_collect, cells=False, start_point=start_point, settings=DC_LADDER)

    # DELAY AND PERIOD AGAINST CURRENT
    codes = [(b, v) for b in BANDS for v in (VLOW, VMID, VHIGH)]
    currents = np.log([dc[b, corner.temp]["line"][v] for b, v in codes])
    targets = np.linspace(currents.min(), currents.max(), MAP_RUNS)
    chosen = [codes[int(np.argmin(np.abs(currents - target)))] for target in targets]
    runs = [Run(b, v, corner.temp, MAP_STOP) for b, v in chosen]
    every = transient("map", "Delay cell bench, map", runs)
    delay_map = [(found["line"], found["delay"]) for found in every]
    period_map = [(found["ring"], found["period"]) for found in every]
    for (b, v), found in zip(chosen, every):
        for key in ("line", "ring"):
            if abs(found[key] / dc[b, corner.temp][key][v] - 1) > 1e-3:
                raise SimError(f"band {b}, vctrl {v}: {key} probe at {found[key]:.5g} in the transient run, "
                               f"{dc[b, corner.temp][key][v]:.5g} in the DC sweep")

    delay = {(b, v): mapped(delay_map, dc[b, corner.temp]["line"][v]) for b in BANDS for v in (VLOW, VMID, VHIGH)}
    overlap, overlap_band, reach, step_min, step_max = band_figures(delay)
    band = min(BANDS, key=lambda b: abs(delay[b, VMID] - DELAY_3G0))
    fine_up = delay[band, VMID] / delay[band, VHIGH] - 1
    fine_down = 1 - delay[band, VMID] / delay[band, VLOW]
    line = dc[band, corner.temp]["line"]
    current_up, current_down = line[VHIGH] / line[VMID] - 1, 1 - line[VLOW] / line[VMID]

    for b in BANDS:
        show(f"delay_ps_band{b}", delay[b, VMID] * 1e12)
    for b in BANDS:
        show(f"ring_ghz_band{b}", 1e-9 / mapped(period_map, dc[b, corner.temp]["ring"][VMID]))
    show("band_overlap_pct", overlap)
    show("band_overlap_lower_band", overlap_band, "d")
    show("band_step_min_pct", step_min)
    show("band_step_max_pct", step_max)
    show("reach_2g5_pct", reach["2g5"][0])
    show("band_2g5", reach["2g5"][1], "d")
    show("reach_3g0_pct", reach["3g0"][0])
    show("band_3g0_best", reach["3g0"][1], "d")
    show("band_3g0", band, "d")
    show("fine_range_pct", 100 * min(fine_up, fine_down))
    show("fine_up_pct", 100 * fine_up)
    show("fine_down_pct", 100 * fine_down)
    show("fine_range_current_pct", 100 * min(current_up, current_down))

    # CODES FOR 55.6 PS AT 27 C
    # The band whose vmid delay is nearest, as the band search rounds. At other corners one chain run at 27 C
    # finds it, since the delay goes nearly as 1/(BAND_BASE + band) at vmid.
    if corner.temp == 27:
        band27 = band
    else:
        probe = transient("band27", "Delay cell bench, band at 27 C", [Run(band, VMID, 27, CHAIN_RUN_STOP)])[0]
        every.append(probe)
        band27 = int(np.clip(round((BAND_BASE + band) * probe["delay"] / DELAY_3G0 - BAND_BASE), 0, 15))
    show("band_27c", band27, "d")

    # VCTRL AT LOCK
    # Two chain runs at each temperature about the corner's estimate; the cell speed is near linear in vctrl.
    speed = 1 / np.array([delay[band27, v] for v in (VLOW, VMID, VHIGH)])
    slope, offset = np.polyfit([VLOW, VMID, VHIGH], speed, 1)
    guess = float(np.clip((1 / DELAY_3G0 - offset) / slope, VLOW + LOCK_SPAN, VHIGH - LOCK_SPAN))
    points = [(temp, guess + side * LOCK_SPAN) for temp in TEMPS for side in (-1, 1)]
    runs = [Run(band27, vctrl, temp, CHAIN_RUN_STOP) for temp, vctrl in points]
    probes = transient("guess", "Delay cell bench, vctrl at lock", runs)
    every += probes
    locks = {}
    for temp in TEMPS:
        (v0, s0), (v1, s1) = [(vctrl, 1 / found["delay"]) for (t, vctrl), found in zip(points, probes) if t == temp]
        if s1 <= s0:
            raise SimError(f"the cell does not speed up with vctrl at {temp} C")
        locks[temp] = float(np.clip(v0 + (1 / DELAY_3G0 - s0) * (v1 - v0) / (s1 - s0), VLOW, VHIGH))

    # RING AGAINST VCDL AT LOCK
    runs = [Run(band27, locks[temp], temp, LOCK_STOP) for temp in TEMPS]
    results = transient("lock", "Delay cell bench, ring at lock", runs)
    every += results
    ratio = {}
    for temp, found in zip(TEMPS, results):
        ratio[temp] = found["period"] / (6 * found["delay"])
        name = f"m{-temp}" if temp < 0 else f"{temp}"
        show(f"vctrl_lock_v_{name}c", locks[temp])
        show(f"delay_lock_ps_{name}c", found["delay"] * 1e12)
        show(f"ring_ghz_lock_{name}c", 1e-9 / found["period"])
        show(f"ring_vcdl_ratio_{name}c", ratio[temp], ".5f")
    here = TEMPS.index(min(TEMPS, key=lambda temp: abs(temp - corner.temp)))
    show("ring_vcdl_ratio", ratio[TEMPS[here]], ".5f")
    show("ring_duty_pct", 100 * results[here]["duty"])
    show("ratio_drift_pct", 100 * (max(ratio.values()) - min(ratio.values())) / ratio[27])

    # MAP CHECK
    # The lock run at the corner's own temperature against the map at its line current.
    direct = results[here]
    error = 100 * (mapped(delay_map, direct["line"]) / direct["delay"] - 1)
    show("map_error_pct", abs(error))
    if abs(error) > MAP_ERROR_LIMIT:
        raise SimError(f"the delay map is {error:.2f} % off a direct run")

    # DEVICE RULES
    show("vce_max_v", max(found["vce"] for found in every))
    show("vbc_forward_max_v", max(found["vbc"] for found in every))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    show("cpu_s", usage.ru_utime + usage.ru_stime, ".0f")


if __name__ == "__main__":
    try:
        main()
    except (SimError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        spent = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cell bench failed after {spent.ru_utime + spent.ru_stime:.0f} s of simulator CPU: {error}",
              file=sys.stderr)
        sys.exit(1)
