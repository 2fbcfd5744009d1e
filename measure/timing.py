import numpy as np

from .checks import MeasureError, edges, index, number, positive, time_axis, vector


def crossings(t, v, level, rising=True):
    """Times where v crosses level in the given direction, linearly interpolated."""
    t = time_axis(t)
    v = vector(v, "signal")
    if v.shape != t.shape:
        raise MeasureError(f"signal has {v.size} samples, time has {t.size}")
    offset = v - number(level, "level")
    before, after = offset[:-1], offset[1:]
    if rising:
        found = np.flatnonzero((before < 0) & (after >= 0))
    else:
        found = np.flatnonzero((before > 0) & (after <= 0))
    if found.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    share = -before[found] / (after[found] - before[found])
    return t[found] + share * (t[found + 1] - t[found])


def freq_error_ppm(out_rise, ref_rise, m, t_ref, k):
    """|span of 10 reference cycles in output edges - 10 t_ref| in ppm of 10 t_ref."""
    m = index(m, "m", 1)
    t_ref = positive(t_ref, "t_ref")
    k = index(k, "k")
    ref = edges(ref_rise, "reference edges", k + 11)
    out = edges(out_rise, "output edges", 2)
    period = t_ref / m
    if abs(ref[k + 10] - ref[k] - 10 * t_ref) > period / 2:
        raise MeasureError("reference edges k to k+10 do not span 10 t_ref")

    def first_after(time):
        position = np.searchsorted(out, time, side="right")
        if position == out.size or out[position] - time > 1.5 * period:
            raise MeasureError(f"no output edge within 1.5 periods after {time:g}")
        return out[position]

    span = first_after(ref[k + 10]) - first_after(ref[k])
    return abs(span - 10 * t_ref) / (10 * t_ref) * 1e6


def delay_errors(d0_rise, tap_rise, t_ref, first, count):
    """Signed delay from each D0 edge to the tap edge nearest D0 + t_ref, less t_ref, in seconds (late is positive)."""
    t_ref = positive(t_ref, "t_ref")
    first = index(first, "first")
    count = index(count, "count", 1)
    d0 = edges(d0_rise, "D0 edges", first + count)[first:first + count]
    tap = edges(tap_rise, "tap edges", 1)

    target = d0 + t_ref
    position = np.clip(np.searchsorted(tap, target), 1, max(tap.size - 1, 1))
    lower, upper = tap[position - 1], tap[np.minimum(position, tap.size - 1)]
    nearest = np.where(np.abs(lower - target) <= np.abs(upper - target), lower, upper)
    if np.any(np.abs(nearest - target) > t_ref / 2):
        raise MeasureError("a D0 edge has no tap edge within t_ref/2 of D0 + t_ref")
    return nearest - target


def dll_error_ps(d0_rise, tap_rise, t_ref, first, count):
    """|mean delay from D0 to the tap edge nearest D0 + t_ref, less t_ref| in ps."""
    return abs(np.mean(delay_errors(d0_rise, tap_rise, t_ref, first, count))) * 1e12


def dj_pp_ps(out_rise, t_ref, m, start, stop):
    """Peak-to-peak of rising edges in [start, stop) against a fitted grid of period t_ref/m, in ps."""
    t_ref = positive(t_ref, "t_ref")
    m = index(m, "m", 1)
    start, stop = number(start, "start"), number(stop, "stop")
    if start >= stop:
        raise MeasureError("start must precede stop")
    out = edges(out_rise, "output edges", 1)
    period = t_ref / m
    inside = out[(out >= start) & (out < stop)]
    if inside.size < 3:
        raise MeasureError(f"{inside.size} output edges in the window, need at least 3")

    gaps = np.diff(np.concatenate(([start], inside, [stop])))
    if np.any(gaps > 1.5 * period):
        raise MeasureError("missing output edge: an interval over 1.5 periods")

    grid = np.arange(inside.size) * period
    residual = inside - grid
    residual -= residual.mean()
    return float(np.ptp(residual)) * 1e12
