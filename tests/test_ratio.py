import math

import pytest

from measure import MeasureError
from measure import ratio


# FOLLOW SLOPE

def test_follow_slope_known_answer():
    # ring 1 % faster while the VCDL gets 1.1 % shorter
    slope = ratio.follow_slope(3.0e9, 3.03e9, 2.0e-9, 2.0e-9 * 0.989)
    assert slope == pytest.approx(math.log(1.01) / -math.log(0.989), rel=1e-9)
    assert 0.89 < slope < 0.91


def test_follow_slope_refuses_same_direction_and_bad_input():
    with pytest.raises(MeasureError):
        ratio.follow_slope(3.0e9, 3.03e9, 2.0e-9, 2.02e-9)
    with pytest.raises(MeasureError):
        ratio.follow_slope(3.0e9, 3.03e9, 2.0e-9, 2.0e-9)
    with pytest.raises(MeasureError):
        ratio.follow_slope(float("nan"), 3.03e9, 2.0e-9, 1.98e-9)


# RATIO ERROR

def test_ratio_error_signs():
    # a ring 1 % fast alone, and a VCDL 1 % slow alone, which the loop would answer with a faster ring
    assert ratio.ratio_error_pct(3.03e9, 3.0e9, 2e-9, 2e-9, 0.878) == pytest.approx(100 * math.log(1.01))
    assert ratio.ratio_error_pct(3.0e9, 3.0e9, 2.02e-9, 2e-9, 0.878) == pytest.approx(87.8 * math.log(1.01))
    assert ratio.ratio_error_pct(3.0e9, 3.03e9, 2e-9, 2e-9, 0.878) < 0


def test_ratio_error_refuses_missing_value():
    with pytest.raises(MeasureError):
        ratio.ratio_error_pct(None, 3.0e9, 2e-9, 2e-9, 0.878)
    with pytest.raises(MeasureError):
        ratio.ratio_error_pct(3.0e9, 3.0e9, 2e-9, 0.0, 0.878)


# TRIM STEP AND CODE

def test_trim_step_known_answer():
    assert ratio.trim_step_pct(2.9e9, 2.9e9 * 1.003 ** 31, 31) == pytest.approx(0.3, rel=1e-9)
    with pytest.raises(MeasureError):
        ratio.trim_step_pct(3.1e9, 2.9e9, 31)


def test_code_for_both_directions_and_ends():
    assert ratio.code_for(0.0, 0.3) == (16, True)
    # a ring 0.9 % slow needs three codes up, one 0.9 % fast three codes down
    assert ratio.code_for(-0.9, 0.3) == (19, True)
    assert ratio.code_for(0.9, 0.3) == (13, True)
    assert ratio.code_for(-6.0, 0.3) == (31, False)
    assert ratio.code_for(6.0, 0.3) == (0, False)


# SPREAD AND BUDGET

def test_spread_known_answer():
    mean, sigma = ratio.spread([1.0, 3.0])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(math.sqrt(2.0))
    assert ratio.spread([3.0, 1.0]) == ratio.spread([1.0, 3.0])


def test_spread_refuses_short_or_garbled_input():
    with pytest.raises(MeasureError):
        ratio.spread([1.0])
    with pytest.raises(MeasureError):
        ratio.spread([1.0, float("inf")])
    with pytest.raises(ValueError):
        ratio.spread(["x", 1.0])


def test_reach_margin_uses_the_size_of_the_mean():
    assert ratio.reach_margin_pct(0.5, 1.0) == pytest.approx(0.45)
    assert ratio.reach_margin_pct(-0.5, 1.0) == pytest.approx(0.45)
    assert ratio.reach_margin_pct(0.0, 1.4) < 0
