"""Write doc/datasheet.md from its template, the run folders of both sign-off configurations
and the run of the budgets."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from frostdrive.measure.table import NUMBER
from frostdrive.model import budgets, network, noise, offset
from frostdrive.plots import PlotError, check_report, read_printed, read_text
from frostdrive import simlog
from frostdrive.simlog import SimLogError, read_configuration
from layout.plot_layout import LayoutError, checkout

GENERATOR = "frostdrive/datasheet.py"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
TYPICAL = "tt"
PLACEHOLDER = re.compile(r"@@(\w*)@@")
FIELDS = ("row", "where", "value", "unit", "netlist")

# values.csv names the netlist of each value; both configured and layout mean the extracted core.
NETLISTS = {"configured": "extracted", "layout": "extracted", "schematic": "schematic"}
STATUS = {"pass": "met", "fail": "missed"}
PASSIVES = {"wcs": "worst case (wcs)", "bcs": "best case (bcs)"}
STRETCH_NOTE = re.compile(r"stretch row (?P<name>\w+), (?P<status>met|missed)\b")

# Figures of the step and hold benches at every corner: file, figure, what it is, unit, places
CHARACTERISTICS = (
    ("step/{corner}/post.log", "settle_rise_ns", "Settling to 1%, rising 0.5 V step", "ns", 0),
    ("step/{corner}/post.log", "settle_fall_ns", "Settling to 1%, falling 0.5 V step", "ns", 0),
    ("step/{corner}/post.log", "slew_rise_v_us", "Slew rate, rising edge, 20% to 80%", "V/us", 2),
    ("step/{corner}/post.log", "slew_fall_v_us", "Slew rate, falling edge, 20% to 80%", "V/us", 2),
    ("step/{corner}/post.log", "overshoot_mv", "Overshoot, rising edge", "mV", 1),
    ("step/{corner}/post.log", "undershoot_mv", "Undershoot, falling edge", "mV", 1),
    ("step/{corner}/post.log", "n2_low_ns", "Time n2 spends below 0.1 V on the falling edge", "ns", 0),
    ("loop/{corner}/post.log", "f180_mhz", "Loop phase reaches -180 deg at", "MHz", 1),
    ("hold/{corner}/run.log", "powerup_overshoot_mv", "Overshoot while the supply comes up", "mV", 0),
    ("hold/{corner}/run.log", "error_mv", "Largest output error after power-up", "mV", 3),
    ("kick/{corner}/post.log", "kick_draw_dip_mv", "Dip as 2.5 pC is drawn from out in 5 ns", "mV", 1),
    ("kick/{corner}/post.log", "kick_draw_ns", "Recovery to within 0.1 mV after the draw", "ns", 0),
    ("kick/{corner}/post.log", "kick_back_peak_mv", "Peak as the 2.5 pC is returned", "mV", 1),
    ("kick/{corner}/post.log", "kick_back_ns", "Recovery to within 0.1 mV after the return", "ns", 0),
)

# Figures of power-down and wake-up: file, figure, what it is, unit
POWER_DOWN = (
    ("pd/{corner}/run.log", "pd_entry_mv", "Output excursion in the 2 us after pd rises", "mV"),
    ("wake/{corner}/post.log", "entry_excursion_mv",
     "The same, worst of inputs at 1.0, 1.25 and 1.5 V", "mV"),
    ("pd/{corner}/run.log", "pd_droop_mv", "Output droop over the next 100 us", "mV"),
    ("pd/{corner}/run.log", "pd_n1_entry_mv", "Change of n1 in the 2 us after pd rises", "mV"),
    ("pd/{corner}/run.log", "pd_n1_droop_mv", "Change of n1 over the next 100 us", "mV"),
    ("pd/{corner}/run.log", "pd_g8_v", "g8 with pd high", "V"),
    ("pd/{corner}/run.log", "pd_idd_ua", "vdd current with pd high, reference excluded", "uA"),
    ("pd/{corner}/run.log", "pd_ibias_ua", "Current into ibias with pd high, taken to vss", "uA"),
    ("wake/{corner}/post.log", "wake_time_ns", "Wake-up, pd falling to out within 1 mV of its held value",
     "ns"),
    ("wake/{corner}/post.log", "wake_excursion_mv", "Output excursion during the wake-up", "mV"),
    ("wake/{corner}/post.log", "n1_release_low_mv", "n1 above its rest as run rises, lowest of three", "mV"),
    ("wake/{corner}/post.log", "n1_release_high_mv", "n1 above its rest as run rises, highest of three", "mV"),
    ("wake/{corner}/post.log", "release_ns", "Release delay, pd falling to run rising", "ns"),
    ("powerup/{corner}/run.log", "powerup_pd_overshoot_mv", "Overshoot, supply ramped with pd high",
     "mV"),
    ("powerup/{corner}/run.log", "powerup_pd_error_mv", "Output error after that power-up", "mV"),
    ("switch/{corner}/run.log", "switch_drop_mv", "Drop across M10's source switch at 2 mA", "mV"),
)

# Figures of the defined start: file, figure, what it is, unit
START = (
    ("wake_long/{corner}/post.log", "sleep_drift_mv", "Output drift over 20 ms of power-down, 1.25 V held",
     "mV"),
    ("wake_long/{corner}/post.log", "n1_sleep_drift_mv", "n1 drift over the same 20 ms", "mV"),
    ("wake_long/{corner}/post.log", "n1_release_mv", "n1 above its rest as run rises, after the 20 ms",
     "mV"),
    ("wake_moved/{corner}/post.log", "moved_fall_undershoot_mv",
     "Undershoot below 1.0 V, input moved from 1.5 V while asleep", "mV"),
    ("wake_moved/{corner}/post.log", "plain_fall_undershoot_mv",
     "Undershoot of a plain 1.5 to 1.0 V step in the same deck", "mV"),
    ("wake_moved/{corner}/post.log", "n1_release_low_mv",
     "n1 above its rest as run rises, moved load, lower of two", "mV"),
    ("wake_moved/{corner}/post.log", "n1_release_high_mv",
     "n1 above its rest as run rises, moved load, higher of two", "mV"),
    ("hold/{corner}/post.log", "n1_release_low_mv",
     "n1 above its rest as run rises, 1 us supply ramp with pd low, lowest of three", "mV"),
    ("hold/{corner}/post.log", "n1_release_high_mv", "The same, highest of three", "mV"),
    ("powerup/{corner}/post.log", "n1_release_low_mv",
     "n1 above its rest as run rises, supply ramped with pd high, lowest of three", "mV"),
    ("powerup/{corner}/post.log", "n1_release_high_mv", "The same, highest of three", "mV"),
    ("powerup_slow/{corner}/post.log", "ready_threshold_v", "Supply at which run rises, 100 us ramp, highest of three",
     "V"),
    ("powerup_slow/{corner}/post.log", "ready_lowest_v", "The same, lowest of three", "V"),
    ("powerup_slow/{corner}/post.log", "ready_fall_v", "Supply at which run falls on the falling ramp, highest of three",
     "V"),
    ("powerup_slow/{corner}/post.log", "ready_hysteresis_v", "Hysteresis of the supply-ready detector, least of three",
     "V"),
    ("powerup_slow/{corner}/post.log", "n1_release_low_mv",
     "n1 above its rest as run rises, 100 us ramp, lowest of three", "mV"),
    ("powerup_slow/{corner}/post.log", "n1_release_high_mv", "The same, highest of three", "mV"),
)

# Both ranges side by side: bench, log, parameters of the run in each range, figure, what it
# is, unit, places. The 200 pF range is at 200 pF and the 500 pF range at 500 pF.
LOW_RANGE, HIGH_RANGE = {}, {"cload": "500p", "range_high": "1"}
SUPPLY_AT = {"temp": "27", "vdd": "3.3"}
RANGES = (
    ("loop", "post.log", LOW_RANGE, HIGH_RANGE, "ugf_mhz", "Loop-gain unity frequency", "MHz", 2),
    ("loop", "post.log", LOW_RANGE, HIGH_RANGE, "pm_deg", "Phase margin", "deg", 1),
    ("loop", "post.log", LOW_RANGE, HIGH_RANGE, "gain_margin_db", "Gain margin", "dB", 1),
    ("loop", "post.log", LOW_RANGE, HIGH_RANGE, "gain_db", "DC open-loop gain", "dB", 1),
    ("step", "post.log", LOW_RANGE, HIGH_RANGE, "settle_rise_ns", "Settling to 1%, rising 0.5 V step", "ns", 0),
    ("step", "post.log", LOW_RANGE, HIGH_RANGE, "settle_fall_ns", "Settling to 1%, falling 0.5 V step", "ns", 0),
    ("step", "post.log", LOW_RANGE, HIGH_RANGE, "slew_rise_v_us", "Slew rate, rising edge, 20% to 80%", "V/us", 2),
    ("step", "post.log", LOW_RANGE, HIGH_RANGE, "slew_fall_v_us", "Slew rate, falling edge, 20% to 80%", "V/us", 2),
    ("step", "post.log", LOW_RANGE, HIGH_RANGE, "undershoot_mv", "Undershoot, falling edge", "mV", 1),
    ("supply", "post.log", SUPPLY_AT, {"range_high": "1", **SUPPLY_AT}, "idd_ua",
     "Supply current at 3.3 V and 27 C", "uA", 0),
    ("stage3", "run.log", {}, {"range_high": "1"}, "gm3_ma_v", "Third-stage transconductance", "mA/V", 2),
    ("stage3", "run.log", {}, {"range_high": "1"}, "mirror_pole_mhz", "Mirror gate-node pole", "MHz", 0),
    ("wake", "post.log", LOW_RANGE, HIGH_RANGE, "wake_excursion_mv",
     "Excursion of the wake-up after 100 us of power-down", "mV", 1),
    ("wake", "post.log", LOW_RANGE, HIGH_RANGE, "wake_time_ns", "That wake-up, pd falling to within 1 mV",
     "ns", 0),
)

# Figures of the range switch-over: file, figure, what it is, unit
SWITCH_OVER = (
    ("range/{corner}/post.log", "range_on_200p_mv", "Output move as load_range rises, 200 pF", "mV"),
    ("range/{corner}/post.log", "range_off_200p_mv", "Output move as load_range falls, 200 pF", "mV"),
    ("range/{corner}/post.log", "range_on_500p_mv", "Output move as load_range rises, 500 pF", "mV"),
    ("range/{corner}/post.log", "range_off_500p_mv", "Output move as load_range falls, 500 pF", "mV"),
    ("range/{corner}/post.log", "range_switch_time_ns", "Either edge to within 1 mV, slowest case", "ns"),
    ("range/{corner}/post.log", "range_on_200p_n1_peak_mv", "Largest move of n1 as load_range rises", "mV"),
    ("range/{corner}/post.log", "range_on_200p_g8_peak_mv", "Largest move of g8 as load_range rises", "mV"),
    ("range/{corner}/post.log", "range_on_200p_n2_shift_mv", "Settled change of n2 as load_range rises",
     "mV"),
    ("range/{corner}/post.log", "range_on_200p_n1_shift_mv", "Settled change of n1 as load_range rises",
     "mV"),
)

# Model figure and the transistors' figure that the model bench prints beside it
MODEL_FIGURES = (
    ("model_ugf_mhz", "ugf_mhz", "Unity frequency", "MHz", 3),
    ("model_pm_deg", "pm_deg", "Phase margin", "deg", 1),
    ("model_f180_mhz", "f180_mhz", "Phase reaches -180 deg at", "MHz", 1),
    ("model_gain_margin_db", "gain_margin_db", "Gain margin", "dB", 1),
    ("model_gain_db", "gain_db", "DC gain", "dB", 1),
    ("model_settle_rise_ns", "settle_rise_ns", "Settling to 1%, rising 0.5 V step", "ns", 0),
    ("model_settle_fall_ns", "settle_fall_ns", "Settling to 1%, falling 0.5 V step", "ns", 0),
    ("model_slew_rise_v_us", "slew_rise_v_us", "Slew rate, rising edge", "V/us", 2),
    ("model_slew_fall_v_us", "slew_fall_v_us", "Slew rate, falling edge", "V/us", 2),
    ("model_overshoot_mv", "overshoot_mv", "Overshoot, rising edge", "mV", 1),
)
MODEL_ONLY = (
    ("model_delay_fall_ns", "Delay before the falling edge slews (n1 step and follower drop)", "ns", 0),
    ("model_n1_step_mv", "Rise of n1 that M10 needs to sink the slewing current", "mV", 0),
    ("model_linear_ns", "Linear settling to 1% of the closed loop", "ns", 0),
)
UNITS = {"S": ("gm", "go"), "Ohm": ("rv", "rc"), "F": ("c",)}

# The design of Section III of the RNM-VB-OR paper, with RC as tuned there. Each stage has
# 40 dB of gain (our assumption), gm3 sits on M9 behind a mirror of unity gain (gm7 = go_g8),
# and the parasitic capacitances are ours.
PAPER = {
    "gm1": 140e-6, "go1": 1.4e-6, "gm2": 500e-6, "go2": 5e-6, "gmv": 11.099e-6, "rv": 90.1e3,
    "gm7": 500e-6, "go_g8": 500e-6, "gm9": 500e-6, "gm10": 500e-6, "go3": 5e-6, "rc": 3e3,
    "cc1": 10e-12, "cc2": 0.3e-12, "cl": 500e-12, "c_n1": 50e-15, "c_n2": 50e-15,
    "c_fol": 20e-15, "c_join": 20e-15, "c_g8": 50e-15, "c_out": 100e-15,
}


class DatasheetError(Exception):
    """An input of the datasheet that is missing, garbled or out of step with the others."""


@dataclass
class Value:
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return re.split(r"[ ,]", self.where, maxsplit=1)[0]

    @property
    def place(self):
        rest = self.where[len(self.corner):].lstrip(", ")
        return f"{self.corner}, {rest}" if rest else self.corner


@dataclass
class Run:
    """One configuration's sign-off run: its rows, values, item statuses and verdict."""
    command: str
    config: dict
    locked: set
    specs: list
    values: dict
    statuses: dict
    report: dict


# Readers

def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    except PlotError as error:
        raise DatasheetError(str(error)) from None


def includes_of(top):
    includes = top.get("include", [])
    return includes if isinstance(includes, list) else [includes]


def read_specs(config, root=Path(".")):
    """Every [[spec]] of config and its includes (paths from root), and the names of the
    included (locked) rows."""
    top = read_toml(config)
    specs, locked = [], set()
    for include in includes_of(top):
        for spec in read_toml(root / include).get("spec", []):
            specs.append(spec)
            locked.add(spec["name"])
    specs += top.get("spec", [])
    for spec in specs:
        if not spec.get("about"):
            raise DatasheetError(f"{config}: row {spec.get('name')} has no about")
    return top, specs, locked


def read_values(path):
    """The values of every row, from signoff's values.csv."""
    try:
        records = list(csv.DictReader(read_text(path).splitlines()))
    except PlotError as error:
        raise DatasheetError(str(error)) from None
    if not records or tuple(records[0]) != FIELDS:
        raise DatasheetError(f"{path}: the columns are not {', '.join(FIELDS)}")
    values = {}
    for line, record in enumerate(records, start=2):
        if (None in record or any(record[field] is None for field in FIELDS)
                or not all(record[field] for field in ("row", "where", "value", "netlist"))):
            raise DatasheetError(f"{path}: line {line} does not fill the columns")
        if not re.fullmatch(NUMBER, record["value"] or ""):
            raise DatasheetError(f"{path}: line {line}: {record['value']!r} is not a number")
        if record["netlist"] not in NETLISTS:
            raise DatasheetError(f"{path}: line {line}: unknown netlist {record['netlist']!r}")
        values.setdefault(record["row"], []).append(
            Value(record["where"], float(record["value"]), record["unit"],
                  NETLISTS[record["netlist"]]))
    return values


def read_run(runs, config, gds):
    """A whole `signoff run` of config, made from this checkout, with a value for every row."""
    try:
        check_report(runs, config, gds)
        report = json.loads(read_text(runs / "report.json"))
    except PlotError as error:
        raise DatasheetError(str(error)) from None
    top, specs, locked = read_specs(config)
    values = read_values(runs / "spec" / "values.csv")
    spec_check = report.get("checks", {}).get("spec", {})
    items = spec_check.get("items")
    if not isinstance(items, list):
        raise DatasheetError(f"{runs / 'report.json'}: no items of the spec check")
    statuses = {item.get("name"): item.get("status") for item in items}
    # A stretch row is no item of the check; signoff reports it in a note.
    for note in spec_check.get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            statuses[match["name"]] = match["status"]
    for spec in specs:
        if spec["name"] not in statuses:
            raise DatasheetError(f"{runs / 'report.json'}: row {spec['name']} has no status")
        if spec["name"] not in values:
            # signoff records no value for a row with runs that gave none; such a row is never met
            if statuses[spec["name"]] == "pass":
                raise DatasheetError(f"{runs / 'spec' / 'values.csv'}: row {spec['name']} is met "
                                     "and has no value")
            values[spec["name"]] = []
    return Run(f"signoff run {config}", top, locked, specs, values, statuses, report)


def pending_items(path):
    """Each item of signoff/pending as its key, as written there, and its reason."""
    items = []
    for line in read_text(path).splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            items.append((key, reason.strip()))
    return items


def read_pending(path):
    """Keys of signoff/pending and their reasons, a row's key ('top:spec:row') by its row's name."""
    return {key.partition(":spec:")[2] or key: reason for key, reason in pending_items(path)}


def read_model(folder):
    """The model bench's model.json at one corner."""
    path = folder / "model.json"
    try:
        data = json.loads(read_text(path))
    except (PlotError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    figures, values = data.get("figures"), data.get("values")
    if not isinstance(figures, dict) or not isinstance(values, dict):
        raise DatasheetError(f"{path}: no figures and values")
    needed = [name for pair in MODEL_FIGURES for name in pair[:2]]
    needed += [each[0] for each in MODEL_ONLY] + ["ugf_error_pct", "pm_error_deg", "undershoot_mv"]
    missing = [name for name in needed if not isinstance(figures.get(name), (int, float))]
    if missing:
        raise DatasheetError(f"{path}: no figure {', '.join(missing)}")
    try:
        network.checked(values)
    except network.ModelError as error:
        raise DatasheetError(f"{path}: {error}") from None
    return data


def run_folder(folder, bench, corner, params):
    try:
        return simlog.run_folder(folder, bench, corner, params)
    except SimLogError as error:
        raise DatasheetError(str(error)) from None


def printed(path, name):
    try:
        return read_printed(path, name)
    except PlotError as error:
        raise DatasheetError(str(error)) from None


# Numbers

def number(value, places=None):
    if places is not None:
        return f"{value:.{places}f}"
    if value == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{digits}f}"


def with_unit(text, unit):
    if not unit:
        return text
    return f"{text}{unit}" if unit == "%" else f"{text} {unit}"


def span(values, unit, places=1):
    low, high = min(values), max(values)
    if round(low, places) == round(high, places):
        return with_unit(number(low, places), unit)
    return with_unit(f"{number(low, places)} to {number(high, places)}", unit)


PREFIXES = ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, ""),
            (1e3, "k"), (1e6, "M"))


def engineering(value, unit):
    """value in the largest prefix that leaves at least 1, to four significant digits."""
    scale, prefix = PREFIXES[0]
    for each in PREFIXES:
        if abs(value) >= each[0] * 0.9995:
            scale, prefix = each
    return f"{value / scale:.4g} {prefix}{unit}"


# Sections

def corners_section(config):
    lines = ["| Corner | Process | Supply | Temperature | Resistors and capacitors |",
             "|---|---|---|---|---|"]
    try:
        corners = read_configuration(config).corners
    except SimLogError as error:
        raise DatasheetError(str(error)) from None
    for name in CORNERS:
        corner = corners.get(name)
        if corner is None:
            raise DatasheetError(f"{config}: no corner {name}")
        res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
        passives = PASSIVES.get(res, res) if res == cap else f"resistors {res}, capacitors {cap}"
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:.1f} V "
                     f"| {corner['temp']:g} C | {passives} |")
    return lines


def netlist_of(values):
    kinds = {value.netlist for value in values}
    if len(kinds) != 1:
        raise DatasheetError(f"a row ran on {' and '.join(sorted(kinds))} netlists")
    return kinds.pop()


def sources_section(runs):
    lines = ["| Configuration | Bench | Rows | Netlist |", "|---|---|---|---|"]
    for run in runs:
        benches = {}
        for spec in run.specs:
            bench = spec["figure"].partition(".")[0]
            benches.setdefault(bench, []).append(spec["name"])
        for bench, names in benches.items():
            kind = netlist_of([value for name in names for value in run.values[name]])
            where = {"extracted": "extracted core", "schematic": "schematic"}[kind]
            if bench == "model":
                where = ("model from the schematic block cells and the extracted wiring; "
                         "the transistors' loop and step on the extracted core")
            lines.append(f"| {run.command} | {bench} | {', '.join(names)} | {where} |")
    return lines


def bench_netlist(run, bench):
    """The one netlist kind of every row that bench judges in run."""
    values = [value for spec in run.specs if spec["figure"].partition(".")[0] == bench
              for value in run.values[spec["name"]]]
    if not values:
        raise DatasheetError(f"`{run.command}` has no row on the {bench} bench to name its netlist")
    return netlist_of(values)


def netlist_label(spec, values):
    kind = netlist_of(values)
    if spec["figure"].partition(".")[0] == "model":
        return f"model ({kind} blocks, extracted wiring) against the extracted core"
    return kind


def open_section(path):
    """signoff/pending as a table, each item under its key as written there."""
    items = pending_items(path)
    if not items:
        return ["None: signoff/pending is empty."]
    return (["| Item | Why it is open |", "|---|---|"]
            + [f"| {key} | {reason} |" for key, reason in items])


def row_table(run, specs, pending):
    lines = ["| Row | Limit | Least | Typical (tt) | Greatest | Netlist | Status |",
             "|---|---|---|---|---|---|---|"]
    for spec in specs:
        values = run.values[spec["name"]]
        unit = spec.get("unit", "")
        limits = []
        if "min" in spec:
            limits.append(f"at least {spec['min']:g}")
        if "max" in spec:
            limits.append(f"at most {spec['max']:g}")
        limit = with_unit(", ".join(limits), unit)
        status = STATUS.get(run.statuses[spec["name"]], run.statuses[spec["name"]])
        if spec["name"] in pending:
            status = f"pending: {pending[spec['name']]}"
        if not values:
            lines.append(f"| {spec['about']} | {limit} | none recorded | none recorded "
                         f"| none recorded | not recorded | {status} |")
            continue
        low = min(values, key=lambda value: value.value)
        high = max(values, key=lambda value: value.value)
        typical = [value.value for value in values if value.corner == TYPICAL]
        if not typical:
            middle = "not run at tt"
        elif spec.get("statistic") == "3sigma":
            middle = f"mean {number((low.value + high.value) / 2)}"
        elif len(typical) > 1:
            middle = f"{number(min(typical))} to {number(max(typical))}"
        else:
            middle = number(typical[0])
        if spec.get("stretch"):
            status += " (stretch)"
        lines.append(
            f"| {spec['about']} | {limit} | {with_unit(number(low.value), unit)} ({low.place}) "
            f"| {with_unit(middle, unit)} | {with_unit(number(high.value), unit)} ({high.place}) "
            f"| {netlist_label(spec, values)} | {status} |")
    return lines


def characteristics_section(run, folder):
    benches = sorted({file.partition("/")[0] for file, *_ in CHARACTERISTICS})
    kinds = {bench_netlist(run, bench) for bench in benches}
    if len(kinds) != 1:
        raise DatasheetError(f"the {', '.join(benches)} benches ran on more than one netlist")
    lines = [f"From the {', '.join(benches[:-1])} and {benches[-1]} benches of `{run.command}`, on the "
             f"{kinds.pop()} core at every corner:", "",
             "| Figure | Unit | " + " | ".join(CORNERS) + " | Bench |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for file, name, about, unit, places in CHARACTERISTICS:
        cells = [number(printed(folder / file.format(corner=corner), name), places)
                 for corner in CORNERS]
        lines.append(f"| {about} | {unit} | {' | '.join(cells)} | {file.partition('/')[0]} |")
    return lines


def power_down_section(run, folder):
    return figures_section(run, folder, POWER_DOWN)


def start_section(run, folder):
    return figures_section(run, folder, START)


def switch_over_section(run, folder):
    return figures_section(run, folder, SWITCH_OVER)


def range_section(run, folder):
    """Least to greatest over the corners, and tt, of each figure in both ranges."""
    lines = [f"From `{run.command}`, least to greatest over the five corners with tt in brackets, "
             "the 200 pF range at 200 pF and the 500 pF range at 500 pF:", "",
             "| Figure | Unit | 200 pF range, 200 pF | 500 pF range, 500 pF | Bench | Netlist |",
             "|---|---|---|---|---|---|"]
    for bench, log, low, high, name, about, unit, places in RANGES:
        cells = []
        for params in (low, high):
            found = {corner: printed(run_folder(folder, bench, corner, params) / log, name)
                     for corner in CORNERS}
            least, greatest = min(found.values()), max(found.values())
            cells.append(f"{number(least, places)} to {number(greatest, places)} "
                         f"({number(found[TYPICAL], places)})")
        lines.append(f"| {about} | {unit} | {' | '.join(cells)} | {bench} | {bench_netlist(run, bench)} |")
    return lines


def figures_section(run, folder, figures):
    benches = list(dict.fromkeys(file.partition("/")[0] for file, *_ in figures))
    named = (f"the {benches[0]} bench" if len(benches) == 1
             else f"the {', '.join(benches[:-1])} and {benches[-1]} benches")
    lines = [f"From {named} of `{run.command}`, over the five corners:", "",
             "| Figure | Least | Typical (tt) | Greatest | Bench | Netlist |",
             "|---|---|---|---|---|---|"]
    for file, name, about, unit in figures:
        bench = file.partition("/")[0]
        found = {corner: printed(folder / file.format(corner=corner), name) for corner in CORNERS}
        low, high = min(CORNERS, key=found.get), max(CORNERS, key=found.get)
        lines.append(f"| {about} | {with_unit(number(found[low]), unit)} ({low}) "
                     f"| {with_unit(number(found[TYPICAL]), unit)} "
                     f"| {with_unit(number(found[high]), unit)} ({high}) "
                     f"| {bench} | {bench_netlist(run, bench)} |")
    return lines


def budgets_section(found):
    systematic, devices, _ = found.operating_point
    contributions = offset.budget(devices, found.mismatch)
    sigma = offset.total_sigma(contributions)
    mean, run_sigma = found.run_figures
    count = len(found.samples.values)
    lines = [
        "From one run on the schematic twin (the block cells with estimated wire loads) at tt:",
        "",
        f"    {found.command}",
        "",
        "The offset's sigma is a budget of the model: each device's mismatch from the kit's "
        "constants (threshold and mobility over the square root of its area, width and length) "
        "referred to the input with the transconductances of the nominal operating point. The "
        f"samples are the offset bench's {count} fixed-seed mismatch samples (schematic).",
        "",
        "| Device | Offset sigma at the input (mV) | Share of variance (%) |",
        "|---|---|---|",
    ]
    for each in contributions:
        lines.append(f"| {each.device.name} | {budgets.millivolts(each.input_sigma)} "
                     f"| {budgets.percent(100 * each.input_sigma ** 2 / sigma ** 2)} |")
    lines += [
        "",
        f"| Offset | Budget (model) | {count} samples (schematic) |",
        "|---|---|---|",
        f"| Mean | {budgets.millivolts(systematic)} mV | {budgets.millivolts(mean)} mV |",
        f"| Sigma | {budgets.millivolts(sigma)} mV | {budgets.millivolts(run_sigma)} mV |",
        f"| Mean + 3 sigma | {budgets.millivolts(abs(systematic) + 3 * sigma)} mV "
        f"| {budgets.millivolts(abs(mean) + 3 * run_sigma)} mV |",
        "",
        "The budget's mean is the systematic offset of the nominal operating point.",
        "",
        f"Noise at {found.split.frequency / 1e3:g} kHz by device, from ngspice's noise summary "
        f"of the same run (schematic, not the model), referred to the input; the total is "
        f"{found.split.total * 1e9:.2f} nV/rtHz:",
        "",
        "| Device | Input-referred (nV/rtHz) | Share of power (%) |",
        "|---|---|---|",
    ]
    rest = [share for share in found.split.shares if share.share < 0.1]
    for share in found.split.shares:
        if share.share >= 0.1:
            lines.append(f"| {share.device} | {share.input * 1e9:.2f} | {share.share:.1f} |")
    if rest:
        together = math.sqrt(sum(share.input ** 2 for share in rest))
        lines.append(f"| the other {len(rest)} devices together | {together * 1e9:.2f} "
                     f"| {sum(share.share for share in rest):.2f} |")
    return lines


def model_table(models, prefix, error_row):
    lines = ["| Figure | Unit | " + " | ".join(CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for model_name, transistor_name, about, unit, places in MODEL_FIGURES:
        cells = []
        for corner in CORNERS:
            figures = models[corner]["figures"]
            for name in (prefix + model_name, prefix + transistor_name):
                if name not in figures:
                    raise DatasheetError(f"model.json at {corner} has no {name}")
            cells.append(f"{number(figures[prefix + model_name], places)} / "
                         f"{number(figures[prefix + transistor_name], places)}")
        lines.append(f"| {about} | {unit} | {' | '.join(cells)} |")
    cells = []
    for corner in CORNERS:
        error = models[corner]["figures"].get(prefix + "ugf_error_pct")
        if error is None:
            raise DatasheetError(f"model.json at {corner} has no {prefix}ugf_error_pct")
        cells.append(number(error, 2))
    lines.append(f"| Unity frequency error ({error_row}) | % | {' | '.join(cells)} |")
    return lines


def model_section(models):
    lines = ["Model / transistors at each corner, from the model bench (`model` in the run named "
             "above; the transistors are the extracted core), in the 200 pF range at 200 pF:",
             ""]
    lines += model_table(models, "", "model_ugf")
    lines += ["", "The same bench in the 500 pF range at 500 pF, with M9b and M10b in both the "
              "block simulations and the transistors:", ""]
    lines += model_table(models, "range_", "range_model_ugf")
    lines += ["", "Figures of the model alone:", "",
              "| Figure | Unit | " + " | ".join(CORNERS) + " |",
              "|---|---|" + "---|" * len(CORNERS)]
    for name, about, unit, places in MODEL_ONLY:
        cells = [number(models[corner]["figures"][name], places) for corner in CORNERS]
        lines.append(f"| {about} | {unit} | {' | '.join(cells)} |")
    return lines


def model_notes(models, limit_pct):
    def figure(name):
        return [models[corner]["figures"][name] for corner in CORNERS]

    def difference(model_name, transistor_name):
        return [m - t for m, t in zip(figure(model_name), figure(transistor_name))]

    pm = difference("model_pm_deg", "pm_deg")
    f180 = [m / t - 1 for m, t in zip(figure("model_f180_mhz"), figure("f180_mhz"))]
    rise = difference("model_settle_rise_ns", "settle_rise_ns")
    fall = difference("model_settle_fall_ns", "settle_fall_ns")
    undershoot = figure("undershoot_mv")
    worst = max(CORNERS, key=lambda corner: models[corner]["figures"]["ugf_error_pct"])

    def signed(values, unit, places=0):
        low, high = min(values), max(values)
        word = "above" if low >= 0 else "below" if high <= 0 else "from"
        if word == "from":
            return f"from {number(low, places)} to {number(high, places)} {unit} off"
        return f"{span([abs(value) for value in values], unit, places)} {word}"

    return [
        f"The model's unity frequency is within "
        f"{number(models[worst]['figures']['ugf_error_pct'], 2)}% of the transistors' at every "
        f"corner (the most at {worst}), against the {limit_pct:g}% that model_ugf allows. Its phase "
        f"margin is {signed(pm, 'degrees', 1)} the transistors', and the frequency where the phase "
        f"reaches -180 degrees {signed([100 * each for each in f180], '%', 0)}. The network "
        "has no node for d1, the mirror node of the first stage, whose pole, with a zero at "
        "twice its frequency, lies well above the unity frequency: it takes phase from the "
        "transistors' loop without moving the unity frequency. We take it for the main part "
        "of the difference; no run has added the node to the model to show how much.",
        "",
        "The model's settling is slewing followed by the linear response of the closed loop. "
        "Its slew rate is the tail current over CC1 (the output stage can drive far more into "
        "the load), the rate while the pair steers all of its tail current, where the "
        "transistors' figure is the mean slope from 20% to 80% of the step, which takes in the "
        "start of the linear approach and so reads lower. On the rising edge the model's "
        f"settling time is {signed(rise, 'ns')} the transistors'. On the falling edge it adds "
        "the time n1 takes to rise until M10 sinks the slewing current and the follower's "
        f"drop, and is still {signed(fall, 'ns')} the transistors'. The model does not follow "
        f"the transistors' falling-edge undershoot ({span(undershoot, 'mV', 0)}): n2 falls to "
        "ground, M9 turns off, and the loop recovers as two integrators, a large-signal effect "
        "outside a small-signal network.",
    ]


def interface_section(typical):
    lines = ["| Name | What it is | Unit | Model bench at tt (schematic blocks, extracted wiring) |",
             "|---|---|---|---|"]
    for name, about in network.REQUIRED.items():
        unit = next(unit for unit, prefixes in UNITS.items()
                    if name in prefixes or name.startswith(prefixes))
        lines.append(f"| {name} | {about} | {unit} | {engineering(typical[name], unit)} |")
    return lines


def example_section():
    try:
        figures = network.figures(PAPER)
    except network.ModelError as error:
        raise DatasheetError(f"the paper's values: {error}") from None
    entries = ", ".join(f'"{name}": {value:g}' for name, value in PAPER.items())
    wrapped, line = [], "paper = {"
    for entry in entries.split(", "):
        if len(line) + len(entry) > 88:
            wrapped.append(line.rstrip())
            line = "    "
        line += entry + ", "
    wrapped.append(line.rstrip(", ") + "}")
    result = ", ".join(f"'{name}': {value:.4g}" for name, value in figures.items())
    return ["```python", "from frostdrive.model import network", "", *wrapped,
            "network.figures(paper)", "```", "", "returns", "", "```", "{" + result + "}", "```"]


def generated_line(runs, budget_runs, commit):
    names = ", ".join(f"`{run.command}` (build/signoff/{run.report.get('name')}, "
                      f"{run.report.get('verdict')})" for run in runs)
    return (f"This file is generated by `make datasheet` ({GENERATOR}) from doc/datasheet.md.in, "
            f"the run folders of {names} and those of `make budgets` ({budget_runs}), at commit "
            f"{commit}. Do not edit it.")


def fill(template, sections):
    used = set(PLACEHOLDER.findall(template))
    unknown = sorted(used - set(sections))
    if unknown:
        raise DatasheetError(f"the template has unknown placeholders: {', '.join(unknown)}")
    unused = sorted(set(sections) - used)
    if unused:
        raise DatasheetError(f"the template lacks placeholders: {', '.join(unused)}")
    return PLACEHOLDER.sub(lambda match: "\n".join(sections[match[1]]), template)


def build(options):
    main_run = read_run(options.runs, options.config, options.gds)
    core_run = read_run(options.core_runs, options.core_config, options.gds)
    runs = (main_run, core_run)
    pending = read_pending(options.pending)

    models = {corner: read_model(options.runs / "spec" / "model" / corner) for corner in CORNERS}

    try:
        found = budgets.read_budgets(options.budgets, options.budgets_log)
    except (budgets.BudgetError, offset.OffsetError, noise.NoiseError) as error:
        raise DatasheetError(f"budgets: {error}") from None

    try:
        commit = checkout([options.out])
    except LayoutError as error:
        raise DatasheetError(str(error)) from None

    locked = [spec for spec in main_run.specs if spec["name"] in main_run.locked]
    model_rows = [spec for spec in main_run.specs if spec["name"] == "model_ugf"]
    if len(model_rows) != 1 or "max" not in model_rows[0]:
        raise DatasheetError(f"{options.config}: no single model_ugf row with a greatest value")
    model_limit = model_rows[0]["max"]
    design = [spec for spec in main_run.specs if spec["name"] not in main_run.locked]
    core_corners = {value.corner for values in core_run.values.values() for value in values}
    design_lines = row_table(main_run, design, pending)
    design_lines += ["", f"From `{core_run.command}` (DRC, LVS and extraction of the drawn core "
                     f"at {', '.join(corner for corner in CORNERS if corner in core_corners)}):",
                     ""]
    design_lines += row_table(core_run, core_run.specs, pending)
    sections = {
        "generated": [generated_line(runs, options.budgets, commit)],
        "corners": corners_section(options.config),
        "sources": sources_section(runs),
        "specification": row_table(main_run, locked, pending),
        "design": design_lines,
        "open": open_section(options.pending),
        "characteristics": characteristics_section(main_run, options.runs / "spec"),
        "power_down": power_down_section(main_run, options.runs / "spec"),
        "start": start_section(main_run, options.runs / "spec"),
        "ranges": range_section(main_run, options.runs / "spec"),
        "switch_over": switch_over_section(main_run, options.runs / "spec"),
        "budgets": budgets_section(found),
        "model": model_section(models),
        "model_notes": model_notes(models, model_limit),
        "interface": interface_section(models[TYPICAL]["values"]),
        "example": example_section(),
    }
    return fill(read_text(options.template), sections)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m frostdrive.datasheet", description=__doc__)
    parser.add_argument("--runs", type=Path, default=Path("build/signoff/frost_drive"))
    parser.add_argument("--config", type=Path, default=Path("signoff/frost_drive.toml"))
    parser.add_argument("--core-runs", type=Path, default=Path("build/signoff/frost_drive_core"))
    parser.add_argument("--core-config", type=Path, default=Path("signoff/frost_drive_core.toml"))
    parser.add_argument("--gds", type=Path, default=Path("build/gds/frost_drive.gds"))
    parser.add_argument("--budgets", default="build/budgets", help="run folder of make budgets")
    parser.add_argument("--budgets-log", default="build/budgets.log")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--template", type=Path, default=Path("doc/datasheet.md.in"))
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet.md"))
    options = parser.parse_args(argv)
    try:
        text = build(options)
    except (DatasheetError, PlotError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    options.out.write_text(text)
    print(f"datasheet: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
