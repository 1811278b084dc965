"""Figures measured from the bench waveform tables."""

from .loop import measure_loop, phase_crossover, unity_gain
from .plain import measure_plain, op_method
from .range import measure_range
from .recover import measure_kick, measure_wake
from .start import measure_powerup_slow, measure_release, measure_wake_long, measure_wake_moved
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
    "measure_plain",
    "measure_powerup_slow",
    "measure_range",
    "measure_release",
    "measure_step",
    "measure_supply",
    "measure_wake",
    "measure_wake_long",
    "measure_wake_moved",
    "op_method",
    "phase_crossover",
    "read_table",
    "settling",
    "time_below",
    "unity_gain",
]
