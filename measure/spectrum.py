import numpy as np

from .checks import MeasureError, index, positive, time_axis, vector, window

POINTS_PER_PERIOD = 64
CYCLES = 10


def spur_dbc(t, v, t_ref, m, start):
    """Larger reference sideband of v over ten reference cycles from start, in dBc."""
    t = time_axis(t)
    v = vector(v, "signal")
    if v.shape != t.shape:
        raise MeasureError(f"signal has {v.size} samples, time has {t.size}")
    t_ref = positive(t_ref, "t_ref")
    m = index(m, "m", 2)
    start, stop = window(t, start, start + CYCLES * t_ref)

    count = CYCLES * m * POINTS_PER_PERIOD
    uniform = start + (stop - start) * np.arange(count) / count
    spectrum = np.abs(np.fft.rfft(np.interp(uniform, t, v)))

    carrier = CYCLES * m
    if spectrum[carrier] == 0:
        raise MeasureError("no carrier at the output frequency")
    sideband = max(spectrum[carrier - CYCLES], spectrum[carrier + CYCLES])
    if sideband == 0:
        raise MeasureError("sideband is exactly zero")
    return 20 * np.log10(sideband / spectrum[carrier])
