"""Recovery figures from the wake and kick benches."""

import numpy as np

from .step import first_crossing, settling, window
from .supply import average
from .table import MeasureError

HOLD_WINDOW = 1e-6
ENTRY_WINDOW = 2e-6
WAKE_BAND = 1e-3
KICK_BAND = 0.1e-3
EDGE_LEVEL = 0.5

# n1 is read as run starts to rise, before the switches that run drives kick its
# charge into n1 (a glitch of tens of mV that the loop takes back within 20 ns).
RUN_START_LEVEL = 0.1

# The tail switch hangs on runb, one inverter ahead of run, so the pair can drive n1 a few ns
# before run starts to rise; the bound's level is read this long before.
RELEASE_LEAD = 10e-9

# A logic node that never reaches 0.5 V has only solver noise to cross half its
# largest value, so we take it as never switching.
LOGIC_HIGH_MIN = 0.5

BUFFERS = (("1", "xlow"), ("2", "xmid"), ("3", "xhigh"))


def half_crossing(time, values, rising, after=None, level=EDGE_LEVEL):
    """First crossing of a share of the largest value (half by default), after a given time if any."""
    top = float(np.max(values))
    if top < LOGIC_HIGH_MIN:
        return None
    if after is not None:
        later = time > after
        time, values = time[later], values[later]
    return first_crossing(time, values, level * top, rising)


def n1_at_release(time, n1, run, after, rest):
    """n1 less its rest as run starts to rise after a given time, in volts."""
    release = half_crossing(time, run, rising=True, after=after, level=RUN_START_LEVEL)
    if release is None:
        raise MeasureError(f"run never rises after {after:g} s")
    return float(np.interp(release - RELEASE_LEAD, time, n1)) - rest


def held_value(time, values, at):
    """Mean of values over the hold window that ends at a given time."""
    start = at - HOLD_WINDOW
    if start < time[0]:
        raise MeasureError(
            f"the record starts at {time[0]:g} s, less than {HOLD_WINDOW * 1e6:g} us "
            f"before {at:g} s"
        )
    return average(*window(time, values, start, at))


def recovery(time, values, start, end, held, band):
    """Time from start to the last exit from held +/- band, and the deviation from held."""
    window_time, window_values = window(time, values, start, end)
    return settling(window_time, window_values, band, final=held), window_values - held


def edges(time, values, name="pd", outcomes=("the power-down never starts", "the buffer never wakes")):
    """A logic input's rising edge and the falling edge after it."""
    entry = half_crossing(time, values, rising=True)
    if entry is None:
        raise MeasureError(f"{name} never rises, so {outcomes[0]}")
    origin = half_crossing(time, values, rising=False, after=entry)
    if origin is None:
        raise MeasureError(f"{name} never falls after it rises at {entry:g} s, so {outcomes[1]}")
    return entry, origin


def wake_buffer(time, pd, out, n1, run):
    # Edges
    entry, origin = edges(time, pd)
    release = half_crossing(time, run, rising=True, after=origin)
    if release is None:
        raise MeasureError(f"run never rises after the wake at {origin:g} s")

    # Levels before the power-down
    held = held_value(time, out, entry)
    rest = held_value(time, n1, entry)

    wake, deviation = recovery(time, out, origin, time[-1], held, WAKE_BAND)
    entry_deviation = window(time, out, entry, min(entry + ENTRY_WINDOW, origin))[1] - held
    return {
        "wake_time_ns": wake * 1e9,
        "wake_excursion_mv": float(np.max(np.abs(deviation))) * 1e3,
        "n1_release_mv": n1_at_release(time, n1, run, origin, rest) * 1e3,
        "release_ns": (release - origin) * 1e9,
        "entry_excursion_mv": float(np.max(np.abs(entry_deviation))) * 1e3,
    }


def measure_wake(table):
    table.require_scale("time")
    time = table.scale

    # Each buffer
    results = []
    for k, instance in BUFFERS:
        columns = [table.real(name) for name in
                   (f"v(pd{k})", f"v(out{k})", f"v({instance}.n1)", f"v({instance}.run)")]
        try:
            results.append(wake_buffer(time, *columns))
        except MeasureError as error:
            raise MeasureError(f"{instance}: {error}") from None

    # Worst of the three, and both ends of n1's distance from its rest
    worst = {name: float(max(result[name] for result in results)) for name in results[0]}
    releases = [result["n1_release_mv"] for result in results]
    del worst["n1_release_mv"]
    worst["n1_release_low_mv"] = float(min(releases))
    worst["n1_release_high_mv"] = float(max(releases))
    return worst


def measure_kick(table, draw, back):
    table.require_scale("time")
    time = table.scale
    out = table.real("v(out)")
    if back < draw + HOLD_WINDOW:
        raise MeasureError(
            f"the return kick at {back:g} s must come at least {HOLD_WINDOW * 1e6:g} us "
            f"after the draw kick at {draw:g} s"
        )
    if back >= time[-1]:
        raise MeasureError(
            f"the return kick at {back:g} s is not before the end of the record at {time[-1]:g} s"
        )

    # Each kick up to the next one or the end
    kicks = {}
    for name, start, end in (("draw", draw, back), ("back", back, time[-1])):
        try:
            held = held_value(time, out, start)
            kicks[name] = recovery(time, out, start, end, held, KICK_BAND)
        except MeasureError as error:
            raise MeasureError(f"{name} kick: {error}") from None

    draw_settle, draw_deviation = kicks["draw"]
    back_settle, back_deviation = kicks["back"]
    return {
        "kick_draw_dip_mv": -float(np.min(draw_deviation)) * 1e3,
        "kick_back_peak_mv": float(np.max(back_deviation)) * 1e3,
        "kick_draw_ns": draw_settle * 1e9,
        "kick_back_ns": back_settle * 1e9,
        "kick_recovery_ns": max(draw_settle, back_settle) * 1e9,
    }
