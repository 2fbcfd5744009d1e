import numpy as np

from .checks import MeasureError, index, number, positive, vector

SAR_WINDOWS = (256, 256, 512, 1024, 2048)    # logic cycles a step, most significant bit first
CORRECTION_WINDOW = 2048
TRIM_STEP = 0.0030                          # nominal step of the controller (TRIM_STEP_PPM)
CODES = 32
LOGIC_DIVIDE = 4                            # clk_logic is the reference divided by 4
MONITOR_DIVIDE = 32                         # ring divided by 4 (CML) then 8 (TSPC)


def ring_frequency(codes, freqs):
    """Frequency against trim code, linear through the measured codes and extended from the end pairs."""
    codes = vector(codes, "codes")
    freqs = vector(freqs, "frequencies")
    if codes.size != freqs.size:
        raise MeasureError(f"{codes.size} codes and {freqs.size} frequencies")
    if codes.size < 2:
        raise MeasureError("need the ring frequency at two codes at least")
    order = np.argsort(codes)
    codes, freqs = codes[order], freqs[order]
    if np.any(np.diff(codes) <= 0):
        raise MeasureError("a trim code is given twice")
    if np.any(freqs <= 0):
        raise MeasureError("a ring frequency is not positive")
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError("the ring does not speed up with the trim code")

    def frequency(code):
        position = int(np.clip(np.searchsorted(codes, code), 1, codes.size - 1))
        low, high = position - 1, position
        slope = (freqs[high] - freqs[low]) / (codes[high] - codes[low])
        return freqs[low] + slope * (code - codes[low])

    return frequency


def trim_search(codes, freqs, f_ref, m, phase=0.0, step=TRIM_STEP):
    """Code that the logic's trim search ends on, counting the monitor in windows of the logic clock.

    Five SAR steps clear a bit when the count exceeds the target by more than half a step, then one window moves the
    code by its rounded signed error. The windows follow each other, so the count phase is carried from one to the
    next. Returns the code and the (code, count, target) of every window.
    """
    frequency = ring_frequency(codes, freqs)
    f_ref = positive(f_ref, "f_ref")
    m = index(m, "m", 1)
    phase = number(phase, "phase")
    if not 0 <= phase < 1:
        raise MeasureError(f"phase: expected 0 <= phase < 1, got {phase}")
    step = positive(step, "step")
    logic_period = LOGIC_DIVIDE / f_ref
    windows = []

    def count(code, cycles):
        nonlocal phase
        edges = phase + cycles * logic_period * frequency(code) / MONITOR_DIVIDE
        counted = int(np.floor(edges))
        phase = edges - counted
        target = cycles * m * LOGIC_DIVIDE / MONITOR_DIVIDE
        windows.append((code, counted, target))
        return counted, target

    code = 0
    for bit, cycles in zip(range(4, -1, -1), SAR_WINDOWS):
        trial = code | (1 << bit)
        counted, target = count(trial, cycles)
        if counted <= target * (1 + step / 2):
            code = trial

    counted, target = count(code, CORRECTION_WINDOW)
    move = int(np.round((counted - target) / target / step))
    code = int(np.clip(code - move, 0, CODES - 1))
    return code, windows
