"""Write doc/load_sweep.md from the log of the load sweep's `signoff sim`."""

import argparse
import sys
from pathlib import Path

from frostdrive.simlog import (
    SimLogError,
    applies,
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

# The loop figures that set which range a load needs
STABILITY = ("ugf_mhz", "pm_deg", "gain_margin_db")


def range_of(run):
    value = run.param("range_high")
    if value is None:
        return 0
    for level in RANGES:
        if same_value(value, str(level)):
            return level
    raise SimLogError(f"{run.label}: range_high={value} is neither 0 nor 1")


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


def judging(configuration, runs, swept, name=None):
    """Rows that signoff judged on any of these runs, on figure name if one is given."""
    return [row for row in configuration.rows
            if (name is None or row.figure == name)
            and any(applies(row, run, swept) for run in runs)]


def quoted(log, rows):
    return [f"    {log.verdicts[row.name].line}" for row in rows]


def choice(log, load_values):
    """The lowest stability figures at each load of each range, over corners and inputs."""
    lowest, voids = {}, set()
    for run, figures in log.figures.items():
        if run.bench == "loop":
            for name in STABILITY:
                key = (range_of(run), load_of(run), name)
                lowest[key] = min(lowest.get(key, figures[name]), figures[name])
    for run in log.voids:
        if run.bench == "loop":
            voids.add((range_of(run), load_of(run)))

    lines = [
        "## Choosing the range",
        "",
        "These are the lowest of the loop's stability figures at each load, over the corners "
        "and inputs of this sweep, as recorded. A load where a loop run gave no figures reads "
        "\"no value\".",
        "",
    ]
    titles = [f"{TITLES[name][0]} ({TITLES[name][1]})" for name in STABILITY]
    for level in RANGES:
        lines += [f"{RANGE_NAMES[level]}.", "", "| Load | " + " | ".join(titles) + " |",
                  "|---|" + "---|" * len(titles)]
        for value in load_values:
            if (level, value) in voids:
                cells = ["no value"] * len(STABILITY)
            else:
                cells = [number(lowest[(level, value, name)]) for name in STABILITY]
            lines.append(f"| {picofarads(value)} | " + " | ".join(cells) + " |")
        lines.append("")
    return lines


def write(log, configuration, netlists, folder, corners, loads, command):
    swept = {"cload": loads}
    grid = Grid(log)
    load_values = sorted(spice_value(each) for each in loads)
    if not any(level == 1 for level, *_ in grid.figures):
        raise SimLogError("the log holds no run of the 500 pF range (range_high=1)")
    runs = list(log.figures) + list(log.voids)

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

    lines += [
        "Above each table stand the rows that judge its figure, with the loads at which the "
        "sign-off judges them, and each row's verdict as signoff printed it in the log of this "
        "sweep. Here signoff judges each row at every load of the sweep, so a miss at a load "
        "that the sign-off does not judge gates nothing. A table without a row shows a figure "
        "that no row judges, as recorded and without a verdict.",
        "",
    ]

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
                shown = [run for run in runs if run.bench == bench and range_of(run) == level
                         and run.param("vin") is None]
                rows = judging(configuration, shown, swept, name)
                if rows:
                    named = listing([f"row {row.name} at {judged_loads(row)}" for row in rows])
                    lines += [f"{RANGE_NAMES[level]}. The sign-off judges {named}, and the log "
                              "of this sweep reads:", "", *quoted(log, rows), ""]
                else:
                    lines += [f"{RANGE_NAMES[level]}.", ""]
                lines += ["| Load | " + " | ".join(corners) + " |",
                          "|---|" + "---|" * len(corners)]
                for value in load_values:
                    cells = []
                    for corner in corners:
                        figures = grid(level, bench, corner, value)
                        cells.append("no value" if figures is None else number(figures[name]))
                    lines.append(f"| {picofarads(value)} | " + " | ".join(cells) + " |")
                lines.append("")

    # Input levels
    level_runs = [run for run in log.figures if run.param("vin") is not None]
    if level_runs:
        inputs = sorted({run.param("vin") for run in level_runs}, key=spice_value)
        shift = {}
        for run in level_runs:
            figures = log.figures[run]
            base = grid.known(range_of(run), run.bench, run.corner, load_of(run))
            for name in figures:
                shift[name] = max(shift.get(name, 0.0), abs(figures[name] - base[name]))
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
        rows = judging(configuration, [run for run in runs if run.param("vin") is not None],
                       swept)
        if rows:
            named = listing([f"row {row.name}" for row in rows])
            lines += [f"The sign-off judges {named} at these inputs, and the log of this sweep "
                      "reads:", "", *quoted(log, rows), ""]

    lines += choice(log, load_values)

    # Runs with no figures
    if log.voids:
        lines += ["## Runs that gave no figures", "",
                  "These runs printed no figures, so their cells above read \"no value\".", "",
                  "| Bench | Range | Load | Input | Corner | Reason |", "|---|---|---|---|---|---|"]
        for run, reason in sorted(log.voids.items(), key=lambda item: (
                range_of(item[0]), item[0].bench, load_of(item[0]), item[0].corner)):
            lines.append(f"| {run.bench} | {RANGE_NAMES[range_of(run)]} | "
                         f"{picofarads(load_of(run))} | {run.param('vin') or NOMINAL_INPUT} V | "
                         f"{run.corner} | {short_reason(reason)} |")
        lines.append("")

    missed = [verdict for verdict in log.verdicts.values() if verdict.status == "missed"]
    return "\n".join(lines), missed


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
        text, missed = write(log, configuration, netlists, options.runs, corners, loads,
                             options.command)
    except SimLogError as error:
        print(f"load_sweep: {error}", file=sys.stderr)
        return 1

    Path(options.out).write_text(text)
    print(f"load_sweep: wrote {options.out}, {len(log.figures)} runs with figures and "
          f"{len(log.voids)} without, {len(missed)} of {len(log.verdicts)} rows missed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
