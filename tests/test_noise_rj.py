import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import noise_rj  # noqa: E402
from measure import MeasureError  # noqa: E402
from simrun.spice import SimError  # noqa: E402

MODEL = Path(os.environ.get("ABITONE_MODEL", ROOT / "build/model/abitone_model"))
PARAMETERS = ROOT / "tests/cases/model_tt.txt"
F_OUT = 3e9
PERIOD = 1 / F_OUT
GOLDEN = (math.sqrt(5) - 1) / 2


# IMPULSE SENSITIVITY

def known_isf(phase):
    return 2e13 + 3e14 * np.sin(phase) - 1e14 * np.cos(phase) + 5e13 * np.sin(3 * phase + 0.4)


def test_fit_isf_recovers_a_known_series():
    phases = 2 * np.pi * ((np.arange(40) * GOLDEN) % 1.0)
    coefficients, misfit = noise_rj.fit_isf(phases, known_isf(phases), order=6)
    check = np.linspace(0, 2 * np.pi, 50)
    assert misfit < 1e-9
    assert np.allclose(noise_rj.isf(coefficients, check), known_isf(check), rtol=0, atol=1e6)
    assert coefficients[0] == pytest.approx(2e13)


def edges_with_kicks(kicks, shifts, start=0.3e-9, stop=None, drift=2e-6):
    """Six edge types of a ring whose phase jumps by shifts[k] radians at kicks[k], its period drifting slowly."""
    stop = stop or kicks[-1] + 4 * PERIOD
    offsets = np.array([0, 3, 1, 4, 2, 5]) * PERIOD / 6
    types = []
    for offset in offsets:
        times = []
        m = 0
        while True:
            nominal = start + offset + m * PERIOD * (1 + drift * m / 100)
            jump = sum(-shift / (2 * np.pi) * PERIOD for kick, shift in zip(kicks, shifts) if kick < nominal)
            if nominal + jump > stop:
                break
            times.append(nominal + jump)
            m += 1
        types.append(np.array(times))
    return types


def test_phase_shifts_recover_size_and_sign():
    kicks = [1.0e-9 + k * 3.618 * PERIOD for k in range(8)]
    shifts = [0.02, -0.03, 0.01, 0.0, -0.005, 0.04, -0.02, 0.015]
    types = edges_with_kicks(kicks, shifts)
    found, period, residual = noise_rj.phase_shifts(types, kicks, PERIOD, stop=kicks[-1] + 4 * PERIOD)
    assert np.allclose(found, shifts, rtol=0, atol=2e-5)
    assert period == pytest.approx(PERIOD, rel=1e-3)
    assert residual < 1e-15


def test_kick_phases_read_from_the_last_rising_edge():
    rise = 1e-9 + np.arange(20) * PERIOD
    kick = rise[5] + 0.25 * PERIOD - noise_rj.KICK_EDGE - noise_rj.KICK_FLAT / 2
    assert noise_rj.kick_phases(rise, [kick], PERIOD)[0] == pytest.approx(np.pi / 2, abs=1e-9)


def test_phase_shifts_refuse_a_missing_edge():
    kicks = [1.0e-9 + k * 3.618 * PERIOD for k in range(4)]
    types = edges_with_kicks(kicks, [0.01] * 4)
    types[2] = np.delete(types[2], 7)
    with pytest.raises(MeasureError):
        noise_rj.phase_shifts(types, kicks, PERIOD, stop=kicks[-1] + 4 * PERIOD)


@pytest.mark.parametrize("phases, values", [
    (np.linspace(0, 6, 20), np.full(20, np.nan)),
    (np.linspace(0, 6, 5), np.ones(5)),
    (np.linspace(0, 1, 20), np.ones(20)),
    (np.linspace(0, 6, 20), np.zeros(20)),
])
def test_fit_isf_refuses_bad_kicks(phases, values):
    with pytest.raises(MeasureError):
        noise_rj.fit_isf(phases, values, order=4)


# RING PHASE NOISE FROM THE ISF

def test_white_noise_gives_hajimiri_form():
    # per node S_phi = h_rms^2 S_i / omega^2, with h = h1 sin(x) so h_rms^2 = h1^2 / 2
    phases = 2 * np.pi * np.arange(64) / 64
    h1, level = 4e14, 1e-23
    weights = h1 * np.sin(phases)
    frequency = np.array([1e5, 1e6])
    white = {"xcut.xmload_p": np.full(64, level)}
    flicker = {"xcut.xmload_p": np.zeros((64, 2))}
    psd = noise_rj.ring_phase_psd(white, flicker, weights, frequency)
    expected = noise_rj.RING_NODES * h1 ** 2 / 2 * level / (2 * np.pi * frequency) ** 2
    assert np.allclose(psd, expected, rtol=1e-9)


def test_vcdl_white_noise_is_one_rising_half_cycle_a_cell():
    # per transition var = h1^2 S (pi / 2) / (2 omega^3), sampled once a reference cycle
    phases = 2 * np.pi * np.arange(64) / 64
    h1, level = 4e14, 1e-23
    white = {"xcut.xmload_p": np.full(64, level)}
    flicker = {"xcut.xmload_p": np.zeros((64, 2))}
    psd, variance = noise_rj.vcdl_delay_psd(white, flicker, h1 * np.sin(phases), phases, np.array([1e5, 1e6]))
    omega = 2 * np.pi * F_OUT
    assert variance == pytest.approx(h1 ** 2 * level * (np.pi / 2) / (2 * omega ** 3), rel=1e-9)
    assert np.allclose(psd, noise_rj.VCDL_CELLS * 2 * variance / noise_rj.F_REF, rtol=1e-9)


def test_steered_flicker_adds_and_fixed_flicker_cancels():
    phases = 2 * np.pi * (np.arange(64) + 0.5) / 64
    weights = np.sin(phases)
    frequency = np.array([1e3, 1e9])
    spectrum = np.array([1e-20, 1e-24])
    devices = [{"xcut.xqtail": spectrum, "xcut.xmload_p": spectrum} for _ in phases]
    signs = [noise_rj.steering_signs(devices[k], np.sin(x), -np.sin(x)) for k, x in enumerate(phases)]
    white, flicker = noise_rj.node_sources(devices, signs, weights, frequency)
    excess = np.sqrt(1e-20 - 1e-24)
    assert abs(np.mean(flicker["xcut.xqtail"], axis=0)[0]) == pytest.approx(2 / np.pi * excess, rel=1e-3)
    assert abs(np.mean(flicker["xcut.xmload_p"], axis=0)[0]) < 1e-6 * excess
    assert np.allclose(white["xcut.xqtail"], 1e-24)


def test_read_noise_joins_names_with_spaces(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency onoise_n.x.y.nr1 onoise_n.x.y.nr1_end 1 shot noise onoise_spectrum\n"
                    "1e3 1 2 3\n1e4 4 5 6\n")
    table = noise_rj.read_noise(path)
    assert list(table) == ["frequency", "onoise_n.x.y.nr1", "onoise_n.x.y.nr1_end 1 shot noise", "onoise_spectrum"]
    assert table["onoise_spectrum"][1] == 6


@pytest.mark.parametrize("text", ["", "time a\n1 2\n3 4\n", "frequency a\n1 2\n3\n", "frequency a\n1 x\n2 3\n",
                                  "frequency a\n1 nan\n2 3\n"])
def test_read_noise_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(SimError):
        noise_rj.read_noise(path)


# MODEL INTEGRAL

def model_rj(tmp_path, text):
    if not MODEL.exists():
        pytest.fail(f"{MODEL} is not built (make model-build)")
    path = tmp_path / "noise.txt"
    path.write_text(text)
    return subprocess.run([str(MODEL), "rj", str(PARAMETERS), str(path)], capture_output=True, text=True)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = float(value)
    return found


def test_white_phase_noise_through_a_first_order_high_pass(tmp_path):
    # output-referred source, so the model's integral alone acts on it
    level, corner = 1e-14, 2e6
    frequency = np.logspace(3, 9, 121)
    density = level * frequency ** 2 / (frequency ** 2 + corner ** 2)
    rows = "\n".join(f"{f:.9e} {d:.9e}" for f, d in zip(frequency, density))
    result = model_rj(tmp_path, "frequency_hz output_rad2_per_hz\n" + rows + "\n")
    assert result.returncode == 0, result.stderr
    low, high = 1e4, 1e8
    variance = level * ((high - low) - corner * (math.atan(high / corner) - math.atan(low / corner)))
    expected_ps = math.sqrt(variance) / (2 * math.pi * F_OUT) * 1e12
    found = figures(result.stdout)
    assert found["rj_output_ps"] == pytest.approx(expected_ps, rel=2e-3)
    assert found["rj_ps"] == pytest.approx(expected_ps, rel=2e-3)
    assert "estimate" in result.stdout


def test_reference_floor_reaches_the_output_times_m(tmp_path):
    # at low offsets T_REF = M, so -150 dBc/Hz at 500 MHz reads -134.4 dBc/Hz at 3 GHz
    frequency = np.logspace(3, 9, 31)
    rows = "\n".join(f"{f:.9e} {2e-15:.9e}" for f in frequency)
    result = model_rj(tmp_path, "frequency_hz reference_rad2_per_hz\n" + rows + "\n")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["phase_noise_dbc_100khz"] == pytest.approx(-150 + 20 * math.log10(6), abs=0.05)
    assert 0.10 < found["rj_reference_ps"] < 0.15


@pytest.mark.parametrize("text", [
    "",
    "frequency_hz\n1e3\n1e9\n",
    "frequency_hz ring_rad2_per_hz\n1e3 1e-10\n",
    "frequency_hz ring_rad2_per_hz\n1e3 1e-10\n1e9 x\n",
    "frequency_hz ring_rad2_per_hz\n1e3 1e-10\n1e9 -1e-10\n",
    "frequency_hz ring_rad2_per_hz\n1e3 1e-10\n1e9 nan\n",
    "frequency_hz ring_rad2_per_hz\n1e9 1e-10\n1e3 1e-10\n",
    "frequency_hz ring_rad2_per_hz\n1e5 1e-10\n1e9 1e-10\n",
    "frequency_hz ring_rad2_per_hz ring_rad2_per_hz\n1e3 1 1\n1e9 1 1\n",
    "frequency_hz ring_hz2_per_hz\n1e3 1\n1e9 1\n",
    "frequency_hz ring_rad2_per_hz\n1e3 1e-10 2\n1e9 1e-10 2\n",
])
def test_model_refuses_garbled_noise_files(tmp_path, text):
    result = model_rj(tmp_path, text)
    assert result.returncode == 2
    assert "rj_ps" not in result.stdout
