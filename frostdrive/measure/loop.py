"""Loop-gain figures from the return ratio of the loop bench."""

import numpy as np

from .table import MeasureError

DC_PHASE_LIMIT_DEG = 5.0


def falling_crossing(values, level):
    """Index and fraction of the first fall of values through level, or None."""
    hits = np.nonzero((values[:-1] >= level) & (values[1:] < level))[0]
    if hits.size == 0:
        return None
    i = int(hits[0])
    return i, (level - values[i]) / (values[i + 1] - values[i])


def between(values, i, fraction):
    return values[i] + fraction * (values[i + 1] - values[i])


def loop_curves(frequency, gain):
    """Log frequency, magnitude in dB and phase in degrees unwrapped from DC."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if np.any(frequency <= 0):
        raise MeasureError("the loop sweep has a frequency at or below zero")
    if np.any(gain == 0):
        raise MeasureError("the loop gain is zero at some frequency")

    # A return ratio with a flipped sign shows 180 degrees at DC; unwrapping would
    # carry that into a margin that looks healthy, so we stop here instead.
    dc_phase = np.degrees(np.angle(gain[0]))
    if abs(dc_phase) > DC_PHASE_LIMIT_DEG:
        raise MeasureError(
            f"the loop gain is not positive real at {frequency[0]:g} Hz "
            f"(phase {dc_phase:.1f} deg); check the sign of the return ratio"
        )

    # Bode curves
    log_frequency = np.log10(frequency)
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))
    return log_frequency, magnitude_db, phase_deg


def unity_gain(frequency, gain):
    """Unity-gain frequency in Hz and phase margin in degrees."""
    log_frequency, magnitude_db, phase_deg = loop_curves(frequency, gain)
    if magnitude_db[0] <= 0:
        raise MeasureError(f"the loop gain is below unity at {frequency[0]:g} Hz")

    # Unity crossing
    found = falling_crossing(magnitude_db, 0.0)
    if found is None:
        raise MeasureError("the loop gain never falls through unity within the sweep")
    i, fraction = found
    ugf = 10 ** between(log_frequency, i, fraction)
    margin = 180 + between(phase_deg, i, fraction)
    return ugf, margin


def phase_crossover(frequency, gain):
    """Frequency in Hz where the phase reaches -180 degrees, and the gain margin in dB."""
    log_frequency, magnitude_db, phase_deg = loop_curves(frequency, gain)

    # Phase crossover
    found = falling_crossing(phase_deg, -180.0)
    if found is None:
        raise MeasureError("the loop phase never reaches -180 deg within the sweep")
    i, fraction = found
    f180 = 10 ** between(log_frequency, i, fraction)
    margin = -between(magnitude_db, i, fraction)
    return f180, margin


def measure_loop(table):
    table.require_scale("frequency")
    return loop_figures(table.scale, table.complex("loop"))


def loop_figures(frequency, gain):
    """DC gain, unity frequency, phase margin, -180 degree frequency and gain margin."""
    ugf, phase_margin = unity_gain(frequency, gain)
    f180, gain_margin = phase_crossover(frequency, gain)
    return {
        "gain_db": float(20 * np.log10(abs(gain[0]))),
        "ugf_mhz": float(ugf / 1e6),
        "pm_deg": float(phase_margin),
        "f180_mhz": float(f180 / 1e6),
        "gain_margin_db": float(gain_margin),
    }
