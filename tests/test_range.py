"""Checks of the load_range switch-over figures against made-up records with known answers."""

import re

import numpy as np
import pytest

from frostdrive.measure import MeasureError, WaveformError, measure_range, read_table
from test_measure import figures_of, post, write_table
from test_start import VDD, EDGE, cut, deck_columns, settle_ns, wake_response

# load_range rises at 5 us and falls at 10 us, with 10 ns edges
RISE, FALL = 5e-6, 10e-6
ON, OFF = RISE + EDGE / 2, FALL + EDGE / 2
STOP = 15e-6
HELD = 1.25
BAND = 1e-3
RESTS = {"n1": 0.672, "n2": 0.676, "g8": 2.495}

# Output after an edge: peak beyond the new level (signed), its time, the time constant
# back and the new level less the old
ON_200 = (30e-3, 12e-9, 25e-9, 0.2e-3)
OFF_200 = (-7e-3, 20e-9, 60e-9, -0.2e-3)
ON_500 = (16e-3, 15e-9, 40e-9, 0.2e-3)
OFF_500 = (-5e-3, 20e-9, 30e-9, -0.2e-3)

# Inner nodes after each edge: peak and new level less the old
NETS_ON = {"n1": (-34e-3, -0.02e-3), "n2": (240e-3, 2.3e-3), "g8": (-370e-3, -3.5e-3)}
NETS_OFF = {"n1": (-20e-3, 0.02e-3), "n2": (-190e-3, -2.3e-3), "g8": (150e-3, 3.5e-3)}


def grid(edges=(ON, OFF), stop=STOP):
    coarse = np.arange(0, stop, 10e-9)
    fine = [edge + np.arange(0, 1.5e-6, 0.5e-9) for edge in edges]
    time = np.unique(np.round(np.concatenate([coarse, *fine, [stop]]), 12))
    return time[time <= stop]


def bump(time, edge, peak, peak_at, tau, shift):
    return wake_response(time, edge, 0.0, shift, peak, peak_at, tau)


def range_record(cases_200=(ON_200, OFF_200), cases_500=(ON_500, OFF_500), fall=FALL):
    """Both buffers, with the edges' outputs for each load and the inner nodes scaled per buffer."""
    on, off = ON, fall + EDGE / 2
    time = grid((on, off))
    load_range = np.interp(time, [0, RISE, RISE + EDGE, fall, fall + EDGE], [0, 0, VDD, VDD, 0])

    vectors = {"time": time}
    for k, instance, (rise_case, fall_case), scale in (
            ("1", "x200p", cases_200, 1.0), ("2", "x500p", cases_500, 1.1)):
        vectors[f"v(load_range{k})"] = load_range
        vectors[f"v(out{k})"] = HELD + bump(time, on, *rise_case) + bump(time, off, *fall_case)
        for net, rest in RESTS.items():
            moves = [(edge, nets[net]) for edge, nets in ((on, NETS_ON), (off, NETS_OFF))]
            vectors[f"v({instance}.{net})"] = rest + sum(
                bump(time, edge, scale * peak, 5e-9, 50e-9, scale * shift) for edge, (peak, shift) in moves)
    return vectors


def measure(path, vectors):
    return measure_range(read_table(write_table(path / "range.txt", vectors)))


def time_ns(case):
    """Settling into the band about the old level, with the new level on the same side as the peak."""
    peak, peak_at, tau, shift = case
    return settle_ns(peak, peak_at, tau, BAND - abs(shift))


CASE_NAMES = ["range_on_200p", "range_off_200p", "range_on_500p", "range_off_500p"]


def test_records_follow_the_deck():
    assert list(range_record())[1:] == deck_columns("range")


# Once with the 200 pF figures on the 200 pF buffer, once swapped onto the 500 pF one
@pytest.mark.parametrize("swap", [False, True])
def test_range_figures(tmp_path, swap):
    cases = {"200p": (ON_200, OFF_200), "500p": (ON_500, OFF_500)}
    if swap:
        cases = {"200p": cases["500p"], "500p": cases["200p"]}
    figures = measure(tmp_path, range_record(cases["200p"], cases["500p"]))

    nets = [f"{net}_{kind}_mv" for net in RESTS for kind in ("peak", "shift")]
    assert list(figures) == ["range_switch_excursion_mv", "range_switch_time_ns"] + [
        f"{case}_{name}" for case in CASE_NAMES for name in ["mv", "ns", "shift_mv"] + nets]
    assert figures["range_switch_excursion_mv"] == pytest.approx(30.2, rel=1e-6)
    assert figures["range_switch_time_ns"] == pytest.approx(time_ns(OFF_200), rel=1e-3)

    for name, case in zip(CASE_NAMES, (*cases["200p"], *cases["500p"])):
        peak, _, _, shift = case
        assert figures[f"{name}_mv"] == pytest.approx((peak + shift) * 1e3, rel=1e-6)
        assert figures[f"{name}_ns"] == pytest.approx(time_ns(case), rel=1e-3)
        assert figures[f"{name}_shift_mv"] == pytest.approx(shift * 1e3, rel=1e-4)


def test_net_moves(tmp_path):
    figures = measure(tmp_path, range_record())
    for load, scale in (("200p", 1.0), ("500p", 1.1)):
        for direction, nets in (("on", NETS_ON), ("off", NETS_OFF)):
            for net, (peak, shift) in nets.items():
                name = f"range_{direction}_{load}_{net}"
                assert figures[f"{name}_peak_mv"] == pytest.approx(scale * (peak + shift) * 1e3, rel=1e-6)
                assert figures[f"{name}_shift_mv"] == pytest.approx(scale * shift * 1e3, rel=1e-4)


# A dip larger than every peak sets the excursion by its size and keeps its sign per case.
# It settles fast, so that the slowest case is an on edge once and an off edge once.
@pytest.mark.parametrize("load", ["200p", "500p"])
def test_dip_sets_the_excursion(tmp_path, load):
    cases = {"200p": (ON_200, OFF_200), "500p": (ON_500, OFF_500)}
    cases[load] = (cases[load][0], (-40e-3, 20e-9, 10e-9, -0.2e-3))
    figures = measure(tmp_path, range_record(cases["200p"], cases["500p"]))
    assert figures["range_switch_excursion_mv"] == pytest.approx(40.2, rel=1e-6)
    assert figures[f"range_off_{load}_mv"] == pytest.approx(-40.2, rel=1e-6)
    assert figures[f"range_on_{load}_mv"] > 0
    slowest = max(time_ns(case) for pair in cases.values() for case in pair)
    assert figures["range_switch_time_ns"] == pytest.approx(slowest, rel=1e-3)


def test_inside_band(tmp_path):
    small = (0.5e-3, 10e-9, 20e-9, 0.1e-3)
    figures = measure(tmp_path, range_record((small, small), (small, small)))
    assert figures["range_switch_time_ns"] == 0
    assert figures["range_switch_excursion_mv"] == pytest.approx(0.6, rel=1e-6)


def test_range_failures(tmp_path):
    # The last sample before the cut is at 12 us, 1.995 us after the falling edge's midpoint
    message = "x200p: the record ends 1.995 us after load_range falls, less than the 3 us"
    with pytest.raises(MeasureError, match=message):
        measure(tmp_path, cut(range_record(), 12e-6))

    with pytest.raises(MeasureError, match="load_range falls 2 us after it rises, less than the 3 us"):
        measure(tmp_path, range_record(fall=7e-6))

    vectors = range_record()
    vectors["v(load_range2)"] = np.zeros(vectors["time"].shape)
    with pytest.raises(MeasureError, match="x500p: load_range never rises, so the range never switches"):
        measure(tmp_path, vectors)

    vectors = range_record()
    vectors["v(load_range1)"] = np.interp(vectors["time"], [0, RISE, RISE + EDGE], [0, 0, VDD])
    with pytest.raises(MeasureError, match="x200p: load_range never falls after it rises at 5.005e-06 s, so the range never switches back"):
        measure(tmp_path, vectors)

    # Still 2.5 mV from the held value when load_range falls
    with pytest.raises(MeasureError, match="x200p: .*not settled"):
        measure(tmp_path, range_record(((30e-3, 12e-9, 2e-6, 0.0), OFF_200)))


@pytest.mark.parametrize("column", ["v(x500p.g8)", "v(out1)", "v(load_range2)"])
def test_missing_column(tmp_path, column):
    vectors = range_record()
    del vectors[column]
    with pytest.raises(WaveformError, match=re.escape(f"no column named {column}")):
        measure(tmp_path, vectors)


def test_garbled_row(tmp_path):
    path = write_table(tmp_path / "range.txt", range_record())
    rows = path.read_text().splitlines(keepends=True)
    fields = rows[len(rows) // 2].split()
    fields[4] = "1.2.5"
    rows[len(rows) // 2] = " ".join(fields) + "\n"
    path.write_text("".join(rows))
    with pytest.raises(WaveformError, match="not a number"):
        measure_range(read_table(path))


def test_post_range(tmp_path):
    write_table(tmp_path / "range.txt", range_record())
    run = post(tmp_path, "range")
    assert run.returncode == 0, run.stderr
    figures = figures_of(run.stdout)
    assert figures["range_switch_excursion_mv"] == pytest.approx(30.2, rel=1e-4)
    assert figures["range_off_500p_g8_peak_mv"] == pytest.approx(1.1 * 153.5, rel=1e-4)

    (tmp_path / "range.txt").unlink()
    run = post(tmp_path, "range")
    assert run.returncode != 0 and run.stdout == ""
    assert "range.txt: no such file" in run.stderr
