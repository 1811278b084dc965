"""Figures of a defined start: long sleep, a load moved while asleep, and a slow supply ramp."""

import numpy as np

from .recover import edges, held_value, half_crossing, n1_at_release, recovery
from .step import first_crossing, settling, window
from .supply import average
from .table import MeasureError

WAKE_BAND = 1e-3
MOVED_BAND = 5e-3
FINAL_WINDOW = 1e-6
RECORD_AFTER_EDGE = 3e-6

# run follows the supply while high, so its edges are read against half the supply at the same
# moment, and only once the supply is high enough for logic to mean anything.
LOGIC_SUPPLY_MIN = 1.0



def excursion(values, start, held):
    """Farthest that values go outside the span from start to held, zero if never."""
    low, high = min(start, held), max(start, held)
    return max(float(np.max(values)) - high, low - float(np.min(values)), 0.0)


def check_room(origin, end, ending, edge):
    """Enough record between an edge and the end of its settling window."""
    if end < origin + RECORD_AFTER_EDGE:
        raise MeasureError(
            f"{ending} {(end - origin) * 1e6:g} us after {edge}, "
            f"less than the {RECORD_AFTER_EDGE * 1e6:g} us that the settling needs"
        )


def check_record(time, origin):
    check_room(origin, time[-1], "the record ends", "pd falls")


def supply_edge(time, run, vdd, rising, after):
    """First time after a given one that run crosses half the supply in the given direction."""
    usable = (vdd >= LOGIC_SUPPLY_MIN) & (time >= after)
    if not np.any(usable):
        return None
    first = int(np.nonzero(usable)[0][0])
    margin = run[first:] - 0.5 * vdd[first:]
    if rising and margin[0] > 0:
        raise MeasureError(f"run is already high when the supply passes {LOGIC_SUPPLY_MIN:g} V")
    if not rising:
        high = np.nonzero(margin > 0)[0]
        if high.size == 0:
            return None
        first += int(high[0])
        margin = margin[high[0]:]
    return first_crossing(time[first:], margin, 0.0, rising)


def final_value(time, values):
    return average(*window(time, values, time[-1] - FINAL_WINDOW, time[-1]))


def measure_wake_long(table):
    table.require_scale("time")
    time = table.scale
    pd, out, n1, run = (table.real(name) for name in ("v(pd)", "v(out)", "v(xdut.n1)", "v(xdut.run)"))

    entry, origin = edges(time, pd)
    check_record(time, origin)
    held = held_value(time, out, entry)
    rest = held_value(time, n1, entry)
    start = float(np.interp(origin, time, out))
    wake, _ = recovery(time, out, origin, time[-1], held, WAKE_BAND)
    after = window(time, out, origin, time[-1])[1]
    return {
        "wake_long_excursion_mv": excursion(after, start, held) * 1e3,
        "wake_long_time_ns": wake * 1e9,
        "sleep_drift_mv": (start - held) * 1e3,
        "n1_sleep_drift_mv": (float(np.interp(origin, time, n1)) - rest) * 1e3,
        "n1_release_mv": n1_at_release(time, n1, run, origin, rest) * 1e3,
    }


def measure_wake_moved(table):
    table.require_scale("time")
    time = table.scale
    pd = table.real("v(pd1)")
    entry, origin = edges(time, pd)
    check_record(time, origin)

    def buffer(out, n1=None, run=None):
        final = final_value(time, out)
        after_time, after = window(time, out, origin, time[-1])
        result = {
            "under": max(final - float(np.min(after)), 0.0),
            "over": max(float(np.max(after)) - final, 0.0),
            "settle": settling(after_time - origin, after, MOVED_BAND, final=final),
        }
        if n1 is not None:
            rest = held_value(time, n1, entry)
            result["n1"] = n1_at_release(time, n1, run, origin, rest)
        return result

    fall = buffer(table.real("v(out1)"), table.real("v(xfall.n1)"), table.real("v(xfall.run)"))
    rise = buffer(table.real("v(out2)"), table.real("v(xrise.n1)"), table.real("v(xrise.run)"))
    plain = buffer(table.real("v(out3)"))
    return {
        "wake_moved_fall_mv": (fall["under"] - plain["under"]) * 1e3,
        "wake_moved_rise_mv": rise["over"] * 1e3,
        "wake_moved_time_ns": max(fall["settle"], rise["settle"]) * 1e9,
        "moved_fall_undershoot_mv": fall["under"] * 1e3,
        "plain_fall_undershoot_mv": plain["under"] * 1e3,
        "n1_release_low_mv": min(fall["n1"], rise["n1"]) * 1e3,
        "n1_release_high_mv": max(fall["n1"], rise["n1"]) * 1e3,
    }


def measure_powerup_slow(table):
    table.require_scale("time")
    time = table.scale
    vdd = table.real("v(vdd)")

    # Plateau of the supply between the ramps
    top = float(np.max(vdd))
    on_top = np.nonzero(vdd >= top - 1e-3)[0]
    plateau_end = float(time[on_top[-1]])
    if plateau_end <= time[on_top[0]] + FINAL_WINDOW:
        raise MeasureError("the supply has no plateau between its ramps")

    results = []
    for k, instance in (("1", "xlow"), ("2", "xmid"), ("3", "xhigh")):
        out, n1, run = (table.real(name) for name in (f"v(out{k})", f"v({instance}.n1)", f"v({instance}.run)"))
        try:
            up = supply_edge(time, run, vdd, rising=True, after=time[0])
            if up is None:
                raise MeasureError("run never rises on the rising supply")
            down = supply_edge(time, run, vdd, rising=False, after=up)
        except MeasureError as error:
            raise MeasureError(f"{instance}: {error}") from None
        if down is None or down < plateau_end:
            raise MeasureError(f"{instance}: run does not fall on the falling supply")
        settled = held_value(time, out, plateau_end)
        rest = held_value(time, n1, plateau_end)
        before = window(time, out, time[0], plateau_end)[1]
        results.append({
            "over": max(float(np.max(before)) - settled, 0.0),
            "up": float(np.interp(up, time, vdd)),
            "down": float(np.interp(down, time, vdd)),
            "n1": n1_at_release(time, n1, run, time[0], rest),
        })

    return {
        "powerup_slow_overshoot_mv": max(r["over"] for r in results) * 1e3,
        "ready_threshold_v": max(r["up"] for r in results),
        "ready_lowest_v": min(r["up"] for r in results),
        "ready_fall_v": max(r["down"] for r in results),
        "ready_hysteresis_v": min(r["up"] - r["down"] for r in results),
        "n1_release_low_mv": min(r["n1"] for r in results) * 1e3,
        "n1_release_high_mv": max(r["n1"] for r in results) * 1e3,
    }


def measure_release(table):
    """n1 against its rest at the end of the record, as run rises in each of three buffers."""
    table.require_scale("time")
    time = table.scale
    distances = []
    for instance in ("xlow", "xmid", "xhigh"):
        n1, run = (table.real(f"v({instance}.{net})") for net in ("n1", "run"))
        try:
            distances.append(n1_at_release(time, n1, run, time[0], final_value(time, n1)))
        except MeasureError as error:
            raise MeasureError(f"{instance}: {error}") from None
    return {
        "n1_release_low_mv": min(distances) * 1e3,
        "n1_release_high_mv": max(distances) * 1e3,
    }
