#!/usr/bin/env python3
"""Loop bench: block runs at the corner, band and trim from them, then the whole transistor loop."""
import argparse
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from simrun import loop_decks as split  # noqa: E402
import measure  # noqa: E402
from simrun.spice import (BAND_BASE, bits, Corner, SimError, leaf_netlist, mixed_netlist, prepare,  # noqa: E402
                          without_self_heating)

F_REF = 500e6
T_REF = 1 / F_REF
M = 6
T_OUT = T_REF / M
# 50 steps an output period. At typical the split bench gave the same jitter, spur and power as with 200 steps for
# less than half the CPU (design notes, Split loop bench).
# 6.5 ps: at T_out/50 itself (6.667 ps) the slow corner stopped on a step of 8e-24 s at 33.5 ns
STEP = split.max_step(50)
WINDOW_CYCLES = 10
LOCK_TOLERANCE = 2e-12       # VCDL against T_ref at the tuning vctrl
LOCK_STEPS = 4
LOCK_MARGIN = 0.1e-12        # the deck's own test of the tolerance, against ngspice's interpolation
# The first edge of a VCDL up to 34 % slow ends by 3.3 ns. A ring run needs 12 ns, measured over its second half.
VCDL_TIME = 3.3e-9
RING_TIME = 12e-9
# After six cycles of pull-in the injected phase still moved by 3 ps over the window at the slow corner.
SETTLE_LOCKED = 12           # reference cycles for the injection to pull the ring in before the window
DLL_RELEASE = split.DLL_RELEASE

LEVELS = ["vcdl", "ring", "pulse_generator", "monitor_divider", "reference_divider", "abitone"]
TUNE_LEVELS = ["vcdl", "ring", "pulse_generator"]


def reference_lines(corner, delay):
    high, low = corner.vcc, corner.vcc - 0.3
    period, width = T_REF, T_REF / 2 - 50e-12
    return [f"Vrefp refsp 0 PULSE({low} {high} {delay} 50p 50p {width} {period})",
            f"Vrefn refsn 0 PULSE({high} {low} {delay} 50p 50p {width} {period})",
            "Rrefp refsp ref_p 50",
            "Rrefn refsn ref_n 50"]


def lock_lines(tstop, extend):
    """A run that ends at tstop, and goes on to extend when its first VCDL edge lies within LOCK_TOLERANCE."""
    if extend is None:
        return [f"tran 1p {tstop} 0 {STEP}"]
    return [f"stop when time > {tstop}",
            f"tran 1p {extend} 0 {STEP}",
            "let lock_d0x = v(d0_p)-v(d0_n)",
            "let lock_c36x = v(c36_p)-v(c36_n)",
            "meas tran lock_d0 when lock_d0x=0 rise=1",
            f"let lock_late = lock_d0 + {T_REF / 2}",
            "meas tran lock_c36 when lock_c36x=0 rise=1 td=$&lock_late",
            f"let lock_error = lock_c36 - lock_d0 - {T_REF}",
            # a little wider than the bench's own test, so that a run the bench takes as locked has its ring
            f"if abs(lock_error) < {LOCK_TOLERANCE + LOCK_MARGIN}",
            "delete all",
            "resume",
            "end"]


def tune_body(corner, band, trim, vctrl, tstop, data, options, bias, extend=None):
    """Bias, DAC, VCDL and ring with injection off and vctrl from the bench, the PTAT core held as in the loop run."""
    lines = ["* SUPPLIES", f"Vvcc vcc 0 {corner.vcc}", f"Vvdd vdd 0 {corner.vdd}", f"Vvc vctrl 0 {vctrl}"]
    lines += ["* REFERENCE"] + reference_lines(corner, 0.5e-9)
    lines += ["* CODES"] + bits("band", band, 4, corner.vdd) + bits("trim", trim, 5, corner.vdd)
    lines += ["Vmsel m_sel 0 %g" % corner.vdd, "Vinj inj_en 0 0"]
    lines += ["* BLOCKS",
              "Xbias iu icp vmid vlo vhi swref vcc vdd 0 ptat_bias",
              "Xdac band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 vctrl iu tail_line ring_line aux_line tail_feed ring_feed"
              " vcc vdd 0"
              " tail_dac",
              "Xrepv tail_line tail_feed load_v son soff swref vcc 0 replica_bias",
              "Xrepr ring_line ring_feed load_r son_r soff_r swref vcc 0 replica_bias",
              "Xvcdl ref_p ref_n d0_p d0_n c30_p c30_n c36_p c36_n tap_p tap_n dref_p dref_n m_sel tail_line load_v son soff"
              " vcc vdd 0 vcdl",
              "Xc2c_fb tap_p tap_n fb vcc vdd 0 cml_to_cmos",
              "Xc2c_ref dref_p dref_n refc vcc vdd 0 cml_to_cmos",
              "Xrx2 ref_p ref_n r2_p r2_n soff son tail_line load_v vcc 0 delay_cell",
              "Xpg r2_p r2_n inj_en inj_p inj_n tail_line load_v son soff vcc vdd 0 pulse_generator",
              "Xring inj_p inj_n n0_p n0_n n1_p n1_n n2_p n2_n ring_line load_r son_r soff_r vcc 0 ring",
              "Xbuf n0_p n0_n out_p out_n aux_line vcc 0 output_buffer",
              "Cop out_p 0 200f", "Con out_n 0 200f",
              "Xdiv n1_p n1_n dv_p dv_n aux_line vcc 0 cml_divider",
              "Xc2c_mon dv_p dv_n dvc vcc vdd 0 cml_to_cmos",
              "Xc2c_rx r2_p r2_n r2c vcc vdd 0 cml_to_cmos",
              "Xtd2 n2_p n2_n vcc 0 tap_dummy",
              "Cwr2p r2_p 0 5f", "Cwr2n r2_n 0 5f"] + bias + [
              f".options method=trap {options}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(d0_p) v(d0_n) v(c30_p) v(c30_n) v(c36_p) v(c36_n) v(n0_p) v(n0_n)",
              *lock_lines(tstop, extend),
              f"wrdata {data} v(d0_p)-v(d0_n) v(c30_p)-v(c30_n) v(c36_p)-v(c36_n) v(n0_p)-v(n0_n)",
              ".endc"]
    return "\n".join(lines)


# At the slow corner KLU misses the operating point of most tuning decks after about 45 s, and the sparse solver then
# reaches it, so each tuning run starts with the setting that reached the last operating point.
tune_setting = []


def tune_run(corner, netlist, folder, band, trim, vctrl, tstop, bias, extend=None):
    """VCDL delay of the first edge to taps 36 and 30, the ring over the second half of the run, and the run's end."""
    data = "tune.txt"
    # The split bench's ladder, so the tuning runs solve exactly the loop run's circuit. A 1e8 shunt on every node,
    # the models' inner nodes included, loads the 10 uA bias mirrors and ran the fast corner's ring 1.0 % fast.
    split.attempt(folder, lambda options: prepare(
        folder, "Abitone tuning run", corner, tune_body(corner, band, trim, vctrl, tstop, data, options, bias, extend),
        netlist, levels=TUNE_LEVELS, stdcells=True), first=tune_setting)
    table = measure.read_wrdata(Path(folder) / data)
    t = table["time"]
    names = list(table)
    d0 = measure.crossings(t, table[names[1]], 0.0)
    c30 = measure.crossings(t, table[names[2]], 0.0)
    c36 = measure.crossings(t, table[names[3]], 0.0)
    ring = measure.crossings(t, table[names[4]], 0.0)
    if len(d0) < 1:
        raise SimError(f"{folder}: no D0 edge")
    start = d0[0]
    late = c36[c36 > start + T_REF / 2]
    if len(late) < 1:
        raise SimError(f"{folder}: no tap 36 edge after D0")
    delay = late[0] - start
    late30 = c30[c30 > start + T_REF / 4]
    delay30 = late30[0] - start if len(late30) else float("nan")
    end = float(t[-1])
    steady = ring[ring > end / 2]
    freq = (len(steady) - 1) / (steady[-1] - steady[0]) if len(steady) > 4 else float("nan")
    return delay, delay30, freq, end


def choose_codes(corner, netlist, work, log, bias):
    """Band from the VCDL delay law fitted at mid band, then vctrl at lock and the trim from the ring's slope."""
    # the delay goes as 1/(BAND_BASE + band) at vmid, so one run at mid band predicts the band nearest to T_ref
    d_probe = tune_run(corner, netlist, work / "band8", 8, 16, 0.6, VCDL_TIME, bias)[0]
    band = min(max(int(round(d_probe * (BAND_BASE + 8) / T_REF - BAND_BASE)), 0), 15)
    log(f"band probe: code 8 delay {d_probe * 1e12:.1f} ps, band {band}")
    d_mid = d_probe if band == 8 else tune_run(corner, netlist, work / "vmid", band, 16, 0.6, VCDL_TIME, bias)[0]
    d_high = tune_run(corner, netlist, work / "vhigh", band, 16, 0.7, VCDL_TIME, bias)[0]
    gain = (d_mid - d_high) / 0.1
    if gain <= 0:
        raise SimError(f"VCDL gain has the wrong sign: {gain}")
    vlock = 0.6 + (d_mid - T_REF) / gain

    # The delay is not linear in vctrl, so the secant from 0.6 and 0.7 V missed lock by 35 ps at the fast corner,
    # and a DLL that corrects pulled the ring out of its trim during the run. Secant steps follow until the VCDL
    # lies within LOCK_TOLERANCE of T_ref. Each step ends once its VCDL edge is through, and only the step that meets
    # the tolerance goes on to measure the ring.
    v_last, d_last = 0.6, d_mid
    for index in range(LOCK_STEPS):
        d_lock, _, f16, end = tune_run(corner, netlist, work / f"lock16_{index}", band, 16, vlock, VCDL_TIME, bias,
                                       extend=RING_TIME)
        log(f"lock step {index + 1}: VCDL {d_lock * 1e12:.1f} ps at {vlock:.4f} V")
        if abs(d_lock - T_REF) < LOCK_TOLERANCE:
            if end < RING_TIME * (1 - 1e-6):
                raise SimError(f"{work / f'lock16_{index}'}: the VCDL is within {LOCK_TOLERANCE * 1e12:g} ps of T_ref, "
                               f"but the run's own test ended it at {end * 1e9:.2f} ns")
            break
        slope = (d_last - d_lock) / (vlock - v_last)
        if slope <= 0:
            raise SimError(f"VCDL gain has the wrong sign near lock: {slope}")
        v_last, d_last = vlock, d_lock
        vlock = vlock + (d_lock - T_REF) / slope
    else:
        raise SimError(f"the VCDL is not within {LOCK_TOLERANCE * 1e12:g} ps of T_ref after {LOCK_STEPS} steps")
    _, _, f24, _ = tune_run(corner, netlist, work / "lock24", band, 24, vlock, RING_TIME, bias)
    if not (f16 > 0 and f24 > 0):
        raise SimError(f"the free-running ring gave no frequency: {f16}, {f24}")
    step = (f24 / f16 - 1) / 8
    if step <= 0:
        raise SimError(f"trim moves the ring the wrong way: {step}")
    trim = min(max(int(round(16 + (M * F_REF / f16 - 1) / step)), 0), 31)
    log(f"band {band}, VCDL {d_lock * 1e12:.1f} ps at {vlock:.4f} V, gain {gain * 1e12:.0f} ps/V, "
        f"ring {f16 / 1e9:.4f} GHz at trim 16, trim step {step * 100:.3f} %, trim {trim}")
    return band, trim, vlock


def loop_body(corner, band, trim, vctrl0, pins, tstop, tsave, data, options):
    lines = ["* SUPPLIES", f"Vvcc vcc 0 {corner.vcc}", f"Vvdd vdd 0 {corner.vdd}"]
    lines += ["* REFERENCE"] + reference_lines(corner, 0.5e-9)
    lines += ["* CODES"] + bits("band", band, 4, corner.vdd) + bits("trim", trim, 5, corner.vdd)
    lines += [f"Vmsel msel_s 0 {corner.vdd}", "Rmsel msel_s m_sel 1k",
              # dll_en starts low so the PFD leaves reset on a falling reference edge, as the sequencer releases it
              f"Vdll dll_s 0 PWL(0 0 {DLL_RELEASE} 0 {DLL_RELEASE + 50e-12} {corner.vdd})", "Rdll dll_s dll_en 1k",
              f"Vinj inj_s 0 {corner.vdd}", "Rinj inj_s inj_en 1k"]
    lines += ["* DEVICE UNDER TEST",
              "Xdut ref_p ref_n out_p out_n mon clk_logic vctrl_high vctrl_low band0 band1 band2 band3"
              " trim0 trim1 trim2 trim3 trim4 m_sel dll_en inj_en vcc vdd 0 abitone",
              "* sampler load",
              "Cop out_p 0 200f", "Con out_n 0 200f",
              "* PRESET",
              # held block-level nodes are released at t = 0
              f".ic v(xdut.vctrl)={vctrl0}"] + pins + [
              f".options method=trap {options}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(ref_p) v(ref_n) v(out_p) v(out_n) v(xdut.d0_p) v(xdut.d0_n) v(xdut.c36_p) v(xdut.c36_n)"
              " v(xdut.vctrl) i(vvcc) i(vvdd)",
              f"tran 1p {tstop} {tsave} {STEP}",
              f"wrdata {data} v(ref_p)-v(ref_n) v(out_p)-v(out_n) v(xdut.d0_p)-v(xdut.d0_n)"
              " v(xdut.c36_p)-v(xdut.c36_n) v(xdut.vctrl) i(vvcc) i(vvdd)",
              ".endc"]
    return "\n".join(lines)


def loop_figures(corner, path, tstop):
    table = measure.read_wrdata(path)
    names = list(table)
    t = table["time"]
    ref = measure.crossings(t, table[names[1]], 0.0)
    out = table[names[2]]
    out_rise = measure.crossings(t, out, 0.0)
    d0 = measure.crossings(t, table[names[3]], 0.0)
    tap = measure.crossings(t, table[names[4]], 0.0)
    vctrl = table[names[5]]
    window = ref[ref > tstop - (WINDOW_CYCLES + 0.75) * T_REF]
    if len(window) < WINDOW_CYCLES + 1:
        raise SimError("fewer than eleven reference edges in the last window")
    k = int(len(ref) - len(window))
    start, stop = window[0], window[WINDOW_CYCLES]
    first_d0 = int(len(d0[d0 < start]))
    count = int(((out_rise >= start) & (out_rise < stop)).sum())
    inside = (t >= start) & (t <= stop)
    return {
        "freq_error_ppm": measure.freq_error_ppm(out_rise, ref, M, T_REF, k),
        "spur_dbc": measure.spur_dbc(t, out, T_REF, M, start),
        "dj_pp_ps": measure.dj_pp_ps(out_rise, T_REF, M, start, stop),
        "power_mw": measure.power_mw(t, {"vcc": (corner.vcc, table[names[6]]), "vdd": (corner.vdd, table[names[7]])},
                                     start, stop),
        "output_edges": count,
        "dll_offset_window_ps": measure.dll_error_ps(d0, tap, T_REF, first_d0, WINDOW_CYCLES),
        "vctrl_start_v": float(vctrl[inside][0]),
        "vctrl_change_mv": float(vctrl[inside][-1] - vctrl[inside][0]) * 1e3,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--transistors", help="development: comma list of leaves as transistors, others behavioural")
    parser.add_argument("--corner", help="a corner of the limits file when signoff does not give one")
    parser.add_argument("--work", help="development: run folder")
    parser.add_argument("--cycles", "--settle", type=int, default=SETTLE_LOCKED,
                        help="development: cycles before the window")
    parser.add_argument("--codes", help="development: band,trim,vctrl_lock in place of the block runs")
    args = parser.parse_args()

    started = time.time()
    corner = Corner.named(args.corner) if args.corner else Corner.from_signoff()
    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or f"build/loop/{corner.name}")
    work.mkdir(parents=True, exist_ok=True)
    netlist = mixed_netlist(args.transistors.split(",")) if args.transistors is not None else leaf_netlist()
    netlist = without_self_heating(netlist)

    def log(text):
        print(text, flush=True)

    # Every run holds the PTAT core at the operating point of the vdd-domain deck, as the split bench does.
    bias = split.bias_pins(corner, netlist, work / "bias")

    # BLOCK RUNS AND CODES
    if args.codes:
        band, trim, vlock = (float(x) for x in args.codes.split(","))
        band, trim = int(band), int(trim)
    else:
        band, trim, vlock = choose_codes(corner, netlist, work, log, bias)
        tuning = resource.getrusage(resource.RUSAGE_CHILDREN)
        log(f"cpu_tuning_s = {tuning.ru_utime + tuning.ru_stime:.0f}")

    log(f"band = {band}")
    log(f"trim = {trim}")
    log(f"vctrl_lock_v = {vlock:.4f}")

    # WHOLE LOOP, STARTED IN LOCK
    # Ten transistor cycles from the codes and vctrl found above. The 30 ps preset error belongs to the settling run
    # with behavioural oscillator and dividers, the other half of the split.
    vctrl0 = vlock
    # Every block-level node is held at the operating points of its CML, ring and vdd-domain parts, as in the split
    # bench. Holding the vdd domain alone left the top cell with no operating point at the fast corner.
    pins = split.loop_pins(corner, netlist, work / "loop", band, trim, vctrl0, bias)
    # The frequency error takes the first output edge after the window's last reference edge, which lies 0.53 ns
    # into its cycle, so the run goes on for 1.5 output periods past it.
    tstop = (args.cycles + WINDOW_CYCLES) * T_REF + 1.1e-9
    tsave = 0.5e-9
    folder = work / "loop"
    split.attempt(folder, lambda options: prepare(
        folder, "Abitone closed loop", corner,
        loop_body(corner, band, trim, vctrl0, pins, tstop, tsave, "loop.txt", options),
        netlist, levels=LEVELS, stdcells=True))
    found = loop_figures(corner, folder / "loop.txt", tstop)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in found.items():
        log(f"{name} = {value:.6g}")
    log(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    log(f"wall_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        spent = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"loop bench failed after {spent.ru_utime + spent.ru_stime:.0f} s of simulator CPU: {error}",
              file=sys.stderr)
        sys.exit(1)
