#!/usr/bin/env python3
"""Development: the loop on behavioural blocks, then one more transistor block at each step."""
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# The behavioural replica puts the swing itself on the load line, so it swaps together with the cell.
ORDER = [["loop_filter"], ["charge_pump"], ["pfd"], ["tspc_stage"], ["cml_to_cmos"], ["vctrl_monitor"], ["ptat_bias"],
         ["tail_dac"], ["tap_dummy"], ["tap_select"], ["pulse_gate"], ["cml_divider"], ["output_buffer"],
         ["replica_bias", "delay_cell"]]
ROOT = Path(__file__).resolve().parent.parent


def step(count):
    blocks = [block for group in ORDER[:count] for block in group]
    work = ROOT / "build/swaps" / f"step{count:02d}"
    command = [sys.executable, str(ROOT / "benches/loop.py"), "--corner", "tt", "--work", str(work),
               "--transistors", ",".join(blocks), "--settle", sys.argv[1] if len(sys.argv) > 1 else "60"]
    proc = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    work.mkdir(parents=True, exist_ok=True)
    (work / "bench.log").write_text(proc.stdout + proc.stderr)
    found = dict(line.split(" = ") for line in proc.stdout.splitlines() if " = " in line)
    swapped = " and ".join(ORDER[count - 1]) if count else "none (all behavioural)"
    if proc.returncode:
        return f"{count:2d} {swapped}: failed: {proc.stderr.strip().splitlines()[-1] if proc.stderr.strip() else '?'}"
    return (f"{count:2d} {swapped}: band {found.get('band')} trim {found.get('trim')} "
            f"freq_error_ppm {found.get('freq_error_ppm')} dll_error_ps {found.get('dll_error_ps')} "
            f"dj_pp_ps {found.get('dj_pp_ps')} cpu_s {found.get('cpu_s')}")


def main():
    counts = [int(arg) for arg in sys.argv[2:]] or range(len(ORDER) + 1)
    with ThreadPoolExecutor(max_workers=4) as pool:
        for line in pool.map(step, counts):
            print(line, flush=True)


if __name__ == "__main__":
    main()
