from pathlib import Path

import numpy as np
import pytest

from measure import (
    MeasureError,
    crossings,
    dj_pp_ps,
    dll_error_ps,
    freq_error_ppm,
    power_mw,
    read_wrdata,
    spur_dbc,
    worst,
)
from measure.cli import main

CASES = Path(__file__).parent / "cases"
T_REF = 2e-9
M = 6
PERIOD = T_REF / M
OFFSET = 37e-12


# SYNTHETIC SIGNALS

def reference_edges(cycles):
    return np.arange(cycles) * T_REF


def ring_edges(cycles, error):
    """Edges of a ring whose period is off by error and that restarts at every reference edge."""
    n = np.arange(M)
    return np.concatenate([j * T_REF + OFFSET + n * PERIOD * (1 + error) for j in range(cycles)])


def free_edges(count, error):
    return OFFSET + np.arange(count) * PERIOD * (1 + error)


def sawtooth_phase(t, eps, carrier_phase=0.0):
    """Output phase that lags by eps * (t mod T_REF) and snaps back at every reference edge."""
    return 2 * np.pi * (t - eps * np.mod(t, T_REF)) / PERIOD + carrier_phase


def sideband_exact_db(eps, carrier_phase):
    """Larger reference sideband of sin(sawtooth_phase) from its Fourier series, image included."""
    a = 2 * np.pi * M * eps
    line = lambda n: (1 - np.exp(-1j * a)) / (1j * (a + 2 * np.pi * n)) * np.exp(1j * carrier_phase)
    level = lambda n: abs(line(n) - np.conj(line(-2 * M - n)))
    return 20 * np.log10(max(level(1), level(-1)) / level(0))


def fine_axis(cycles, points_per_period=400, seed=7):
    uniform = np.linspace(0, cycles * T_REF, cycles * M * points_per_period + 1)
    scattered = np.random.default_rng(seed).uniform(0, cycles * T_REF, 2000)
    return np.unique(np.concatenate([uniform, scattered]))


# READ_WRDATA

def test_read_wrdata_case_file():
    data = read_wrdata(CASES / "cml_1ghz.txt")
    assert list(data) == ["time", "v(out_p)", "v(out_n)", "i(vvcc)"]
    assert data["time"].size == 41 and data["time"][-1] == pytest.approx(2e-9)
    assert data["i(vvcc)"][0] == pytest.approx(-4.2e-3)


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "v(a) v(b)\n0 1\n",
    "time v(a)\n",
    "time v(a)\n0 1\n1e-9 2 3\n",
    "time v(a)\n0 1\n1e-9\n",
    "time v(a)\n0 1\n1e-9 2.5q\n",
    "time v(a)\n0 1\n1e-9 nan\n",
    "time v(a)\n0 1\n\n1e-9 2\n",
    "time v(a) v(a)\n0 1 2\n",
])
def test_read_wrdata_refuses_bad_files(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt")


# CROSSINGS

def test_crossings_of_sine_with_known_phase():
    t = np.sort(np.random.default_rng(3).uniform(0, 10e-9, 20000))
    omega, phase = 2 * np.pi * 1e9, 0.3
    v = np.sin(omega * t + phase)
    k = np.arange(1, 11)
    assert crossings(t, v, 0.0) == pytest.approx((2 * np.pi * k - phase) / omega, abs=0.05e-12)
    assert crossings(t, v, 0.0, rising=False) == pytest.approx((np.pi * (2 * k - 1) - phase) / omega, abs=0.05e-12)
    assert crossings(t, v, 0.5)[0] == pytest.approx((np.arcsin(0.5) - phase) / omega, abs=0.05e-12)


def test_crossings_of_differential_case_file():
    data = read_wrdata(CASES / "cml_1ghz.txt")
    rising = crossings(data["time"], data["v(out_p)"] - data["v(out_n)"], 0.0)
    assert rising == pytest.approx((2 * np.pi * np.array([1, 2]) - 0.3) / (2 * np.pi * 1e9), abs=1e-12)


def test_crossings_refuses_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        crossings(t, np.ones(11), 0.0)
    with pytest.raises(MeasureError):
        crossings(t, np.ones(10), 0.0)
    with pytest.raises(MeasureError):
        crossings(t, np.where(t > 0.5e-9, 1.0, np.nan), 0.0)
    with pytest.raises(MeasureError):
        crossings(t[::-1], t, 0.5e-9)


# FREQ_ERROR_PPM

def test_freq_error_locked_sawtooth_reads_zero():
    assert freq_error_ppm(ring_edges(14, 0.002), reference_edges(14), M, T_REF, 2) == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("error", [100e-6, -100e-6])
def test_freq_error_of_detuned_train(error):
    assert freq_error_ppm(free_edges(80, error), reference_edges(14), M, T_REF, 1) == pytest.approx(100, abs=1)


def test_freq_error_refuses_short_data():
    with pytest.raises(MeasureError):
        freq_error_ppm(ring_edges(14, 0), reference_edges(14), M, T_REF, 4)
    with pytest.raises(MeasureError):
        freq_error_ppm(ring_edges(10, 0), reference_edges(14), M, T_REF, 0)
    with pytest.raises(MeasureError):
        freq_error_ppm(ring_edges(14, 0), reference_edges(14), M, T_REF / 2, 0)


# DLL_ERROR_PS

@pytest.mark.parametrize("skew", [3e-12, -3e-12, 400e-12, -400e-12])
def test_dll_error_late_and_early(skew):
    d0 = 10e-12 + reference_edges(20)
    tap = d0 + T_REF + skew + np.tile([-2e-12, 2e-12], 10)
    assert dll_error_ps(d0, tap, T_REF, 2, 12) == pytest.approx(abs(skew) * 1e12, abs=1e-6)


def test_dll_error_refuses_missing_edges():
    d0 = reference_edges(10)
    with pytest.raises(MeasureError):
        dll_error_ps(d0, d0 + T_REF, T_REF, 5, 6)
    with pytest.raises(MeasureError):
        dll_error_ps(d0, d0[:4] + T_REF, T_REF, 0, 8)


# DJ_PP_PS

def test_dj_of_edge_sawtooth_spanning_eps_t_ref():
    eps = 0.002
    drift = eps * T_REF * np.arange(M) / (M - 1)
    edges = np.concatenate([j * T_REF + OFFSET + np.arange(M) * PERIOD + drift for j in range(14)])
    assert dj_pp_ps(edges, T_REF, M, 2 * T_REF, 12 * T_REF) == pytest.approx(4.0, abs=0.1)


def test_dj_of_ring_off_by_eps_sees_m_minus_one_steps():
    edges = ring_edges(14, 0.002)
    assert dj_pp_ps(edges, T_REF, M, 2 * T_REF, 12 * T_REF) == pytest.approx(0.002 * (M - 1) * PERIOD * 1e12, abs=0.01)


def test_dj_of_clean_train():
    assert dj_pp_ps(free_edges(90, 0), T_REF, M, 2 * T_REF, 12 * T_REF) < 0.01


def test_dj_assigns_edges_by_index():
    edges = free_edges(90, 0.05)
    steps = np.sum(edges < 10 * T_REF) - 1
    assert dj_pp_ps(edges, T_REF, M, 0, 10 * T_REF) == pytest.approx(0.05 * PERIOD * steps * 1e12, rel=1e-6)


def test_dj_refuses_missing_edge_and_window():
    edges = np.delete(free_edges(90, 0), 30)
    with pytest.raises(MeasureError):
        dj_pp_ps(edges, T_REF, M, 2 * T_REF, 12 * T_REF)
    with pytest.raises(MeasureError):
        dj_pp_ps(free_edges(90, 0), T_REF, M, 10 * T_REF, 20 * T_REF)
    with pytest.raises(MeasureError):
        dj_pp_ps(free_edges(90, 0), T_REF, M, 12 * T_REF, 2 * T_REF)


# SPUR_DBC

@pytest.mark.parametrize("eps", [0.002, 0.001])
def test_spur_of_square_carrier_with_sawtooth(eps):
    t = fine_axis(14)
    v = np.tanh(4 * np.sin(sawtooth_phase(t, eps)))
    assert spur_dbc(t, v, T_REF, M, 2 * T_REF) == pytest.approx(20 * np.log10(M * eps), abs=0.5)


@pytest.mark.parametrize("eps", [0.002, 0.001])
@pytest.mark.parametrize("carrier_phase", [0.0, np.pi / 2])
def test_spur_of_sine_carrier_matches_fourier_series(eps, carrier_phase):
    t = fine_axis(14)
    v = np.sin(sawtooth_phase(t, eps, carrier_phase))
    assert spur_dbc(t, v, T_REF, M, 2 * T_REF) == pytest.approx(sideband_exact_db(eps, carrier_phase), abs=0.05)


@pytest.mark.parametrize("lower, upper", [(-30, -40), (-40, -30)])
def test_spur_picks_larger_sideband(lower, upper):
    t = fine_axis(14)
    f_out, f_ref = 1 / PERIOD, 1 / T_REF
    v = (np.cos(2 * np.pi * f_out * t)
         + 10 ** (lower / 20) * np.cos(2 * np.pi * (f_out - f_ref) * t + 1.0)
         + 10 ** (upper / 20) * np.cos(2 * np.pi * (f_out + f_ref) * t + 2.0))
    assert spur_dbc(t, v, T_REF, M, 2 * T_REF) == pytest.approx(-30, abs=0.02)


def test_spur_refuses_short_window():
    t = fine_axis(14)
    with pytest.raises(MeasureError):
        spur_dbc(t, np.sin(sawtooth_phase(t, 0.002)), T_REF, M, 5 * T_REF)
    with pytest.raises(MeasureError):
        spur_dbc(t, np.sin(sawtooth_phase(t, 0.002))[:-1], T_REF, M, 2 * T_REF)


# POWER_MW

def test_power_of_constant_currents():
    t = np.array([0, 1e-9, 1.5e-9, 4e-9])
    supplies = {"vcc": (2.5, np.full(4, -20e-3)), "vdd": (1.2, np.full(4, -3e-3))}
    assert power_mw(t, supplies, 0.5e-9, 3e-9) == pytest.approx(2.5 * 20 + 1.2 * 3, rel=1e-12)


def test_power_is_time_weighted():
    t = np.unique(np.concatenate([np.linspace(0, 5e-9, 1001), np.linspace(5e-9, 10e-9, 11)]))
    current = -(1e-3 + 0.2e-3 * t / 1e-9)
    assert power_mw(t, {"vcc": (2.5, current)}, 2e-9, 7e-9) == pytest.approx(2.5 * 1.9, rel=1e-9)


def test_power_refuses_wrong_sign_and_window():
    t = np.linspace(0, 4e-9, 5)
    with pytest.raises(MeasureError):
        power_mw(t, {"vcc": (2.5, np.full(5, 20e-3))}, 0, 4e-9)
    with pytest.raises(MeasureError):
        power_mw(t, {"vcc": (2.5, np.full(5, -20e-3))}, 1e-9, 5e-9)
    with pytest.raises(MeasureError):
        power_mw(t, {"vcc": (2.5, np.full(4, -20e-3))}, 0, 4e-9)


# WORST

@pytest.mark.parametrize("values, expected", [
    ({"tt": 1.0, "ss": -3.0}, ("ss", -3.0)),
    ({"ss": -3.0, "tt": 1.0}, ("ss", -3.0)),
    ({"tt": 3.0, "ff": -1.0}, ("tt", 3.0)),
    ({"ff": -1.0, "tt": 3.0}, ("tt", 3.0)),
])
def test_worst_by_magnitude(values, expected):
    assert worst(values) == expected


@pytest.mark.parametrize("values", [{"tt": -38.4, "ss": -34.0}, {"ss": -34.0, "tt": -38.4}])
def test_worst_with_key(values):
    assert worst(values, key=lambda value: value) == ("ss", -34.0)


def test_worst_refuses_empty_and_nan():
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"tt": 1.0, "ss": float("nan")})


# COMMAND LINE

def test_command_line_prints_figure(capsys):
    case = str(CASES / "cml_1ghz.txt")
    assert main(["power_mw", case, "--supply", "i(vvcc)=2.5", "--start", "0", "--stop", "2e-9"]) == 0
    assert capsys.readouterr().out == "power_mw = 10.5\n"


def test_command_line_fails_on_missing_vector(capsys):
    case = str(CASES / "cml_1ghz.txt")
    assert main(["spur_dbc", case, "--out", "v(out)", "--start", "0", "-m", "6"]) == 1
    assert "v(out)" in capsys.readouterr().err
