import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ringvcdl  # noqa: E402
from simrun.spice import SimError  # noqa: E402

T_REF = 2e-9
F_RING = 3e9

SHOW = """
 VBIC: Vertical Bipolar Inter-Company Model
     device        q.xbias.xq1.qnpn   q.xdac.xqt.qnpn   q.xring.x0.xq1.qnpn
      model   xq1:npn13g2_nx_vbic   xqt:npn13g2_nx_vbic   xq1:npn13g2_nx_vbic
       area              0.886034              1.02              0.97

 PSP103VA: A simulator independent device loaded with OSDI
     device   n.xdac.xm1.nsg13_hv_nmos
      model xm1:sg13g2_hv_nmos_ps
     delvto           -0.00294794
"""

# MISMATCH FINGERPRINT

def test_device_values_reads_every_column():
    values = ringvcdl.device_values(SHOW)
    assert values[("q.xbias.xq1.qnpn", "area")] == "0.886034"
    assert values[("q.xring.x0.xq1.qnpn", "area")] == "0.97"
    assert values[("n.xdac.xm1.nsg13_hv_nmos", "delvto")] == "-0.00294794"
    assert len(values) == 4


@pytest.mark.parametrize("log", ["", "Circuit: x\nNo. of Data Rows : 1\n", "device\n area 1 2\n"])
def test_device_values_refuses_a_log_without_show(log):
    with pytest.raises(SimError):
        ringvcdl.device_values(log)


def test_same_sample_passes_and_counts():
    values = ringvcdl.device_values(SHOW)
    assert ringvcdl.check_same_sample(values, dict(values), False, "test") == 4
    assert ringvcdl.check_same_sample(values, dict(values), True, "test") == 3


@pytest.mark.parametrize("key", [("q.xbias.xq1.qnpn", "area"), ("n.xdac.xm1.nsg13_hv_nmos", "delvto")])
def test_same_sample_refuses_a_changed_or_missing_device(key):
    values = ringvcdl.device_values(SHOW)
    changed = dict(values)
    changed[key] = "1.1"
    with pytest.raises(SimError):
        ringvcdl.check_same_sample(values, changed, True, "test")
    del changed[key]
    with pytest.raises(SimError):
        ringvcdl.check_same_sample(values, changed, True, "test")


def test_same_sample_ignores_other_blocks_when_shared_only():
    values = ringvcdl.device_values(SHOW)
    other = dict(values)
    del other[("q.xring.x0.xq1.qnpn", "area")]
    assert ringvcdl.check_same_sample(values, other, True, "test") == 3
    with pytest.raises(SimError):
        ringvcdl.check_same_sample(values, other, False, "test")


# VCTRL SEARCH

def linear_delay(vctrl):
    return 2.2e-9 - 1e-9 * (vctrl - 0.4)


@pytest.mark.parametrize("first, second", [(0.5, 0.55), (0.7, 0.62), (0.55, 0.9)])
def test_secant_finds_a_linear_root_from_either_side(first, second):
    points = [(first, linear_delay(first)), (second, linear_delay(second))]
    assert ringvcdl.secant(points, T_REF) == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("points", [[(0.5, 2.1e-9), (0.6, 2.2e-9)], [(0.5, 2.1e-9), (0.5, 2.0e-9)],
                                    [(0.5, 2.1e-9), (0.6, 2.1e-9)]])
def test_secant_refuses_a_delay_that_does_not_fall(points):
    with pytest.raises(SimError):
        ringvcdl.secant(points, T_REF)


def test_law_moves_band_and_vctrl_the_right_way():
    # 1.8 ns at band 8 and vmid needs 16.2 units, so band 6 needs 1.0125 of its current
    assert ringvcdl.law_vctrl(1.8e-9, 8, 6, 0.6, T_REF) == pytest.approx(0.6 + 0.0125 / 0.6)
    # a VCDL 5 % slow at vmid needs 5 % more current, so vctrl rises
    assert ringvcdl.law_vctrl(2.1e-9, 6, 6, 0.6, T_REF) == pytest.approx(0.6 + 0.05 / 0.6)
    assert ringvcdl.law_vctrl(1.9e-9, 6, 6, 0.6, T_REF) == pytest.approx(0.6 - 0.05 / 0.6)


# TRIM

def test_trim_span_picks_the_smaller_reach_in_both_orders():
    codes = (0, 16, 31)
    assert ringvcdl.trim_span_pct(codes, [2.88e9, 3e9, 3.15e9]) == pytest.approx((4.0, 5.0, 4.0))
    assert ringvcdl.trim_span_pct(codes, [2.85e9, 3e9, 3.12e9]) == pytest.approx((4.0, 4.0, 5.0))


def test_trim_span_refuses_a_missing_end():
    with pytest.raises(SimError):
        ringvcdl.trim_span_pct((0, 8, 24, 31), [2.8e9, 2.9e9, 3.0e9, 3.1e9])


def ring(centre, offset=0.0, step=0.0032):
    codes = (0, 8, 16, 24, 31)
    return codes, [F_RING * (1 + offset + step * (code - centre)) for code in codes]


@pytest.mark.parametrize("centre", [5, 16, 18, 27])
def test_search_ends_on_the_exact_code(centre):
    codes, freqs = ring(centre)
    found = ringvcdl.search_errors(codes, freqs, np.arange(16) / 16)
    assert {code for code, _ in found} == {centre}
    assert max(abs(error) for _, error in found) < 1e-9


@pytest.mark.parametrize("offset", [0.001, -0.001])
def test_search_error_keeps_its_sign(offset):
    codes, freqs = ring(18, offset)
    found = ringvcdl.search_errors(codes, freqs, np.arange(16) / 16)
    assert {code for code, _ in found} == {18}
    assert all(error == pytest.approx(offset * 100) for _, error in found)


def test_search_refuses_a_ring_that_slows_with_code():
    codes, freqs = ring(16, step=-0.0032)
    with pytest.raises(ValueError):
        ringvcdl.search_errors(codes, freqs, [0.0])


# RING FREQUENCY

def test_edge_frequency_of_a_known_ring():
    rise = np.arange(40) / F_RING + 0.1e-9
    assert ringvcdl.edge_frequency(rise, 2e-9, 6, "test") == pytest.approx(F_RING)
    assert ringvcdl.edge_frequency(rise[::2], 2e-9, 6, "test") == pytest.approx(F_RING / 2)


def test_edge_frequency_refuses_too_few_edges():
    with pytest.raises(SimError):
        ringvcdl.edge_frequency(np.arange(10) / F_RING, 2e-9, 6, "test")
