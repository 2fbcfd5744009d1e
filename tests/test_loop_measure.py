import numpy as np
import pytest

from measure import (
    MeasureError,
    asymptote_at_ratio,
    cycle_phases,
    delay_errors,
    ring_frequency,
    settle_check,
    settle_fit,
    settle_shares,
    settled_at,
    share_error_pct,
    step_response_ps,
    trim_search,
)

T_REF = 2e-9
F_REF = 1 / T_REF
M = 6
PERIOD = T_REF / M


# SETTLE_FIT

@pytest.mark.parametrize("asymptote, amplitude", [(2.5, 30.0), (2.5, -30.0), (-2.5, 30.0), (-2.5, -30.0)])
def test_settle_fit_known_decay(asymptote, amplitude):
    n = np.arange(30)
    found = settle_fit(asymptote + amplitude * 0.94 ** n)
    assert found["asymptote"] == pytest.approx(asymptote, abs=1e-3)
    assert found["amplitude"] == pytest.approx(amplitude, abs=1e-2)
    assert found["ratio"] == pytest.approx(0.94, abs=1e-5)
    assert found["rms"] < 1e-6


def test_settle_fit_of_slow_loop_short_run():
    n = np.arange(16)
    found = settle_fit(1.0 + 30.0 * 0.985 ** n)
    assert found["asymptote"] == pytest.approx(1.0, abs=0.01)
    assert found["ratio"] == pytest.approx(0.985, abs=1e-5)


@pytest.mark.parametrize("errors", [
    [],
    [30, 20, 15, 12],
    [3.0] * 10,
    [30, 25, float("nan"), 18, 16, 14],
    np.ones((6, 2)),
    ["30", "x", "20", "10", "5", "3"],
    1.0 + 0.5 * np.arange(20),
])
def test_settle_fit_refuses_bad_data(errors):
    with pytest.raises(MeasureError):
        settle_fit(errors)


def test_settle_fit_refuses_growing_error():
    with pytest.raises(MeasureError):
        settle_fit(1.0 + 30.0 * 0.94 ** np.arange(20)[::-1])


# SETTLE_CHECK

def test_settle_check_clean_decay_is_settled():
    n = np.arange(20)
    found = settle_check(-1.5 + 30.0 * 0.9 ** n, 0.2, drop=3)
    assert found["settled"]
    assert found["asymptote"] == pytest.approx(-1.5, abs=1e-3)
    assert found["spread"] < 0.01
    assert found["remaining"] == pytest.approx(30.0 * 0.9 ** 19, rel=1e-3)


def test_settle_check_ripple_is_not_settled():
    n = np.arange(20)
    found = settle_check(-1.5 + 30.0 * 0.9 ** n + 0.4 * (-1.0) ** n, 0.2, drop=3)
    assert not found["settled"]


def test_settle_check_second_mode_is_not_settled():
    n = np.arange(14)
    found = settle_check(20.0 * 0.6 ** n + 10.0 * 0.97 ** n, 0.2, drop=3)
    assert not found["settled"]


def test_settle_check_refuses_short_run_and_bad_tolerance():
    with pytest.raises(MeasureError):
        settle_check(30.0 * 0.9 ** np.arange(7), 0.2, drop=3)
    with pytest.raises(MeasureError):
        settle_check(30.0 * 0.9 ** np.arange(20), 0.0, drop=3)
    with pytest.raises(MeasureError):
        settle_check(30.0 * 0.9 ** np.arange(20), 0.2, drop=0)


# SETTLED_AT

def test_settled_at_finds_the_first_settled_count():
    n = np.arange(40)
    noise = 0.03 * np.sin(2.7 * n)
    cycles, found = settled_at(0.8 + 30.0 * 0.93 ** n + noise, 0.2, drop=3, skip=2)
    assert 10 <= cycles < 30
    assert found["settled"] and found["asymptote"] == pytest.approx(0.8, abs=0.2)
    # every shorter count is unsettled
    shorter = [settle_check((0.8 + 30.0 * 0.93 ** n + noise)[2:k], 0.2, 3)["settled"] for k in range(10, cycles)]
    assert not any(shorter)


def test_settled_at_a_constant_fall_does_not_settle():
    # the lagging DLL: about 1.1 ps a cycle whatever the error
    n = np.arange(40)
    cycles, found = settled_at(30.0 - 1.1 * n + 0.02 * n ** 2 / 40, 0.2, drop=3, skip=2)
    assert cycles is None
    assert found is None or not found["settled"]


def test_settled_at_refuses_garbled_errors():
    with pytest.raises(MeasureError):
        settled_at([30, 20, float("nan"), 10, 8, 6, 5, 4, 3.5, 3.2, 3.1], 0.2)
    with pytest.raises(MeasureError):
        settled_at(30.0 * 0.9 ** np.arange(20), 0.2, skip=-1)


# MODEL COMPARISON

def test_settle_shares_known_answer():
    shares = settle_shares([30.0, 15.5, 8.25, 1.0], 1.0)
    assert shares == pytest.approx([1.0, 0.5, 0.25, 0.0])
    # a start below the final value gives the same shares
    assert settle_shares([-28.0, -13.5, -6.25, 1.0], 1.0) == pytest.approx([1.0, 0.5, 0.25, 0.0])


def test_settle_shares_refuse_no_step():
    with pytest.raises(MeasureError):
        settle_shares([2.0, 1.0, 0.5], 2.0)
    with pytest.raises(MeasureError):
        settle_shares([30.0, float("nan")], 0.0)


@pytest.mark.parametrize("measured, model", [([26.0, 32.0, 33.0], [20.0, 31.0, 33.5]),
                                             ([20.0, 31.0, 33.5], [26.0, 32.0, 33.0])])
def test_share_error_takes_the_worst_cycle_either_way(measured, model):
    assert share_error_pct(measured, model, 33.0) == pytest.approx(6.0 / 33.0 * 100)
    assert share_error_pct(measured, model, -33.0) == pytest.approx(6.0 / 33.0 * 100)


@pytest.mark.parametrize("measured, model, step", [([1.0, 2.0], [1.0], 33.0), ([1.0, 2.0], [1.0, float("nan")], 33.0),
                                                   ([1.0], [1.0], 0.0), ([], [], 33.0)])
def test_share_error_refuses_missing_cycles(measured, model, step):
    with pytest.raises(MeasureError):
        share_error_pct(measured, model, step)


# ASYMPTOTE_AT_RATIO

@pytest.mark.parametrize("start, end", [(0.45, 0.4973), (0.55, 0.4973)])
def test_vctrl_asymptote_from_the_error_ratio(start, end):
    n = np.arange(20)
    assert asymptote_at_ratio(end + (start - end) * 0.95 ** n, 0.95) == pytest.approx(end, abs=1e-6)


def test_vctrl_asymptote_refuses_bad_ratio():
    with pytest.raises(MeasureError):
        asymptote_at_ratio(np.linspace(0.45, 0.5, 10), 1.0)
    with pytest.raises(MeasureError):
        asymptote_at_ratio(np.linspace(0.45, 0.5, 10), -0.5)
    with pytest.raises(MeasureError):
        asymptote_at_ratio([0.45, 0.5], 0.9)


# DELAY_ERRORS

@pytest.mark.parametrize("skew", [4e-12, -4e-12])
def test_delay_errors_keep_their_sign(skew):
    d0 = 25e-12 + np.arange(12) * T_REF
    tap = d0 + T_REF + skew * (1 + np.arange(12))
    assert delay_errors(d0, tap, T_REF, 1, 10) == pytest.approx(skew * (2 + np.arange(10)), abs=1e-18)


# TRIM_SEARCH

def linear_ring(true_code, step=0.003, m=M):
    """Ring frequencies at codes 8 and 24 of a ring that reaches m * f_ref exactly at true_code."""
    codes = np.array([8, 24])
    return codes, m * F_REF * (1 + step * (codes - true_code))


@pytest.mark.parametrize("true_code", [4, 11, 16, 21, 27])
@pytest.mark.parametrize("phase", [0.0, 0.37, 0.91])
def test_trim_search_finds_true_code(true_code, phase):
    codes, freqs = linear_ring(true_code)
    code, windows = trim_search(codes, freqs, F_REF, M, phase)
    assert code == true_code
    assert len(windows) == 6
    assert [target for _, _, target in windows] == [192, 192, 384, 768, 1536, 1536]


@pytest.mark.parametrize("true_code", [6, 23])
def test_trim_search_at_m5(true_code):
    codes, freqs = linear_ring(true_code, step=0.0035, m=5)
    code, windows = trim_search(codes, freqs, F_REF, 5, 0.5)
    assert code == true_code
    assert windows[0][2] == 160


def test_trim_search_rounds_to_nearer_code():
    codes, freqs = linear_ring(15.3)
    assert trim_search(codes, freqs, F_REF, M)[0] == 15
    codes, freqs = linear_ring(15.7)
    assert trim_search(codes, freqs, F_REF, M)[0] == 16


def test_trim_search_takes_codes_in_any_order():
    codes, freqs = linear_ring(9)
    assert trim_search(codes[::-1], freqs[::-1], F_REF, M)[0] == 9
    assert trim_search([24, 8, 16], [freqs[1], freqs[0], M * F_REF * (1 + 0.003 * 7)], F_REF, M)[0] == 9


def test_trim_search_ends_at_the_rails():
    codes, freqs = linear_ring(-10)
    assert trim_search(codes, freqs, F_REF, M)[0] == 0
    codes, freqs = linear_ring(45)
    assert trim_search(codes, freqs, F_REF, M)[0] == 31


def test_ring_frequency_interpolates_and_extends():
    frequency = ring_frequency([8, 16, 24], [2.9e9, 3.0e9, 3.2e9])
    assert frequency(12) == pytest.approx(2.95e9)
    assert frequency(20) == pytest.approx(3.1e9)
    assert frequency(0) == pytest.approx(2.8e9)
    assert frequency(31) == pytest.approx(3.375e9)


@pytest.mark.parametrize("codes, freqs", [
    ([16], [3.0e9]),
    ([8, 24], [3.1e9, 2.9e9]),
    ([8, 8], [2.9e9, 3.0e9]),
    ([8, 24], [2.9e9]),
    ([8, 24], [-2.9e9, 3.0e9]),
    ([8, 24], [2.9e9, float("nan")]),
    ([8, 24], ["fast", "slow"]),
])
def test_trim_search_refuses_bad_rings(codes, freqs):
    with pytest.raises(MeasureError):
        trim_search(codes, freqs, F_REF, M)


def test_trim_search_refuses_bad_phase():
    codes, freqs = linear_ring(16)
    with pytest.raises(MeasureError):
        trim_search(codes, freqs, F_REF, M, phase=1.0)
    with pytest.raises(MeasureError):
        trim_search(codes, freqs, F_REF, M, phase=-0.1)


# STEP RESPONSE

def stepped_edges(step, beta=0.6, before=10, after=8, offset=37e-12):
    """Edges of a ring that follows a reference step of step seconds by beta of the remaining error a cycle."""
    phases = [0.0] * before + [step * (1 - (1 - beta) ** (j + 1)) for j in range(after)]
    return np.concatenate([j * T_REF + offset + phase + np.arange(M) * PERIOD for j, phase in enumerate(phases)])


@pytest.mark.parametrize("step", [33e-12, -33e-12])
def test_step_response_known_answer(step):
    response = step_response_ps(stepped_edges(step), T_REF, M, 10 * T_REF, 10, 8)
    expected = step * (1 - 0.4 ** (np.arange(8) + 1)) * 1e12
    assert response == pytest.approx(expected, abs=1e-6)


def test_step_response_across_the_grid_boundary():
    edges = stepped_edges(33e-12, offset=PERIOD - 10e-12)
    response = step_response_ps(edges, T_REF, M, 10 * T_REF, 10, 8)
    assert response[-1] == pytest.approx(33 * (1 - 0.4 ** 8), abs=1e-6)


def test_cycle_phases_sees_each_cycle():
    edges = stepped_edges(20e-12, beta=1.0, before=2, after=2)
    assert cycle_phases(edges, T_REF, M, 0.0, 4) * 1e12 == pytest.approx([37, 37, 57, 57], abs=1e-6)


def test_step_response_refuses_missing_edges():
    edges = np.delete(stepped_edges(33e-12), 70)
    with pytest.raises(MeasureError):
        step_response_ps(edges, T_REF, M, 10 * T_REF, 10, 8)
    with pytest.raises(MeasureError):
        step_response_ps(stepped_edges(33e-12), T_REF, M, 10 * T_REF, 10, 9)
    with pytest.raises(MeasureError):
        step_response_ps(stepped_edges(33e-12)[::-1], T_REF, M, 10 * T_REF, 10, 8)
