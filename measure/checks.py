import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made from the data it was given."""


def vector(values, name):
    """Finite, non-empty 1-D float array, or MeasureError."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains NaN or infinity")
    return array


def time_axis(t, name="time"):
    """Time vector that never runs backwards."""
    t = vector(t, name)
    if t.size < 2 or np.any(np.diff(t) < 0):
        raise MeasureError(f"{name}: needs at least two samples in increasing order")
    return t


def edges(values, name, count=1):
    """Increasing edge times, at least count of them."""
    times = vector(values, name) if np.size(values) else np.empty(0)
    if times.size < count:
        raise MeasureError(f"{name}: {times.size} edges, need at least {count}")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name}: edge times are not increasing")
    return times


def positive(value, name):
    """Finite positive float."""
    value = number(value, name)
    if value <= 0:
        raise MeasureError(f"{name}: must be positive, got {value}")
    return value


def number(value, name):
    """Finite float."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number ({value!r})") from None
    if not np.isfinite(value):
        raise MeasureError(f"{name}: NaN or infinity")
    return value


def index(value, name, minimum=0):
    """Integer at least minimum."""
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < minimum:
        raise MeasureError(f"{name}: expected an integer >= {minimum}, got {value!r}")
    return int(value)


def window(t, start, stop):
    """Start and stop as floats, checked to lie inside the time axis."""
    start, stop = number(start, "start"), number(stop, "stop")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window [{start:g}, {stop:g}] is not inside the data [{t[0]:g}, {t[-1]:g}]")
    return start, stop
