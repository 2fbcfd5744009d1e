import argparse
import sys

from .checks import MeasureError
from .power import power_mw
from .spectrum import spur_dbc
from .timing import crossings, dj_pp_ps, dll_error_ps, freq_error_ppm
from .wrdata import read_wrdata

FIGURES = ("freq_error_ppm", "dll_error_ps", "dj_pp_ps", "spur_dbc", "power_mw")


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure", description="Print one figure from an ngspice wrdata file.")
    parser.add_argument("figure", choices=FIGURES)
    parser.add_argument("file")
    for name in ("out", "ref", "d0", "tap"):
        parser.add_argument(f"--{name}", nargs="+", metavar="VECTOR", help="one vector, or a differential pair P N")
    parser.add_argument("--supply", nargs="+", default=[], metavar="VECTOR=VOLTS", help="i(vsource) column and its voltage")
    parser.add_argument("--level", type=float, default=0.0, help="crossing level of a single-ended signal")
    parser.add_argument("--t-ref", type=float, default=2e-9)
    parser.add_argument("-m", type=int, help="multiplication factor, 5 or 6")
    parser.add_argument("-k", type=int, default=0)
    parser.add_argument("--first", type=int, default=0)
    parser.add_argument("--count", type=int, default=10)
    parser.add_argument("--start", type=float)
    parser.add_argument("--stop", type=float)
    return parser.parse_args(argv)


def column(data, name):
    if name not in data:
        raise MeasureError(f"no vector {name!r} in the file")
    return data[name]


def signal(data, names, option):
    if not names or len(names) > 2:
        raise MeasureError(f"--{option} needs one vector or a differential pair")
    if len(names) == 2:
        return column(data, names[0]) - column(data, names[1])
    return column(data, names[0])


def figure(args):
    data = read_wrdata(args.file)
    t = data["time"]
    level = 0.0 if args.out and len(args.out) == 2 else args.level

    def rising(option):
        return crossings(t, signal(data, getattr(args, option), option), level)

    if args.figure in ("dj_pp_ps", "spur_dbc", "power_mw") and args.start is None:
        raise MeasureError("--start is needed")
    if args.figure in ("dj_pp_ps", "power_mw") and args.stop is None:
        raise MeasureError("--stop is needed")
    if args.figure in ("freq_error_ppm", "dj_pp_ps", "spur_dbc") and args.m is None:
        raise MeasureError("-m is needed")

    if args.figure == "freq_error_ppm":
        return freq_error_ppm(rising("out"), rising("ref"), args.m, args.t_ref, args.k)
    if args.figure == "dll_error_ps":
        return dll_error_ps(rising("d0"), rising("tap"), args.t_ref, args.first, args.count)
    if args.figure == "dj_pp_ps":
        return dj_pp_ps(rising("out"), args.t_ref, args.m, args.start, args.stop)
    if args.figure == "spur_dbc":
        return spur_dbc(t, signal(data, args.out, "out"), args.t_ref, args.m, args.start)

    supplies = {}
    for entry in args.supply:
        name, _, volts = entry.rpartition("=")
        try:
            supplies[name] = (float(volts), column(data, name))
        except ValueError:
            raise MeasureError(f"--supply {entry!r} is not VECTOR=VOLTS") from None
    return power_mw(t, supplies, args.start, args.stop)


def main(argv=None):
    args = parse(argv)
    try:
        value = figure(args)
    except MeasureError as error:
        print(f"{args.figure}: {error}", file=sys.stderr)
        return 1
    print(f"{args.figure} = {value:.6g}")
    return 0
