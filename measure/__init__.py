from .checks import MeasureError
from .compare import settle_shares, share_error_pct
from .power import power_mw, worst
from .pulse import best_width, read_sweep
from .settle import asymptote_at_ratio, settle_check, settle_fit, settled_at
from .spectrum import spur_dbc
from .step import cycle_phases, step_response_ps
from .timing import crossings, delay_errors, dj_pp_ps, dll_error_ps, freq_error_ppm
from .trim import ring_frequency, trim_search
from .wrdata import read_wrdata

__all__ = [
    "MeasureError",
    "asymptote_at_ratio",
    "best_width",
    "crossings",
    "cycle_phases",
    "delay_errors",
    "dj_pp_ps",
    "dll_error_ps",
    "freq_error_ppm",
    "power_mw",
    "read_sweep",
    "read_wrdata",
    "ring_frequency",
    "settle_check",
    "settle_fit",
    "settle_shares",
    "settled_at",
    "share_error_pct",
    "spur_dbc",
    "step_response_ps",
    "trim_search",
    "worst",
]
