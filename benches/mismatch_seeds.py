#!/usr/bin/env python3
import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from simrun import loop_decks as split  # noqa: E402
from measure import ratio  # noqa: E402
from simrun.bench import run_bench  # noqa: E402
from simrun.spice import Corner, SimError, leaf_netlist, prepare, without_self_heating  # noqa: E402

# Development run outside CI: the ring/VCDL ratio at typical over many mismatch seeds, on the ringvcdl bench's
# decks at the nominal band and vctrl. Seed S draws samples S*10000+1 on, as signoff's --seed S does.

PROBE_BAND = 8
VMID = 0.6
FINE_SLOPE = 0.6
SLOPE_STEP = 0.01            # V of vctrl between the two nominal points of the follow slope
TRIM_LOW, TRIM_MID, TRIM_HIGH = 0, 16, 31
VCDL_TOLERANCE = 1e-12


def mismatch_corner(nominal, seed):
    header = nominal.header
    for plain, drawn in (("mos_tt", "mos_tt_mismatch"), ("res_typ", "res_typ_mismatch"),
                         ("cap_typ", "cap_typ_mismatch"), ("hbt_typ", "hbt_typ_mismatch")):
        if f" {plain}\n" not in header:
            raise SimError(f"the typical header has no {plain} library")
        header = header.replace(f" {plain}\n", f" {drawn}\n")
    header += f".option seed={seed}\n"
    return Corner(f"{nominal.name}_sample_{seed}", header, nominal.vdd, nominal.vcc, nominal.temp)


def bias_pins(corner, netlist, folder):
    """.ic lines that hold the PTAT core at the operating point of a deck that holds the bias alone."""
    lines = split.supply_lines(corner) + ["* BIAS", "Xbias iu icp vmid vlo vhi swref vcc vdd 0 ptat_bias",
                                          "Riu iu 0 80k"]
    values = split.operating_point(corner, netlist, folder, "Abitone bias state", lines, [])
    core = {node: value for node, value in values.items() if node.startswith("xbias.")}
    if not core:
        raise SimError(f"{folder}: the operating point printed no node of the bias")
    return split.pin_lines(core)


class Runs:
    def __init__(self, corner, netlist, work):
        self.corner, self.netlist, self.work = corner, netlist, Path(work)
        self.bias = bias_pins(corner, netlist, self.work / "bias")

    def delay(self, name, band, vctrl):
        return split.vcdl_run(self.corner, self.netlist, self.work / name, band, vctrl, self.bias)

    def ring(self, name, band, trim, vctrl):
        return split.ring_run(self.corner, self.netlist, self.work / name, band, trim, vctrl, self.bias)


def nominal_point(runs, pool):
    """Band and vctrl that hold T_ref at typical, with the follow slope and the trim step there."""
    probe = runs.delay("probe", PROBE_BAND, VMID)
    band = min(max(int(round(probe * (10 + PROBE_BAND) / split.T_REF - 10)), 0), 15)
    current = (10 + PROBE_BAND) * probe / split.T_REF
    points = [(VMID + (current / (10 + band) - 1) / FINE_SLOPE, None)]
    points[0] = (points[0][0], runs.delay("vcdl0", band, points[0][0]))
    vctrl = points[0][0] + 0.02
    for step in range(1, 4):
        points.append((vctrl, runs.delay(f"vcdl{step}", band, vctrl)))
        if abs(points[-1][1] - split.T_REF) <= VCDL_TOLERANCE:
            break
        (v0, d0), (v1, d1) = points[-2], points[-1]
        vctrl = v1 + (split.T_REF - d1) * (v1 - v0) / (d1 - d0)
    vctrl, delay = points[-1]
    codes = (TRIM_LOW, TRIM_MID, TRIM_HIGH)
    rings = [pool.submit(runs.ring, f"ring{code}", band, code, vctrl) for code in codes]
    delay_up = pool.submit(runs.delay, "vcdl_up", band, vctrl + SLOPE_STEP)
    ring_up = pool.submit(runs.ring, "ring_up", band, TRIM_MID, vctrl + SLOPE_STEP).result()
    ring = {code: run.result() for code, run in zip(codes, rings)}
    delay_up = delay_up.result()
    return {"band": band, "vctrl": vctrl, "delay": delay, "ring": ring,
            "slope": ratio.follow_slope(ring[TRIM_MID], ring_up, delay, delay_up),
            "step_pct": ratio.trim_step_pct(ring[TRIM_LOW], ring[TRIM_HIGH], TRIM_HIGH - TRIM_LOW)}


def sample(nominal, point, netlist, work, seed):
    runs = Runs(mismatch_corner(nominal, seed), netlist, Path(work) / f"sample_{seed}")
    delay = runs.delay("vcdl", point["band"], point["vctrl"])
    ring = runs.ring("ring", point["band"], TRIM_MID, point["vctrl"])
    print(f"sample {seed}: VCDL {delay * 1e12:.3f} ps, ring {ring / 1e9:.6f} GHz", flush=True)
    return seed, delay, ring


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seed", type=int, default=7, help="draw; samples seed*10000+1 on (CI's ten are another)")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--work", default="build/mismatch_seeds")
    parser.add_argument("--resume", action="store_true", help="take the nominal point that the work folder holds")
    args = parser.parse_args()

    nominal = Corner.named("tt")
    netlist = without_self_heating(leaf_netlist())
    work = Path(args.work)
    pool = ThreadPoolExecutor(max_workers=args.jobs)
    saved = work / "nominal.json"
    if args.resume and saved.exists():
        point = json.loads(saved.read_text())
        point["ring"] = {int(code): value for code, value in point["ring"].items()}
    else:
        point = nominal_point(Runs(nominal, netlist, work / "nominal"), pool)
        saved.write_text(json.dumps(point))
    f_target = split.M * split.F_REF
    offset0 = 100 * (point["ring"][TRIM_MID] / f_target - 1)
    code0, _ = ratio.code_for(offset0, point["step_pct"])
    print(f"nominal: band {point['band']}, vctrl {point['vctrl']:.6f} V, VCDL {point['delay'] * 1e12:.2f} ps, "
          f"ring at trim 16 {point['ring'][TRIM_MID] / 1e9:.5f} GHz ({offset0:+.3f} %), code {code0}, "
          f"follow slope {point['slope']:.4f}, trim step {point['step_pct']:.4f} %", flush=True)

    seeds = [args.seed * 10000 + index for index in range(1, args.samples + 1)]
    with pool:
        results = list(pool.map(lambda seed: sample(nominal, point, netlist, work, seed), seeds))

    offsets = []
    print("seed, VCDL ps, ring GHz at trim 16, ratio error %, offset from M f_ref %, code, in reach")
    for seed, delay, ring in results:
        error = ratio.ratio_error_pct(ring, point["ring"][TRIM_MID], delay, point["delay"], point["slope"])
        offset = offset0 + error
        code, fits = ratio.code_for(offset, point["step_pct"])
        offsets.append(offset)
        print(f"{seed}, {delay * 1e12:.2f}, {ring / 1e9:.5f}, {error:+.3f}, {offset:+.3f}, {code}, {fits}",
              flush=True)
    mean, sigma = ratio.spread(offsets)
    codes = [ratio.code_for(offset, point["step_pct"])[0] for offset in offsets]
    print(f"ratio_mean_pct = {mean:.4f}")
    print(f"ratio_sigma_pct = {sigma:.4f}")
    print(f"code_mean = {16 - math.log1p(mean / 100) / math.log1p(point['step_pct'] / 100):.2f}")
    print(f"code_min = {min(codes)}")
    print(f"code_max = {max(codes)}")
    print(f"reach_margin_pct = {ratio.reach_margin_pct(mean, sigma):.4f}")


if __name__ == "__main__":
    run_bench(main, "mismatch seeds")
