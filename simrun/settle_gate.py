"""Between checkpoints of the settling run: tells ngspice whether to go on, and to which stop time."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure  # noqa: E402
from simrun.loop_decks import checkpoint_time, settle_errors  # noqa: E402
from simrun.spice import SimError  # noqa: E402


def decision(errors_ps, cycles, every, skip, tolerance, drop):
    """Whether the run goes on, and the cycle count of its next stop."""
    done = len(errors_ps)
    if done >= cycles:
        return False, cycles
    settled, _ = measure.settled_at(errors_ps, tolerance, drop, skip) if done >= skip + drop + 5 else (None, None)
    if settled is not None:
        return False, done
    return True, min(done + every, cycles)


def raw_text(going, next_time):
    return ("Title: settling gate\nDate: none\nPlotname: gate\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
            f"Variables:\n\t0\tgoing\tvoltage\n\t1\tnext\ttime\nValues:\n0\t{int(going)}\n\t{next_time:.9g}\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--every", type=int, required=True)
    parser.add_argument("--skip", type=int, required=True)
    parser.add_argument("--tolerance", type=float, required=True)
    parser.add_argument("--drop", type=int, required=True)
    args = parser.parse_args()
    # A gate that cannot read the data stops the run, and the bench then reads the same data and fails.
    try:
        errors, _ = settle_errors(Path("settle.txt"), args.cycles)
        going, next_cycles = decision(errors * 1e12, args.cycles, args.every, args.skip, args.tolerance, args.drop)
    except (SimError, measure.MeasureError, OSError, ValueError) as error:
        print(f"settling gate: {error}", flush=True)
        going, next_cycles = False, args.cycles
    Path("gate.raw").write_text(raw_text(going, checkpoint_time(next_cycles)))
    print(f"settling gate: {'going on to' if going else 'stop at'} {next_cycles} cycles", flush=True)


if __name__ == "__main__":
    main()
