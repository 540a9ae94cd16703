"""Measurement code for the nectunefilter benches."""
from .measure import (MeasureError, attenuation_at, cutoff, deembed, gain_db, peaking_db,
                      reference_gain_db, response_figures, thd_dbc, worst)
from .rawfile import Plot, RawFileError, find_plot, read_raw

__all__ = [
    "MeasureError", "Plot", "RawFileError",
    "attenuation_at", "cutoff", "deembed", "find_plot", "gain_db", "peaking_db", "read_raw",
    "reference_gain_db", "response_figures", "thd_dbc", "worst",
]
