import numpy as np

from .checks import MeasureError, index, positive, vector

RATIO_POINTS = 4000


def _fit_at(values, n, r):
    """Least-squares e_inf and A for a fixed ratio, with the sum of squared residuals."""
    basis = np.column_stack((np.ones_like(n), r ** n))
    (e_inf, amplitude), *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ np.array([e_inf, amplitude])
    return e_inf, amplitude, float(residual @ residual)


def _grid_costs(values, n, grid):
    """Sum of squared residuals of the least-squares e_inf and A at every ratio of grid."""
    powers = grid[:, None] ** n[None, :]
    x = powers - powers.mean(axis=1, keepdims=True)
    y = values - values.mean()
    sxx = np.einsum("ij,ij->i", x, x)
    sxy = x @ y
    return float(y @ y) - np.divide(sxy ** 2, sxx, out=np.zeros_like(sxy), where=sxx > 0)


def settle_fit(errors):
    """Fit e_inf + A * r**n to per-cycle errors (n from 0) with 0 < r < 1; returns e_inf, A, r and the rms residual.

    The ratio is found on a grid and then refined by golden section, because the sum of squares is not convex in r
    near r = 1.
    """
    values = vector(errors, "errors")
    if values.size < 5:
        raise MeasureError(f"errors: {values.size} cycles, need at least 5")
    if np.ptp(values) == 0:
        raise MeasureError("errors: every cycle is the same, nothing to fit")
    n = np.arange(values.size, dtype=float)

    grid = np.linspace(0.0, 1.0, RATIO_POINTS + 1)[1:-1]
    costs = _grid_costs(values, n, grid)
    best = int(np.argmin(costs))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    golden = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if _fit_at(values, n, left)[2] < _fit_at(values, n, right)[2]:
            high = right
        else:
            low = left
    r = (low + high) / 2
    if r >= grid[-1] - 1 / RATIO_POINTS:
        raise MeasureError(f"errors do not decay: the fitted ratio runs to 1 ({r:.6f})")
    e_inf, amplitude, cost = _fit_at(values, n, r)
    return {"asymptote": float(e_inf), "amplitude": float(amplitude), "ratio": float(r),
            "rms": float(np.sqrt(cost / values.size))}


def settle_check(errors, tolerance, drop=3):
    """Fit with all cycles and with the last 1 .. drop cycles left off.

    The run is settled when those asymptotes lie within tolerance of each other and the fit to all cycles leaves an
    rms residual under tolerance. Returns the fit to all cycles with the spread, the remaining term A * r**(N - 1)
    and the verdict.
    """
    tolerance = positive(tolerance, "tolerance")
    drop = index(drop, "drop", 1)
    values = vector(errors, "errors")
    if values.size < drop + 5:
        raise MeasureError(f"errors: {values.size} cycles, need at least {drop + 5} to leave {drop} off")
    fits = [settle_fit(values[:values.size - k]) for k in range(drop + 1)]
    asymptotes = [fit["asymptote"] for fit in fits]
    found = dict(fits[0])
    found["spread"] = float(np.ptp(asymptotes))
    found["remaining"] = found["amplitude"] * found["ratio"] ** (values.size - 1)
    found["settled"] = found["spread"] < tolerance and found["rms"] < tolerance
    return found


def asymptote_at_ratio(values, ratio):
    """Least-squares v_inf of v_inf + B * ratio**n for a ratio found elsewhere, such as vctrl beside its error."""
    values = vector(values, "values")
    ratio = positive(ratio, "ratio")
    if values.size < 3 or ratio >= 1:
        raise MeasureError(f"need three values and a ratio under 1, got {values.size} and {ratio}")
    return float(_fit_at(values, np.arange(values.size, dtype=float), ratio)[0])


def settled_at(errors, tolerance, drop=3, skip=0):
    """The fewest cycles n after which settle_check of errors[skip:n] is settled, with that check.

    Returns None for n, with the check of every cycle, when no count settles, and None for that check as well when
    no fit can be made at all.
    """
    values = vector(errors, "errors")
    skip = index(skip, "skip", 0)
    drop = index(drop, "drop", 1)
    last = None
    for n in range(skip + drop + 5, values.size + 1):
        try:
            last = settle_check(values[skip:n], tolerance, drop)
        except MeasureError:
            last = None
            continue
        if last["settled"]:
            return n, last
    return None, last
