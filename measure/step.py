import numpy as np

from .checks import MeasureError, edges, index, number, positive


def cycle_phases(out_rise, t_ref, m, start, cycles):
    """Mean offset of the output rising edges in each of cycles reference periods from start, against a grid of
    period t_ref/m through start, in seconds.

    Edges are taken m to a cycle from the first one at or after start, so an edge that a step moves across a cycle
    boundary still counts in its own cycle.
    """
    t_ref = positive(t_ref, "t_ref")
    m = index(m, "m", 1)
    start = number(start, "start")
    cycles = index(cycles, "cycles", 1)
    out = edges(out_rise, "output edges", 1)
    period = t_ref / m
    out = out[out >= start][:cycles * m]
    if out.size < cycles * m:
        raise MeasureError(f"{out.size} output edges from {start:g}, need {cycles * m}")
    gaps = np.diff(out)
    if np.any(gaps > 1.5 * period) or np.any(gaps < 0.5 * period) or out[0] - start > period:
        raise MeasureError("output edges are missing or doubled: a gap outside 0.5 to 1.5 periods")
    grid = start + np.arange(cycles * m) * period
    return (out - grid).reshape(cycles, m).mean(axis=1)


def step_response_ps(out_rise, t_ref, m, step_time, before, after):
    """Output phase in each of after reference cycles from step_time, less its mean over the before cycles that
    precede step_time, in ps. A positive value is a late output."""
    before = index(before, "before", 1)
    after = index(after, "after", 1)
    t_ref = positive(t_ref, "t_ref")
    step_time = number(step_time, "step_time")
    phases = cycle_phases(out_rise, t_ref, m, step_time - before * t_ref, before + after)
    return (phases[before:] - phases[:before].mean()) * 1e12
