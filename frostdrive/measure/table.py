"""Reader for the waveform tables that the benches write with ngspice wrdata."""

import math
import re
from pathlib import Path

import numpy as np

MIN_ROWS = 4
EXTENT_TOLERANCE = 1e-6

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    """A figure that cannot be measured from the record."""


class WaveformError(MeasureError):
    """A waveform table that is missing, garbled or cut short."""


def is_number(text):
    return NUMBER.fullmatch(text) is not None


def reaches(last, stop):
    return last >= stop - EXTENT_TOLERANCE * abs(stop)


class Table:
    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = names
        self.data = data
        self.scale_name = names[0]
        self.scale = data[:, 0]

    def __len__(self):
        return len(self.scale)

    def columns_of(self, name):
        return [i for i, each in enumerate(self.names) if each == name]

    def real(self, name):
        columns = self.columns_of(name)
        if not columns:
            raise WaveformError(f"{self.path}: no column named {name}")
        if len(columns) != 1:
            raise WaveformError(f"{self.path}: {name} is complex, a real vector was expected")
        return self.data[:, columns[0]]

    def complex(self, name):
        columns = self.columns_of(name)
        if not columns:
            raise WaveformError(f"{self.path}: no column named {name}")
        if len(columns) != 2:
            raise WaveformError(f"{self.path}: {name} is real, a complex vector was expected")
        return self.data[:, columns[0]] + 1j * self.data[:, columns[1]]

    def require_scale(self, name):
        if self.scale_name != name:
            raise WaveformError(f"{self.path}: the scale is {self.scale_name}, {name} was expected")

    def require_stop(self, stop):
        if not reaches(self.scale[-1], stop):
            raise WaveformError(
                f"{self.path}: the record stops at {self.scale_name} = {self.scale[-1]:g}, "
                f"short of {stop:g}; the run was cut short"
            )


def check_names(path, names):
    if any(is_number(name) for name in names):
        raise WaveformError(f"{path}: the first line is not a header of column names")

    # A complex vector is a real and an imaginary column side by side under one name.
    seen = {}
    for i, name in enumerate(names):
        seen.setdefault(name, []).append(i)
    for name, columns in seen.items():
        paired = len(columns) == 2 and columns[1] == columns[0] + 1
        if len(columns) > 1 and not paired:
            raise WaveformError(f"{path}: column {name} appears {len(columns)} times")
    if len(seen[names[0]]) != 1:
        raise WaveformError(f"{path}: the scale {names[0]} appears twice")


def parse_row(path, number, line, width):
    fields = line.split()
    if len(fields) != width:
        raise WaveformError(f"{path}: line {number} has {len(fields)} fields, the header has {width}")
    values = []
    for field in fields:
        if not is_number(field):
            raise WaveformError(f"{path}: line {number}: {field!r} is not a number")
        value = float(field)
        if not math.isfinite(value):
            raise WaveformError(f"{path}: line {number}: {field!r} is not finite")
        values.append(value)
    return values


def read_table(path, stop=None):
    """Read one wrdata table; with stop, also check that the scale reaches it."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot be read: {error}") from None

    if not text.strip():
        raise WaveformError(f"{path}: the file is empty")

    # ngspice ends every row with a newline, so a file without one was cut mid-row.
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: the last line is incomplete")

    # Header
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    names = lines[0][1].split()
    check_names(path, names)

    # Rows
    rows = [parse_row(path, number, line, len(names)) for number, line in lines[1:]]
    if len(rows) < MIN_ROWS:
        raise WaveformError(f"{path}: only {len(rows)} rows, at least {MIN_ROWS} are needed")
    data = np.array(rows, dtype=float)

    # Scale
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise WaveformError(f"{path}: the scale {names[0]} does not increase at data row {row}")

    table = Table(path, names, data)
    if stop is not None:
        table.require_stop(stop)
    return table


def printed_values(text, names):
    """Values that ngspice printed as "name = number" in a log, one for each of names."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)} printed as {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the log has no value for {', '.join(missing)}")
    return found

