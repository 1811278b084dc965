"""Figures of a load_range switch-over, 1.25 V held on 200 pF and on 500 pF."""

import numpy as np

from .recover import edges, held_value, recovery
from .start import check_room
from .step import window
from .table import MeasureError

SWITCH_BAND = 1e-3
BUFFERS = (("200p", "1", "x200p"), ("500p", "2", "x500p"))
NETS = ("n1", "n2", "g8")


def signed_peak(deviation):
    """The deviation of largest magnitude, with its sign."""
    return float(deviation[int(np.argmax(np.abs(deviation)))])


def range_edges(time, load_range):
    """load_range's rising edge and the falling edge after it, each with the end of its window."""
    on, off = edges(time, load_range, "load_range",
                    ("the range never switches", "the range never switches back"))
    check_room(on, off, "load_range falls", "it rises")
    check_room(off, time[-1], "the record ends", "load_range falls")
    return (("on", on, off), ("off", off, time[-1]))


def switch_case(time, out, nets, edge, end):
    """Output and inner nodes from one load_range edge to the end of its window."""
    held = held_value(time, out, edge)
    settle, deviation = recovery(time, out, edge, end, held, SWITCH_BAND)
    figures = {
        "mv": signed_peak(deviation) * 1e3,
        "ns": settle * 1e9,
        "shift_mv": (held_value(time, out, end) - held) * 1e3,
    }

    # Moves of the inner nodes from their level before the edge
    for name, values in nets.items():
        before = held_value(time, values, edge)
        moved = window(time, values, edge, end)[1] - before
        figures[f"{name}_peak_mv"] = signed_peak(moved) * 1e3
        figures[f"{name}_shift_mv"] = (held_value(time, values, end) - before) * 1e3
    return figures


def measure_range(table):
    table.require_scale("time")
    time = table.scale

    # Each load and edge
    cases = {}
    for load, k, instance in BUFFERS:
        load_range, out = table.real(f"v(load_range{k})"), table.real(f"v(out{k})")
        nets = {name: table.real(f"v({instance}.{name})") for name in NETS}
        try:
            for direction, edge, end in range_edges(time, load_range):
                cases[f"range_{direction}_{load}"] = switch_case(time, out, nets, edge, end)
        except MeasureError as error:
            raise MeasureError(f"{instance}: {error}") from None

    # Worst of the four, then each case
    figures = {
        "range_switch_excursion_mv": max(abs(case["mv"]) for case in cases.values()),
        "range_switch_time_ns": max(case["ns"] for case in cases.values()),
    }
    for prefix, case in cases.items():
        for name, value in case.items():
            figures[f"{prefix}_{name}"] = float(value)
    return figures
