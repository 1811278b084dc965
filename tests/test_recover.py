"""Checks of the wake and kick figures against analytic recoveries."""

import math

import numpy as np
import pytest

from frostdrive.measure import MeasureError, WaveformError, measure_kick, measure_wake, read_table
from test_measure import figures_of, post, write_table

VDD = 3.3
ENTRY = 2.005e-6
ORIGIN = 10.005e-6
WAKE_STOP = 20e-6
RUN_EDGE = 10e-9


# Wake records

def wake_grid(knots):
    coarse = np.arange(0, WAKE_STOP, 20e-9)
    fine = np.arange(ORIGIN - 10e-9, ORIGIN + 2e-6, 1e-9)
    # Rounded to 1 ps, so that near-equal times do not print as equal rows
    return np.unique(np.round(np.concatenate([coarse, fine, knots, [WAKE_STOP]]), 12))


def wake_record(buffers, pd_falls=True):
    """Vectors of the wake bench for buffers of (tau, amplitude, release delay, n1 error)."""
    delays = [delay for _, _, delay, _ in buffers]
    run_knots = [ORIGIN + delay + at for delay in delays for at in (0, RUN_EDGE)]
    time = wake_grid([0.5e-6, 2e-6, 2.01e-6, 2.05e-6, 2.06e-6, 3e-6, 10e-6, 10.01e-6, *run_knots])
    pd_levels = [0, 0, VDD, VDD, 0 if pd_falls else VDD, 0 if pd_falls else VDD]
    pd = np.interp(time, [0, 2e-6, 2.01e-6, 10e-6, 10.01e-6, WAKE_STOP], pd_levels)

    # Start-up transient, over before the 1 us ahead of the entry
    start_up = 0.05 * np.clip(1 - time / 0.5e-6, 0, None)

    vectors = {"time": time}
    for (tau, amplitude, delay, error), k, instance, held in zip(
            buffers, "123", ("xlow", "xmid", "xhigh"), (1.0, 1.25, 1.5)):
        # Output drifts to held + amplitude in power-down, then decays back
        drift = held + amplitude * np.clip((time - ENTRY) / (ORIGIN - ENTRY), 0, 1)
        decay = held + amplitude * np.exp(-np.clip(time - ORIGIN, 0, None) / tau)
        out = np.where(time < ORIGIN, drift, decay) - start_up

        n1 = np.select([time < 3e-6, time < ORIGIN], [0.67, 0.75], 0.67 + error) + start_up
        release = ORIGIN + delay
        run = np.interp(time, [0, 2.05e-6, 2.06e-6, release, release + RUN_EDGE, WAKE_STOP],
                        [VDD, VDD, 0, 0, VDD, VDD])
        vectors.update({f"v(pd{k})": pd, f"v(out{k})": out, f"v({instance}.n1)": n1,
                        f"v({instance}.run)": run})
    return vectors


def write_wake(path, vectors):
    return write_table(path / "wake.txt", vectors)


# The slowest wake, the largest excursion, the latest release and the largest
# n1 error each come from a different buffer.
BUFFERS = [(150e-9, 10e-3, 150e-9, 2e-3), (60e-9, 40e-3, 170e-9, -5e-3), (100e-9, 20e-3, 190e-9, 1e-3)]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("order", [1, -1])
def test_wake_exponential(tmp_path, sign, order):
    buffers = [(tau, sign * amplitude, delay, error) for tau, amplitude, delay, error in BUFFERS][::order]
    figures = measure_wake(read_table(write_wake(tmp_path, wake_record(buffers))))
    assert list(figures) == ["wake_time_ns", "wake_excursion_mv", "release_ns", "entry_excursion_mv",
                             "n1_release_low_mv", "n1_release_high_mv"]
    assert figures["wake_time_ns"] == pytest.approx(150 * math.log(10), rel=1e-3)
    assert figures["wake_excursion_mv"] == pytest.approx(40, rel=1e-6)
    assert figures["n1_release_low_mv"] == pytest.approx(-5, rel=1e-6)
    assert figures["n1_release_high_mv"] == pytest.approx(2, rel=1e-6)
    assert figures["release_ns"] == pytest.approx(195, rel=1e-6)
    # A quarter of the largest drift, which is linear over the 8 us of power-down
    assert figures["entry_excursion_mv"] == pytest.approx(10, rel=1e-2)


def test_wake_inside_band(tmp_path):
    buffers = [(100e-9, 0.5e-3, 150e-9, 0), (100e-9, -0.8e-3, 150e-9, 0), (100e-9, 0, 150e-9, 0)]
    figures = measure_wake(read_table(write_wake(tmp_path, wake_record(buffers))))
    assert figures["wake_time_ns"] == 0
    assert figures["wake_excursion_mv"] == pytest.approx(0.8, rel=1e-6)


def test_wake_failures(tmp_path):
    def measure(vectors):
        return measure_wake(read_table(write_wake(tmp_path, vectors)))

    with pytest.raises(MeasureError, match="xlow: pd never falls"):
        measure(wake_record(BUFFERS, pd_falls=False))

    # Record ends before the slowest buffer settles
    with pytest.raises(MeasureError, match="xmid: .*not settled"):
        measure(wake_record([BUFFERS[0], (5e-6, 20e-3, 150e-9, 0), BUFFERS[2]]))

    vectors = wake_record(BUFFERS)
    vectors["v(xlow.run)"] = np.where(vectors["time"] > ORIGIN, 0.0, VDD)
    with pytest.raises(MeasureError, match="xlow: run never rises"):
        measure(vectors)

    vectors = wake_record(BUFFERS)
    vectors["v(pd1)"] = np.zeros(vectors["time"].shape)
    with pytest.raises(MeasureError, match="xlow: pd never rises"):
        measure(vectors)

    # Table cut 300 ns after the wake
    full = wake_record(BUFFERS)
    with pytest.raises(MeasureError, match="xlow: .*not settled"):
        measure({name: values[full["time"] < ORIGIN + 300e-9] for name, values in full.items()})

    # Less than 1 us before the entry
    with pytest.raises(MeasureError, match="less than 1 us"):
        measure({name: values[full["time"] >= 1.5e-6] for name, values in full.items()})

    vectors = wake_record(BUFFERS)
    del vectors["v(xmid.run)"]
    with pytest.raises(WaveformError, match=r"no column named v\(xmid.run\)"):
        measure(vectors)


# Kick records

DRAW, BACK, KICK_STOP = 2e-6, 5e-6, 8e-6
KICK_EDGE = 5e-9


def kick_record(draw, back):
    """Time and output for kicks of (step in V, tau) at DRAW and BACK, held at 1.25 V."""
    time = np.union1d(np.arange(0, KICK_STOP, 1e-9), [KICK_STOP])
    out = np.full(time.shape, 1.25)
    for at, (step, tau) in ((DRAW, draw), (BACK, back)):
        elapsed = time - at
        ramp = step * elapsed / KICK_EDGE
        decay = step * np.exp(-np.clip(elapsed - KICK_EDGE, 0, None) / tau)
        out += np.where(elapsed < 0, 0, np.where(elapsed < KICK_EDGE, ramp, decay))
    return time, out


def kick_ns(step, tau):
    return (KICK_EDGE + tau * math.log(abs(step) / 0.1e-3)) * 1e9


def write_kick(path, time, out):
    return write_table(path / "kick.txt", {"time": time, "v(out)": out})


# The last pair has kicks of the wrong sign, with no dip and no peak.
@pytest.mark.parametrize("draw, back, dip, peak", [
    ((-12e-3, 30e-9), (11e-3, 45e-9), 12, 11),
    ((-11e-3, 45e-9), (12e-3, 30e-9), 11, 12),
    ((12e-3, 30e-9), (-11e-3, 45e-9), 0, 0),
])
def test_kick_exponential(tmp_path, draw, back, dip, peak):
    table = read_table(write_kick(tmp_path, *kick_record(draw, back)))
    figures = measure_kick(table, DRAW, BACK)
    assert list(figures) == ["kick_draw_dip_mv", "kick_back_peak_mv", "kick_draw_ns", "kick_back_ns",
                             "kick_recovery_ns"]
    assert figures["kick_draw_dip_mv"] == pytest.approx(dip, rel=1e-6, abs=1e-9)
    assert figures["kick_back_peak_mv"] == pytest.approx(peak, rel=1e-6, abs=1e-9)
    assert figures["kick_draw_ns"] == pytest.approx(kick_ns(*draw), rel=1e-3)
    assert figures["kick_back_ns"] == pytest.approx(kick_ns(*back), rel=1e-3)
    assert figures["kick_recovery_ns"] == pytest.approx(max(kick_ns(*draw), kick_ns(*back)), rel=1e-3)


@pytest.mark.parametrize("settle", [2.7e-6, 2.9e-6])
def test_kick_tail(tmp_path, settle):
    # The return window is 3 us long, and its last 5% starts 2.85 us after the kick.
    tau = (settle - KICK_EDGE) / math.log(12e-3 / 0.1e-3)
    table = read_table(write_kick(tmp_path, *kick_record((-12e-3, 30e-9), (12e-3, tau))))
    if settle < 2.85e-6:
        assert measure_kick(table, DRAW, BACK)["kick_back_ns"] == pytest.approx(settle * 1e9, rel=1e-3)
    else:
        with pytest.raises(MeasureError, match="back kick: .*not settled"):
            measure_kick(table, DRAW, BACK)


def test_kick_failures(tmp_path):
    table = read_table(write_kick(tmp_path, *kick_record((-12e-3, 30e-9), (12e-3, 30e-9))))
    with pytest.raises(MeasureError, match="less than 1 us"):
        measure_kick(table, 0.5e-6, BACK)
    with pytest.raises(MeasureError, match="after the draw kick"):
        measure_kick(table, BACK, DRAW)
    with pytest.raises(MeasureError, match="after the draw kick"):
        measure_kick(table, DRAW, DRAW + 0.5e-6)
    with pytest.raises(MeasureError, match="end of the record"):
        measure_kick(table, DRAW, KICK_STOP)

    time, out = kick_record((-12e-3, 30e-9), (12e-3, 30e-9))
    table = read_table(write_table(tmp_path / "kick.txt", {"time": time, "v(out1)": out}))
    with pytest.raises(WaveformError, match="no column"):
        measure_kick(table, DRAW, BACK)


# Post script

def test_post_wake_and_kick(tmp_path):
    write_wake(tmp_path, wake_record(BUFFERS))
    run = post(tmp_path, "wake")
    assert run.returncode == 0, run.stderr
    figures = figures_of(run.stdout)
    assert list(figures) == ["wake_time_ns", "wake_excursion_mv", "release_ns", "entry_excursion_mv",
                             "n1_release_low_mv", "n1_release_high_mv"]
    assert figures["wake_time_ns"] == pytest.approx(150 * math.log(10), rel=1e-3)

    write_kick(tmp_path, *kick_record((-12e-3, 30e-9), (11e-3, 45e-9)))
    run = post(tmp_path, "kick", "--draw", str(DRAW), "--back", str(BACK))
    assert run.returncode == 0, run.stderr
    assert figures_of(run.stdout)["kick_recovery_ns"] == pytest.approx(kick_ns(11e-3, 45e-9), rel=1e-3)


def test_post_bad_tables(tmp_path):
    run = post(tmp_path, "wake")
    assert run.returncode != 0 and run.stdout == ""
    assert "wake.txt: no such file" in run.stderr

    # Cut mid-row
    path = write_kick(tmp_path, *kick_record((-12e-3, 30e-9), (12e-3, 30e-9)))
    path.write_text(path.read_text()[:-30])
    run = post(tmp_path, "kick", "--draw", str(DRAW), "--back", str(BACK))
    assert run.returncode != 0 and run.stdout == ""
    assert "incomplete" in run.stderr


def test_wake_n1_read_before_the_switches_kick(tmp_path):
    vectors = wake_record(BUFFERS)
    time = vectors["time"]
    for (_, _, delay, _), instance in zip(BUFFERS, ("xlow", "xmid", "xhigh")):
        kicked = time >= ORIGIN + delay + 0.3 * RUN_EDGE
        vectors[f"v({instance}.n1)"] = np.where(kicked, 0.67 - 0.06, vectors[f"v({instance}.n1)"])
    figures = measure_wake(read_table(write_wake(tmp_path, vectors)))
    assert figures["n1_release_low_mv"] == pytest.approx(-5, rel=1e-6)
    assert figures["n1_release_high_mv"] == pytest.approx(2, rel=1e-6)
