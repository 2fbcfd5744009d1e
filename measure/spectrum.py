import numpy as np

from .checks import MeasureError, index, positive, time_axis, vector, window

POINTS_PER_PERIOD = 64
CYCLES = 10


def spur_dbc(t, v, t_ref, m, start, cycles=CYCLES):
    """Larger reference sideband of v over a whole number of reference cycles from start (ten unless told), in dBc.

    A locked output repeats every reference cycle, so fewer cycles give the same sideband when the run is short.
    """
    t = time_axis(t)
    v = vector(v, "signal")
    if v.shape != t.shape:
        raise MeasureError(f"signal has {v.size} samples, time has {t.size}")
    t_ref = positive(t_ref, "t_ref")
    m = index(m, "m", 2)
    cycles = index(cycles, "cycles", 1)
    start, stop = window(t, start, start + cycles * t_ref)

    count = cycles * m * POINTS_PER_PERIOD
    uniform = start + (stop - start) * np.arange(count) / count
    spectrum = np.abs(np.fft.rfft(np.interp(uniform, t, v)))

    carrier = cycles * m
    if spectrum[carrier] == 0:
        raise MeasureError("no carrier at the output frequency")
    sideband = max(spectrum[carrier - cycles], spectrum[carrier + cycles])
    if sideband == 0:
        raise MeasureError("sideband is exactly zero")
    return 20 * np.log10(sideband / spectrum[carrier])
