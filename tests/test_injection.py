import math

import numpy as np
import pytest

from measure import MeasureError, injection

T_REF = 2e-9
M = 6
T_OUT = T_REF / M


# INJECTED RING
# The ring's phase in cycles runs free between injections. At each injection the phase error x (cycles from the
# stable point) is cut by correction(x): beta * x for a linear injection, a * sin(2 pi x) for Adler's form.

def injected_ring(marks, offset, correction, start=0.0):
    """Output rising edges of a ring offset fast from M / T_REF, injected at the marks."""
    period = T_OUT / (1 + offset)
    phase = 0.5 + start
    edges = []
    for mark, following in zip(marks[:-1], marks[1:]):
        ahead = phase + (following - mark) / period
        edges += [mark + (k - phase) * period for k in range(math.floor(phase) + 1, math.floor(ahead) + 1)]
        error = ahead - math.floor(ahead) - 0.5
        phase = ahead - correction(error)
    return np.array(edges)


def linear(beta):
    return lambda error: beta * error


def sine(amplitude):
    return lambda error: amplitude * math.sin(2 * math.pi * error)


def marks_with(cycles, step=0.0, step_cycle=None, offset=0.0, offset_cycle=None):
    times = [0.0]
    for cycle in range(1, cycles):
        period = T_REF * (1 + offset) if offset_cycle is not None and cycle >= offset_cycle else T_REF
        times.append(times[-1] + period + (step if cycle == step_cycle else 0.0))
    return np.array(times)


def phases_of(marks, edges, first=1):
    return injection.edge_phases(edges, marks, marks[first] + 0.05 * T_OUT, first, len(marks) - first - 1, M)


# BETA FROM A PHASE STEP

@pytest.mark.parametrize("beta", [0.4, 0.7, 0.9])
def test_beta_known_answer(beta):
    marks = marks_with(10, step=33e-12, step_cycle=5)
    phases = phases_of(marks, injected_ring(marks, 0.0, linear(beta)))
    found, check, settling = injection.beta_from_step(phases, 4, 33e-12)
    assert found == pytest.approx(beta, abs=1e-9)
    assert check == pytest.approx(beta, abs=1e-9)
    assert abs(settling) < 1e-16


def test_beta_from_a_late_and_an_early_step():
    for step in (33e-12, -33e-12):
        marks = marks_with(10, step=step, step_cycle=5)
        phases = phases_of(marks, injected_ring(marks, 0.0, linear(0.6)))
        assert injection.beta_from_step(phases, 4, step)[0] == pytest.approx(0.6, abs=1e-9)


def test_beta_carries_the_settling_on():
    # 0.03 cycles (10 ps) of start error, so about 0.4 ps still settles in the cycle before the step
    marks = marks_with(10, step=33e-12, step_cycle=5)
    phases = phases_of(marks, injected_ring(marks, 0.0, linear(0.7), start=0.03))
    beta, _, settling = injection.beta_from_step(phases, 4, 33e-12)
    assert abs(settling) > 0.1e-12
    assert beta == pytest.approx(0.7, abs=1e-9)


def test_beta_fails_while_the_ring_still_settles():
    marks = marks_with(10, step=33e-12, step_cycle=3)
    phases = phases_of(marks, injected_ring(marks, 0.0, linear(0.5), start=0.3))
    with pytest.raises(MeasureError):
        injection.beta_from_step(phases, 2, 33e-12)


def test_beta_fails_on_short_or_garbled_phases():
    with pytest.raises(MeasureError):
        injection.beta_from_step([0.0, 0.0, 1e-12], 2, 33e-12)
    with pytest.raises(MeasureError):
        injection.beta_from_step([0.0, 0.0, float("nan"), 0.0], 2, 33e-12)
    with pytest.raises(MeasureError):
        injection.beta_from_step([0.0, 0.0, -1e-11, -3e-12], 2, 0.0)


# LOCK RANGE FROM A FREQUENCY OFFSET

def locked_phase(offset_zero, reference_offset, amplitude):
    """The settled edge phase of an injected ring, in its own free-running periods."""
    marks = marks_with(100, offset=reference_offset, offset_cycle=1)
    total = (1 + offset_zero) * (1 + reference_offset) - 1
    phases = phases_of(marks, injected_ring(marks, offset_zero, sine(amplitude)), first=90)
    return phases[-1] / (T_OUT / (1 + offset_zero)), total


@pytest.mark.parametrize("offset_zero", [0.0, 0.004, -0.004])
def test_lock_range_known_answer(offset_zero):
    amplitude = 0.7 / (2 * math.pi)       # lock range 1.857 % at M = 6
    phase_zero, _ = locked_phase(offset_zero, 0.0, amplitude)
    phase_offset, total = locked_phase(offset_zero, 0.01, amplitude)
    lock, angle = injection.lock_range(phase_zero, offset_zero, phase_offset, total, M)
    assert lock == pytest.approx(amplitude / M, rel=1e-6)
    assert angle == pytest.approx(math.asin(M * offset_zero / amplitude), abs=1e-6)


def test_lock_range_of_a_weaker_injection():
    amplitude = 0.3 / (2 * math.pi)
    phase_zero, _ = locked_phase(0.0, 0.0, amplitude)
    phase_offset, total = locked_phase(0.0, 0.005, amplitude)
    assert injection.lock_range(phase_zero, 0.0, phase_offset, total, M)[0] == pytest.approx(amplitude / M, rel=1e-6)


def test_lock_range_fails_on_states_in_the_wrong_order():
    amplitude = 0.7 / (2 * math.pi)
    phase_zero, _ = locked_phase(0.0, 0.0, amplitude)
    phase_offset, total = locked_phase(0.0, 0.01, amplitude)
    with pytest.raises(MeasureError):
        injection.lock_range(phase_offset, total, phase_zero, 0.0, M)
    with pytest.raises(MeasureError):
        injection.lock_range(phase_zero, 0.0, phase_zero + 0.1, total, M)
    with pytest.raises(MeasureError):
        injection.lock_range(phase_zero, 0.0, float("nan"), total, M)


def test_a_ring_past_its_lock_range_fails_to_count():
    amplitude = 0.7 / (2 * math.pi)
    marks = marks_with(40, offset=0.03, offset_cycle=1)
    edges = injected_ring(marks, 0.0, sine(amplitude))
    with pytest.raises(MeasureError, match="does not count"):
        phases_of(marks, edges)


def test_edge_phases_fail_without_edges():
    marks = marks_with(5)
    with pytest.raises(MeasureError):
        injection.edge_phases([], marks, 0.0, 0, 3, M)
    with pytest.raises(MeasureError):
        injection.edge_phases(injected_ring(marks, 0.0, linear(0.7)), marks, 0.0, 0, 5, M)


# FREE-RUNNING OFFSET AND SETTLING

def test_free_running_offset_known_answer():
    edges = 0.1e-9 + np.arange(12) * T_OUT / 1.002
    assert injection.free_running_offset(edges, 0.0, 3e-9, M / T_REF) == pytest.approx(0.002, abs=1e-9)
    assert injection.free_running_offset(0.1e-9 + np.arange(12) * T_OUT * 1.004, 0.0, 4e-9, M / T_REF) == \
        pytest.approx(-0.004 / 1.004, abs=1e-9)
    with pytest.raises(MeasureError):
        injection.free_running_offset(edges, 3.5e-9, 5e-9, M / T_REF)


def test_settled_known_answer():
    values = 5.0 - 2.0 * 0.4 ** np.arange(3)
    assert injection.settled(values, limit=2.0) == pytest.approx(5.0, abs=1e-12)
    assert injection.settled(7.0 + 3.0 * (-0.5) ** np.arange(3), limit=3.0) == pytest.approx(7.0, abs=1e-12)


def test_settled_takes_noise_under_the_floor_as_settled():
    # steps of 0.05 either way under a floor of 0.2 are noise; the same steps with no floor do not shrink
    assert injection.settled([3.0, 2.95, 3.0], limit=7.0, floor=0.2) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        injection.settled([3.0, 2.95, 3.0], limit=7.0)
    # a step over the floor still has to shrink
    with pytest.raises(MeasureError):
        injection.settled([3.0, 2.5, 3.0], limit=7.0, floor=0.2)
    with pytest.raises(MeasureError):
        injection.settled([3.0, 2.95, 3.0], limit=7.0, floor=8.0)


def test_settled_fails_on_growth_or_a_large_step():
    with pytest.raises(MeasureError):
        injection.settled([0.0, 1.0, 3.0], limit=5.0)
    with pytest.raises(MeasureError):
        injection.settled([0.0, 3.0, 4.0], limit=0.5)
    with pytest.raises(MeasureError):
        injection.settled([0.0, 1.0], limit=5.0)
