import numpy as np

from .checks import MeasureError, number, vector


def settle_shares(errors, final):
    """Each cycle's error less the final one, as a share of the start's distance from it."""
    values = vector(errors, "errors")
    final = number(final, "final")
    span = values[0] - final
    if span == 0:
        raise MeasureError("errors: the first cycle already sits at the final value, so there is no step")
    return (values - final) / span


def share_error_pct(measured, model, step):
    """Largest difference between measured and model, cycle by cycle, as a percentage of step."""
    measured = vector(measured, "measured")
    model = vector(model, "model")
    step = number(step, "step")
    if measured.size != model.size:
        raise MeasureError(f"{measured.size} measured cycles against {model.size} of the model")
    if step == 0:
        raise MeasureError("step: zero")
    return float(np.max(np.abs(measured - model)) / abs(step) * 100)
