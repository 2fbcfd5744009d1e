from .checks import MeasureError
from .power import power_mw, worst
from .spectrum import spur_dbc
from .timing import crossings, dj_pp_ps, dll_error_ps, freq_error_ppm
from .wrdata import read_wrdata

__all__ = [
    "MeasureError",
    "crossings",
    "dj_pp_ps",
    "dll_error_ps",
    "freq_error_ppm",
    "power_mw",
    "read_wrdata",
    "spur_dbc",
    "worst",
]
