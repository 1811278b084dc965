"""Figures and row verdicts printed by `signoff sim`, with the run folders behind them."""

import csv
import itertools
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
SPICE_VALUE = re.compile(rf"({NUMBER})(meg|[tgkmunpf])?", re.IGNORECASE)
RUN_LINE = re.compile(r"(?P<bench>[A-Za-z_]\w*) (?P<corner>[A-Za-z_]\w*)"
                      r"(?P<params>(?: [A-Za-z_]\w*=\S+)*): (?P<body>.*)")
FIGURE = re.compile(rf"(?P<name>[A-Za-z_]\w*)=(?P<value>{NUMBER})")
VERDICT = re.compile(r"row (?P<name>\w+), (?P<status>met|missed|not measured)\b(?P<rest>.*)")
NO_VALUE = re.compile(r": \d+ of \d+ runs gave no value")
# How signoff words a run that printed no figures: its post script or ngspice failed
VOID = re.compile(r"(the post of bench \w+ exited with \d+|ngspice): .*")
FOOTER = "Not a sign-off."
# signoff prints the first 30 figures of a run and counts the rest
MORE = re.compile(r"(?P<head>.*) and (?P<more>\d+) more")
PRINTED = re.compile(rf"^(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>{NUMBER})\s*$", re.MULTILINE)


class SimLogError(Exception):
    """A sim log, configuration or run folder that does not add up."""


def spice_value(text):
    """Value of a SPICE number with an optional scale suffix (160p, 1.0, 10meg)."""
    found = SPICE_VALUE.fullmatch(str(text).strip())
    if found is None:
        raise SimLogError(f"{text!r} is not a SPICE number")
    number, suffix = found.groups()
    return float(number) * (SUFFIXES[suffix.lower()] if suffix else 1.0)


def same_value(a, b):
    return math.isclose(spice_value(a), spice_value(b), rel_tol=1e-9, abs_tol=0.0)


@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    params: tuple = ()

    def param(self, name):
        return dict(self.params).get(name)

    @property
    def label(self):
        return " ".join([self.bench, self.corner] + [f"{k}={v}" for k, v in self.params])


@dataclass
class Verdict:
    name: str
    status: str
    line: str


@dataclass
class SimLog:
    figures: dict = field(default_factory=dict)
    verdicts: dict = field(default_factory=dict)
    voids: dict = field(default_factory=dict)
    more: dict = field(default_factory=dict)


def parse_figures(label, body):
    figures = {}
    for item in body.split(", "):
        found = FIGURE.fullmatch(item)
        if found is None:
            raise SimLogError(f"{label}: {body}")
        name, value = found["name"], float(found["value"])
        if name in figures:
            raise SimLogError(f"{label}: {name} is printed twice")
        figures[name] = value
    return figures


def parse_verdict(line, allow_void=False):
    """signoff's verdict on one row, kept as printed. A row that was not measured stops the
    reader, unless allow_void lets through the runs that gave no value."""
    found = VERDICT.fullmatch(line)
    if found is None:
        raise SimLogError(f"unparsed row line: {line}")
    if found["status"] == "not measured" and not (allow_void and NO_VALUE.match(found["rest"])):
        raise SimLogError(line)
    return Verdict(found["name"], found["status"], line)


def parse_log(text, benches, allow_void=False):
    """Runs and row verdicts from the standard output of one `signoff sim`. With allow_void, a
    run that printed no figures is kept with signoff's reason in voids."""
    log = SimLog()
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        if line.startswith("row "):
            verdict = parse_verdict(line, allow_void)
            if verdict.name in log.verdicts:
                raise SimLogError(f"row {verdict.name} is judged twice")
            log.verdicts[verdict.name] = verdict
            continue
        if line.startswith(FOOTER):
            ended = True
            continue

        found = RUN_LINE.fullmatch(line)
        if found is None or found["bench"] not in benches:
            raise SimLogError(f"line {number} is not a figure, row or footer line: {line}")
        params = tuple(tuple(item.split("=", 1)) for item in found["params"].split())
        run = Run(found["bench"], found["corner"], params)
        if run in log.figures or run in log.voids:
            raise SimLogError(f"{run.label} is printed twice")
        body = found["body"]
        if allow_void and VOID.fullmatch(body):
            log.voids[run] = body
            continue
        cut = MORE.fullmatch(body)
        if cut:
            body = cut["head"]
            log.more[run] = int(cut["more"])
        log.figures[run] = parse_figures(run.label, body)

    # signoff ends with its footer; a log without one was cut short.
    if not ended:
        raise SimLogError("the log has no closing line; the run was cut short")
    if not log.figures:
        raise SimLogError("the log holds no figures")
    return log


@dataclass(eq=False)
class Row:
    name: str
    bench: str
    figure: str
    unit: str = ""
    about: str = ""
    at: dict = field(default_factory=dict)
    corners: list = None


@dataclass
class Configuration:
    rows: list
    corners: dict


def as_list(value):
    return list(value) if isinstance(value, list) else [value]


def read_configuration(path, root="."):
    """Rows and corners of a configuration and of every file that it includes."""
    root = Path(root)
    rows, corners, seen = [], {}, set()

    def visit(file):
        file = Path(file)
        if file.resolve() in seen:
            raise SimLogError(f"{file} is included twice")
        seen.add(file.resolve())
        try:
            data = tomllib.loads(file.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SimLogError(f"{file}: {error}") from None

        for include in as_list(data.get("include", [])):
            visit(root / include)
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        for spec in data.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            at = {key: [str(value) for value in as_list(values)]
                  for key, values in spec.get("at", {}).items()}
            rows.append(Row(spec["name"], bench, figure, spec.get("unit", ""),
                            spec.get("about", ""), at, spec.get("corners")))

    visit(path)
    return Configuration(rows, corners)


def applies(row, run, swept):
    """Whether signoff judges row on run, where swept holds the values of --at."""
    if row.bench != run.bench:
        return False
    params = dict(run.params)
    if set(params) != set(row.at) | set(swept):
        return False
    for key, value in params.items():
        allowed = swept[key] if key in swept else row.at[key]
        if not any(same_value(value, each) for each in allowed):
            return False
    return True


def expected_params(rows, swept):
    """Parameter sets at which signoff runs a bench with these rows, --at included."""
    sets = set()
    for row in rows or [Row("", "", "")]:
        grid = {key: values for key, values in row.at.items() if key not in swept}
        grid.update(swept)
        keys = sorted(grid)
        for values in itertools.product(*(grid[key] for key in keys)):
            sets.add(tuple((key, spice_value(value)) for key, value in zip(keys, values)))
    return sets


def check_runs(log, configuration, benches, corners, swept):
    """Every expected run is printed with the same figures as the others of its bench."""
    for bench in benches:
        rows = [row for row in configuration.rows if row.bench == bench]
        wanted = {(corner, params) for corner in corners
                  for params in expected_params(rows, swept)}
        runs = [run for run in log.figures if run.bench == bench]
        if not runs:
            raise SimLogError(f"no run of {bench} printed figures")
        found = {(run.corner, tuple(sorted((k, spice_value(v)) for k, v in run.params)))
                 for run in runs + [run for run in log.voids if run.bench == bench]}
        missing = wanted - found
        extra = found - wanted
        if missing:
            corner, params = sorted(missing)[0]
            raise SimLogError(f"{bench} printed no figures at {corner} {dict(params)} "
                              f"({len(missing)} runs missing)")
        if extra:
            corner, params = sorted(extra)[0]
            raise SimLogError(f"{bench} printed figures at {corner} {dict(params)}, "
                              "which no row asks for")

        names = [list(log.figures[run]) for run in runs]
        for run, each in zip(runs, names):
            if each != names[0]:
                raise SimLogError(f"{run.label} prints {', '.join(each)}; "
                                  f"the other runs print {', '.join(names[0])}")
        for row in rows:
            if row.figure not in names[0]:
                raise SimLogError(f"row {row.name}: {bench} prints no {row.figure}")


def check_judged(log, configuration, benches):
    """signoff printed a verdict for every row of these benches, and for no other row."""
    names = [row.name for row in configuration.rows if row.bench in benches]
    for name in log.verdicts:
        if name not in names:
            raise SimLogError(f"signoff judged row {name}, which is not a row of these benches")
    for name in names:
        if name not in log.verdicts:
            raise SimLogError(f"signoff printed no verdict for row {name}")


def read_netlists(folder, configuration, benches):
    """Netlist kind (schematic, ...) of each bench, from the run folder's values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with path.open(newline="") as file:
            records = list(csv.DictReader(file))
    except OSError as error:
        raise SimLogError(f"{path}: {error}") from None
    if not records or "netlist" not in records[0] or "row" not in records[0]:
        raise SimLogError(f"{path}: no row and netlist columns")

    bench_of = {row.name: row.bench for row in configuration.rows}
    netlists = {bench: set() for bench in benches}
    for record in records:
        bench = bench_of.get(record["row"])
        if bench in netlists and record["netlist"]:
            netlists[bench].add(record["netlist"])
    for bench, kinds in netlists.items():
        if not kinds:
            raise SimLogError(f"{path}: no netlist is recorded for bench {bench}")
    return {bench: ", ".join(sorted(kinds)) for bench, kinds in netlists.items()}


def run_folder(spec, bench, corner, params):
    """The one run folder of bench at corner with exactly these parameters, named as signoff
    names them (tt_cload_500p_range_high_1), with values compared as numbers."""
    keys = sorted(params)
    pattern = re.compile(re.escape(corner) + "".join(rf"_{re.escape(key)}_([^_]+)" for key in keys))
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise SimLogError(f"{folder}: no such folder")

    found = []
    for child in folder.iterdir():
        match = pattern.fullmatch(child.name)
        try:
            if match and all(same_value(text, params[key])
                             for text, key in zip(match.groups(), keys)):
                found.append(child)
        except SimLogError:
            continue
    if len(found) != 1:
        wanted = " ".join(f"{key}={params[key]}" for key in keys)
        raise SimLogError(f"{folder}: {len(found)} run folders of {corner} {wanted}, "
                          "one is expected")
    return found[0]


def complete(log, folder):
    """Figures that the log counts but does not print, from each run's own logs. The log's
    figures stand as printed."""
    for run, count in log.more.items():
        path = run_folder(Path(folder) / "spec", run.bench, run.corner, dict(run.params))
        found = {}
        for name in ("run.log", "post.log"):
            try:
                text = (path / name).read_text()
            except FileNotFoundError:
                continue
            except OSError as error:
                raise SimLogError(f"{path / name}: {error}") from None
            found.update({hit["name"]: float(hit["value"]) for hit in PRINTED.finditer(text)})
        figures = log.figures[run]
        for name in figures:
            if name not in found:
                raise SimLogError(f"{run.label}: the log prints {name}, which {path} "
                                  "does not hold")
        extra = {name: value for name, value in found.items() if name not in figures}
        if len(extra) != count:
            raise SimLogError(f"{run.label}: the log counts {count} more figures, {path} "
                              f"holds {len(extra)}")
        figures.update(extra)


def load(log_path, folder, configuration_path, benches, corners, swept=None, root=".",
         allow_void=False):
    """Read one sim log with its configuration and run folders; return the log, the
    configuration and the netlists."""
    swept = swept or {}
    try:
        text = Path(log_path).read_text()
    except OSError as error:
        raise SimLogError(f"{log_path}: {error}") from None
    configuration = read_configuration(configuration_path, root)
    unknown = [corner for corner in corners if corner not in configuration.corners]
    if unknown:
        raise SimLogError(f"{configuration_path} has no corner {unknown[0]}")
    log = parse_log(text, benches, allow_void)
    complete(log, folder)
    check_runs(log, configuration, benches, corners, swept)
    check_judged(log, configuration, benches)
    netlists = read_netlists(folder, configuration, benches)
    return log, configuration, netlists


def describe_netlist(kind):
    if kind == "schematic":
        return "the schematic (the block cells, and the twin with estimated wire loads)"
    if kind == "configured":
        return "the extracted core (build/gds/frost_drive.gds, capacitance only)"
    return f"the {kind} netlist"


def number(value):
    return f"{value:.4g}"
