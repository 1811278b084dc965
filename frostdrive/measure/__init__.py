"""Figures measured from the bench waveform tables."""

from .loop import measure_loop, phase_crossover, unity_gain
from .recover import measure_kick, measure_wake
from .step import find_edges, measure_step, settling, time_below
from .supply import measure_supply
from .table import MeasureError, Table, WaveformError, read_table

__all__ = [
    "MeasureError",
    "Table",
    "WaveformError",
    "find_edges",
    "measure_kick",
    "measure_loop",
    "measure_step",
    "measure_supply",
    "measure_wake",
    "phase_crossover",
    "read_table",
    "settling",
    "time_below",
    "unity_gain",
]
