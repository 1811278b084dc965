"""Settling of each step edge: slewing, then the linear response of the closed loop."""

import numpy as np

from frostdrive.model.network import ModelError, network

BAND_FRACTION = 0.01
RESPONSE_SPAN_S = 5e-6
RESPONSE_POINTS = 50001


def closed_loop_step(values, time):
    """Output of the loop closed at unity gain for a unit input step, at each time."""
    net = network(values)
    n1, out = net.index("n1"), net.index("out")

    # inn tied to out: the pair drives gm1 (v(out) - v(inp)) into n1
    g = net.g.copy()
    g[n1, out] -= net.drive[n1]
    try:
        final = np.linalg.solve(g, -net.drive)
        state = -np.linalg.solve(net.c, g)
    except np.linalg.LinAlgError:
        raise ModelError("the closed loop needs a capacitance on every node") from None

    rates, modes = np.linalg.eig(state)
    if np.any(rates.real >= 0):
        raise ModelError("the closed loop has a pole in the right half plane")
    weights = np.linalg.solve(modes, -final)
    response = (modes[out, :] * weights) @ np.exp(np.outer(rates, time))
    return final[out] + response.real


def linear_settling(values, error, band):
    """Time for the linear loop to bring an output error down into band for good."""
    time = np.linspace(0.0, RESPONSE_SPAN_S, RESPONSE_POINTS)
    response = closed_loop_step(values, time)
    remaining = error * np.abs(1 - response / response[-1])
    outside = np.nonzero(remaining > band)[0]
    if outside.size == 0:
        return 0.0, response
    last = int(outside[-1])
    if last == len(time) - 1:
        raise ModelError("the linear response does not settle within the span")
    return float(time[last + 1]), response


def settling(values, large, step_v, edge_s):
    """Settling time and its parts for the rising and the falling edge, in seconds.

    large holds the large-signal figures of the blocks: tail current, the slew limits of
    the output stage on each edge, and the rise of n1 that M10 needs to sink the slewing current.
    """
    band = BAND_FRACTION * step_v
    linear_range = large["tail"] / values["gm1"]
    linear_s, response = linear_settling(values, min(linear_range, step_v), band)
    overshoot = max(0.0, float(np.max(response)) - 1) * min(linear_range, step_v)

    results = {}
    for edge in ("rise", "fall"):
        slew_rate = min(large["tail"] / values["cc1"], large[f"drive_{edge}"] / values["cl"])
        slewing_s = max(0.0, step_v - linear_range) / slew_rate

        # n1 steps up before M10 sinks the slewing current; CC2 gives up the follower's drop
        if edge == "fall":
            charge = large["n1_step"] * (values["c_n1"] + values["cc1"] + values["cc2"])
            charge += large["fol_drop"] * values["cc2"]
            delay_s = charge / large["tail"]
        else:
            delay_s = 0.0

        results[edge] = {
            "slew_v_us": slew_rate / 1e6,
            "delay_ns": delay_s * 1e9,
            "slewing_ns": slewing_s * 1e9,
            "linear_ns": linear_s * 1e9,
            "settle_ns": (edge_s / 2 + delay_s + slewing_s + linear_s) * 1e9,
            "overshoot_mv": overshoot * 1e3,
        }
    return results
