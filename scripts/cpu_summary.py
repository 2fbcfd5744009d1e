#!/usr/bin/env python3
"""Simulator CPU of each bench run under signoff's output folder, from the cpu_s figure that the bench printed."""
import re
import sys
from pathlib import Path

CPU = re.compile(r"^cpu_s\s*=\s*([0-9.eE+-]+)\s*$", re.M)


LOGS = ("command.log", "run.log")          # a command bench's output, a deck's ngspice output


def bench_cpu(root):
    """{(configuration, bench, run): seconds or None} for every bench run below root."""
    found = {}
    for folder in sorted({log.parent for name in LOGS for log in Path(root).glob(f"*/spec/*/*/{name}")}):
        log = next(folder / name for name in LOGS if (folder / name).exists())
        run, bench, configuration = folder.name, folder.parent.name, folder.parents[2].name
        values = CPU.findall(log.read_text(errors="replace"))
        found[(configuration, bench, run)] = float(values[-1]) if values else None
    return found


def main():
    root = sys.argv[1] if len(sys.argv) > 1 else "build/signoff"
    found = bench_cpu(root)
    if not found:
        print(f"no bench log under {root}", file=sys.stderr)
        return 1
    total = 0.0
    for (configuration, bench, run), seconds in found.items():
        shown = "no cpu_s printed" if seconds is None else f"{seconds:.0f} s"
        print(f"  {configuration} {bench} {run}: {shown}")
        total += seconds or 0.0
    print(f"  sum of printed cpu_s: {total:.0f} s ({total / 60:.1f} core-minutes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
