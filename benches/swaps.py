#!/usr/bin/env python3
"""Development: the loop on behavioural blocks, then one more transistor block at each step."""
import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# The behavioural replica puts the swing itself on the load line, so it swaps together with the cell.
ORDER = [["loop_filter"], ["charge_pump"], ["pfd"], ["tspc_stage"], ["cml_to_cmos"], ["vctrl_monitor"], ["ptat_bias"],
         ["tail_dac"], ["tap_dummy"], ["tap_select"], ["pulse_gate"], ["cml_divider"], ["output_buffer"],
         ["replica_bias", "delay_cell"]]
ROOT = Path(__file__).resolve().parent.parent
LOCK_PPM = 50
PARALLEL = 2                 # ngspice runs at a time; the machine's cores are shared


def step(count, args):
    blocks = [block for group in ORDER[:count] for block in group]
    work = Path(args.work).resolve() / f"step{count:02d}"
    command = [sys.executable, str(ROOT / "benches/loop.py"), "--corner", "tt", "--work", str(work),
               "--transistors", ",".join(blocks), "--settle", str(args.settle)]
    if args.codes:
        command += ["--codes", args.codes]
    proc = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    work.mkdir(parents=True, exist_ok=True)
    (work / "bench.log").write_text(proc.stdout + proc.stderr)
    found = dict(line.split(" = ", 1) for line in proc.stdout.splitlines() if " = " in line)
    swapped = " and ".join(ORDER[count - 1]) if count else "none (all behavioural)"
    if proc.returncode:
        reason = proc.stderr.strip().splitlines()[-1] if proc.stderr.strip() else "?"
        return f"{count:2d} {swapped}: failed: {reason} ({work})"
    try:
        locked = "yes" if abs(float(found["freq_error_ppm"])) < LOCK_PPM else "no"
    except (KeyError, ValueError):
        locked = "?"
    return (f"{count:2d} {swapped}: locked {locked} band {found.get('band')} trim {found.get('trim')} "
            f"freq_error_ppm {found.get('freq_error_ppm')} dll_offset_window_ps {found.get('dll_offset_window_ps')} "
            f"dj_pp_ps {found.get('dj_pp_ps')} cpu_s {found.get('cpu_s')} ({work})")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("settle", nargs="?", type=int, default=6, help="cycles before the measured window")
    parser.add_argument("steps", nargs="*", type=int, help="steps to run (default: all, in order)")
    parser.add_argument("--codes", help="band,trim,vctrl_lock for every step, skipping the block runs")
    parser.add_argument("--work", default=str(ROOT / "build/swaps"), help="folder for the step folders")
    args = parser.parse_args()

    counts = args.steps or range(len(ORDER) + 1)
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        for line in pool.map(lambda count: step(count, args), counts):
            print(line, flush=True)


if __name__ == "__main__":
    main()
