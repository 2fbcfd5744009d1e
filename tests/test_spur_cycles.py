"""spur_dbc over fewer than ten reference cycles, as the ring bench reads a short locked window."""
import numpy as np
import pytest

from measure import MeasureError, spur_dbc

T_REF = 2e-9
M = 6
PERIOD = T_REF / M


def axis(cycles, points_per_period=400):
    return np.linspace(0, cycles * T_REF, cycles * M * points_per_period + 1)


def sawtooth_square(t, eps):
    """Square carrier whose phase lags by eps * (t mod T_REF) and snaps back at every reference edge."""
    return np.tanh(4 * np.sin(2 * np.pi * (t - eps * np.mod(t, T_REF)) / PERIOD))


@pytest.mark.parametrize("cycles", [2, 3])
@pytest.mark.parametrize("eps", [0.002, 0.001])
def test_short_window_reads_the_sawtooth_sideband(cycles, eps):
    # 20 log(M eps): -38.4 dBc at 0.2 %, -44.4 dBc at 0.1 %; a factor of 2 in eps is 6 dB
    t = axis(cycles + 2)
    assert spur_dbc(t, sawtooth_square(t, eps), T_REF, M, T_REF, cycles=cycles) == pytest.approx(
        20 * np.log10(M * eps), abs=0.5)


def test_short_window_agrees_with_ten_cycles():
    t = axis(12)
    v = sawtooth_square(t, 0.002)
    assert spur_dbc(t, v, T_REF, M, T_REF, cycles=2) == pytest.approx(spur_dbc(t, v, T_REF, M, T_REF), abs=0.1)


def test_lower_sideband_only_is_found():
    t = axis(4)
    f_out, f_ref = 1 / PERIOD, 1 / T_REF
    v = np.cos(2 * np.pi * f_out * t) + 10 ** (-40 / 20) * np.cos(2 * np.pi * (f_out - f_ref) * t)
    assert spur_dbc(t, v, T_REF, M, T_REF, cycles=2) == pytest.approx(-40, abs=0.05)


@pytest.mark.parametrize("cycles", [0, -1, 2.0, None, "2"])
def test_bad_cycle_count_fails(cycles):
    t = axis(4)
    with pytest.raises(MeasureError):
        spur_dbc(t, sawtooth_square(t, 0.002), T_REF, M, T_REF, cycles=cycles)


def test_window_past_the_data_fails():
    t = axis(3)
    with pytest.raises(MeasureError):
        spur_dbc(t, sawtooth_square(t, 0.002), T_REF, M, T_REF, cycles=3)
    with pytest.raises(MeasureError):
        spur_dbc(t, sawtooth_square(t, 0.002)[:-1], T_REF, M, 0.0, cycles=2)
