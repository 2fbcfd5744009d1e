"""CPU of the ngspice process whose control section runs this script through its shell command, as cpu_s."""
import os
import sys

SIMULATOR = "ngspice"
LEVELS = 4                   # the shell and this interpreter lie between


def stat_fields(pid):
    """Command name and the fields after it of /proc/PID/stat."""
    with open(f"/proc/{pid}/stat", encoding="ascii") as file:
        text = file.read()
    return text[text.index("(") + 1:text.rindex(")")], text[text.rindex(")") + 2:].split()


def simulator_cpu(pid, name=SIMULATOR, read=stat_fields, tick=None):
    """User and system seconds of the nearest ancestor of pid named name."""
    tick = tick or os.sysconf("SC_CLK_TCK")
    for _ in range(LEVELS):
        command, fields = read(pid)
        if command == name:
            return (int(fields[11]) + int(fields[12])) / tick
        pid = int(fields[1])
    raise LookupError(f"no {name} process within {LEVELS} levels above this one")


def main():
    try:
        seconds = simulator_cpu(os.getppid())
    except (OSError, LookupError, ValueError, IndexError) as error:
        print(f"\nerror: the simulator's CPU cannot be read: {error}", flush=True)
        return 1
    # ngspice's progress line may still lack its newline
    print(f"\ncpu_s = {seconds:.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
