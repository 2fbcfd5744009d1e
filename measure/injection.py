import math

import numpy as np

from .checks import MeasureError, edges, index, number, positive


def free_running_offset(out_rise, start, stop, target):
    """Frequency of the output edges between start and stop over target, less one."""
    out = edges(out_rise, "output edges", 2)
    start, stop, target = number(start, "start"), number(stop, "stop"), positive(target, "target")
    inside = out[(out >= start) & (out <= stop)]
    if inside.size < 3:
        raise MeasureError(f"{inside.size} output edges between {start:g} and {stop:g}, need 3")
    return (inside.size - 1) / (inside[-1] - inside[0]) / target - 1


def edge_phases(out_rise, marks, anchor, first, cycles, m):
    """Time from each of cycles marks, from marks[first] on, to one output edge of its cycle.

    The marks are one a reference cycle (reference edges or injection pulses). The edges taken are the first output
    edge after anchor and every m-th one after it, so each cycle has its own edge of the ring by count. A ring whose
    edge taken moves by half an output period or more against its mark, from the first cycle on, has gained or
    dropped a cycle and fails, because it is not locked.
    """
    out = edges(out_rise, "output edges", 1)
    marks = edges(marks, "marks", 2)
    first = index(first, "first")
    cycles = index(cycles, "cycles", 1)
    m = index(m, "m", 1)
    anchor = number(anchor, "anchor")
    if first + cycles > marks.size:
        raise MeasureError(f"{marks.size} marks, need {first + cycles}")
    start = int(np.searchsorted(out, anchor, side="right"))
    picked = start + m * np.arange(cycles)
    if picked[-1] >= out.size:
        raise MeasureError(f"{out.size - start} output edges after {anchor:g}, need {m * (cycles - 1) + 1}")
    taken = out[picked]
    own = marks[first:first + cycles]
    phases = taken - own
    slips = np.abs(phases - phases[0]) >= np.median(np.diff(marks)) / (2 * m)
    if np.any(slips):
        cycle = first + int(np.flatnonzero(slips)[0])
        raise MeasureError(f"the ring does not count {m} edges a cycle up to cycle {cycle}")
    return phases


def beta_from_step(phases, step_cycle, step):
    """Realignment factor of the first injection after a reference phase step, and of the second as a check.

    phases[k] is the output edge's time from reference edge k (edge_phases); reference edge step_cycle is the first
    to come step seconds late. beta is -theta_r/theta_e of the injection at step_cycle: the error just before it is
    the step less what the ring still settled in the last cycle before (linear continuation), and theta_r is the
    shift that the injection gave. The check is minus the ratio of the next shift to that one, which is beta again
    when the ring had settled before the step.
    """
    phases = np.asarray(phases, dtype=float)
    step_cycle = index(step_cycle, "step_cycle", 2)
    step = number(step, "step")
    if phases.ndim != 1 or phases.size < step_cycle + 2 or not np.all(np.isfinite(phases)):
        raise MeasureError(f"beta: need finite phases up to cycle {step_cycle + 1}, got {phases.size}")
    settling = phases[step_cycle - 1] - phases[step_cycle - 2]
    error = step - settling
    if abs(step) < 1e-13 or abs(settling) > 0.2 * abs(step):
        raise MeasureError(f"beta: step {step * 1e12:.3g} ps with {settling * 1e12:.3g} ps still settling before it")
    first = phases[step_cycle] - phases[step_cycle - 1]
    second = phases[step_cycle + 1] - phases[step_cycle]
    beta = 1 + first / error
    if first == 0:
        raise MeasureError("beta: the first injection after the step left no shift to compare the next with")
    check = -second / first
    return float(beta), float(check), float(settling)


def lock_range(phase_zero, offset_zero, phase_offset, offset_offset, m):
    """Lock range as a frequency offset, from two locked states of the injected ring.

    Each state gives the time from the injection to the output edge taken (edge_phases against the pulse middles)
    in free-running ring periods, and the ring's free-running offset from m times the reference. In a locked state
    the injection takes back the m·offset ring cycles that the ring gains in a reference cycle, and the ring's phase
    just before it is the phase after it less that gain. The injection's correction is taken as a sine of that phase
    (Adler's form), a·sin(x), so that the two states fix a and where the first lies on it. Returns the lock range a/m
    and the first state's angle x0; the small-signal beta of that form is 2π·a·cos(x0).
    """
    phase_zero, phase_offset = number(phase_zero, "phase_zero"), number(phase_offset, "phase_offset")
    gain_zero = index(m, "m", 1) * number(offset_zero, "offset_zero")
    gain_offset = m * number(offset_offset, "offset_offset")
    if gain_offset - gain_zero <= 0:
        raise MeasureError("lock range: the offset state must run further ahead of the reference than the first")
    angle = 2 * math.pi * ((phase_zero - gain_zero) - (phase_offset - gain_offset))
    if angle <= 0:
        raise MeasureError(f"lock range: the phase before injection moved by {angle:.3g} rad, against the offset")
    start = math.atan2(gain_zero * math.sin(angle), gain_offset - gain_zero * math.cos(angle))
    if start + angle >= math.pi / 2 or start <= -math.pi / 2:
        raise MeasureError(f"lock range: the states lie at {start:.3g} and {start + angle:.3g} rad, past a quarter "
                           "period, where no lock is stable")
    amplitude = gain_offset / math.sin(start + angle)
    return float(amplitude / m), float(start)


def settled(values, limit, floor=0.0):
    """Where a geometric settling through the last three values ends (Aitken's extrapolation).

    Fails when the last step is over limit or the steps do not shrink, since then no settling is in view. Steps
    within floor are the run's own numerical noise, and the last value stands.
    """
    values = np.asarray(values, dtype=float)
    limit = positive(limit, "limit")
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise MeasureError(f"settling: need three finite values, got {values.size}")
    if not (math.isfinite(floor) and 0 <= floor < limit):
        raise MeasureError(f"settling: floor {floor:.3g} must lie from zero to under the limit {limit:.3g}")
    earlier, last = values[-2] - values[-3], values[-1] - values[-2]
    if abs(last) > limit:
        raise MeasureError(f"settling: the last step is {last:.3g}, over {limit:.3g}")
    if abs(last) <= max(1e-3 * limit, floor) and abs(earlier) <= max(1e-3 * limit, floor, 2 * abs(last)):
        return float(values[-1])
    if abs(last) >= abs(earlier) or last * earlier < 0 and abs(last) > 0.5 * abs(earlier):
        raise MeasureError(f"settling: steps {earlier:.3g} then {last:.3g} do not shrink")
    return float(values[-1] - last * last / (last - earlier))
