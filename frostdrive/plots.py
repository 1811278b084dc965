"""Datasheet plots from the run folders of `signoff run` and the load sweep, and the layout
picture."""

import argparse
import csv
import hashlib
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from frostdrive.measure import MeasureError, find_edges, read_table, unity_gain  # noqa: E402
from frostdrive.measure.loop import loop_curves  # noqa: E402
from frostdrive.measure.step import window  # noqa: E402
from frostdrive.measure.recover import HOLD_WINDOW, held_value  # noqa: E402
from frostdrive.measure.table import NUMBER, WaveformError  # noqa: E402
from frostdrive import simlog  # noqa: E402
from frostdrive.simlog import SimLogError, read_configuration, read_netlists  # noqa: E402
from layout.plot_layout import LayoutError, checkout, draw_layout  # noqa: E402

GENERATOR = "frostdrive/plots.py"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue",
           "ff_hot": "tab:orange", "ff_cold": "tab:cyan"}
TYPICAL = "tt"
BENCHES = ("loop", "step", "offset", "noise", "psrr", "wake", "wake_long", "wake_moved")
NETLISTS = {"configured": "extracted layout (capacitance only)",
            "schematic": "schematic twin (estimated wire loads)"}

# Scale and extent of each table, as the benches sweep them
RECORDS = {
    "loop.txt": ("frequency", 1e-2, 1e10),
    "step.txt": ("time", 0.0, 5e-6),
    "noise.txt": ("frequency", 10.0, 1e8),
    "psrr.txt": ("frequency", 100.0, 1e7),
    "wake.txt": ("time", 0.0, 110e-6),
    "wake_long.txt": ("time", 0.0, 20.01e-3),
    "wake_moved.txt": ("time", 0.0, 110e-6),
}

# pd and the 1.25 V buffer of the wake bench, and the window around pd falling. The held
# output and n1's rest are taken as the wake figures take them.
WAKE_COLUMNS = ("v(pd2)", "v(out2)", "v(xmid.n1)")
WAKE_BEFORE = 0.2e-6
WAKE_AFTER = 1e-6

# The start plot: the one buffer of the 20 ms bench, and the two buffers of the moved bench
# that slept through the move, each with the input that it was moved to
LONG_COLUMNS = ("v(pd)", "v(out)", "v(xdut.n1)", "v(xdut.n2)")
MOVED_PD = "v(pd1)"
MOVED_BUFFERS = {"fall": ("v(out1)", "xfall", 1.0), "rise": ("v(out2)", "xrise", 1.5)}
START_AFTER = 1.5e-6
MOVED_STYLES = {"fall": {"linewidth": 1.1},
                "rise": {"linewidth": 0.9, "linestyle": "--", "alpha": 0.55}}

# The loop gain is below -39 dB past 100 MHz, where only parasitics and feedthrough remain.
LOOP_PLOT_STOP_HZ = 1e8

# Both load ranges at 500 pF. No sign-off row runs the 200 pF range there, so that curve comes
# from the load sweep's run folders, which must hold the sign-off's netlist and deck.
RANGE_LOAD = "500p"
RANGE_PARAMS = {0: {"cload": RANGE_LOAD}, 1: {"cload": RANGE_LOAD, "range_high": "1"}}
RANGE_NAMES = {0: "200 pF range", 1: "500 pF range"}
RANGE_STYLES = {0: {"linestyle": "--", "linewidth": 1.0}, 1: {"linewidth": 1.2}}
SET_PARAM = re.compile(r"\.param (cload|range_high)=\S+")
NOISE_POINT_HZ = 100e3
PSRR_POINT_HZ = 10e3
SAMPLES = re.compile(r"(?P<corner>\w+), 3sigma of (?P<count>\d+) samples")

SIZE = (6.4, 4.0)
RANGE_SIZE = (6.4, 5.2)
WAKE_SIZE = (6.4, 5.6)
START_SIZE = (9.6, 6.4)
DPI = 100
FOOTNOTE_SIZE = 7


class PlotError(Exception):
    """A run folder that cannot be plotted as it stands."""


# Readers

def read_record(path):
    scale, first, last = RECORDS[Path(path).name]
    table = read_table(path, stop=last)
    table.require_scale(scale)
    if abs(table.scale[0] - first) > 1e-6 * last:
        raise WaveformError(f"{path}: the record starts at {scale} = {table.scale[0]:g}, "
                            f"not {first:g}")
    return table


def read_loop(path):
    table = read_record(path)
    return table.scale, table.complex("loop")


def read_step(path):
    """Source and output against time from each edge, keyed rising and falling."""
    table = read_record(path)
    time, source, output = table.scale, table.real("v(src)"), table.real("v(out)")
    edges, _ = find_edges(time, source)
    if sorted(rising for _, rising in edges) != [False, True]:
        raise MeasureError(f"{path}: the source has {len(edges)} edges, "
                           "one rising and one falling are expected")

    windows = {}
    for n, (start, rising) in enumerate(edges):
        end = edges[n + 1][0] if n + 1 < len(edges) else time[-1]
        window_time, window_source = window(time, source, start, end)
        _, window_output = window(time, output, start, end)
        windows["rising" if rising else "falling"] = (window_time - start, window_source,
                                                      window_output)
    return windows


def sleep_edges(path, time, pd, after):
    """Times at which pd rises and falls, with the record checked around both."""
    try:
        edges, _ = find_edges(time, pd)
    except MeasureError as error:
        raise MeasureError(f"{path}: pd: {error}") from None
    if [rising for _, rising in edges] != [True, False]:
        raise MeasureError(f"{path}: pd has {len(edges)} edges, a rise and then a fall "
                           "are expected")

    (rises, _), (falls, _) = edges
    if rises - HOLD_WINDOW < time[0] or falls - WAKE_BEFORE < rises or falls + after > time[-1]:
        raise MeasureError(f"{path}: pd rises at {rises:g} s and falls at {falls:g} s; the record "
                           f"needs {HOLD_WINDOW * 1e6:g} us before the rise, "
                           f"{WAKE_BEFORE * 1e6:g} us before the fall and "
                           f"{after * 1e6:g} us after it")
    return rises, falls


def from_fall(time, falls, after, *traces):
    """Time from pd falling and each trace, from WAKE_BEFORE ahead of the fall to a span past it."""
    start, end = falls - WAKE_BEFORE, falls + after
    windows = [window(time, trace, start, end) for trace in traces]
    return (windows[0][0] - falls, *(values for _, values in windows))


def read_wake(path):
    """pd, the output less its held value and n1 less its rest, against time from pd falling."""
    table = read_record(path)
    time = table.scale
    pd, output, n1 = (table.real(name) for name in WAKE_COLUMNS)
    rises, falls = sleep_edges(path, time, pd, WAKE_AFTER)
    held = held_value(time, output, rises)
    rest = held_value(time, n1, rises)
    return from_fall(time, falls, WAKE_AFTER, pd, output - held, n1 - rest)


def read_wake_long(path):
    """The output less its held value, n1 less its rest and n2, against time from pd falling."""
    table = read_record(path)
    time = table.scale
    pd, output, n1, n2 = (table.real(name) for name in LONG_COLUMNS)
    rises, falls = sleep_edges(path, time, pd, START_AFTER)
    held = held_value(time, output, rises)
    rest = held_value(time, n1, rises)
    return from_fall(time, falls, START_AFTER, output - held, n1 - rest, n2)


def read_wake_moved(path):
    """Output less its new input, n1 less its rest and n2 of each moved buffer, fall and rise."""
    table = read_record(path)
    time = table.scale
    pd = table.real(MOVED_PD)
    columns = {side: [table.real(name) for name in (output, f"v({instance}.n1)",
                                                    f"v({instance}.n2)")]
               for side, (output, instance, _) in MOVED_BUFFERS.items()}
    rises, falls = sleep_edges(path, time, pd, START_AFTER)

    buffers = {}
    for side, (output, n1, n2) in columns.items():
        moved_to = MOVED_BUFFERS[side][2]
        rest = held_value(time, n1, rises)
        buffers[side] = from_fall(time, falls, START_AFTER, output - moved_to, n1 - rest, n2)
    return buffers


def read_noise(path):
    table = read_record(path)
    density = table.real("inoise_spectrum")
    if np.any(density <= 0):
        raise WaveformError(f"{path}: the noise density is not positive at every frequency")
    return table.scale, density


def read_psrr(path):
    table = read_record(path)
    return table.scale, table.real("rejection")


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot be read: {error}") from None


def read_printed(path, name):
    """The value that a run log prints under name, which must appear exactly once."""
    pattern = re.compile(rf"^{name}\s*=\s*(\S+)\s*$", re.MULTILINE)
    hits = pattern.findall(read_text(path))
    if len(hits) != 1:
        raise PlotError(f"{path}: {name} is printed {len(hits)} times, once is expected")
    if not NUMBER.fullmatch(hits[0]):
        raise PlotError(f"{path}: {name} = {hits[0]} is not a number")
    return float(hits[0])


def read_values(path):
    text = read_text(path)
    records = list(csv.DictReader(text.splitlines()))
    if not records or not {"row", "where", "value", "netlist"} <= set(records[0]):
        raise PlotError(f"{path}: no row, where, value and netlist columns")
    return records


def read_offsets(folder, corner, count):
    """The offset of every mismatch sample at corner, in sample order."""
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder")
    found = {}
    for child in folder.iterdir():
        match = pattern.fullmatch(child.name)
        if match:
            found[int(match[1])] = child
    expected = set(range(1, count + 1))
    if set(found) != expected:
        missing = sorted(expected - set(found))
        extra = sorted(set(found) - expected)
        raise PlotError(f"{folder}: {count} samples are expected; "
                        f"missing {missing or 'none'}, unexpected {extra or 'none'}")
    return np.array([read_printed(found[n] / "run.log", "vos_mv") for n in sorted(found)])


def read_corners(spec, bench, reader):
    """The table of bench at every corner, each from its own run folder."""
    return {corner: reader(spec / bench / corner / f"{bench}.txt") for corner in CORNERS}


def run_folder(spec, bench, corner, params):
    try:
        return simlog.run_folder(spec, bench, corner, params)
    except SimLogError as error:
        raise PlotError(str(error)) from None


def deck_lines(path):
    """A run's deck without the lines that set the load and the range."""
    return [line for line in read_text(path).splitlines() if not SET_PARAM.fullmatch(line.strip())]


def read_range_loops(spec, sweep_spec, corners):
    """Loop gain at 500 pF in both ranges at each corner, keyed by range_high."""
    curves = {}
    for corner in corners:
        high = run_folder(spec, "loop", corner, RANGE_PARAMS[1])
        low = run_folder(sweep_spec, "loop", corner, RANGE_PARAMS[0])
        if read_text(low / "cells.spice") != read_text(high / "cells.spice"):
            raise PlotError(f"{low / 'cells.spice'} is not the netlist of {high}; "
                            "run make load-sweep again")
        if deck_lines(low / "run.sp") != deck_lines(high / "run.sp"):
            raise PlotError(f"{low / 'run.sp'} differs from {high / 'run.sp'} in more than the "
                            "load and range; run make load-sweep again")
        curves[corner] = {0: read_loop(low / "loop.txt"), 1: read_loop(high / "loop.txt")}
    return curves


# Run folder and checkout

def sha256(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError:
        return None


def check_report(runs, config, gds):
    """The run is a whole `signoff run` of config, made from the files in this checkout."""
    path = runs / "report.json"
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: not JSON: {error}") from None

    try:
        name = tomllib.loads(read_text(config)).get("name", Path(config).stem)
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{config}: {error}") from None
    if report.get("name") != name:
        raise PlotError(f"{path}: the run is of {report.get('name')}, not of {config}")
    if report.get("not_run"):
        raise PlotError(f"{path}: the run left out {', '.join(report['not_run'])}; "
                        f"the plots need a whole signoff run {config}")

    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise PlotError(f"{path}: no inputs are recorded")
    if str(gds) not in inputs:
        raise PlotError(f"{path}: {gds} is not among the run's inputs")
    stale = [file for file, digest in inputs.items() if sha256(file) != digest]
    if stale:
        raise PlotError(f"{', '.join(stale)} differ from the run in {runs}; "
                        f"run signoff run {config} again")


def corner_label(configuration, corner):
    if corner not in configuration.corners:
        raise PlotError(f"the configuration has no corner {corner}")
    settings = configuration.corners[corner]
    return f"{corner} ({settings['vdd']:.1f} V, {settings['temp']:g} C)"


def gather(runs, config, gds):
    """Every table and figure the plots need, read and checked before any is drawn."""
    check_report(runs, config, gds)
    try:
        configuration = read_configuration(config)
        netlists = read_netlists(runs, configuration, BENCHES)
    except SimLogError as error:
        raise PlotError(str(error)) from None
    sources = {}
    for bench, kind in netlists.items():
        if kind not in NETLISTS:
            raise PlotError(f"bench {bench} ran on {kind} netlists; one kind is expected")
        sources[bench] = NETLISTS[kind]

    spec = runs / "spec"
    data = {"labels": {corner: corner_label(configuration, corner) for corner in CORNERS},
            "sources": sources}
    data["loop"] = read_corners(spec, "loop", read_loop)
    data["step"] = read_corners(spec, "step", read_step)
    data["wake"] = read_corners(spec, "wake", read_wake)
    data["wake_long"] = read_corners(spec, "wake_long", read_wake_long)
    data["wake_moved"] = read_corners(spec, "wake_moved", read_wake_moved)

    # Offset samples, with the 3 sigma bounds that signoff recorded
    records = [record for record in read_values(spec / "values.csv") if record["row"] == "offset"]
    places = {record["where"] for record in records}
    place = SAMPLES.fullmatch(places.pop()) if len(places) == 1 else None
    if len(records) != 2 or place is None:
        raise PlotError(f"{spec / 'values.csv'}: the offset row is not a 3 sigma of samples")
    try:
        bounds = sorted(float(record["value"]) for record in records)
    except (TypeError, ValueError):
        raise PlotError(f"{spec / 'values.csv'}: an offset value is not a number") from None
    offsets = read_offsets(spec / "offset", place["corner"], int(place["count"]))
    data["offset"] = (place["corner"], offsets, *bounds)

    # Noise and supply rejection, with the point that each bench printed
    folder = spec / "noise" / TYPICAL
    frequency, density = read_noise(folder / "noise.txt")
    data["noise"] = (frequency, density, read_printed(folder / "run.log", "vn_100k_nv"))

    folder = spec / "psrr" / TYPICAL
    frequency, rejection = read_psrr(folder / "psrr.txt")
    data["psrr"] = (frequency, rejection, read_printed(folder / "run.log", "psrr_10k_db"))
    return data


# Plots

def save(figure, path, footnote, comment):
    figure.text(0.01, 0.012, footnote, fontsize=FOOTNOTE_SIZE, color="0.3")
    line = FOOTNOTE_SIZE * 1.3 / 72 / figure.get_figheight()
    figure.tight_layout(rect=(0, 0.035 + footnote.count("\n") * line, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Comment": comment, "Software": None},
                   pil_kwargs={"optimize": True})
    plt.close(figure)


def dress_loop(magnitude, phase, title, legend_size):
    magnitude.axhline(0, color="0.5", linewidth=0.6)
    phase.axhline(-180, color="0.5", linewidth=0.6)
    magnitude.set_ylabel("Magnitude (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    phase.set_ylim(-280, 15)
    phase.set_yticks([-270, -180, -90, 0])
    for axes in (magnitude, phase):
        axes.grid(True, which="major", color="0.88", linewidth=0.6)
    magnitude.legend(fontsize=legend_size, title="Unity frequency and phase margin",
                     title_fontsize=legend_size, loc="lower left", frameon=False)
    magnitude.set_title(title, fontsize=11)


def plot_loop(curves, labels, path, footnote, comment):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    for corner, (frequency, gain) in curves.items():
        _, gain_db, phase_deg = loop_curves(frequency, gain)
        ugf, margin = unity_gain(frequency, gain)
        label = f"{labels[corner]}: {ugf / 1e6:.2f} MHz, {margin:.1f} deg"
        shown = frequency <= LOOP_PLOT_STOP_HZ
        magnitude.semilogx(frequency[shown], gain_db[shown], color=COLOURS[corner],
                           linewidth=1.1, label=label)
        phase.semilogx(frequency[shown], phase_deg[shown], color=COLOURS[corner], linewidth=1.1)
    dress_loop(magnitude, phase, "Loop gain, 200 pF load", 7)
    save(figure, path, footnote, comment)


def plot_range_loop(curves, labels, path, footnote, comment):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=RANGE_SIZE, dpi=DPI)
    for level in sorted(RANGE_NAMES, reverse=True):
        for corner, ranges in curves.items():
            frequency, gain = ranges[level]
            _, gain_db, phase_deg = loop_curves(frequency, gain)
            ugf, margin = unity_gain(frequency, gain)
            label = (f"{RANGE_NAMES[level]}, {labels[corner]}: {ugf / 1e6:.2f} MHz, "
                     f"{margin:.1f} deg")
            shown = frequency <= LOOP_PLOT_STOP_HZ
            style = {"color": COLOURS[corner], **RANGE_STYLES[level]}
            magnitude.semilogx(frequency[shown], gain_db[shown], label=label, **style)
            phase.semilogx(frequency[shown], phase_deg[shown], **style)
    dress_loop(magnitude, phase,
               "Loop gain on 500 pF, load_range high (solid) and low (dashed)", 6)
    save(figure, path, footnote, comment)


def plot_step(steps, labels, path, footnote, comment):
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=SIZE, dpi=DPI)
    for side, edge in zip(axes, ("rising", "falling")):
        time, source, _ = steps[TYPICAL][edge]
        side.plot(time * 1e9, source, color="0.55", linestyle="--", linewidth=1.0, label="input")
        for corner, windows in steps.items():
            time, _, output = windows[edge]
            side.plot(time * 1e9, output, color=COLOURS[corner], linewidth=1.1,
                      label=labels[corner])
        side.set_title(f"{edge.capitalize()} edge", fontsize=10)
        side.set_xlabel("Time from the edge (ns)")
        side.set_xlim(0, 1000)
        side.grid(True, color="0.88", linewidth=0.6)
    axes[0].set_ylabel("Output (V)")
    axes[1].legend(fontsize=7, loc="upper right", frameon=False)
    figure.suptitle("0.5 V steps through 1 kOhm, 10 ns edges, 200 pF load", fontsize=11)
    save(figure, path, footnote, comment)


def plot_wake(wakes, labels, path, footnote, comment):
    figure, (pd, output, n1) = plt.subplots(3, 1, sharex=True, figsize=WAKE_SIZE, dpi=DPI,
                                            gridspec_kw={"height_ratios": (1, 2, 2)})
    for corner, (time, pd_level, output_error, n1_error) in wakes.items():
        pd.plot(time * 1e9, pd_level, color=COLOURS[corner], linewidth=1.0)
        output.plot(time * 1e9, output_error * 1e3, color=COLOURS[corner], linewidth=1.1,
                    label=labels[corner])
        n1.plot(time * 1e9, n1_error * 1e3, color=COLOURS[corner], linewidth=1.1)

    pd.set_ylabel("pd (V)")
    output.set_ylabel("out, from held (mV)")
    n1.set_ylabel("n1, from rest (mV)")
    n1.set_xlabel("Time from pd falling (ns)")
    n1.set_xlim(-WAKE_BEFORE * 1e9, WAKE_AFTER * 1e9)
    for axes in (pd, output, n1):
        axes.axvline(0, color="0.5", linewidth=0.6)
        axes.grid(True, color="0.88", linewidth=0.6)
    for axes in (output, n1):
        axes.axhline(0, color="0.5", linewidth=0.6)
    output.legend(fontsize=7, loc="lower right", frameon=False)
    pd.set_title("Wake-up after 100 us of power-down, 1.25 V held on 200 pF", fontsize=11)
    save(figure, path, footnote, comment)


def plot_start(long_wakes, moved_wakes, labels, path, footnote, comment):
    figure, axes = plt.subplots(3, 2, sharex="col", figsize=START_SIZE, dpi=DPI,
                                gridspec_kw={"height_ratios": (2, 2, 1.5)})
    (long_output, moved_output), (long_n1, moved_n1), (long_n2, moved_n2) = axes

    # 20 ms of power-down
    for corner, (time, output_error, n1_error, n2) in long_wakes.items():
        long_output.plot(time * 1e9, output_error * 1e3, color=COLOURS[corner], linewidth=1.1,
                         label=labels[corner])
        long_n1.plot(time * 1e9, n1_error * 1e3, color=COLOURS[corner], linewidth=1.1)
        long_n2.plot(time * 1e9, n2, color=COLOURS[corner], linewidth=1.1)

    # Input moved while asleep
    for corner, buffers in moved_wakes.items():
        for side, (time, output_error, n1_error, n2) in buffers.items():
            style = {"color": COLOURS[corner], **MOVED_STYLES[side]}
            moved_output.plot(time * 1e9, output_error * 1e3, **style)
            moved_n1.plot(time * 1e9, n1_error * 1e3, **style)
            moved_n2.plot(time * 1e9, n2, **style)
    for side, style in MOVED_STYLES.items():
        _, instance, moved_to = MOVED_BUFFERS[side]
        moved_output.plot([], [], color="0.3", **style,
                          label=f"{instance}, input moved to {moved_to:.1f} V")

    long_output.set_ylabel("out, from held (mV)")
    moved_output.set_ylabel("out, from the new input (mV)")
    for each in (long_n1, moved_n1):
        each.set_ylabel("n1, from rest (mV)")
    for each in (long_n2, moved_n2):
        each.set_ylabel("n2 (V)")
        each.set_xlabel("Time from pd falling (ns)")
        each.set_xlim(-WAKE_BEFORE * 1e9, START_AFTER * 1e9)
    for each in axes.flat:
        each.axvline(0, color="0.5", linewidth=0.6)
        each.grid(True, color="0.88", linewidth=0.6)
    for each in axes[:2].flat:
        each.axhline(0, color="0.5", linewidth=0.6)

    long_output.legend(fontsize=7, loc="upper right", frameon=False)
    moved_output.legend(fontsize=7, loc="upper right", frameon=False)
    long_output.set_title("After 20 ms of power-down, 1.25 V held", fontsize=10)
    moved_output.set_title("Input moved during 100 us of power-down", fontsize=10)
    figure.suptitle("Wake-up at the five corners, 200 pF load", fontsize=11)
    save(figure, path, footnote, comment)


def plot_offset(corner, offsets, low, high, path, footnote, comment):
    # signoff records a 3 sigma row as mean - 3 sigma and mean + 3 sigma, so the mean is the
    # middle of the two.
    mean = (low + high) / 2
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    span = max(abs(low), abs(high)) * 1.15
    axes.hist(offsets, bins=np.linspace(-span, span, 25), color="tab:blue", alpha=0.75,
              edgecolor="white")
    axes.axvline(mean, color="black", linewidth=1.2, label=f"mean {mean:.2f} mV")
    for bound in (low, high):
        axes.axvline(bound, color="tab:red", linestyle="--", linewidth=1.1)
    axes.plot([], [], color="tab:red", linestyle="--",
              label=f"mean +/- 3 sigma, {low:.2f} to {high:.2f} mV")
    axes.set_xlabel("Input offset (mV)")
    axes.set_ylabel("Samples")
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.legend(fontsize=8, loc="upper left", frameon=False)
    axes.set_title(f"Input offset, {len(offsets)} fixed-seed mismatch samples at {corner}",
                   fontsize=11)
    save(figure, path, footnote, comment)


def plot_noise(frequency, density, printed, path, footnote, comment):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.loglog(frequency, density * 1e9, color="black", linewidth=1.2)
    axes.plot(NOISE_POINT_HZ, printed, "o", color="tab:red", markersize=5)
    axes.annotate(f"{printed:.1f} nV/rtHz at 100 kHz", (NOISE_POINT_HZ, printed),
                  xytext=(6, 10), textcoords="offset points", fontsize=8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/rtHz)")
    axes.grid(True, which="major", color="0.88", linewidth=0.6)
    axes.set_title("Input-referred noise at tt, 1 kOhm source, 200 pF load", fontsize=11)
    save(figure, path, footnote, comment)


def plot_psrr(frequency, rejection, printed, path, footnote, comment):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.semilogx(frequency, rejection, color="black", linewidth=1.2)
    axes.plot(PSRR_POINT_HZ, printed, "o", color="tab:red", markersize=5)
    axes.annotate(f"{printed:.1f} dB at 10 kHz", (PSRR_POINT_HZ, printed),
                  xytext=(8, 8), textcoords="offset points", fontsize=8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Supply rejection (dB)")
    axes.grid(True, which="major", color="0.88", linewidth=0.6)
    axes.set_title("Supply rejection at tt, output against vdd, 200 pF load", fontsize=11)
    save(figure, path, footnote, comment)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m frostdrive.plots", description=__doc__)
    parser.add_argument("--runs", type=Path, required=True, help="the run folder of signoff run")
    parser.add_argument("--config", type=Path, default=Path("signoff/frost_drive.toml"))
    parser.add_argument("--out", type=Path, required=True, help="folder of the plots")
    parser.add_argument("--gds", type=Path, default=Path("build/gds/frost_drive.gds"))
    parser.add_argument("--layout", type=Path, default=Path("doc/layout.png"),
                        help="path of the layout picture")
    parser.add_argument("--sweep", type=Path, required=True,
                        help="the run folder of the load sweep, for the 200 pF range at 500 pF")
    parser.add_argument("--sweep-corners", required=True,
                        help="the load sweep's corners, with commas between them")
    options = parser.parse_args(argv)

    command = f"signoff run {options.config}"
    sweep_corners = options.sweep_corners.split(",")
    try:
        data = gather(options.runs, options.config, options.gds)
        unknown = [corner for corner in sweep_corners if corner not in data["labels"]]
        if unknown:
            raise PlotError(f"the sign-off runs no corner {unknown[0]}")
        range_loops = read_range_loops(options.runs / "spec", options.sweep / "spec",
                                       sweep_corners)
        commit = checkout([options.out, options.layout])
    except (PlotError, MeasureError, LayoutError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    def footnote(*benches):
        sources = {data["sources"][bench] for bench in benches}
        if len(sources) == 1:
            return f"{command} at commit {commit}, {sources.pop()}"
        each = "; ".join(f"{bench} on the {data['sources'][bench]}" for bench in benches)
        return f"{command} at commit {commit}, {each}"

    comment = f"Generated by {GENERATOR} from {options.runs} ({command}, commit {commit})"
    labels = data["labels"]
    out = options.out
    out.mkdir(parents=True, exist_ok=True)
    plot_loop(data["loop"], labels, out / "loop_gain.png", footnote("loop"), comment)
    plot_range_loop(range_loops, labels, out / "range_loop.png",
                    f"500 pF range from {command} at commit {commit}, "
                    f"{data['sources']['loop']},\n200 pF range from the load sweep in "
                    f"{options.sweep}, checked to run the same netlist and deck", comment)
    plot_step(data["step"], labels, out / "step.png", footnote("step"), comment)
    plot_offset(*data["offset"], out / "offset.png", footnote("offset"), comment)
    plot_noise(*data["noise"], out / "noise.png", footnote("noise"), comment)
    plot_psrr(*data["psrr"], out / "psrr.png", footnote("psrr"), comment)
    plot_wake(data["wake"], labels, out / "wake.png", footnote("wake"), comment)
    plot_start(data["wake_long"], data["wake_moved"], labels, out / "start.png",
               footnote("wake_long", "wake_moved"), comment)

    # The run's inputs hold the GDS with its hash, so this is the layout that was extracted.
    try:
        draw_layout(options.gds, options.layout,
                    f"Drawn layout {options.gds}, as extracted by {command}, commit {commit}",
                    comment)
    except LayoutError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    print(f"plots: wrote loop_gain, range_loop, step, offset, noise, psrr, wake and start in "
          f"{out}, and {options.layout}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
