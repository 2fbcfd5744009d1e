#!/usr/bin/env python3
"""Random jitter estimate at 3.0 GHz from impulse sensitivity, .noise at the cycle's bias points and the model."""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure as measurement  # noqa: E402
from simrun.loop_decks import Clock  # noqa: E402
from simrun.bench import run_bench  # noqa: E402
from simrun.spice import bits, Corner, SimError, leaf_netlist, prepare, run, without_self_heating  # noqa: E402

F_REF = 500e6
M = 6
F_OUT = M * F_REF
T_OUT = 1 / F_OUT
# 50 points a period, not 200: at typical the kicked run took a quarter of the CPU, and rj_ps moved by 0.04 %, the
# ISF's rms by 0.2 % and the edge fit's residual from 0.9 to 11.7 fs (100 points: 0.05 %, 0.01 % and 2.9 fs).
MAX_STEP = T_OUT / 50
VMID = 0.6
RING_EXPONENT = 0.817        # ring frequency against tail current, cell bench
FINE_SLOPE = 0.6             # relative tail current a volt of vctrl
FREQUENCY_TOLERANCE = 1e-2   # the kicked run's ring against 3.0 GHz, after one step along the tail law

# Probe first, PROBE_OFFSET under the guess, so that the two runs also give the ring's gain against vring.
PROBE_OFFSET = 0.025
PROBE_TIME = 2e-9
LOAD_STEP = 0.01             # on the ring's load gate, for the ring's gain against it

# Kicks of 0.06 fC on n0 shift the ring by about 1 ps, and their phase settles within 0.12 % after two periods.
# The first waits until the ring's period has settled from the start, which the present replica does by 2 ns
# (within 0.01 ps at typical; the first replica rang for about 8 ns). Each comes 3 + 1/KICKS periods after the last,
# so the kicks sweep the cycle once; a period off by 0.2 % only stretches the sweep, where an irrational step left
# clusters with gaps at a rational neighbour. 24 kicks moved rj_ps by 0.01 % and the ISF's rms by 0.5 % from 32.
KICKS = 24
KICK_CURRENT = 20e-6
KICK_EDGE = 1e-12
KICK_FLAT = 2e-12
KICK_CHARGE = KICK_CURRENT * (KICK_FLAT + KICK_EDGE)
FIRST_KICK = 3e-9
KICK_PERIODS = 3
KICK_SKIP = 2.0                  # periods left out after a kick while its amplitude settles
ISF_ORDER = 6
FIT_RESIDUAL_LIMIT = 0.05e-12    # rms of the edge fit
ISF_RESIDUAL_LIMIT = 0.05        # rms misfit of the Fourier series against the rms ISF

BIAS_POINTS = 16             # .noise bias points over one ring cycle
NOISE_SWEEP = "dec 5 1e3 1e10"
WHITE_FREQUENCY = 1e9        # device noise read as white here
VCDL_CELLS = 36
RING_NODES = 3
REFERENCE_FLOOR_DBC = -150.0
PUMP_BALANCE = 5e-6          # the idle pump's net current into vctrl

# Solver settings in order. KLU breaks .noise, so the noise decks skip the settings that use it.
LADDER = ["gmin=1e-10 klu", "gmin=1e-10", "gmin=1e-10 rshunt=1e12"]

# Devices whose noise reaches the differential output through the pair's steering, so its sign follows the
# input difference of the stage they belong to.
STEERED = re.compile(r"\.(xqtail|xqsteer_\w+|xrdegen|xq1t|xr1t|xr1h|xq2t|xr2t|xr2h)$")

MODEL = ROOT / "build/model/abitone_model"


# DECKS

def options_for(noise):
    return [options for options in LADDER if not (noise and "klu" in options)]


def attempt(folder, title, corner, body, netlist, levels=(), stdcells=False, noise=False):
    """Run a deck with each solver setting in turn until one reaches an operating point."""
    errors = []
    for options in options_for(noise):
        deck = prepare(folder, title, corner, body.replace("{options}", options), netlist, levels=levels,
                       stdcells=stdcells)
        try:
            return run(deck)
        except SimError as error:
            text = str(error).lower()
            if "operating point" not in text and "initial timepoint" not in text:
                raise
            errors.append(f"{options}: {error}")
    raise SimError(f"{folder}: no operating point with any setting: " + " | ".join(errors))


def ring_lines(corner, band, trim, vring, source=""):
    """The free-running ring on its own tail DAC and replica, with the output buffer, divider and tap dummy."""
    lines = ["* SUPPLIES", f"Vvcc vcc 0 {corner.vcc}", f"Vvdd vdd 0 {corner.vdd}", f"Vvr vring 0 {vring:.6f}{source}",
             "* CODES"]
    lines += bits("band", band, 4, corner.vdd) + bits("trim", trim, 5, corner.vdd)
    lines += ["* BIAS",
              "Xbias iu icp vmid vlo vhi swref vcc vdd 0 ptat_bias",
              "Xdac band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 vring iu tail_x ring_line aux_line tail_fx ring_feed"
              " vcc vdd 0 tail_dac", "Rtfx vcc tail_fx 5k",
              # the VCDL line carries one tail unit, so its driver sits as in use
              "XQtx tx_c tail_x tx_e 0 npn13G2 Nx=1", "XRtx tx_e 0 0 rppd w=1u l=3.6u", "Rtxc vcc tx_c 5k",
              "Xrepr ring_line ring_feed load_r son_r soff_r swref vcc 0 replica_bias",
              "* LOADS",
              "Xbuf n0_p n0_n out_p out_n aux_line vcc 0 output_buffer", "Cop out_p 0 200f", "Con out_n 0 200f",
              "Xdiv n1_p n1_n dv_p dv_n aux_line vcc 0 cml_divider",
              "Xtd2 n2_p n2_n vcc 0 tap_dummy"]
    return lines


def free_ring(corner, band, trim, vring, load_offset=0.0):
    # Stage 0 takes the replica's steering levels on its injection inputs, as with injection off. The source on the
    # load gate moves the ring's loads alone, for their gain.
    return ring_lines(corner, band, trim, vring) + [
        "* RING", f"Vload load_r load_ring {load_offset:.6f}",
        "Xring soff_r son_r n0_p n0_n n1_p n1_n n2_p n2_n ring_line load_ring son_r soff_r vcc 0 ring"]


SAVED = ["n0_p", "n0_n", "n1_p", "n1_n", "n2_p", "n2_n", "out_p", "out_n", "ring_line", "load_r", "son_r", "soff_r",
         "aux_line"]


def kick_spacing(count, period):
    return (KICK_PERIODS + 1 / count) * period


def kick_times(count, period):
    return [FIRST_KICK + k * kick_spacing(count, period) for k in range(count)]


def kick_source(times):
    """Current pulses into n0_p and out of n0_n, one at each time."""
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {KICK_CURRENT:g}",
                   f"{start + KICK_EDGE + KICK_FLAT:.6e} {KICK_CURRENT:g}",
                   f"{start + 2 * KICK_EDGE + KICK_FLAT:.6e} 0"]
    return f"Iisf n0_n n0_p PWL({' '.join(points)})"


def ring_run(corner, netlist, folder, band, trim, vring, tstop, kicks=(), load_offset=0.0):
    """Transient of the free-running ring, started by one large kick; node voltages by name."""
    lines = free_ring(corner, band, trim, vring, load_offset)
    lines += ["* START", "Istart n0_n n0_p PULSE(0 40u 0.1n 20p 20p 100p 1)"]
    if kicks:
        lines += ["* IMPULSE SENSITIVITY KICKS", kick_source(kicks)]
    lines += [".options method=trap {options}", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "save " + " ".join(f"v({node})" for node in SAVED),
              f"tran 1p {tstop:.6e} 0 {MAX_STEP:.6e}", "rusage time totiter traniter tranpoints trantime",
              "wrdata ring.txt " + " ".join(f"v({node})" for node in SAVED), ".endc"]
    attempt(folder, "Abitone ring for the jitter estimate", corner, "\n".join(lines), netlist, levels=["ring"])
    table = measurement.read_wrdata(Path(folder) / "ring.txt")
    names = list(table)
    if len(names) != len(SAVED) + 1:
        raise SimError(f"{folder}: {len(names) - 1} vectors, expected {len(SAVED)}")
    nodes = {node: table[name] for node, name in zip(SAVED, names[1:])}
    return table["time"], nodes


def ring_frequency(t, nodes, start):
    rise = measurement.crossings(t, nodes["n0_p"] - nodes["n0_n"], 0.0)
    steady = rise[rise > start]
    if steady.size < 3:
        raise SimError(f"the ring gave {steady.size} rising edges after {start * 1e9:g} ns")
    return (steady.size - 1) / (steady[-1] - steady[0])


# IMPULSE SENSITIVITY

def edge_types(t, nodes):
    """Rising and falling crossings of the three differential ring nodes, six edge types."""
    found = []
    for node in ("n0", "n1", "n2"):
        difference = nodes[f"{node}_p"] - nodes[f"{node}_n"]
        found.append(measurement.crossings(t, difference, 0.0))
        found.append(measurement.crossings(t, difference, 0.0, rising=False))
    return found


def phase_shifts(types, kicks, period, skip=KICK_SKIP, stop=None):
    """Phase shift in radians after each kick, from a joint fit of the edges between kicks.

    Edges of type j in segment s follow t = a_s + c_j + m T + m^2 D, with m the edge's count within its type.
    Edges within skip periods after a kick are left out. Returns the shifts and the fit's rms residual.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 2:
        raise measurement.MeasureError("need at least two kicks")
    begin = kicks[0] - 2.0 * period
    bounds = np.concatenate([[begin], kicks, [np.inf if stop is None else stop]])
    rows, times = [], []
    segments = kicks.size + 1
    for j, edges in enumerate(types):
        edges = np.asarray(edges, dtype=float)
        edges = edges[edges >= begin]
        if edges.size < 2 * segments:
            raise measurement.MeasureError(f"edge type {j}: {edges.size} edges for {segments} segments")
        if np.any(np.diff(edges) < 0.5 * period) or np.any(np.diff(edges) > 1.5 * period):
            raise measurement.MeasureError(f"edge type {j}: an edge is missing or doubled")
        for m, edge in enumerate(edges):
            s = int(np.searchsorted(bounds, edge, side="right")) - 1
            if s < 0 or s >= segments:
                continue
            if s > 0 and edge < bounds[s] + skip * period:
                continue
            row = np.zeros(segments + len(types) - 1 + 2)
            row[s] = 1.0
            if j > 0:
                row[segments + j - 1] = 1.0
            row[-2] = m
            row[-1] = m * m
            rows.append(row)
            times.append(edge)
    matrix, times = np.array(rows), np.array(times)
    counts = np.bincount(np.argmax(matrix[:, :segments], axis=1), minlength=segments)
    if np.any(counts < 3):
        raise measurement.MeasureError(f"segment {int(np.argmin(counts))} holds {int(counts.min())} edges after "
                                       "the skip")
    # centre the columns of m for a well-conditioned fit
    scale = max(float(matrix[:, -2].max()), 1.0)
    matrix[:, -2] /= scale
    matrix[:, -1] /= scale * scale
    solution, _, rank, _ = np.linalg.lstsq(matrix, times, rcond=None)
    if rank < matrix.shape[1]:
        raise measurement.MeasureError("the edge fit is singular")
    residual = float(np.sqrt(np.mean((matrix @ solution - times) ** 2)))
    fitted_period = solution[-2] / scale
    offsets = solution[:segments]
    return -2 * np.pi * np.diff(offsets) / fitted_period, fitted_period, residual


def kick_phases(rise, kicks, period):
    """Ring phase in radians at each kick's charge centre, from the last rising n0 crossing before it."""
    rise = np.asarray(rise, dtype=float)
    phases = []
    for kick in kicks:
        centre = kick + KICK_EDGE + KICK_FLAT / 2
        before = rise[rise <= centre]
        if before.size == 0:
            raise measurement.MeasureError(f"no rising n0 crossing before the kick at {kick * 1e9:.3f} ns")
        phases.append(2 * np.pi * (((centre - before[-1]) / period) % 1.0))
    return np.array(phases)


def fourier_matrix(phases, order):
    phases = np.asarray(phases, dtype=float)
    columns = [np.ones_like(phases)]
    for n in range(1, order + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    return np.column_stack(columns)


def fit_isf(phases, sensitivity, order=ISF_ORDER):
    """Fourier coefficients (c0, a1, b1, a2, b2, ...) of the ISF and the misfit's rms over the ISF's rms."""
    phases = np.asarray(phases, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if phases.shape != sensitivity.shape or phases.ndim != 1:
        raise measurement.MeasureError("phases and sensitivities must be 1-D and of one length")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(sensitivity))):
        raise measurement.MeasureError("NaN or infinity in the kicks")
    if phases.size < 2 * order + 3:
        raise measurement.MeasureError(f"{phases.size} kicks for a series of order {order}")
    if np.max(np.diff(np.sort(np.concatenate([phases % (2 * np.pi), [2 * np.pi + np.min(phases % (2 * np.pi))]])))) \
            > 2 * np.pi / order / 2:
        raise measurement.MeasureError("the kicks leave a gap in phase wider than the series can bridge")
    matrix = fourier_matrix(phases, order)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, sensitivity, rcond=None)
    if rank < matrix.shape[1]:
        raise measurement.MeasureError("the ISF fit is singular")
    misfit = np.sqrt(np.mean((matrix @ coefficients - sensitivity) ** 2))
    size = np.sqrt(np.mean(sensitivity ** 2))
    if size == 0:
        raise measurement.MeasureError("every kick left the phase where it was")
    return coefficients, float(misfit / size)


def isf(coefficients, phases):
    order = (len(coefficients) - 1) // 2
    return fourier_matrix(phases, order) @ np.asarray(coefficients)


# NOISE DECKS

def read_noise(path):
    """Columns of a wrdata file of a noise plot by vector name; a repeated name keeps its first column."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise SimError(f"{path}: cannot read ({error})") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise SimError(f"{path}: no noise data")
    # OSDI devices name some noise sources with spaces, so a header token that starts no vector continues the last
    names = []
    for token in lines[0].split():
        if token == "frequency" or token.startswith(("onoise_", "inoise_")) or not names:
            names.append(token)
        else:
            names[-1] += " " + token
    if not names or names[0] != "frequency":
        raise SimError(f"{path}: the header must start with 'frequency'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SimError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SimError(f"{path}:{number}: non-numeric entry") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimError(f"{path}: NaN or infinity in the noise data")
    table = {}
    for column, name in enumerate(names):
        table.setdefault(name, data[:, column])
    return table


def device_totals(table):
    """Output noise density of each device by instance path: the vectors that no other vector of that device refines."""
    names = [name[len("onoise_"):] for name in table if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if any(name.startswith(other + "_") for other in names if other != name):
            continue
        parts = name.split(".")
        if len(parts) < 3:
            continue
        key = ".".join(parts[1:-1])
        totals[key] = totals.get(key, 0.0) + table["onoise_" + name] ** 2
    if not totals:
        raise SimError("the noise run listed no device")
    total = table["onoise_spectrum"] ** 2
    covered = sum(totals.values())
    if np.max(np.abs(covered / total - 1)) > 0.02:
        raise SimError(f"the devices' noise sums to {np.max(covered / total):.3f} of the total")
    return totals


def cell_noise(corner, netlist, folder, points, pins):
    """Norton noise of ring node n0 at each bias point: A^2/Hz of the differential current, by device.

    Both outputs are held at the cycle's voltages by sources whose currents are read, so the figure is the
    short-circuit current that the node's devices inject. The cell's inputs are held by sources too, so their base
    noise is counted at the node before, where the next cell's inputs sit.
    """
    first = points[0]
    lines = [f"Vvcc vcc 0 {corner.vcc}", f"Vtail tail 0 {pins['ring_line']:.6f}", f"Vload load 0 {pins['load_r']:.6f}",
             f"Vson son 0 {pins['son_r']:.6f}", f"Vsoff soff 0 {pins['soff_r']:.6f}",
             f"Vaux aux 0 {pins['aux_line']:.6f}",
             f"Vinp inp 0 {first['in_p']:.6f}", f"Vinn inn 0 {first['in_n']:.6f}",
             f"Vcp op_c 0 {first['out_p']:.6f} ac 1", f"Vcn on_c 0 {first['out_n']:.6f}",
             "Vsp op_c op 0", "Vsn on_c on 0", "Hp hp 0 Vsp 1", "Hn hn 0 Vsn 1",
             "* CELL AND ITS LOADS",
             "Xcut inp inn op on soff son tail load vcc 0 delay_cell",
             "Xnext op on np nn soff son tail load vcc 0 delay_cell", "Cnp np 0 20f", "Cnn nn 0 20f",
             "Xbuf op on bp bn aux vcc 0 output_buffer", "Cbp bp 0 200f", "Cbn bn 0 200f",
             ".options method=trap {options}", ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames"]
    for index, point in enumerate(points):
        lines += [f"alter vinp dc={point['in_p']:.6f}", f"alter vinn dc={point['in_n']:.6f}",
                  f"alter vcp dc={point['out_p']:.6f}", f"alter vcn dc={point['out_n']:.6f}",
                  f"noise v(hp,hn) vcp {NOISE_SWEEP} 1", f"setplot noise{2 * index + 1}",
                  f"wrdata point{index}.txt all"]
    lines += [".endc"]
    attempt(folder, "Abitone ring node noise", corner, "\n".join(lines), netlist, noise=True)
    return [device_totals(read_noise(Path(folder) / f"point{index}.txt")) for index in range(len(points))], \
        read_noise(Path(folder) / "point0.txt")["frequency"]


def pump_noise(corner, netlist, folder, vctrl):
    """Noise current of the pump into vctrl held at the lock voltage, idle (one sink on vctrl), in A^2/Hz."""
    lines = [f"Vvcc vcc 0 {corner.vcc}", f"Vvdd vdd 0 {corner.vdd}",
             "Xbias iu icp vmid vlo vhi swref vcc vdd 0 ptat_bias", "Riu iu 0 80k",
             "Vup up 0 0", "Vdn dn 0 0", f"Ven en 0 {corner.vdd}",
             "Xcp up dn en vc vmid icp vdd 0 charge_pump",
             f"Vclamp vcl 0 {vctrl:.6f} ac 1", "Vsense vcl vc 0", "Hcp hcp 0 Vsense 1",
             ".options method=trap {options}", ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames", "op", "print i(vsense)", f"noise v(hcp) vclamp {NOISE_SWEEP}", "setplot noise1",
             "wrdata pump.txt onoise_spectrum", ".endc"]
    log = attempt(folder, "Abitone pump noise", corner, "\n".join(lines), netlist, stdcells=True, noise=True)
    match = re.search(r"i\(vsense\)\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise SimError(f"{folder}: the pump's DC current into vctrl was not printed")
    table = read_noise(Path(folder) / "pump.txt")
    return table["frequency"], table["onoise_spectrum"] ** 2, float(match.group(1))


def line_noise(corner, netlist, folder, band, trim, vring):
    """Noise of the ring's bias with the ring held still, V^2/Hz: the tail line as vring at DC would give it, and
    the load gate from the replica's own devices.

    The line's output noise is divided by the DC gain from vring to the line, not by the gain at each frequency,
    because the DAC's gain falls above a few MHz and the input-referred figure would then grow without the line
    moving. The line's noise reaches the load gate through the replica too, which the ring's gain against vring
    already holds, so the load gate counts only the replica's devices.
    """
    lines = ring_lines(corner, band, trim, vring, " ac 1") + [
        "* RING HELD STILL",
        # The ring's cells with the feedback uncrossed form a latch, so the line carries its DC load and the deck
        # has no oscillating node.
        "Xr0 n2_p n2_n n0_p n0_n soff_r son_r ring_line load_r vcc 0 delay_cell",
        "Xr1 n0_p n0_n n1_p n1_n soff_r son_r ring_line load_r vcc 0 delay_cell",
        "Xr2 n1_p n1_n n2_p n2_n soff_r son_r ring_line load_r vcc 0 delay_cell",
        ".nodeset v(n0_p)=2.5 v(n0_n)=2.2 v(n1_p)=2.5 v(n1_n)=2.2 v(n2_p)=2.5 v(n2_n)=2.2",
        ".options method=trap {options}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"noise v(ring_line) vvr {NOISE_SWEEP}", "setplot noise1", "wrdata line.txt onoise_spectrum inoise_spectrum",
        f"noise v(load_r) vvr {NOISE_SWEEP} 1", "setplot noise3", "wrdata load.txt all", ".endc"]
    attempt(folder, "Abitone ring bias noise", corner, "\n".join(lines), netlist, levels=["ring"], noise=True)
    table = read_noise(Path(folder) / "line.txt")
    gain = table["onoise_spectrum"][0] / table["inoise_spectrum"][0]
    if not gain > 0:
        raise SimError(f"{folder}: no gain from vring to the ring's tail line")
    load = device_totals(read_noise(Path(folder) / "load.txt"))
    replica = [spectrum for name, spectrum in load.items() if name.startswith("xrepr.")]
    if not replica:
        raise SimError(f"{folder}: no replica device in the load gate's noise")
    return table["frequency"], (table["onoise_spectrum"] / gain) ** 2, sum(replica)


def buffer_noise(corner, netlist, folder, common, aux):
    """Differential output noise of the output buffer at a balanced input: spectrum in V^2/Hz and total in V^2."""
    lines = [f"Vvcc vcc 0 {corner.vcc}", f"Vaux aux 0 {aux:.6f}",
             f"Vinp inp 0 {common:.6f} ac 1", f"Vinn inn 0 {common:.6f}",
             "Xbuf inp inn bp bn aux vcc 0 output_buffer", "Cbp bp 0 200f", "Cbn bn 0 200f",
             ".options method=trap {options}", ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames", "noise v(bp,bn) vinp dec 5 1e3 1e11", "print onoise_total",
             "setplot noise1", "wrdata buffer.txt onoise_spectrum", ".endc"]
    log = attempt(folder, "Abitone output buffer noise", corner, "\n".join(lines), netlist, noise=True)
    match = re.search(r"onoise_total\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise SimError(f"{folder}: the buffer's total output noise was not printed")
    table = read_noise(Path(folder) / "buffer.txt")
    return table["frequency"], table["onoise_spectrum"] ** 2, float(match.group(1)) ** 2


# COMBINATION

def white_level(frequency, spectrum):
    return float(np.interp(np.log(WHITE_FREQUENCY), np.log(frequency), spectrum))


def node_sources(devices, signs, sensitivity, frequency):
    """Per device: white ISF weight <h^2 S_w> and the cycle-mean <h s sqrt(S_f(f))> of its excess noise.

    devices[k][name] is the device's current PSD at bias point k; signs[k][name] the sign with which it reaches the
    differential node there; sensitivity[k] the ISF in rad/C at that point.
    """
    names = set(devices[0])
    for found in devices[1:]:
        if set(found) != names:
            raise SimError("the bias points list different devices")
    white, flicker = {}, {}
    for name in names:
        levels = np.array([white_level(frequency, found[name]) for found in devices])
        white[name] = levels
        excess = np.array([np.sqrt(np.clip(found[name] - level, 0, None)) for found, level in zip(devices, levels)])
        flicker[name] = np.array([signs[k][name] * sensitivity[k] * excess[k] for k in range(len(devices))])
    return white, flicker


def ring_phase_psd(white, flicker, sensitivity, frequency):
    """Free-running phase noise of the ring, rad^2/Hz single-sided, from RING_NODES nodes like n0."""
    white_term = sum(np.mean(sensitivity ** 2 * level) for level in white.values())
    flicker_term = sum(np.mean(weighted, axis=0) ** 2 for weighted in flicker.values())
    return RING_NODES * (white_term + flicker_term) / (2 * np.pi * frequency) ** 2


def vcdl_delay_psd(white, flicker, sensitivity, phases, frequency):
    """Delay noise of VCDL_CELLS cells, s^2/Hz, each taken as one rising transition of ring node n0.

    The window is the half cycle around the rising crossing. White noise gives a variance per transition, which the
    reference samples once a cycle; the excess noise moves the delay slowly.
    """
    omega = 2 * np.pi * F_OUT
    window = (phases + np.pi / 2) % (2 * np.pi) < np.pi
    width = 2 * np.pi * np.count_nonzero(window) / phases.size
    variance = sum(np.mean(sensitivity[window] ** 2 * level[window]) * width / 2 / omega ** 3
                   for level in white.values())
    slow = sum((np.mean(weighted[window], axis=0) * width / omega ** 2) ** 2 for weighted in flicker.values())
    return VCDL_CELLS * (2 * variance / F_REF + slow), variance


def steering_signs(devices, input_difference, output_difference):
    signs = {}
    for name in devices:
        if STEERED.search(name):
            signs[name] = np.sign(input_difference if name.startswith("xcut.") else output_difference) or 1.0
        else:
            signs[name] = 1.0
    return signs


# MODEL

def write_noise_file(path, frequency, columns):
    lines = ["# Noise sources of the random jitter estimate, single-sided, at the output's offset frequency",
             "frequency_hz " + " ".join(columns)]
    for index, f in enumerate(frequency):
        lines.append(f"{f:.6e} " + " ".join(f"{columns[name][index]:.6e}" for name in columns))
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(parameter_file, noise_file, model=MODEL):
    """abitone_model rj: each source through the model's transfer functions, integrated from 10 kHz to 100 MHz."""
    if not Path(model).exists():
        raise SimError(f"{model} is not built (make model-build)")
    proc = subprocess.run([str(model), "rj", str(parameter_file), str(noise_file)], capture_output=True, text=True)
    if proc.returncode != 0:
        raise SimError(f"abitone_model rj failed (exit {proc.returncode}): {proc.stderr.strip()}")
    found = {}
    for line in proc.stdout.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimError(f"abitone_model rj printed {line!r}") from None
    if "rj_ps" not in found:
        raise SimError("abitone_model rj printed no rj_ps")
    return found, proc.stdout


# BENCH

def measure(corner, netlist, folder, band=6, trim=16, vring=0.615, vctrl=0.6, parameter_file=None, model=MODEL,
            log=print):
    """Figures of the estimate by name, rj_ps and one rj_SOURCE_ps a source among them.

    band and trim are the ring's codes, vring the first guess of its vctrl for 3.0 GHz and vctrl the pump's in lock.
    The model reads parameter_file (tests/cases/model_CORNER.txt when none is given). Raises SimError or MeasureError
    when a run or a measurement fails.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameter_file = Path(parameter_file or ROOT / f"tests/cases/model_{corner.name}.txt")
    clock = Clock()
    found = {}

    # RING AT 3.0 GHZ
    v_probe = vring - PROBE_OFFSET
    t, nodes = ring_run(corner, netlist, folder / "probe", band, trim, v_probe, PROBE_TIME)
    f_probe = ring_frequency(t, nodes, PROBE_TIME / 2)
    slope = RING_EXPONENT * FINE_SLOPE / (1 + FINE_SLOPE * (v_probe - VMID))
    v_ring = v_probe + np.log(F_OUT / f_probe) / slope
    t, nodes = ring_run(corner, netlist, folder / "probe_load", band, trim, v_probe, PROBE_TIME,
                        load_offset=LOAD_STEP)
    load_gain = (ring_frequency(t, nodes, PROBE_TIME / 2) - f_probe) / LOAD_STEP
    log(f"probe: ring {f_probe / 1e9:.5f} GHz at vring {v_probe:.5f} V, band {band}, trim {trim}, "
        f"{load_gain / 1e9:+.4f} GHz/V on the load gate; kicked run at {v_ring:.5f} V")
    clock.lap("probe")

    # KICKED RUN
    period = 1 / (f_probe * np.exp(slope * (v_ring - v_probe)))
    kicks = kick_times(KICKS, period)
    tstop = kicks[-1] + kick_spacing(KICKS, period)
    t, nodes = ring_run(corner, netlist, folder / "kicks", band, trim, v_ring, tstop, kicks)
    clock.lap("kicks")
    rise = measurement.crossings(t, nodes["n0_p"] - nodes["n0_n"], 0.0)
    settled = rise[(rise > FIRST_KICK - 3.0 * period) & (rise < FIRST_KICK)]
    if settled.size < 2:
        raise SimError("too few ring edges before the first kick")
    f_ring = (settled.size - 1) / (settled[-1] - settled[0])
    if abs(f_ring / F_OUT - 1) > FREQUENCY_TOLERANCE:
        raise SimError(f"the kicked ring runs at {f_ring / 1e9:.5f} GHz, {100 * (f_ring / F_OUT - 1):+.2f} % off")
    ring_gain = (f_ring - f_probe) / (v_ring - v_probe)
    shifts, fitted_period, residual = phase_shifts(edge_types(t, nodes), kicks, 1 / f_ring, stop=tstop)
    if residual > FIT_RESIDUAL_LIMIT:
        raise SimError(f"the edge fit leaves {residual * 1e12:.3f} ps rms")
    phases = kick_phases(rise, kicks, fitted_period)
    sensitivity = shifts / KICK_CHARGE
    coefficients, misfit = fit_isf(phases, sensitivity)
    if misfit > ISF_RESIDUAL_LIMIT:
        raise SimError(f"the ISF series misses the kicks by {100 * misfit:.1f} % rms")
    found.update({"ring_ghz": f_ring / 1e9, "vring_v": v_ring, "ring_gain_ghz_per_v": ring_gain / 1e9,
                  "load_gain_ghz_per_v": load_gain / 1e9,
                  "kicks": len(kicks), "kick_charge_fc": KICK_CHARGE * 1e15, "edge_fit_rms_fs": residual * 1e15,
                  "isf_misfit_pct": 100 * misfit,
                  "isf_rms_rad_per_fc": float(np.sqrt(np.mean(sensitivity ** 2))) * 1e-15,
                  "isf_dc_rad_per_fc": coefficients[0] * 1e-15})
    log("kicks: phase (rad), shift (mrad): " + ", ".join(f"{x:.3f} {1e3 * s:+.3f}" for x, s in zip(phases, shifts)))

    # BIAS POINTS OF THE CYCLE
    start = settled[-2]
    cycle = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    moments = start + cycle / (2 * np.pi) * fitted_period
    sample = {node: np.interp(moments, t, nodes[node]) for node in SAVED}
    window = (t >= settled[0]) & (t <= settled[-1])
    pins = {node: float(np.mean(nodes[node][window]))
            for node in ("ring_line", "load_r", "son_r", "soff_r", "aux_line")}
    points = [{"in_p": sample["n2_n"][k], "in_n": sample["n2_p"][k], "out_p": sample["n0_p"][k],
               "out_n": sample["n0_n"][k]} for k in range(BIAS_POINTS)]
    weights = isf(coefficients, cycle)

    # DEVICE NOISE
    devices, frequency = cell_noise(corner, netlist, folder / "cell", points, pins)
    devices = [{name: spectrum / 4 for name, spectrum in point.items()} for point in devices]
    signs = [steering_signs(devices[k], points[k]["in_p"] - points[k]["in_n"], points[k]["out_p"] - points[k]["out_n"])
             for k in range(BIAS_POINTS)]
    white, flicker = node_sources(devices, signs, weights, frequency)
    ring = ring_phase_psd(white, flicker, weights, frequency)
    vcdl, transition_variance = vcdl_delay_psd(white, flicker, weights, cycle, frequency)
    clock.lap("cell")

    f_pump, pump, pump_dc = pump_noise(corner, netlist, folder / "pump", vctrl)
    if abs(pump_dc) > PUMP_BALANCE:
        raise SimError(f"the idle pump puts {pump_dc * 1e6:+.1f} uA into vctrl, so it does not sit as in lock")
    f_line, line, load = line_noise(corner, netlist, folder / "line", band, trim, v_ring)
    out = nodes["out_p"] - nodes["out_n"]
    crossings = measurement.crossings(t, out, 0.0)
    crossings = crossings[(crossings >= settled[0]) & (crossings <= settled[-1])]
    step = np.gradient(out, t)
    slew = float(np.mean(np.interp(crossings, t, step)))
    common = float(np.mean(np.interp(settled, t, (nodes["n0_p"] + nodes["n0_n"]) / 2)))
    f_buffer, buffer_spectrum, buffer_total = buffer_noise(corner, netlist, folder / "buffer", common,
                                                           pins["aux_line"])
    clock.lap("noise")
    for other in (f_pump, f_line):
        if other.shape != frequency.shape or np.max(np.abs(other / frequency - 1)) > 1e-6:
            raise SimError("the noise runs do not share one frequency grid")

    # SOURCES AT THE OUTPUT'S OFFSET FREQUENCY
    omega = 2 * np.pi * F_OUT
    buffer_excess = np.clip(np.interp(np.log(frequency), np.log(f_buffer), buffer_spectrum)
                            - white_level(f_buffer, buffer_spectrum), 0, None)
    columns = {
        "reference_rad2_per_hz": np.full(frequency.shape, 2 * 10 ** (REFERENCE_FLOOR_DBC / 10)),
        "pump_a2_per_hz": pump,
        "vcdl_s2_per_hz": vcdl,
        "ring_rad2_per_hz": ring,
        "ring_line_rad2_per_hz": ring_gain ** 2 * line / frequency ** 2,
        "ring_replica_rad2_per_hz": load_gain ** 2 * load / frequency ** 2,
        # rising edges sample the buffer's white noise once a period; its excess noise moves them slowly
        "output_rad2_per_hz": omega ** 2 * (2 * buffer_total * T_OUT + buffer_excess) / slew ** 2,
    }
    for name, values in columns.items():
        if not np.all(np.isfinite(values)) or np.any(values < 0) or not np.any(values > 0):
            raise SimError(f"the {name} source is not a positive spectrum")
    noise_file = folder / "noise_sources.txt"
    write_noise_file(noise_file, frequency, columns)
    log(f"noise sources written to {noise_file}")
    model, text = run_model(parameter_file, noise_file, model)
    # ring_line_rad2_per_hz prints rj_ring_line_ps
    missing = [name for name in columns if f"rj_{name.rsplit('_', 3)[0]}_ps" not in model]
    if missing:
        raise SimError(f"abitone_model rj printed no figure for {', '.join(missing)}")
    found.update({"pump_dc_ua": pump_dc * 1e6, "vcdl_transition_jitter_fs": np.sqrt(transition_variance) * 1e15,
                  "output_slew_v_per_ps": slew * 1e-12, "buffer_noise_mv": np.sqrt(buffer_total) * 1e3})

    def spot_dbc(spectrum, f):
        return 10 * np.log10(np.exp(np.interp(np.log(f), np.log(frequency), np.log(spectrum))) / 2)

    found.update({"ring_free_dbc_1mhz": spot_dbc(ring, 1e6),
                  "ring_line_free_dbc_1mhz": spot_dbc(columns["ring_line_rad2_per_hz"], 1e6)})
    found.update(model)
    found["cpu_s"] = sum(clock.parts.values())
    found.update({f"cpu_{name}_s": value for name, value in clock.parts.items()})
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="a corner of the limits file when signoff does not give one")
    parser.add_argument("--work", help="development: run folder")
    parser.add_argument("--band", type=int, default=6)
    parser.add_argument("--trim", type=int, default=16)
    parser.add_argument("--vring", type=float, default=0.615, help="first guess of the ring's vctrl for 3.0 GHz")
    parser.add_argument("--vctrl", type=float, default=0.6, help="the pump's vctrl in lock")
    parser.add_argument("--parameters", help="model parameter file (default tests/cases/model_CORNER.txt)")
    parser.add_argument("--model", default=str(MODEL), help="development: the model binary")
    args = parser.parse_args()

    started = time.time()
    corner = Corner.named(args.corner) if args.corner else Corner.from_signoff()
    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or f"build/noise_rj/{corner.name}")
    netlist = without_self_heating(leaf_netlist())
    print("random jitter estimate: ring impulse sensitivity from kicks in one transient, device noise from .noise at "
          "bias points of the cycle, integrated through the model's transfer functions; ngspice has no periodic "
          "noise analysis, so this is an estimate", flush=True)
    found = measure(corner, netlist, work, args.band, args.trim, args.vring, args.vctrl, args.parameters, args.model)
    for name, value in found.items():
        print(f"{name} = {value:.6g}", flush=True)
    print(f"wall_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    run_bench(main, "noise_rj bench")
