"""Checks of the bench readers and figures against analytic waveforms."""

import math
import os
import subprocess
import sys
from pathlib import Path

# We hold numpy to one thread, here and in the post runs that inherit this
# environment; the tables are small and an idle BLAS pool only spins.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

from frostdrive.measure import (  # noqa: E402
    MeasureError,
    WaveformError,
    measure_loop,
    measure_step,
    measure_supply,
    phase_crossover,
    read_table,
    unity_gain,
)

ROOT = Path(__file__).resolve().parents[1]


# Writers in the wrdata layout

def write_table(path, vectors):
    names, columns = [], []
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    lines = [" " + "".join(name.ljust(16) for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep(points_per_decade=20, last_decade=10):
    return np.logspace(0, last_decade, last_decade * points_per_decade + 1)


def poles(frequency, a0, *corners):
    gain = np.full(frequency.shape, a0, dtype=complex)
    for corner in corners:
        gain /= 1 + 1j * frequency / corner
    return gain


def write_loop(path, gain, frequency):
    return write_table(path / "loop.txt", {"frequency": frequency, "loop": gain})


# Analytic loop figures

def two_pole_unity(a0, f1, f2):
    # |L| = 1, a quadratic in f squared
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1**2 + 1 / f2**2
    c = 1 - a0**2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(ugf / f1) + math.atan(ugf / f2))
    return ugf, margin


def three_pole_crossover(a0, f1, f2, f3):
    # The imaginary part of (1 + ja)(1 + jb)(1 + jc) vanishes where abc = a + b + c.
    f180 = math.sqrt(f1 * f2 + f1 * f3 + f2 * f3)
    a, b, c = f180 / f1, f180 / f2, f180 / f3
    margin = 20 * math.log10(abs(1 - (a * b + a * c + b * c)) / a0)
    return f180, margin


# Loop gain

@pytest.mark.parametrize("f2", [0.8e6, 1.7e6, 4e6])
def test_two_pole_margin(tmp_path, f2):
    frequency = sweep()
    table = read_table(write_loop(tmp_path, poles(frequency, 1e4, 100, f2), frequency))
    ugf, margin = unity_gain(table.scale, table.complex("loop"))
    expected_ugf, expected_margin = two_pole_unity(1e4, 100, f2)
    assert ugf == pytest.approx(expected_ugf, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_two_pole_has_no_crossover(tmp_path):
    frequency = sweep()
    table = read_table(write_loop(tmp_path, poles(frequency, 1e4, 100, 2e6), frequency))
    with pytest.raises(MeasureError, match="-180"):
        measure_loop(table)


def test_three_pole_figures(tmp_path):
    corners = (100, 2e6, 2e7)
    frequency = sweep()
    table = read_table(write_loop(tmp_path, poles(frequency, 3e4, *corners), frequency), stop=1e10)
    figures = measure_loop(table)
    f180, gain_margin = three_pole_crossover(3e4, *corners)
    assert list(figures) == ["gain_db", "ugf_mhz", "pm_deg", "f180_mhz", "gain_margin_db"]
    assert figures["gain_db"] == pytest.approx(20 * math.log10(3e4), abs=0.01)
    assert figures["f180_mhz"] == pytest.approx(f180 / 1e6, rel=0.01)
    assert figures["gain_margin_db"] == pytest.approx(gain_margin, abs=0.1)
    assert 0 < figures["pm_deg"] < 60
    assert figures["ugf_mhz"] < figures["f180_mhz"]


def test_flipped_loop_sign(tmp_path):
    frequency = sweep()
    table = read_table(write_loop(tmp_path, -poles(frequency, 1e4, 100, 2e6, 2e7), frequency))
    with pytest.raises(MeasureError, match="positive real"):
        measure_loop(table)


def test_loop_below_unity(tmp_path):
    frequency = sweep()
    with pytest.raises(MeasureError, match="unity"):
        unity_gain(frequency, poles(frequency, 0.5, 100, 2e6))
    with pytest.raises(MeasureError, match="unity"):
        unity_gain(frequency[:40], poles(frequency[:40], 1e4, 100, 2e6))


def test_crossover_against_pole_count():
    frequency = sweep()
    f180, _ = phase_crossover(frequency, poles(frequency, 1e3, 1e3, 1e3, 1e3))
    # Three equal poles, -60 deg each at sqrt(3) times the corner
    assert f180 == pytest.approx(math.sqrt(3) * 1e3, rel=0.002)


# Step settling

EDGE = 10e-9
STEP_STOP = 16e-6


def source_wave(time, first, second, low=1.0, high=1.5):
    """Source levels with a 10 ns edge at each of first and second."""
    rising_first = first[1]
    start, end = (low, high) if rising_first else (high, low)
    knots = [0, first[0], first[0] + EDGE, second[0], second[0] + EDGE, time[-1]]
    return np.interp(time, knots, [start, start, end, end, start, start])


def exponential(time, start, begin, end, tau):
    return begin + (end - begin) * (1 - np.exp(-np.clip(time - start, 0, None) / tau))


def damped(time, start, begin, end, zeta, f0):
    omega = 2 * math.pi * f0
    damped_omega = omega * math.sqrt(1 - zeta**2)
    elapsed = np.clip(time - start, 0, None)
    ring = np.exp(-zeta * omega * elapsed) / math.sqrt(1 - zeta**2)
    response = 1 - ring * np.sin(damped_omega * elapsed + math.acos(zeta))
    return begin + (end - begin) * np.where(time > start, response, 0.0)


def write_step(path, time, source, output, n2=None):
    n2 = np.full(time.shape, 2.0) if n2 is None else n2
    return write_table(path / "step.txt", {
        "time": time,
        "v(src)": source,
        "v(out)": output,
        "v(xdut.n1)": output + 0.7,
        "v(xdut.n2)": n2,
        "v(xdut.fol)": output - 0.7,
    })


def step_record(rise_tau, fall_tau, rise_first):
    edges = [(1e-6, True), (8e-6, False)] if rise_first else [(1e-6, False), (8e-6, True)]

    # We put a sample at each edge start, where the window before it reads its final
    # value; on the bare 2 ns grid, interpolation would mix the next edge into it.
    time = np.union1d(np.arange(0, STEP_STOP + 1e-12, 2e-9), [at + 0.01 * EDGE for at, _ in edges])
    source = source_wave(time, *edges)
    low, high = 1.0, 1.5
    level = low if rise_first else high
    output = np.full(time.shape, level)
    for at, rising in edges:
        target = high if rising else low
        tau = rise_tau if rising else fall_tau
        # Output starts at the 1% point of the source edge
        start = at + 0.01 * EDGE
        output = np.where(time > start, exponential(time, start, level, target, tau), output)
        level = target
    return time, source, output


@pytest.mark.parametrize("rise_first", [True, False])
def test_exponential_settling(tmp_path, rise_first):
    time, source, output = step_record(80e-9, 300e-9, rise_first)
    figures = measure_step(read_table(write_step(tmp_path, time, source, output), stop=STEP_STOP))
    assert list(figures) == ["settle_rise_ns", "settle_fall_ns", "overshoot_mv", "undershoot_mv", "n2_low_ns",
                             "slew_rise_v_us", "slew_fall_v_us"]
    assert figures["settle_rise_ns"] == pytest.approx(80 * math.log(100), rel=0.001)
    assert figures["settle_fall_ns"] == pytest.approx(300 * math.log(100), rel=0.001)

    # 20% to 80% of an exponential takes tau ln 4
    assert figures["slew_rise_v_us"] == pytest.approx(0.3 / (0.080 * math.log(4)), rel=0.005)
    assert figures["slew_fall_v_us"] == pytest.approx(0.3 / (0.300 * math.log(4)), rel=0.005)
    assert figures["overshoot_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["undershoot_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["n2_low_ns"] == 0


def test_damped_overshoot(tmp_path):
    time = np.arange(0, STEP_STOP + 1e-12, 1e-9)
    edges = [(1e-6, True), (8e-6, False)]
    source = source_wave(time, *edges)
    start_rise, start_fall = 1e-6 + 0.01 * EDGE, 8e-6 + 0.01 * EDGE
    output = np.where(
        time < start_fall,
        damped(time, start_rise, 1.0, 1.5, 0.5, 5e6),
        damped(time, start_fall, 1.5, 1.0, 0.3, 5e6),
    )
    figures = measure_step(read_table(write_step(tmp_path, time, source, output)))

    def peak(zeta):
        return 500 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))

    assert figures["overshoot_mv"] == pytest.approx(peak(0.5), rel=0.005)
    assert figures["undershoot_mv"] == pytest.approx(peak(0.3), rel=0.005)
    assert figures["settle_rise_ns"] < figures["settle_fall_ns"]


@pytest.mark.parametrize("rise_first", [True, False])
def test_slew_rate_of_ramps(tmp_path, rise_first):
    edges = [(1e-6, True), (8e-6, False)] if rise_first else [(1e-6, False), (8e-6, True)]
    time = np.union1d(np.arange(0, STEP_STOP + 1e-12, 2e-9), [at + 0.01 * EDGE for at, _ in edges])
    source = source_wave(time, *edges)

    # 4 V/us up and 2.5 V/us down, each a ramp from the 1% point of its source edge
    rates = {True: 4e6, False: 2.5e6}
    level = 1.0 if rise_first else 1.5
    output = np.full(time.shape, level)
    for at, rising in edges:
        start = at + 0.01 * EDGE
        target = 1.5 if rising else 1.0
        ramp = level + np.sign(target - level) * rates[rising] * (time - start)
        ramp = np.minimum(ramp, target) if rising else np.maximum(ramp, target)
        output = np.where(time > start, ramp, output)
        level = target
    figures = measure_step(read_table(write_step(tmp_path, time, source, output)))
    assert figures["slew_rise_v_us"] == pytest.approx(4.0, rel=0.002)
    assert figures["slew_fall_v_us"] == pytest.approx(2.5, rel=0.002)


def test_n2_low_time(tmp_path):
    time, source, output = step_record(80e-9, 80e-9, True)
    knots = [0, 2.001e-6, 2.104e-6, 2.5e-6, 2.607e-6, 9e-6, 9.05e-6, 9.25e-6, STEP_STOP]
    n2 = np.interp(time, knots, [1, 1, 0, 0, 1, 1, 0.05, 1, 1])
    figures = measure_step(read_table(write_step(tmp_path, time, source, output, n2)))
    first = (2.5e-6 + 0.1 * 107e-9) - (2.001e-6 + 0.9 * 103e-9)
    second = (9.05e-6 + (0.05 / 0.95) * 200e-9) - (9e-6 + (0.9 / 0.95) * 50e-9)
    assert figures["n2_low_ns"] == pytest.approx((first + second) * 1e9, rel=1e-4)


def test_unsettled_output(tmp_path):
    time, source, output = step_record(80e-9, 10e-6, True)
    with pytest.raises(MeasureError, match="not settled"):
        measure_step(read_table(write_step(tmp_path, time, source, output)))


def test_one_edge_only(tmp_path):
    time = np.arange(0, 4e-6, 2e-9)
    source = np.interp(time, [0, 1e-6, 1.01e-6, 4e-6], [1.0, 1.0, 1.5, 1.5])
    with pytest.raises(MeasureError, match="one of each"):
        measure_step(read_table(write_step(tmp_path, time, source, source)))


# Supply current

def write_supply(path, time, current):
    return write_table(path / "supply.txt", {"time": time, "i(vdd)": current})


def test_supply_current(tmp_path):
    time = np.linspace(0, 4e-6, 401)
    # Draw climbing from 200 to 600 uA
    table = read_table(write_supply(tmp_path, time, -(200e-6 + 100e-6 * time / 1e-6)))
    figures = measure_supply(table, 0.5e-6, 1.5e-6)
    assert figures["idd_ua"] == pytest.approx(300, rel=1e-3)
    assert measure_supply(table, 0.25e-6, 0.35e-6)["idd_ua"] == pytest.approx(230, rel=1e-3)


def test_supply_window_outside_record(tmp_path):
    time = np.linspace(1e-6, 4e-6, 301)
    table = read_table(write_supply(tmp_path, time, np.full(time.shape, -300e-6)))
    with pytest.raises(MeasureError, match="window"):
        measure_supply(table, 0.5e-6, 2e-6)
    with pytest.raises(MeasureError, match="window"):
        measure_supply(table, 2e-6, 5e-6)
    with pytest.raises(MeasureError, match="empty"):
        measure_supply(table, 3e-6, 2e-6)


# Strict reading

@pytest.fixture
def good_loop(tmp_path):
    frequency = sweep(points_per_decade=5)
    return write_loop(tmp_path, poles(frequency, 1e4, 100, 2e6, 2e7), frequency)


def test_cut_last_line(good_loop):
    text = good_loop.read_text()
    good_loop.write_text(text[:-20])
    with pytest.raises(WaveformError, match="incomplete"):
        read_table(good_loop)

    # Cut at a field boundary
    rows = text.splitlines()
    good_loop.write_text("\n".join(rows[:-1] + [rows[-1][:32]]) + "\n")
    with pytest.raises(WaveformError, match="fields"):
        read_table(good_loop)


def test_record_short_of_stop(tmp_path):
    frequency = sweep(last_decade=9)
    path = write_loop(tmp_path, poles(frequency, 1e4, 100, 2e6, 2e7), frequency)
    assert len(read_table(path, stop=1e9)) == len(frequency)
    with pytest.raises(WaveformError, match="cut short"):
        read_table(path, stop=1e10)


@pytest.mark.parametrize("field", ["abc", "nan", "NaN", "inf", "-inf", "1e999", "1.0e+0x", "1,5", "--1.0"])
def test_garbled_field(good_loop, field):
    rows = good_loop.read_text().splitlines()
    fields = rows[7].split()
    fields[1] = field
    rows[7] = " ".join(fields)
    good_loop.write_text("\n".join(rows) + "\n")
    with pytest.raises(WaveformError, match="line 8"):
        read_table(good_loop)


def test_bad_files(tmp_path):
    path = tmp_path / "loop.txt"
    with pytest.raises(WaveformError, match="no such file"):
        read_table(path)

    path.write_text("")
    with pytest.raises(WaveformError, match="empty"):
        read_table(path)

    path.write_text(" 1.0e+00 2.0e+00\n 2.0e+00 3.0e+00\n")
    with pytest.raises(WaveformError, match="header"):
        read_table(path)

    path.write_text(" time v(out)\n 0.0e+00 1.0e+00\n 1.0e-09 1.0e+00\n")
    with pytest.raises(WaveformError, match="rows"):
        read_table(path)

    rows = [f" {t:e} 1.0e+00" for t in (0, 1e-9, 2e-9, 2e-9, 3e-9)]
    path.write_text(" time v(out)\n" + "\n".join(rows) + "\n")
    with pytest.raises(WaveformError, match="does not increase"):
        read_table(path)

    path.write_text(" time v(out) loop v(out)\n" + "\n".join(r + " 0 0" for r in rows) + "\n")
    with pytest.raises(WaveformError, match="appears"):
        read_table(path)


def test_column_lookup(good_loop):
    table = read_table(good_loop)
    assert table.complex("loop")[:3] == pytest.approx(poles(table.scale[:3], 1e4, 100, 2e6, 2e7), rel=1e-7)
    with pytest.raises(WaveformError, match="no column"):
        table.real("v(out)")
    with pytest.raises(WaveformError, match="complex"):
        table.real("loop")
    with pytest.raises(WaveformError, match="time"):
        measure_step(table)


# Post script

def post(folder, *arguments):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", "frostdrive.post", *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.split(" ", 2)
        assert equals == "="
        figures[name] = float(value)
    return figures


def test_post_loop(tmp_path):
    corners = (100, 2e6, 2e7)
    frequency = sweep()
    write_loop(tmp_path, poles(frequency, 3e4, *corners), frequency)
    run = post(tmp_path, "loop")
    assert run.returncode == 0, run.stderr
    figures = figures_of(run.stdout)
    assert list(figures) == ["gain_db", "ugf_mhz", "pm_deg", "f180_mhz", "gain_margin_db"]
    f180, gain_margin = three_pole_crossover(3e4, *corners)
    assert figures["f180_mhz"] == pytest.approx(f180 / 1e6, rel=0.01)
    assert figures["gain_margin_db"] == pytest.approx(gain_margin, abs=0.1)

    run = post(tmp_path, "loop", "--stop", "2e10")
    assert run.returncode != 0 and run.stdout == ""
    assert "cut short" in run.stderr


def test_post_step_and_supply(tmp_path):
    time, source, output = step_record(80e-9, 300e-9, False)
    write_step(tmp_path, time, source, output)
    run = post(tmp_path, "step", "--stop", str(STEP_STOP))
    assert run.returncode == 0, run.stderr
    figures = figures_of(run.stdout)
    assert figures["settle_rise_ns"] == pytest.approx(80 * math.log(100), rel=0.01)
    assert figures["settle_fall_ns"] == pytest.approx(300 * math.log(100), rel=0.01)

    time = np.linspace(0, 4e-6, 401)
    write_supply(tmp_path, time, np.full(time.shape, -250e-6))
    run = post(tmp_path, "supply", "--from", "1e-6", "--to", "3e-6")
    assert run.returncode == 0, run.stderr
    assert run.stdout == "idd_ua = 250\n"


def test_post_failures(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" frequency loop loop\n 1.0e+00 nan 0.0e+00\n")
    run = post(tmp_path, "loop")
    assert run.returncode != 0 and run.stdout == ""
    assert "loop.txt" in run.stderr

    run = post(tmp_path, "supply", "--from", "0", "--to", "1e-6")
    assert run.returncode != 0 and run.stdout == ""
    assert "no such file" in run.stderr

    run = post(None, "loop")
    assert run.returncode != 0 and run.stdout == ""
    assert "SIGNOFF_DIR" in run.stderr
