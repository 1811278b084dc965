"""Checks of the defined-start figures against made-up records with known answers."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from frostdrive.measure import (
    MeasureError,
    WaveformError,
    measure_powerup_slow,
    measure_release,
    measure_wake_long,
    measure_wake_moved,
    read_table,
)
from test_measure import ROOT, figures_of, post, write_table

CASES = Path(__file__).resolve().parent / "cases" / "start"
VDD = 3.3
EDGE = 10e-9
N1_REST = 0.67

# run starts to rise this long after pd falls
RELEASE_DELAY = 180e-9


def deck_columns(bench):
    """Vectors in the order that the bench's wrdata line writes them."""
    for line in (ROOT / "benches" / f"{bench}.sp").read_text().splitlines():
        if line.startswith("wrdata "):
            return line.split()[2:]
    raise AssertionError(f"benches/{bench}.sp has no wrdata line")


# Waveforms of one sleep

def pd_wave(time, rise, fall=None):
    if fall is None:
        return np.interp(time, [0, rise, rise + EDGE], [0, 0, VDD])
    return np.interp(time, [0, rise, rise + EDGE, fall, fall + EDGE], [0, 0, VDD, VDD, 0])


def run_wave(time, entry, release):
    """run high, low from just after the entry, rising again at release."""
    return np.interp(time, [0, entry + 50e-9, entry + 60e-9, release, release + EDGE], [VDD, VDD, 0, 0, VDD])


def n1_wave(time, entry, origin, release, bound, error):
    """n1 at rest, at rest + bound when pd falls, at rest + error until run rises.

    n1 starts to move 5 ns before run does, as the tail pair drives it early.
    """
    knots = [0, entry, origin, origin + 100e-9, release - 5e-9, release + 20e-9, release + 500e-9]
    levels = [0, 0, bound, error, error, -0.04, 0]
    return N1_REST + np.interp(time, knots, levels)


def wake_response(time, origin, start, final, peak, peak_at, tau):
    """start until origin, a line to final + peak at origin + peak_at, then an exponential to final."""
    line = start + (final + peak - start) * np.clip((time - origin) / peak_at, 0, 1)
    tail = final + peak * np.exp(-np.clip(time - origin - peak_at, 0, None) / tau)
    return np.where(time < origin + peak_at, line, tail)


def settle_ns(peak, peak_at, tau, band):
    return (peak_at + tau * math.log(abs(peak) / band)) * 1e9


def cut(vectors, stop):
    return {name: values[vectors["time"] <= stop] for name, values in vectors.items()}


# Long sleep

LONG_PD = (5e-6, 20.005e-3)
LONG_ENTRY = LONG_PD[0] + EDGE / 2
LONG_ORIGIN = LONG_PD[1] + EDGE / 2
LONG_STOP = 20.01e-3
HELD = 1.25


def entry_knots(rise):
    return [rise, rise + EDGE, rise + EDGE / 2 + 50e-9, rise + EDGE / 2 + 60e-9]


def long_grid():
    coarse = np.arange(0, LONG_STOP, 20e-6)
    entry = np.arange(0, 10e-6, 10e-9)
    wake = LONG_ORIGIN + np.arange(-1e-6, LONG_STOP - LONG_ORIGIN, 1e-9)

    # write_table prints nine digits, which keep 0.1 ns at 20 ms
    grid = np.concatenate([coarse, entry, entry_knots(LONG_PD[0]), wake, [LONG_STOP]])
    return np.unique(np.round(grid, 10))


def long_record(drift=-8e-3, peak=-20e-3, peak_at=50e-9, tau=200e-9, bound=12e-3, error=3e-3,
                pd_falls=True):
    time = long_grid()
    release = LONG_ORIGIN + RELEASE_DELAY
    asleep = HELD + drift * np.clip((time - LONG_ENTRY) / (LONG_ORIGIN - LONG_ENTRY), 0, 1)
    awake = wake_response(time, LONG_ORIGIN, HELD + drift, HELD, peak, peak_at, tau)
    return {
        "time": time,
        "v(pd)": pd_wave(time, LONG_PD[0], LONG_PD[1] if pd_falls else None),
        "v(out)": np.where(time < LONG_ORIGIN, asleep, awake),
        "v(xdut.n1)": n1_wave(time, LONG_ENTRY, LONG_ORIGIN, release, bound, error),
        "v(xdut.n2)": np.full(time.shape, 2.0),
        "v(xdut.run)": run_wave(time, LONG_ENTRY, release),
    }


def measure_long(path, vectors):
    return measure_wake_long(read_table(write_table(path / "wake_long.txt", vectors)))


# Drift while asleep and peak on waking, both from the held 1.25 V; the excursion is how far
# the output goes outside the span from held to held + drift.
@pytest.mark.parametrize("drift, peak, excursion", [
    (-8e-3, -20e-3, 12e-3),
    (8e-3, 20e-3, 12e-3),
    (-8e-3, 5e-3, 5e-3),
    (8e-3, -5e-3, 5e-3),
    (8e-3, 6e-3, 0.0),
])
def test_wake_long_figures(tmp_path, drift, peak, excursion):
    figures = measure_long(tmp_path, long_record(drift=drift, peak=peak))
    assert list(figures) == ["wake_long_excursion_mv", "wake_long_time_ns", "sleep_drift_mv",
                             "n1_sleep_drift_mv", "n1_release_mv"]
    assert figures["wake_long_excursion_mv"] == pytest.approx(excursion * 1e3, abs=1e-6)
    assert figures["wake_long_time_ns"] == pytest.approx(settle_ns(peak, 50e-9, 200e-9, 1e-3), rel=1e-3)
    assert figures["sleep_drift_mv"] == pytest.approx(drift * 1e3, rel=1e-6)
    assert figures["n1_sleep_drift_mv"] == pytest.approx(12, rel=1e-6)
    assert figures["n1_release_mv"] == pytest.approx(3, rel=1e-6)


@pytest.mark.parametrize("error", [4e-3, -6e-3])
def test_wake_long_n1_release_keeps_its_sign(tmp_path, error):
    figures = measure_long(tmp_path, long_record(error=error))
    assert figures["n1_release_mv"] == pytest.approx(error * 1e3, rel=1e-6)


def test_wake_long_inside_band(tmp_path):
    figures = measure_long(tmp_path, long_record(drift=0.4e-3, peak=0.8e-3))
    assert figures["wake_long_time_ns"] == 0
    assert figures["wake_long_excursion_mv"] == pytest.approx(0.4, rel=1e-6)


def test_wake_long_failures(tmp_path):
    with pytest.raises(MeasureError, match="pd never falls"):
        measure_long(tmp_path, long_record(pd_falls=False))

    # Still 1.7 mV from the held value when the record ends
    with pytest.raises(MeasureError, match="not settled"):
        measure_long(tmp_path, long_record(tau=2e-6))

    # Less than 1 us of hold before pd rises
    full = long_record()
    late = {name: values[full["time"] >= 4.5e-6] for name, values in full.items()}
    with pytest.raises(MeasureError, match="less than 1 us"):
        measure_long(tmp_path, late)


# Load moved while asleep

MOVED_PD = (5e-6, 105e-6)
MOVED_ENTRY = MOVED_PD[0] + EDGE / 2
MOVED_ORIGIN = MOVED_PD[1] + EDGE / 2
MOVED_STOP = 110e-6

# peak beyond the final level (signed), its time after pd falls, and the time constant back
FALL = (-70e-3, 60e-9, 120e-9)
RISE = (12e-3, 150e-9, 100e-9)
SLOW_RISE = (12e-3, 150e-9, 300e-9)
PLAIN = (-66e-3, 60e-9, 100e-9)


def moved_record(fall=FALL, rise=RISE, plain=PLAIN, errors=(14e-3, 16e-3)):
    coarse = np.arange(0, MOVED_STOP, 50e-9)
    wake = MOVED_ORIGIN + np.arange(-1e-6, 2.5e-6, 1e-9)
    time = np.unique(np.round(np.concatenate([coarse, entry_knots(MOVED_PD[0]), wake, [MOVED_STOP]]), 12))
    release = MOVED_ORIGIN + RELEASE_DELAY

    vectors = {"time": time, "v(pd1)": pd_wave(time, *MOVED_PD)}
    for k, instance, (start, final), shape, error in (
            ("1", "xfall", (1.5, 1.0), fall, errors[0]),
            ("2", "xrise", (1.0, 1.5), rise, errors[1])):
        vectors[f"v(out{k})"] = wake_response(time, MOVED_ORIGIN, start, final, *shape)
        vectors[f"v({instance}.n1)"] = n1_wave(time, MOVED_ENTRY, MOVED_ORIGIN, release, 12e-3, error)
        vectors[f"v({instance}.n2)"] = np.full(time.shape, 0.68)
        vectors[f"v({instance}.run)"] = run_wave(time, MOVED_ENTRY, release)
    vectors["v(out3)"] = wake_response(time, MOVED_ORIGIN, 1.5, 1.0, *plain)
    return vectors


def measure_moved(path, vectors):
    return measure_wake_moved(read_table(write_table(path / "wake_moved.txt", vectors)))


# Once the rise settles first and has the higher n1, once the other way round
@pytest.mark.parametrize("rise, errors", [(RISE, (14e-3, 16e-3)), (SLOW_RISE, (16e-3, 14e-3))])
def test_wake_moved_figures(tmp_path, rise, errors):
    figures = measure_moved(tmp_path, moved_record(rise=rise, errors=errors))
    assert list(figures) == ["wake_moved_fall_mv", "wake_moved_rise_mv", "wake_moved_time_ns",
                             "moved_fall_undershoot_mv", "plain_fall_undershoot_mv",
                             "n1_release_low_mv", "n1_release_high_mv"]
    assert figures["wake_moved_fall_mv"] == pytest.approx(4, rel=1e-6)
    assert figures["wake_moved_rise_mv"] == pytest.approx(12, rel=1e-6)
    slowest = max(settle_ns(*FALL, 5e-3), settle_ns(*rise, 5e-3))
    assert figures["wake_moved_time_ns"] == pytest.approx(slowest, rel=1e-3)
    assert figures["moved_fall_undershoot_mv"] == pytest.approx(70, rel=1e-6)
    assert figures["plain_fall_undershoot_mv"] == pytest.approx(66, rel=1e-6)
    assert figures["n1_release_low_mv"] == pytest.approx(14, rel=1e-6)
    assert figures["n1_release_high_mv"] == pytest.approx(16, rel=1e-6)


def test_plain_step_undershoots_more(tmp_path):
    figures = measure_moved(tmp_path, moved_record(plain=(-80e-3, 60e-9, 100e-9)))
    assert figures["wake_moved_fall_mv"] == pytest.approx(-10, rel=1e-6)


def test_rise_without_overshoot(tmp_path):
    # A straight line from 1.0 to 1.5 V in 400 ns enters the 5 mV band at 99% of it
    figures = measure_moved(tmp_path, moved_record(rise=(0.0, 400e-9, 100e-9)))
    assert figures["wake_moved_rise_mv"] == 0
    assert figures["wake_moved_time_ns"] == pytest.approx(396, rel=1e-3)


def test_wake_moved_failures(tmp_path):
    with pytest.raises(MeasureError, match="less than the 3 us"):
        measure_moved(tmp_path, cut(moved_record(), MOVED_ORIGIN + 2e-6))

    # Still ringing by 8 mV at 2 MHz when the record ends
    vectors = moved_record()
    awake = vectors["time"] - MOVED_ORIGIN
    vectors["v(out1)"] += np.where(awake > 0, 8e-3 * np.sin(2 * math.pi * 2e6 * awake), 0)
    with pytest.raises(MeasureError, match="not settled"):
        measure_moved(tmp_path, vectors)

    vectors = moved_record()
    vectors["v(pd1)"] = pd_wave(vectors["time"], MOVED_PD[0])
    with pytest.raises(MeasureError, match="pd never falls"):
        measure_moved(tmp_path, vectors)


# Slow supply ramp

LEVELS = (1.0, 1.25, 1.5)
RESTS = (0.65, 0.655, 0.66)
INSTANCES = ("xlow", "xmid", "xhigh")


def supply(time):
    return np.interp(time, [0, 100e-6, 200e-6, 300e-6], [0, VDD, VDD, 1.0])


def powerup_record(buffers):
    """Vectors of the slow ramp for buffers of (supply at run rising, at run falling, n1 error, overshoot)."""
    # Edges on whole ns, so that the grid's rounding leaves them where they are
    edges = []
    for up, down, _, _ in buffers:
        rising = round(up / VDD * 100e-6, 9)
        falling = round(200e-6 + (VDD - down) / (VDD - 1.0) * 100e-6, 9)
        edges.append((rising, falling))
    knots = [at + EDGE * share for pair in edges for at in pair for share in (0, 0.25, 0.5, 0.75, 1)]
    knots += [rising + delay for rising, _ in edges for delay in (-3e-9, 20e-9, 1e-6, 2e-6)]
    knots += [falling + 1e-6 for _, falling in edges]
    time = np.unique(np.round(np.concatenate([np.arange(0, 300e-6, 0.5e-6), knots, [300e-6]]), 12))
    vdd = supply(time)

    # run follows the supply while it is high, as a logic output does
    vectors = {"time": time, "v(vdd)": vdd}
    for k, ((_, _, error, over), (rising, falling)) in enumerate(zip(buffers, edges)):
        level, rest = LEVELS[k], RESTS[k]
        ready = np.interp(time, [0, rising, rising + EDGE, falling, falling + EDGE], [0, 0, 1, 1, 0])
        n1 = np.interp(time, [0, 20e-6, rising - 3e-9, rising + 20e-9, rising + 1e-6],
                       [0, rest + error, rest + error, rest - 0.03, rest])
        out = np.interp(time, [0, rising, rising + 1e-6, rising + 2e-6, falling, falling + 1e-6],
                        [0, 0, level + over, level, level, 0])
        vectors.update({f"v(out{k + 1})": out, f"v({INSTANCES[k]}.n1)": n1,
                        f"v({INSTANCES[k]}.run)": vdd * ready})
    return vectors


def measure_powerup(path, vectors):
    return measure_powerup_slow(read_table(write_table(path / "powerup_slow.txt", vectors)))


# The highest and lowest rise, the highest fall and the least hysteresis come from three buffers.
BUFFERS = [(2.0, 1.75, 12e-3, 3e-3), (2.3, 2.25, 15.5e-3, 7e-3), (2.6, 2.2, 9e-3, 1e-3)]


@pytest.mark.parametrize("order", [1, -1])
def test_powerup_slow_figures(tmp_path, order):
    figures = measure_powerup(tmp_path, powerup_record(BUFFERS[::order]))
    assert list(figures) == ["powerup_slow_overshoot_mv", "ready_threshold_v", "ready_lowest_v",
                             "ready_fall_v", "ready_hysteresis_v", "n1_release_low_mv", "n1_release_high_mv"]
    assert figures["powerup_slow_overshoot_mv"] == pytest.approx(7, rel=1e-6)

    # The run edge takes 10 ns, in which the supply moves 0.3 mV.
    assert figures["ready_threshold_v"] == pytest.approx(2.6, abs=1e-3)
    assert figures["ready_lowest_v"] == pytest.approx(2.0, abs=1e-3)
    assert figures["ready_fall_v"] == pytest.approx(2.25, abs=1e-3)
    assert figures["ready_hysteresis_v"] == pytest.approx(0.05, abs=1e-3)
    assert figures["n1_release_low_mv"] == pytest.approx(9, rel=1e-6)
    assert figures["n1_release_high_mv"] == pytest.approx(15.5, rel=1e-6)


@pytest.mark.parametrize("up, down, figure, value", [
    (2.0, 1.5, "ready_fall_v", 1.5),
    (1.5, 1.4, "ready_threshold_v", 1.5),
])
def test_ready_below_half_the_plateau(tmp_path, up, down, figure, value):
    figures = measure_powerup(tmp_path, powerup_record([(up, down, 12e-3, 3e-3)] * 3))
    assert figures[figure] == pytest.approx(value, abs=1e-3)


def test_powerup_slow_failures(tmp_path):
    vectors = powerup_record(BUFFERS)
    vectors["v(vdd)"] = np.interp(vectors["time"], [0, 150e-6, 300e-6], [0, VDD, 1.0])
    with pytest.raises(MeasureError, match="no plateau"):
        measure_powerup(tmp_path, vectors)

    # run drops for 0.5 us on the plateau
    vectors = powerup_record(BUFFERS)
    time = vectors["time"]
    dip = (time >= 150e-6) & (time <= 150.5e-6)
    vectors["v(xhigh.run)"] = np.where(dip, 0.0, vectors["v(xhigh.run)"])
    with pytest.raises(MeasureError, match="xhigh: run does not fall on the falling supply"):
        measure_powerup(tmp_path, vectors)


# Records as the decks write them

def test_records_follow_the_decks():
    assert list(long_record())[1:] == deck_columns("wake_long")
    assert list(moved_record())[1:] == deck_columns("wake_moved")
    assert list(powerup_record(BUFFERS))[1:] == deck_columns("powerup_slow")
    assert read_table(CASES / "powerup_slow.txt").names[1:] == deck_columns("powerup_slow")


# Garbled tables

# Record, measure, a run column, where the record is cut after a row, and what that cut raises
BENCHES = {
    "wake_long": (long_record, measure_wake_long, "v(xdut.run)", LONG_ORIGIN + 1.5e-6, None),
    "wake_moved": (moved_record, measure_wake_moved, "v(xrise.run)", MOVED_ORIGIN + 2e-6,
                   "less than the 3 us"),
    "powerup_slow": (lambda: powerup_record(BUFFERS), measure_powerup_slow, "v(xmid.run)", 150e-6,
                     "xlow: run does not fall"),
}
DAMAGES = {
    "missing column": (WaveformError, "no column named"),
    "nan": (WaveformError, "not a number"),
    "cut mid-row": (WaveformError, "incomplete"),
    "empty": (WaveformError, "empty"),
    "run never rises": (MeasureError, "run never rises"),
    "cut after a row": (MeasureError, None),
}
def garbled(bench, damage):
    return pytest.param(bench, damage, id=f"{bench}-{damage}")


@pytest.mark.parametrize("bench, damage", [garbled(bench, damage) for bench in BENCHES for damage in DAMAGES])
def test_garbled_table(tmp_path, bench, damage):
    record, measure, run, stop, cut_message = BENCHES[bench]
    vectors = record()
    if damage == "missing column":
        del vectors[run]
    elif damage == "run never rises":
        vectors[run] = np.zeros(vectors["time"].shape)
    elif damage == "cut after a row":
        vectors = cut(vectors, stop)
    path = write_table(tmp_path / f"{bench}.txt", vectors)

    rows = path.read_text().splitlines(keepends=True)
    if damage == "nan":
        fields = rows[len(rows) // 2].split()
        fields[2] = "nan"
        rows[len(rows) // 2] = " ".join(fields) + "\n"
    elif damage == "cut mid-row":
        rows[-1] = rows[-1][:30]
    elif damage == "empty":
        rows = []
    path.write_text("".join(rows))

    error, message = DAMAGES[damage]
    with pytest.raises(error, match=cut_message if damage == "cut after a row" else message):
        measure(read_table(path))


# Post script

def test_post_start_benches(tmp_path):
    write_table(tmp_path / "wake_long.txt", long_record())
    run = post(tmp_path, "wake_long")
    assert run.returncode == 0, run.stderr
    assert figures_of(run.stdout)["wake_long_excursion_mv"] == pytest.approx(12, rel=1e-4)

    write_table(tmp_path / "wake_moved.txt", moved_record())
    run = post(tmp_path, "wake_moved")
    assert run.returncode == 0, run.stderr
    assert figures_of(run.stdout)["wake_moved_fall_mv"] == pytest.approx(4, rel=1e-4)

    # The case holds rises at 1.98, 2.31 and 2.64 V and falls at 1.92, 2.15 and 2.38 V,
    # overshoots of 3, 7 and 1 mV and n1 12, 15 and 9 mV above rest.
    shutil.copy(CASES / "powerup_slow.txt", tmp_path / "powerup_slow.txt")
    run = post(tmp_path, "powerup_slow")
    assert run.returncode == 0, run.stderr
    figures = figures_of(run.stdout)
    assert figures == pytest.approx({
        "powerup_slow_overshoot_mv": 7, "ready_threshold_v": 2.64, "ready_lowest_v": 1.98,
        "ready_fall_v": 2.38, "ready_hysteresis_v": 0.06, "n1_release_low_mv": 9, "n1_release_high_mv": 15,
    }, abs=1e-3)


def test_post_start_failures(tmp_path):
    run = post(tmp_path, "wake_moved")
    assert run.returncode != 0 and run.stdout == ""
    assert "wake_moved.txt: no such file" in run.stderr

    vectors = powerup_record(BUFFERS)
    vectors["v(xlow.run)"] = np.zeros(vectors["time"].shape)
    write_table(tmp_path / "powerup_slow.txt", vectors)
    run = post(tmp_path, "powerup_slow")
    assert run.returncode != 0 and run.stdout == ""
    assert "powerup_slow: xlow: run never rises" in run.stderr


# n1 as run rises, in the hold and powerup decks

def release_record(releases, distances, kick=0.05):
    """Three buffers whose run rises at the given times with n1 the given distance above its rest."""
    time = np.round(np.linspace(0, 40e-6, 4001), 12)
    vectors = {"time": time}
    for instance, release, distance in zip(("xlow", "xmid", "xhigh"), releases, distances):
        n1 = np.interp(time, [0, release + 2e-9, release + 20e-9, 30e-6],
                       [N1_REST + distance, N1_REST + distance, N1_REST + kick, N1_REST])
        run = np.interp(time, [0, release, release + EDGE, 40e-6], [0, 0, VDD, VDD])
        vectors.update({f"v({instance}.n1)": n1, f"v({instance}.run)": run})
    return vectors


@pytest.mark.parametrize("bench", ["hold", "powerup"])
def test_release_columns(bench):
    columns = deck_columns(bench)
    assert columns == [f"v({instance}.{net})" for instance in ("xlow", "xmid", "xhigh") for net in ("n1", "run")]


@pytest.mark.parametrize("order", [1, -1])
def test_release_figures(tmp_path, order):
    distances = [0.012, -0.004, 0.019][::order]
    vectors = release_record([0.8e-6, 0.9e-6, 11.2e-6], distances)
    figures = measure_release(read_table(write_table(tmp_path / "release.txt", vectors)))
    assert figures["n1_release_low_mv"] == pytest.approx(-4, abs=1e-6)
    assert figures["n1_release_high_mv"] == pytest.approx(19, abs=1e-6)


def test_release_run_never_rises(tmp_path):
    vectors = release_record([0.8e-6, 0.9e-6, 11.2e-6], [0.01, 0.01, 0.01])
    vectors["v(xmid.run)"] = np.zeros(vectors["time"].shape)
    with pytest.raises(MeasureError, match="xmid: run never rises"):
        measure_release(read_table(write_table(tmp_path / "release.txt", vectors)))
