"""Settling figures from the step bench."""

import numpy as np

from .table import MeasureError

EDGE_FRACTION = 0.01
BAND_FRACTION = 0.01
SETTLED_TAIL = 0.05
N2_LOW_LEVEL = 0.1
SLEW_FROM = 0.2
SLEW_TO = 0.8


def find_edges(time, source):
    """Start time and direction (True when rising) of each edge of a two-level source."""
    low, high = float(np.min(source)), float(np.max(source))
    step = high - low
    if step < 1e-6:
        raise MeasureError("the source does not step")
    threshold = EDGE_FRACTION * step

    edges = []
    level = source[0]
    i = 0
    while True:
        away = np.nonzero(np.abs(source[i:] - level) > threshold)[0]
        if away.size == 0:
            break
        k = i + int(away[0])
        rising = bool(source[k] > level)

        # Edge start
        target = level + threshold if rising else level - threshold
        fraction = (target - source[k - 1]) / (source[k] - source[k - 1])
        start = time[k - 1] + fraction * (time[k] - time[k - 1])
        edges.append((float(start), rising))

        # Arrival at the new level
        level = high if rising else low
        arrived = np.nonzero(np.abs(source[k:] - level) <= threshold)[0]
        if arrived.size == 0:
            raise MeasureError(f"the source never settles after the edge at {start:g} s")
        i = k + int(arrived[0])
    return edges, step


def window(time, values, start, end):
    """Samples of values from start to end, with the two ends interpolated."""
    inside = (time > start) & (time < end)
    window_time = np.concatenate(([start], time[inside], [end]))
    window_values = np.concatenate(
        ([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)])
    )
    return window_time, window_values


def settling(time, values, band, final=None):
    """Settling time from time[0] into final +/- band, with final the last value unless given."""
    final = values[-1] if final is None else final
    error = values - final
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        return 0.0

    k = int(outside[-1])
    if k == len(values) - 1:
        settled = time[-1]
    else:
        level = band if error[k] > 0 else -band
        fraction = (level - error[k]) / (error[k + 1] - error[k])
        settled = time[k] + fraction * (time[k + 1] - time[k])

    span = time[-1] - time[0]
    if settled > time[-1] - SETTLED_TAIL * span:
        raise MeasureError(
            f"the output is still outside the {band * 1e3:g} mV band near the end "
            f"of the window at {time[0]:g} to {time[-1]:g} s; it has not settled"
        )
    return float(settled - time[0])


def time_below(time, values, level):
    """Total time values spends below level, with the crossings interpolated."""
    a, b = values[:-1], values[1:]
    below = np.where((a < level) & (b < level), 1.0, 0.0)
    falling = (a >= level) & (b < level)
    rising = (a < level) & (b >= level)
    with np.errstate(divide="ignore", invalid="ignore"):
        below = np.where(falling, (level - b) / (a - b), below)
        below = np.where(rising, (level - a) / (b - a), below)
    return float(np.sum(below * np.diff(time)))


def first_crossing(time, values, level, rising):
    """Time of the first crossing of level in the given direction, interpolated."""
    beyond = values >= level if rising else values <= level
    hits = np.nonzero(beyond)[0]
    if hits.size == 0 or hits[0] == 0:
        return None
    k = int(hits[0])
    fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
    return float(time[k - 1] + fraction * (time[k] - time[k - 1]))


def slew_rate(time, values, start_level, step, rising):
    """Mean slope from 20% to 80% of the step, in V/s, as a magnitude."""
    sign = 1 if rising else -1
    low = first_crossing(time, values, start_level + sign * SLEW_FROM * step, rising)
    high = first_crossing(time, values, start_level + sign * SLEW_TO * step, rising)
    if low is None or high is None or high <= low:
        raise MeasureError("the output does not pass 20% and 80% of the step after the edge")
    return (SLEW_TO - SLEW_FROM) * step / (high - low)


def measure_step(table):
    table.require_scale("time")
    time = table.scale
    source = table.real("v(src)")
    output = table.real("v(out)")
    n2 = table.real("v(xdut.n2)")

    # Edges
    edges, step = find_edges(time, source)
    directions = [rising for _, rising in edges]
    if directions.count(True) != 1 or directions.count(False) != 1:
        raise MeasureError(
            f"the source has {directions.count(True)} rising and {directions.count(False)} "
            "falling edges; one of each is expected"
        )

    # Windows
    band = BAND_FRACTION * step
    figures = {}
    for n, (start, rising) in enumerate(edges):
        end = edges[n + 1][0] if n + 1 < len(edges) else time[-1]
        window_time, window_output = window(time, output, start, end)
        settle = settling(window_time, window_output, band)
        final = window_output[-1]
        slew = slew_rate(window_time, window_output, window_output[0], step, rising)
        if rising:
            figures["settle_rise_ns"] = settle * 1e9
            figures["overshoot_mv"] = max(float(np.max(window_output) - final), 0.0) * 1e3
            figures["slew_rise_v_us"] = slew / 1e6
        else:
            figures["settle_fall_ns"] = settle * 1e9
            figures["undershoot_mv"] = max(float(final - np.min(window_output)), 0.0) * 1e3
            figures["slew_fall_v_us"] = slew / 1e6

    # Whole record
    figures["n2_low_ns"] = time_below(time, n2, N2_LOW_LEVEL) * 1e9
    order = ["settle_rise_ns", "settle_fall_ns", "overshoot_mv", "undershoot_mv", "n2_low_ns",
             "slew_rise_v_us", "slew_fall_v_us"]
    return {name: float(figures[name]) for name in order}
