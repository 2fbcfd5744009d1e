import resource
import sys

from simrun.spice import SimError

# MeasureError is a ValueError
FAILURES = (SimError, OSError, KeyError, ValueError)


def simulator_cpu():
    """User and system seconds of the finished child processes, the simulator runs."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_bench(main, name):
    """Run a bench's main; a failed run or measure exits 1 with the simulator CPU spent so far."""
    try:
        main()
    except FAILURES as error:
        print(f"{name} failed after {simulator_cpu():.0f} s of simulator CPU: {error}", file=sys.stderr)
        sys.exit(1)
