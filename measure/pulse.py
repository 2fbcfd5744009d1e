import csv
import math

from .checks import MeasureError

COLUMNS = ["m", "short_ps", "eps_pct", "width_ps", "pattern_pp_ps", "pattern_spur_dbc"]


def read_sweep(path):
    """Rows of a pulse width sweep table (CSV with the COLUMNS header) as dicts of floats."""
    try:
        with open(path, encoding="ascii", newline="") as file:
            reader = csv.reader(file)
            header = next(reader, None)
            rows = list(reader)
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    if header != COLUMNS:
        raise MeasureError(f"{path}: header must be {','.join(COLUMNS)}, got {header}")
    if not rows:
        raise MeasureError(f"{path}: header but no rows")
    table = []
    for number, row in enumerate(rows, start=2):
        if len(row) != len(COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, need {len(COLUMNS)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in {row}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: NaN or infinity")
        table.append(dict(zip(COLUMNS, values)))
    return table


def best_width(points, tie_ps=0.1):
    """Best point of a width sweep: the shortfall whose worst pattern over epsilon is smallest.

    points holds (short_ps, eps_pct, pattern_pp_ps, spur_dbc) tuples. Shortfalls whose worst pattern lies within
    tie_ps of the smallest are told apart by their worst (largest) spur. Every shortfall must carry the same set
    of epsilon values. Returns (short_ps, worst pattern, worst spur).
    """
    by_short = {}
    for point in points:
        if len(point) != 4:
            raise MeasureError(f"a sweep point needs short, epsilon, pattern and spur, got {point!r}")
        try:
            short, eps, pattern, spur = (float(value) for value in point)
        except (TypeError, ValueError):
            raise MeasureError(f"non-numeric sweep point {point!r}") from None
        if not all(math.isfinite(value) for value in (short, eps, pattern, spur)):
            raise MeasureError(f"NaN or infinity in sweep point {point!r}")
        if pattern < 0:
            raise MeasureError(f"negative pattern in sweep point {point!r}")
        cases = by_short.setdefault(short, {})
        if eps in cases:
            raise MeasureError(f"shortfall {short:g} ps has epsilon {eps:g} % twice")
        cases[eps] = (pattern, spur)
    if not by_short:
        raise MeasureError("no sweep points")
    eps_sets = {frozenset(cases) for cases in by_short.values()}
    if len(eps_sets) != 1:
        raise MeasureError("the shortfalls do not carry the same epsilon values")
    if tie_ps < 0:
        raise MeasureError("tie_ps must not be negative")

    worst = {short: (max(p for p, _ in cases.values()), max(s for _, s in cases.values()))
             for short, cases in by_short.items()}
    smallest = min(pattern for pattern, _ in worst.values())
    close = [short for short, (pattern, _) in worst.items() if pattern <= smallest + tie_ps]
    best = min(close, key=lambda short: (worst[short][1], worst[short][0]))
    return best, worst[best][0], worst[best][1]
