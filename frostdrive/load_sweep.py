"""Write doc/load_sweep.md from the log of the load sweep's `signoff sim`."""

import argparse
import sys
from pathlib import Path

from frostdrive.simlog import (
    SimLogError,
    describe_netlist,
    load,
    number,
    same_value,
    spice_value,
)

BENCHES = ("loop", "step")
NOMINAL_INPUT = "1.25"

# load_range low and high, each with the load that it is specified on
RANGES = (0, 1)
RANGE_NAMES = {0: "200 pF range", 1: "500 pF range"}
RANGE_LOADS = {0: "200p", 1: "500p"}
BENCH_LOAD = "200p"

TITLES = {
    "ugf_mhz": ("Loop-gain unity frequency", "MHz"),
    "pm_deg": ("Phase margin", "deg"),
    "gain_margin_db": ("Gain margin", "dB"),
    "f180_mhz": ("Frequency where the phase reaches -180 deg", "MHz"),
    "gain_db": ("DC open-loop gain", "dB"),
    "settle_rise_ns": ("Settling to 1%, rising 0.5 V step", "ns"),
    "settle_fall_ns": ("Settling to 1%, falling 0.5 V step", "ns"),
    "overshoot_mv": ("Overshoot, rising step", "mV"),
    "undershoot_mv": ("Undershoot, falling step", "mV"),
    "n2_low_ns": ("Time n2 spends below 0.1 V", "ns"),
}

CORNER_REASONS = {
    "tt": "typical",
    "ss_hot": "slow transistors at 105 C and 3.0 V with worst-case passives have the least gm "
              "against the largest CC1, so the lowest unity frequency and the slowest settling",
    "ff_hot": "fast transistors at 105 C, the lowest phase margin of the locked corners at 200 pF",
    "ff_cold": "fast transistors at -40 C put the unity frequency closest to the n2 and mirror "
               "poles, so the least gain margin",
}

# Figures whose worst corner at each range's own load the file states, and which way is worse
WORST = (("ugf_mhz", min), ("settle_rise_ns", max), ("settle_fall_ns", max),
         ("pm_deg", min), ("gain_margin_db", min))

# The loop figures that the advice holds each range to
STABILITY = ("ugf_mhz", "pm_deg", "gain_margin_db")


def range_of(run):
    value = run.param("range_high")
    if value is None:
        return 0
    for level in RANGES:
        if same_value(value, str(level)):
            return level
    raise SimLogError(f"{run.label}: range_high={value} is neither 0 nor 1")


def high_range_row(row):
    levels = row.at.get("range_high", [])
    return (set(row.at) <= {"range_high", "cload"} and len(levels) == 1
            and same_value(levels[0], "1"))


def range_rows(configuration):
    """The rows that give each range its limits, by bench and figure.

    The 200 pF range takes the rows without parameters, and the 500 pF range the rows at
    range_high = 1 that set nothing else but the load."""
    rows = {level: {} for level in RANGES}
    for row in configuration.rows:
        if row.bench not in BENCHES:
            continue
        if not row.at:
            level = 0
        elif high_range_row(row):
            level = 1
        else:
            continue
        key = (row.bench, row.figure)
        if key in rows[level]:
            raise SimLogError(f"rows {rows[level][key].name} and {row.name} both give the "
                              f"{RANGE_NAMES[level]} a limit on {row.bench}.{row.figure}")
        rows[level][key] = row
    return rows


def load_of(run):
    return spice_value(run.param("cload"))


def picofarads(value):
    return f"{value * 1e12:g} pF"


def listing(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def judged_loads(row):
    """The loads at which the sign-off judges row, in words."""
    loads = sorted(spice_value(each) for each in row.at.get("cload", [BENCH_LOAD]))
    return listing([f"{value * 1e12:g}" for value in loads]) + " pF"


def spans(loads, holds):
    """Runs of neighbouring loads of the sweep at which holds is true, as (first, last)."""
    found, start = [], None
    for n, value in enumerate(loads):
        if holds[value] and start is None:
            start = value
        if start is not None and (n + 1 == len(loads) or not holds[loads[n + 1]]):
            found.append((start, value))
            start = None
    return found


def span_text(found):
    if not found:
        return "at no load of the sweep"
    parts = []
    for first, last in found:
        if first == last:
            parts.append(f"only at {picofarads(first)}")
        else:
            parts.append(f"from {first * 1e12:g} to {picofarads(last)}")
    return listing(parts)


class Grid:
    """Figures of the runs at the nominal input, by range, bench, corner and load. A run that
    gave no figures reads as None, with signoff's reason in voids."""

    def __init__(self, log):
        self.figures, self.voids = {}, {}
        for runs, into in ((log.figures, self.figures), (log.voids, self.voids)):
            for run, value in runs.items():
                if run.param("vin") is None:
                    into[(range_of(run), run.bench, run.corner, load_of(run))] = value

    def __call__(self, level, bench, corner, value):
        key = (level, bench, corner, value)
        if key in self.voids:
            return None
        figures = self.figures.get(key)
        if figures is None:
            raise SimLogError(f"the log has no {bench} run in the {RANGE_NAMES[level]} at "
                              f"{corner} and {picofarads(value)}")
        return figures

    def known(self, level, bench, corner, value):
        figures = self(level, bench, corner, value)
        if figures is None:
            raise SimLogError(f"the {bench} run in the {RANGE_NAMES[level]} at {corner} and "
                              f"{picofarads(value)} gave no figures: "
                              f"{self.voids[(level, bench, corner, value)]}")
        return figures


def short_reason(reason):
    """signoff's reason for a run with no figures, without the bench name and log path."""
    text = reason.split("; see ")[0]
    return text.rsplit(": ", 1)[-1] if ": " in text else text


def advice(log, grid, rows, corners, load_values):
    """Where each range keeps every stability figure within its limits, at every corner and
    every input of the sweep."""
    judged, limits = {}, {}
    for level in RANGES:
        judged[level] = []
        for name in STABILITY:
            row = rows[level].get(("loop", name))
            if row is None:
                raise SimLogError(f"no row gives the {RANGE_NAMES[level]} a limit on "
                                  f"loop.{name}")
            judged[level].append(row)
        limits[level] = listing([f"a {TITLES[row.figure][0].lower()} of {row.limit} {row.unit}"
                                 for row in judged[level]])
        for value in load_values:
            for corner in corners:
                grid(level, "loop", corner, value)

    holds = {level: dict.fromkeys(load_values, True) for level in RANGES}
    for run, figures in log.figures.items():
        level = range_of(run)
        if run.bench == "loop" and any(row.outside(figures[row.figure]) for row in judged[level]):
            holds[level][load_of(run)] = False
    for run in log.voids:
        holds[range_of(run)][load_of(run)] = False
    holding = {level: spans(load_values, holds[level]) for level in RANGES}

    if limits[0] == limits[1]:
        held_to = f"The rows of both ranges ask for {limits[0]}."
    else:
        held_to = (f"The rows of the {RANGE_NAMES[0]} ask for {limits[0]}, and those of the "
                   f"{RANGE_NAMES[1]} for {limits[1]}.")
    text = [
        "## Choosing the range",
        "",
        f"{held_to} At every corner of this sweep, and at every input that it runs, the "
        f"{RANGE_NAMES[0]} holds all three, with every run giving its figures, "
        f"{span_text(holding[0])}, and the {RANGE_NAMES[1]} {span_text(holding[1])}.",
    ]
    both = [(max(a[0], b[0]), min(a[1], b[1])) for a in holding[0] for b in holding[1]
            if max(a[0], b[0]) <= min(a[1], b[1])]
    if both:
        text[-1] += f" Either range will do {span_text(both)}."
    text[-1] += (" The sweep runs only the loads listed, so a span may reach further, short of "
                 "the next load of the sweep where there is one.")
    return text + [""]


def write(log, configuration, netlists, folder, corners, loads, command):
    rows = range_rows(configuration)
    grid = Grid(log)
    load_values = sorted(spice_value(each) for each in loads)
    if not any(level == 1 for level, *_ in grid.figures):
        raise SimLogError("the log holds no run of the 500 pF range (range_high=1)")
    misses = []

    lines = [
        "# Load sweep",
        "",
        "This file is generated by `make load-sweep` (frostdrive/load_sweep.py). Do not edit it.",
        "",
        "frost-drive is specified on 200 pF with load_range low, and on 500 pF with load_range "
        "high, which switches in the output sections M9b and M10b. An on-chip decoupling "
        "capacitor has a tolerance, and a test chip may leave it out, so the loop and step "
        f"benches run in both ranges from {load_values[0] * 1e12:g} to "
        f"{picofarads(load_values[-1])} at the input of {NOMINAL_INPUT} V, in one run:",
        "",
        f"    {command}",
        "",
    ]
    kinds = sorted(set(netlists.values()))
    lines += [
        "Every figure comes from " + " and ".join(describe_netlist(kind) for kind in kinds)
        + f", not from the model. The run folders are under {folder}.",
        "",
        "The corners are:",
        "",
        "| Corner | Why it is here |",
        "|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner} | {CORNER_REASONS.get(corner, 'named on the command line')} |")
    lines.append("")

    # Worst corners at each range's own load
    for level in RANGES:
        nominal_load = spice_value(RANGE_LOADS[level])
        if nominal_load not in load_values:
            continue
        where = f"{RANGE_NAMES[level]} at {picofarads(nominal_load)}"
        lines += [f"In the {where}, the worst corner of this run for each figure that sets the "
                  "choice is:", "", f"| Figure, {where} | Worst corner | Value |", "|---|---|---|"]
        for name, pick in WORST:
            bench = next((bench for bench in BENCHES
                          if name in grid.known(level, bench, corners[0], nominal_load)), None)
            if bench is None:
                raise SimLogError(f"neither bench prints {name}")
            values = {corner: grid.known(level, bench, corner, nominal_load)[name]
                      for corner in corners}
            corner = pick(values, key=values.get)
            title, unit = TITLES[name]
            lines.append(f"| {title} | {corner} | {number(values[corner])} {unit} |")
        lines.append("")

    range_loads = sorted({spice_value(each) for row in rows[1].values()
                          for each in row.at.get("cload", [])})
    lines += [
        "The limits beside each table are those of its range's sign-off rows. The "
        f"{RANGE_NAMES[0]} takes the rows without parameters, judged at "
        f"{picofarads(spice_value(BENCH_LOAD))}, and the {RANGE_NAMES[1]} the rows at "
        "range_high = 1",
    ]
    if range_loads:
        lines[-1] += (f", judged from {range_loads[0] * 1e12:g} to "
                      f"{picofarads(range_loads[-1])}")
    lines[-1] += (". Each table names the loads at which its row is judged. The specification "
                  "names no limit at other loads, so a value outside is recorded here and gates "
                  "nothing.")
    lines.append("")

    # Two tables a figure, loads down and corners across
    for bench in BENCHES:
        printed = next(list(figures) for run, figures in log.figures.items() if run.bench == bench)
        names = sorted(printed, key=lambda name: list(TITLES).index(name)
                       if name in TITLES else len(TITLES))
        lines += [f"## {bench.capitalize()} bench", ""]
        for name in names:
            title, unit = TITLES.get(name, (name, ""))
            lines += [f"### {title} ({unit})" if unit else f"### {title}", ""]
            for level in RANGES:
                row = rows[level].get((bench, name))
                heading = RANGE_NAMES[level]
                if row is not None:
                    heading += (f", row {row.name}: {row.limit} {row.unit} at "
                                f"{judged_loads(row)}")
                lines += [f"{heading}.", "", "| Load | " + " | ".join(corners) + " |",
                          "|---|" + "---|" * len(corners)]
                for value in load_values:
                    cells = []
                    for corner in corners:
                        figures = grid(level, bench, corner, value)
                        if figures is None:
                            cells.append("no value")
                            continue
                        figure = figures[name]
                        text = number(figure)
                        if row is not None and row.outside(figure):
                            text += " (outside)"
                            misses.append((row, level, corner, value, figure, None))
                        cells.append(text)
                    lines.append(f"| {picofarads(value)} | " + " | ".join(cells) + " |")
                lines.append("")

    # Input levels
    level_runs = [run for run in log.figures if run.param("vin") is not None]
    if level_runs:
        inputs = sorted({run.param("vin") for run in level_runs}, key=spice_value)
        shift = {}
        for run in level_runs:
            level = range_of(run)
            figures = log.figures[run]
            base = grid.known(level, run.bench, run.corner, load_of(run))
            for name in figures:
                shift[name] = max(shift.get(name, 0.0), abs(figures[name] - base[name]))
                row = rows[level].get((run.bench, name))
                if row is not None and row.outside(figures[name]):
                    misses.append((row, level, run.corner, load_of(run), figures[name],
                                   run.param("vin")))
        in_ranges = listing(sorted(RANGE_NAMES[level] for level in
                                   {range_of(run) for run in level_runs}))
        lines += [
            "## Input level",
            "",
            "The loop rows at the ends of the input range run in the same sweep, in the "
            f"{in_ranges}, at inputs of " + " and ".join(f"{each} V" for each in inputs)
            + f". Against {NOMINAL_INPUT} V they move the unity frequency by at most "
            f"{number(shift['ugf_mhz'])} MHz, the phase margin by at most "
            f"{number(shift['pm_deg'])} deg and the gain margin by at most "
            f"{number(shift['gain_margin_db'])} dB at any load and corner.",
            "",
        ]

    lines += advice(log, grid, rows, corners, load_values)

    # Runs with no figures
    if log.voids:
        lines += ["## Runs that gave no figures", "",
                  "These runs printed no figures, so their cells above read \"no value\". Each "
                  "counts as outside every limit of its range.", "",
                  "| Bench | Range | Load | Input | Corner | Reason |", "|---|---|---|---|---|---|"]
        for run, reason in sorted(log.voids.items(), key=lambda item: (
                range_of(item[0]), item[0].bench, load_of(item[0]), item[0].corner)):
            lines.append(f"| {run.bench} | {RANGE_NAMES[range_of(run)]} | "
                         f"{picofarads(load_of(run))} | {run.param('vin') or NOMINAL_INPUT} V | "
                         f"{run.corner} | {short_reason(reason)} |")
        lines.append("")

    # Misses
    lines += ["## Outside the limits", ""]
    if not misses:
        lines += ["Every figure of the sweep is within the limits of its range's rows.", ""]
    else:
        lines += ["| Figure | Range | Load | Input | Corner | Value | Limit of the range |",
                  "|---|---|---|---|---|---|---|"]
        for row, level, corner, value, figure, vin in sorted(
                misses, key=lambda m: (m[1], TITLES.get(m[0].figure, (m[0].figure,))[0], m[3],
                                       m[2], spice_value(m[5] or NOMINAL_INPUT))):
            title = TITLES.get(row.figure, (row.figure,))[0]
            lines.append(f"| {title} | {RANGE_NAMES[level]} | {picofarads(value)} | "
                         f"{vin or NOMINAL_INPUT} V | {corner} | {number(figure)} {row.unit} | "
                         f"{row.limit} {row.unit} |")
        lines.append("")
    return "\n".join(lines), misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m frostdrive.load_sweep", description=__doc__)
    parser.add_argument("--log", required=True, help="standard output of the sweep's signoff sim")
    parser.add_argument("--runs", required=True, help="its --out folder")
    parser.add_argument("--config", required=True)
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--loads", required=True, help="loads, with commas between them")
    parser.add_argument("--command", required=True, help="the signoff sim command, as run")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)

    corners = options.corners.split(",")
    loads = options.loads.split(",")
    try:
        log, configuration, netlists = load(options.log, options.runs, options.config,
                                            BENCHES, corners, {"cload": loads}, allow_void=True)
        text, misses = write(log, configuration, netlists, options.runs, corners, loads,
                             options.command)
    except SimLogError as error:
        print(f"load_sweep: {error}", file=sys.stderr)
        return 1

    Path(options.out).write_text(text)
    print(f"load_sweep: wrote {options.out}, {len(log.figures)} runs with figures and "
          f"{len(log.voids)} without, {len(misses)} values outside their range's limits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
