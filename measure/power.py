import numpy as np

from .checks import MeasureError, number, time_axis, vector, window


def power_mw(t, currents_by_supply, start, stop):
    """Mean power in mW delivered over [start, stop) by supplies given as name: (volts, i(vsource)).

    i(vsource) is negative when the source delivers current (ngspice convention), so each supply adds -volts * i.
    """
    t = time_axis(t)
    start, stop = window(t, start, stop)
    if not currents_by_supply:
        raise MeasureError("no supplies given")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))

    total = 0.0
    for name, entry in currents_by_supply.items():
        try:
            volts, current = entry
        except (TypeError, ValueError):
            raise MeasureError(f"{name}: expected (volts, current array)") from None
        volts = number(volts, f"{name} volts")
        current = vector(current, f"{name} current")
        if current.shape != t.shape:
            raise MeasureError(f"{name}: {current.size} current samples, time has {t.size}")
        samples = np.concatenate(([np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]))
        delivered = -volts * np.sum(np.diff(times) * (samples[1:] + samples[:-1])) / 2 / (stop - start)
        if delivered < 0:
            raise MeasureError(f"{name}: absorbs {-delivered * 1e3:.3g} mW on average (sign of i(vsource)?)")
        total += delivered
    return total * 1e3


def worst(values, key=abs):
    """(name, value) of the entry with the largest key(value)."""
    if not values:
        raise MeasureError("no values to pick from")
    for name, value in values.items():
        number(value, name)
    name = max(values, key=lambda entry: key(values[entry]))
    return name, values[name]
