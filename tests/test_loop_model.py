import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop_split as loop  # noqa: E402
from measure import MeasureError  # noqa: E402
from simrun.spice import SimError  # noqa: E402

T_REF = 2e-9


def law_delay(vctrl, slope, vmid, band, reference_current):
    current = loop.UNIT_CURRENT * (loop.BAND_BASE + band) * (1 + slope * (vctrl - vmid))
    return 36 * loop.DELAY_REFERENCE * reference_current / current


# VCDL LAW

@pytest.mark.parametrize("points", [((0.6, 1970.4e-12), (0.5753, 2003.3e-12)),
                                    ((0.5753, 2003.3e-12), (0.6, 1970.4e-12))])
def test_vcdl_law_passes_through_both_runs(points):
    slope, current = loop.vcdl_law(points, 0.61, 8)
    for vctrl, delay in points:
        assert law_delay(vctrl, slope, 0.61, 8, current) == pytest.approx(delay, rel=1e-9)
    # 32.9 ps over 69.5 - 19.7 ps V about vmid
    assert slope == pytest.approx(0.6605, abs=1e-3)


def test_vcdl_law_known_answer():
    # D = 2 ns / (1 + 0.5 (v - 0.6)) on band 3, so 36 tau_0 I_0 = 2 ns times 9 units (base 6)
    points = [(vctrl, 2e-9 / (1 + 0.5 * (vctrl - 0.6))) for vctrl in (0.55, 0.65)]
    slope, current = loop.vcdl_law(points, 0.6, 3)
    assert slope == pytest.approx(0.5)
    assert current == pytest.approx(9 * 2e-9 / (36 * loop.DELAY_REFERENCE))


@pytest.mark.parametrize("points", [((0.6, 2.0e-9), (0.6, 1.9e-9)), ((0.6, 2.0e-9), (0.58, 1.9e-9)),
                                    ((0.6, float("nan")), (0.58, 2.0e-9)), ((0.6, 0.0), (0.58, 2.0e-9))])
def test_vcdl_law_refuses_bad_runs(points):
    with pytest.raises(MeasureError):
        loop.vcdl_law(points, 0.6, 8)


# RING LAW

def test_ring_law_recovers_the_linear_trim_law():
    f_mid, step = 2.99e9, 0.3
    codes = (8, 24)
    frequencies = tuple(f_mid * (1 + step / 100 * (code - 16)) for code in codes)
    found_step, found_mid, ratio = loop.ring_law(codes, frequencies, 0.58, 0.6, 0.6, 8, 14.0 * 0.988)
    assert found_step == pytest.approx(step)
    assert found_mid == pytest.approx(f_mid)
    # the ring current ratio is the law's current at vctrl over the reference current
    assert ratio == pytest.approx(14 * (1 + 0.6 * (0.58 - 0.6)) / (14.0 * 0.988))


def test_ring_law_refuses_a_ring_slower_at_the_higher_code():
    with pytest.raises(MeasureError):
        loop.ring_law((8, 24), (3.07e9, 2.93e9), 0.58, 0.6, 0.6, 8, 13.0)


# MODEL CELL

@pytest.mark.parametrize("slope", [10e-12 / 1e-15, 4e-12 / 1e-15])
def test_model_node_interpolates_to_t_ref(monkeypatch, slope):
    def vcdl_run(corner, netlist, folder, band, vctrl, bias, cnode=None):
        assert bias == [] and cnode is not None
        return 1.9e-9 + slope * (cnode - 30e-15)

    monkeypatch.setattr(loop.deck, "vcdl_run", vcdl_run)
    cnode = loop.model_node(None, None, Path("work"), 8, 0.58)
    assert vcdl_run(None, None, None, 8, 0.58, [], cnode) == pytest.approx(T_REF)


def test_model_node_refuses_a_cell_that_does_not_slow(monkeypatch):
    monkeypatch.setattr(loop.deck, "vcdl_run", lambda *args, cnode=None: 2.1e-9 - cnode * 1e3)
    with pytest.raises(SimError):
        loop.model_node(None, None, Path("work"), 8, 0.58)


# COMPARISON

def fake_model(step, settle, final=0.5):
    def model_run(binary, command, parameters, band, trim, work):
        if command == "step":
            return {f"output_phase_ps_{k + 1}": value for k, value in enumerate(step)}
        found = {f"settle_error_ps_{k}": value for k, value in enumerate(settle)}
        if final is not None:
            found["settle_error_final_ps"] = final
        return found
    return model_run


def test_comparison_takes_the_larger_share(monkeypatch):
    settle = [30.5, 20.5, 10.5, 5.5]
    monkeypatch.setattr(loop, "model_run", fake_model([23.0, 31.0, 33.0], settle))
    found = loop.model_comparison(None, None, 8, 16, None, [31.0, 23.0, 11.0, 6.0], 1.0, [26.3, 31.0, 33.0])
    assert found["model_error_step_pct"] == pytest.approx(10.0)
    # transistor shares 1, 22/30, 10/30, 5/30 against the model's 1, 2/3, 1/3, 1/6
    assert found["model_error_settle_pct"] == pytest.approx((22 / 30 - 2 / 3) * 100)
    assert found["model_error_pct"] == found["model_error_step_pct"]


def test_comparison_fails_on_missing_model_output(monkeypatch):
    monkeypatch.setattr(loop, "model_run", fake_model([23.0, 31.0], [30.5, 20.5, 10.5]))
    with pytest.raises(SimError):
        loop.model_comparison(None, None, 8, 16, None, [31.0, 23.0, 11.0], 1.0, [26.3, 31.0, 33.0])
    monkeypatch.setattr(loop, "model_run", fake_model([23.0, 31.0, 33.0], [30.5, 20.5]))
    with pytest.raises(SimError):
        loop.model_comparison(None, None, 8, 16, None, [31.0, 23.0, 11.0], 1.0, [26.3, 31.0, 33.0])
    monkeypatch.setattr(loop, "model_run", fake_model([23.0, 31.0, 33.0], [30.5, 20.5, 10.5], final=None))
    with pytest.raises(SimError):
        loop.model_comparison(None, None, 8, 16, None, [31.0, 23.0, 11.0], 1.0, [26.3, 31.0, 33.0])
