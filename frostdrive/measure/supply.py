"""Supply current from the supply bench."""

import numpy as np

from .step import window
from .table import EXTENT_TOLERANCE, MeasureError


def average(time, values):
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0]))


def measure_supply(table, start, end):
    table.require_scale("time")
    if not end > start:
        raise MeasureError(f"the averaging window {start:g} to {end:g} s is empty")
    slack = EXTENT_TOLERANCE * (end - start)
    if table.scale[0] > start + slack or table.scale[-1] < end - slack:
        raise MeasureError(
            f"the record covers {table.scale[0]:g} to {table.scale[-1]:g} s, "
            f"not the window {start:g} to {end:g} s"
        )

    # ngspice counts current into the source's positive terminal, so a supply
    # that delivers power reads negative; we flip it to print a positive draw.
    current = -table.real("i(vdd)")
    window_time, window_current = window(table.scale, current, start, end)
    return {"idd_ua": average(window_time, window_current) * 1e6}
