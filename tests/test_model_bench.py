import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_bench as bench  # noqa: E402
from measure import MeasureError  # noqa: E402
from simrun.spice import SimError  # noqa: E402


def law_currents(unit, slope, vmid, base=5):
    return {band: {v: unit * (base + band) * (1 + slope * (v - vmid)) for v in (bench.VLOW, bench.VMID, bench.VHIGH)}
            for band in bench.BANDS}


# TAIL LAW

def test_tail_law_known_answer():
    unit, base, slope, worst, worst_all = bench.tail_law(law_currents(10e-6, 0.6, 0.6), 0.6)
    assert unit == pytest.approx(10e-6, rel=1e-9)
    assert base == pytest.approx(5, rel=1e-9)
    assert slope == pytest.approx(0.6, rel=1e-9)
    assert max(worst, worst_all) < 1e-9


def test_tail_law_fits_the_base():
    for base in (3.0, 10.0):
        unit, fitted, _, worst, _ = bench.tail_law(law_currents(8e-6, 0.6, 0.6, base), 0.6, range(2, 6))
        assert unit == pytest.approx(8e-6, rel=1e-9)
        assert fitted == pytest.approx(base, rel=1e-9)
        assert worst < 1e-9


def test_tail_law_referenced_to_measured_vmid():
    unit, _, slope, _, _ = bench.tail_law(law_currents(12e-6, 0.7, 0.61), 0.61)
    assert unit == pytest.approx(12e-6, rel=1e-3)
    assert slope == pytest.approx(0.7, rel=1e-2)


def test_tail_law_fitted_on_near_bands():
    # the current a unit falls by 1 % a band; fitted on bands 5 to 7 the law holds there to 0.1 %
    line = {band: {v: 10e-6 * (1 - 0.01 * band) * (5 + band) * (1 + 0.6 * (v - 0.6))
                   for v in (bench.VLOW, bench.VMID, bench.VHIGH)} for band in bench.BANDS}
    unit, base, _, worst, worst_all = bench.tail_law(line, 0.6, range(5, 8))
    # I = 10 uA (5 + 0.95 band - 0.01 band^2): the secant over bands 5 to 7 and the line through their mean
    assert unit == pytest.approx(10e-6 * 0.83, rel=1e-9)
    assert base == pytest.approx((5 + 0.95 * 6 - 0.01 * 110 / 3) / 0.83 - 6, rel=1e-9)
    assert worst < 0.1
    assert 5.0 < worst_all < 9.0
    with pytest.raises(MeasureError):
        bench.tail_law(line, 0.6, [16])
    with pytest.raises(MeasureError):
        bench.tail_law(line, 0.6, [6])


def test_tail_law_reports_a_low_band():
    line = law_currents(10e-6, 0.6, 0.6)
    for v in line[15]:
        line[15][v] *= 0.97
    _, _, _, worst, _ = bench.tail_law(line, 0.6)
    assert 2.0 < worst < 4.0


def test_tail_law_fails_on_a_falling_slope():
    with pytest.raises(MeasureError):
        bench.tail_law(law_currents(10e-6, -0.6, 0.6), 0.6)


def test_tail_law_fails_on_a_missing_band_or_nan():
    line = law_currents(10e-6, 0.6, 0.6)
    del line[7]
    with pytest.raises(MeasureError):
        bench.tail_law(line, 0.6)
    line = law_currents(10e-6, 0.6, 0.6)
    line[3][bench.VMID] = float("nan")
    with pytest.raises(MeasureError):
        bench.tail_law(line, 0.6)


def test_temperature_exponent_known_answers():
    for exponent in (1.0, -0.5):
        slopes = {t: 0.6 * (300.15 / (t + 273.15)) ** exponent for t in (-40, 27, 125)}
        assert bench.temperature_exponent(slopes, 27) == pytest.approx(exponent, rel=1e-6)
    with pytest.raises(MeasureError):
        bench.temperature_exponent({27: 0.6}, 27)


# POWER LAWS

def test_delay_power_law_known_answer():
    currents = np.array([110, 125, 140, 155, 170, 190]) * 1e-6
    delays = 55.6e-12 * (currents / 150e-6) ** -0.9
    exponent, reference, worst = bench.power_law(currents, delays, 55.6e-12, bench.FIT_DELAYS)
    assert exponent == pytest.approx(-0.9, rel=1e-6)
    assert reference == pytest.approx(150e-6, rel=1e-6)
    assert worst < 1e-6


def test_ring_power_law_known_answer():
    currents = np.array([110, 125, 140, 155, 170, 190]) * 1e-6
    rings = 3e9 * (currents / 160e-6) ** 0.8
    exponent, reference, _ = bench.power_law(currents, rings, 3e9, bench.FIT_RINGS)
    assert exponent == pytest.approx(0.8, rel=1e-6)
    assert reference == pytest.approx(160e-6, rel=1e-6)


@pytest.mark.parametrize("cut", [1.1, -0.4])
def test_ring_cut_known_answer(cut):
    # the ring runs on (6 - cut + band) units while the VCDL line carries 6 + band
    bands = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8])
    unit = 12e-6
    line = unit * (6 + bands)
    rings = 3e9 * (unit * (6 - cut + bands) / 100e-6) ** 0.95
    found, exponent, reference, worst = bench.ring_cut(line, bands, 6, rings, 3e9, (1e9, 6e9))
    assert found == pytest.approx(cut, abs=0.011)
    assert exponent == pytest.approx(0.95, rel=0.01)
    assert worst < 0.05
    # the reference is the ring's own current for 3.0 GHz
    assert reference == pytest.approx(100e-6, rel=0.01)


def test_ring_cut_refuses_mismatched_or_bad_runs():
    bands = [3, 4, 5]
    with pytest.raises(MeasureError):
        bench.ring_cut([1e-4, 1.1e-4], bands, 6, [2.8e9, 3e9, 3.2e9], 3e9, (1e9, 6e9))
    with pytest.raises(MeasureError):
        bench.ring_cut([1e-4, float("nan"), 1.2e-4], bands, 6, [2.8e9, 3e9, 3.2e9], 3e9, (1e9, 6e9))


def test_power_law_fails_without_enough_points_or_outside_the_runs():
    currents = np.array([110, 125, 140]) * 1e-6
    delays = np.array([40e-12, 90e-12, 100e-12])
    with pytest.raises(MeasureError):
        bench.power_law(currents, delays, 55.6e-12, bench.FIT_DELAYS)
    currents = np.array([110, 125, 140]) * 1e-6
    delays = 70e-12 * (currents / 110e-6) ** -0.9
    with pytest.raises(MeasureError):
        bench.power_law(currents, delays, 55.6e-12, bench.FIT_DELAYS)
    with pytest.raises(MeasureError):
        bench.power_law([1e-4, -1e-4, 2e-4], [6e-11, 5e-11, 7e-11], 6e-11, bench.FIT_DELAYS)


# TRIM AND DRIFT

def test_trim_step_known_answer():
    f16 = 3e9
    frequencies = [f16 * (1 + 0.003 * (code - 16)) for code in bench.TRIM_CODES]
    assert bench.trim_step(bench.TRIM_CODES, frequencies) == pytest.approx(0.3, rel=1e-9)


def test_trim_step_fails_on_a_swapped_sign():
    f16 = 3e9
    frequencies = [f16 * (1 - 0.003 * (code - 16)) for code in bench.TRIM_CODES]
    with pytest.raises(MeasureError):
        bench.trim_step(bench.TRIM_CODES, frequencies)


def test_drift_known_answers():
    values = {t: 55.6e-12 * (1 + 0.001 * (t - 27)) for t in (-40, 27, 125)}
    assert bench.drift(values, 27) == pytest.approx(0.1, rel=1e-9)
    values = {t: 3e9 * (1 - 0.0002 * (t - 125)) for t in (-40, 27, 125)}
    assert bench.drift(values, 125) == pytest.approx(-0.02, rel=1e-9)
    with pytest.raises(MeasureError):
        bench.drift({-40: 1.0, 125: 1.1}, 27)


# PUMP

def test_pump_figures_known_answer():
    sweep = np.arange(0.35, 0.8501, 0.025)
    up = 100e-6 + 0 * sweep
    down = -102e-6 + 0 * sweep
    current, mismatch = bench.pump_figures(sweep, {"up": up, "down": down}, 0.6)
    assert current == pytest.approx(101e-6, rel=1e-9)
    assert mismatch == pytest.approx(-200 * 2 / 202, rel=1e-9)


def test_pump_figures_fail_on_swapped_directions_or_vctrl_outside():
    sweep = np.arange(0.35, 0.8501, 0.025)
    with pytest.raises(MeasureError):
        bench.pump_figures(sweep, {"up": -100e-6 + 0 * sweep, "down": 100e-6 + 0 * sweep}, 0.6)
    with pytest.raises(MeasureError):
        bench.pump_figures(sweep, {"up": 100e-6 + 0 * sweep, "down": -100e-6 + 0 * sweep}, 0.9)


def test_pump_offset_known_answer_and_sign():
    assert bench.pump_offset(3 * 4.0e-17, 3, 100e-6) == pytest.approx(0.4e-12, rel=1e-9)
    assert bench.pump_offset(-3 * 4.0e-17, 3, 100e-6) == pytest.approx(-0.4e-12, rel=1e-9)
    with pytest.raises(MeasureError):
        bench.pump_offset(float("nan"), 3, 100e-6)
    with pytest.raises(MeasureError):
        bench.pump_offset(1e-16, 3, 0.0)


def test_lock_vctrl_known_answer():
    # 16 units at vmid on band 11, 16.8 needed: 5 % more current at 0.6 a volt
    assert bench.lock_vctrl(10e-6, 5, 0.6, 0.6, 11, 168e-6) == pytest.approx(0.6 + 0.05 / 0.6, rel=1e-9)
    assert bench.lock_vctrl(10e-6, 6, 0.6, 0.6, 10, 168e-6) == pytest.approx(0.6 + 0.05 / 0.6, rel=1e-9)


def test_sweep_table_reads_and_rejects(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" v-sweep i(vvc)\n 0.35 1e-4\n 0.375 1.01e-4\n 0.4 1.02e-4\n")
    sweep, values = bench.sweep_table(good)
    assert list(sweep) == [0.35, 0.375, 0.4]
    assert values[2] == 1.02e-4
    for text in (" v-sweep i(vvc)\n 0.35 1e-4\n", " v-sweep i(vvc)\n 0.35 1e-4\n 0.375 x\n 0.4 1e-4\n",
                 " v-sweep i(vvc)\n 0.35 1e-4 3\n 0.375 1e-4 3\n 0.4 1e-4 3\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(MeasureError):
            bench.sweep_table(bad)
    with pytest.raises(MeasureError):
        bench.sweep_table(tmp_path / "missing.txt")


# DECK PIECES

def test_trim_lines_set_the_code():
    lines = bench.trim_lines(8, 1.2)
    assert lines == ["alter @vtrim0[dc]=0.0", "alter @vtrim1[dc]=0.0", "alter @vtrim2[dc]=0.0",
                     "alter @vtrim3[dc]=1.2", "alter @vtrim4[dc]=0.0"]


def test_trim_follows_the_reset():
    runs = [bench.TrimmedRun(6, 0.6, 27, 3.2e-9, 24)]
    lines = bench.tran_script(runs, 1.2)(0)
    reset = lines.index("reset")
    assert lines[reset + 1].startswith("option temp")
    assert lines[reset + 2:reset + 7] == bench.trim_lines(24, 1.2)


# PARAMETER FILE AND MODEL OUTPUT

def typed_values():
    values = {}
    for line in (ROOT / "tests/cases/model_tt.txt").read_text().splitlines():
        body = line.split("#")[0].strip()
        if body:
            key, value = (part.strip() for part in body.split("="))
            values[key] = float(value)
    return values


def test_model_keys_match_the_typed_file():
    keys = bench.model_keys()
    assert len(keys) == len(set(keys)) == 31
    assert sorted(keys) == sorted(typed_values())


def test_parameter_text_names_a_source_for_every_key():
    values = typed_values()
    text = bench.parameter_text("tt", values, {key: "a run" for key in values})
    body = [line for line in text.splitlines() if not line.startswith("#")]
    assert len(body) == len(values)
    assert all(line.split("#")[1].strip() == "a run" for line in body)
    with pytest.raises(MeasureError):
        bench.parameter_text("tt", values, {})
    broken = dict(values, beta=float("nan"))
    with pytest.raises(MeasureError):
        bench.parameter_text("tt", broken, {key: "a run" for key in values})


def test_parameter_text_runs_in_the_model(tmp_path):
    binary = ROOT / "build/model/abitone_model"
    if not binary.exists():
        pytest.skip("the model is not built (make model-build)")
    values = typed_values()
    path = tmp_path / "parameters.txt"
    path.write_text(bench.parameter_text("tt", values, {key: "a run" for key in values}))
    result = subprocess.run([str(binary), "bandwidth", str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    found = bench.model_figures(result.stdout, ["dll_bandwidth_mhz", "alpha"], "bandwidth")
    assert found["dll_bandwidth_mhz"] == pytest.approx(4.31, rel=0.01)


def test_model_figures_fail_on_a_missing_row_figure():
    assert bench.model_figures("lock_2g5 = 1\nband_2g5 = 3\n", ["lock_2g5", "band_2g5", "trim_2g5"], "lock_2g5") == {
        "lock_2g5": 1.0, "band_2g5": 3.0}
    with pytest.raises(SimError):
        bench.model_figures("band_2g5 = 3\n", ["lock_2g5", "band_2g5"], "lock_2g5")
    with pytest.raises(SimError):
        bench.model_figures("lock_2g5 = nan\n", ["lock_2g5"], "lock_2g5")


def test_check_sane_rejects_a_value_out_of_range():
    values = {key: (low + high) / 2 for key, (low, high) in bench.SANE.items()}
    bench.check_sane(values)
    values["charge_pump_current_ua"] = 2 * bench.SANE["charge_pump_current_ua"][1]
    with pytest.raises(MeasureError):
        bench.check_sane(values)
    values["charge_pump_current_ua"] = math.nan
    with pytest.raises(MeasureError):
        bench.check_sane(values)


def test_write_parameters_needs_exactly_the_model_keys(tmp_path):
    values = typed_values()
    sources = {key: "a run" for key in values}
    path = bench.write_parameters(tmp_path / "parameters.txt", "tt", values, sources)
    assert [line.split("=")[0].strip() for line in path.read_text().splitlines() if not line.startswith("#")] == \
        bench.model_keys()
    with pytest.raises(SimError):
        bench.write_parameters(tmp_path / "short.txt", "tt", {key: values[key] for key in list(values)[1:]}, sources)
    with pytest.raises(SimError):
        bench.write_parameters(tmp_path / "long.txt", "tt", dict(values, k_vcdl=1.0), dict(sources, k_vcdl="a run"))


# INJECTION RUN DECK

def test_spice_values():
    assert bench.spice_value("50p") == pytest.approx(50e-12)
    assert bench.spice_value("9.5e-10") == pytest.approx(9.5e-10)
    assert bench.spice_value("3meg") == pytest.approx(3e6)
    assert bench.spice_value("-2.2") == pytest.approx(-2.2)
    with pytest.raises(SimError):
        bench.spice_value("fifty")


def test_reference_edges_carry_the_step_and_the_offset():
    times, periods = bench.reference_edges(0.5e-9)
    gaps = np.diff(times)
    assert len(times) == bench.LAST_CYCLE + 1
    assert gaps[bench.STEP_CYCLE - 1] == pytest.approx(bench.T_REF + bench.STEP, rel=1e-12)
    assert gaps[bench.STEP_CYCLE - 2] == pytest.approx(bench.T_REF, rel=1e-12)
    assert gaps[-1] == pytest.approx(bench.T_REF * (1 + bench.LOCK_OFFSET), rel=1e-12)
    assert periods[bench.OFFSET_CYCLE - 1] == bench.T_REF and periods[bench.OFFSET_CYCLE] > bench.T_REF


def test_reference_pwl_keeps_levels_and_edges():
    line = "Vrefp refsp 0 PULSE(2.2 2.5 5e-10 50p 50p 9.5e-10 2e-09)"
    text = bench.reference_pwl(line, [0.5e-9, 2.533e-9], [2e-9, 2e-9])
    assert text.startswith("Vrefp refsp 0 PWL(")
    values = [float(value) for value in text[text.index("(") + 1:-1].split()]
    points = list(zip(values[::2], values[1::2]))
    assert points[0] == (0.0, 2.2)
    assert (2.533e-9, 2.2) in points and (2.583e-9, 2.5) in points
    assert points[-1] == pytest.approx((2.533e-9 + 1.05e-9, 2.2))
    with pytest.raises(SimError):
        bench.reference_pwl("Vrefp refsp 0 SIN(2.35 0.15 500meg)", [0.5e-9], [2e-9])


def test_source_line_must_be_single():
    lines = ["Vrefp a 0 1", "Vrefn b 0 1", "Vrefp c 0 1"]
    assert bench.source_line(lines, "Vrefn") == 1
    with pytest.raises(SimError):
        bench.source_line(lines, "Vrefp")
    with pytest.raises(SimError):
        bench.source_line(lines, "Vinj")


# LAGS

def step_response(tau, before, after, wrong_way=0.0):
    t = np.linspace(0, bench.LAG_STOP, 30001)
    since = np.clip(t - bench.LAG_AT - 0.05e-9, 0, None)
    move = (after - before) * (1 - np.exp(-since / tau) - wrong_way * (since / tau) * np.exp(-since / tau * 4))
    return t, before + move


def test_lag_known_answers_both_directions():
    for tau, before, after in ((5e-9, 2.0e3, 1.9e3), (50e-9, 1.0e3, 1.02e3)):
        t, proxy = step_response(tau, before, after)
        assert bench.lag_ns(t, proxy, (before, after), "proxy") == pytest.approx(tau * 1e9, rel=1e-3)


def test_lag_takes_the_crossing_after_a_wrong_way_start():
    t, proxy = step_response(5e-9, 2.0e3, 1.9e3, wrong_way=10.0)
    assert np.max(proxy) > 2.0e3 + 10
    assert bench.lag_ns(t, proxy, (2.0e3, 1.9e3), "proxy") == pytest.approx(5.0, rel=0.3)


def test_lag_fails_unsettled_flat_or_short():
    t, proxy = step_response(5e-9, 2.0e3, 1.9e3)
    with pytest.raises(MeasureError):
        bench.lag_ns(t, proxy + 20, (2.0e3, 1.9e3), "proxy")
    with pytest.raises(MeasureError):
        bench.lag_ns(t, proxy, (2.0e3, 2.0e3), "proxy")
    slow_t, slow = step_response(500e-9, 2.0e3, 1.9e3)
    with pytest.raises(MeasureError):
        bench.lag_ns(slow_t, slow, (2.0e3, 1.9e3), "proxy")
    with pytest.raises(MeasureError):
        bench.lag_ns(t, np.where(t > 50e-9, np.nan, proxy), (2.0e3, 1.9e3), "proxy")


def lag_files(folder, header="time vcdl_proxy ring_proxy"):
    t, vcdl = step_response(5e-9, 2.0e3, 1.9e3)
    _, ring = step_response(40e-9, 3.0e3, 2.8e3)
    rows = "\n".join(f"{a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(t[::10], vcdl[::10], ring[::10]))
    (folder / "lag.txt").write_text(header + "\n" + rows + "\n")
    return "lag_dc 2.0e3 1.9e3 3.0e3 2.8e3\n"


def test_lag_figures_read_both_lines(tmp_path):
    log = lag_files(tmp_path)
    vcdl, ring = bench.lag_figures(tmp_path, "ngspice output\n" + log)
    assert vcdl == pytest.approx(5.0, rel=2e-3)
    assert ring == pytest.approx(40.0, rel=2e-3)


def test_lag_figures_fail_on_missing_or_garbled_output(tmp_path):
    log = lag_files(tmp_path)
    for bad in ("", log + log, "lag_dc 2.0e3 1.9e3 3.0e3 abc\n"):
        with pytest.raises(MeasureError):
            bench.lag_figures(tmp_path, bad)
    lag_files(tmp_path, "time ring_proxy vcdl_proxy")
    with pytest.raises(MeasureError):
        bench.lag_figures(tmp_path, log)
    (tmp_path / "lag.txt").unlink()
    with pytest.raises(MeasureError):
        bench.lag_figures(tmp_path, log)
