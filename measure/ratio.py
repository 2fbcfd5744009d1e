import math

from .checks import MeasureError


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} must be a positive finite number, got {value!r}")
    return float(value)


def follow_slope(freq_a, freq_b, delay_a, delay_b):
    """How much ln f of the ring moves against ln D of the VCDL between two vctrl points (positive)."""
    ratio_f = math.log(_positive("freq_b", freq_b) / _positive("freq_a", freq_a))
    ratio_d = math.log(_positive("delay_b", delay_b) / _positive("delay_a", delay_a))
    if ratio_d == 0:
        raise MeasureError("the two VCDL delays are equal, so the slope is undefined")
    slope = -ratio_f / ratio_d
    if slope <= 0:
        raise MeasureError(f"the ring and the VCDL do not move against each other (slope {slope:.3g})")
    return slope


def ratio_error_pct(freq, freq0, delay, delay0, slope):
    """Ring error in % at the vctrl that would bring the VCDL back to delay0, from runs at a fixed vctrl.

    A slow VCDL (delay > delay0) would make the loop raise vctrl, which speeds the ring by slope times as much.
    """
    return 100 * (math.log(_positive("freq", freq) / _positive("freq0", freq0))
                  + _positive("slope", slope) * math.log(_positive("delay", delay) / _positive("delay0", delay0)))


def trim_step_pct(freq_low, freq_high, codes):
    """Mean ring step of one trim code in %, from the ring at the two end codes codes apart."""
    if codes <= 0:
        raise MeasureError("the end codes must differ")
    step = (_positive("freq_high", freq_high) / _positive("freq_low", freq_low)) ** (1 / codes) - 1
    if step <= 0:
        raise MeasureError(f"the ring does not speed up with the trim code (step {100 * step:.3g} %)")
    return 100 * step


def code_for(offset_pct, step_pct, mid=16, top=31):
    """Trim code that brings a ring offset_pct away from its target at code mid back to it, and whether it fits."""
    code = mid - math.log1p(offset_pct / 100) / math.log1p(_positive("step_pct", step_pct) / 100)
    nearest = round(code)
    return min(max(nearest, 0), top), 0 <= nearest <= top


def spread(values):
    """Mean and sample standard deviation."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise MeasureError(f"a spread needs two values or more, got {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a value is not finite")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def reach_margin_pct(mean_pct, sigma_pct, reach_pct=4.2, drift_pct=0.25):
    """Room left in the trim's reach after |mean| + 3 sigma + drift; negative when the budget fails."""
    return reach_pct - (abs(mean_pct) + 3 * sigma_pct + drift_pct)
