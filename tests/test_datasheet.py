"""Checks of the datasheet's readers and tables on small inputs (tests/cases/datasheet)."""

import json
import math
import shutil
from pathlib import Path

import pytest

from frostdrive.datasheet import (
    POWER_DOWN,
    RANGES,
    STRETCH_NOTE,
    DatasheetError,
    Run,
    Value,
    engineering,
    example_section,
    fill,
    model_notes,
    power_down_section,
    range_section,
    read_model,
    open_section,
    read_pending,
    read_specs,
    read_values,
    row_table,
    span,
)
from frostdrive.model import network
from frostdrive.plots import PlotError

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")


def edited(folder, name, old, new):
    path = folder / name
    text = (CASES / name).read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def case_run(statuses=None):
    top, specs, locked = read_specs(CASES / "config.toml", root=CASES)
    statuses = statuses or {spec["name"]: "pass" for spec in specs}
    return Run("signoff run config.toml", top, locked, specs, read_values(CASES / "values.csv"),
               statuses, {})


# values.csv

def test_values_case():
    values = read_values(CASES / "values.csv")
    assert [value.value for value in values["ugf"]] == [5.64325, 4.05963]
    assert values["ugf"][0].netlist == "extracted"
    assert values["wide_metal_space"][0].netlist == "extracted"
    assert values["noise"][0].netlist == "schematic"
    assert values["wide_metal_space"][0].unit == ""

    offset = values["offset"][0]
    assert offset.corner == "tt"
    assert offset.place == "tt, 3sigma of 50 samples"
    load = values["ugf_load"][2]
    assert load.corner == "ss_hot"
    assert load.place == "ss_hot, cload=240p"


@pytest.mark.parametrize("old, new", [
    ("4.05963,MHz", "4.0.5963,MHz"),               # not a number
    ("4.05963,MHz", "nan,MHz"),
    ("row,where,value,unit,netlist", "row,where,value,netlist"),  # a column missing
    ("ss_hot,4.05963,MHz,configured", "ss_hot,4.05963,MHz"),       # a field missing
    ("ss_hot,4.05963,MHz,configured", "ss_hot,4.05963,MHz,configured,extra"),
    ("ss_hot,4.05963,MHz,configured", "ss_hot,4.05963,MHz,nokit"),  # unknown netlist
    ("ss_hot,4.05963", ",4.05963"),                # no place
])
def test_values_garbled(tmp_path, old, new):
    with pytest.raises(DatasheetError):
        read_values(edited(tmp_path, "values.csv", old, new))


def test_values_missing_or_empty(tmp_path):
    with pytest.raises(DatasheetError):
        read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("")
    with pytest.raises(DatasheetError):
        read_values(tmp_path / "values.csv")


# Rows and their table

def test_specs_case():
    _, specs, locked = read_specs(CASES / "config.toml", root=CASES)
    assert [spec["name"] for spec in specs] == ["ugf", "offset", "noise", "ugf_load",
                                                "wide_metal_space"]
    assert locked == {"ugf", "offset", "noise"}


def test_spec_without_about(tmp_path):
    shutil.copy(CASES / "limits.toml", tmp_path)
    config = edited(tmp_path, "config.toml",
                    'about = "Spaces beside wide lines below the rule"\n', "")
    with pytest.raises(DatasheetError):
        read_specs(config, root=tmp_path)


def test_missing_include(tmp_path):
    config = shutil.copy(CASES / "config.toml", tmp_path)
    with pytest.raises(DatasheetError):
        read_specs(Path(config), root=tmp_path)


def test_row_table():
    run = case_run()
    lines = row_table(run, run.specs, read_pending(CASES / "pending"))
    rows = {line.split(" | ")[0].lstrip("| "): line.split(" | ") for line in lines[2:]}
    ugf = rows["Loop-gain unity frequency, 200 pF load"]
    assert ugf[1:5] == ["at least 2.5 MHz", "4.060 MHz (ss_hot)", "5.643 MHz",
                        "5.643 MHz (tt)"]
    assert ugf[-1] == "met |"

    offset = rows["Input offset, mean and 3 sigma"]
    assert offset[1] == "at least -15, at most 15 mV"
    assert offset[3] == "mean 0.2146 mV"
    assert offset[5] == "schematic"

    assert rows["Input-referred noise at 100 kHz"][-1] == "met (stretch) |"
    load = rows["Loop-gain unity frequency, 160 and 240 pF load"]
    assert load[3] == "5.572 to 5.682 MHz"
    assert load[-1] == "pending: the load rows wait for the wider sweep |"
    assert rows["Spaces beside wide lines below the rule"][1:3] == ["at most 0", "0 (tt)"]


def test_row_table_missed():
    run = case_run({"ugf": "fail", "offset": "pass", "noise": "missed", "ugf_load": "pass",
                    "wide_metal_space": "pass"})
    lines = row_table(run, run.specs, {})
    assert lines[2].endswith("| missed |")
    assert lines[4].endswith("| missed (stretch) |")


def test_row_without_values():
    # signoff records no value for a row whose runs gave none
    run = case_run({"ugf": "fail", "offset": "pass", "noise": "pass", "ugf_load": "pass",
                    "wide_metal_space": "pass"})
    run.values["ugf"] = []
    lines = row_table(run, run.specs, {"ugf": "no figure at the cold corners"})
    assert lines[2] == ("| Loop-gain unity frequency, 200 pF load | at least 2.5 MHz | none recorded "
                        "| none recorded | none recorded | not recorded "
                        "| pending: no figure at the cold corners |")


def test_row_on_two_netlists(tmp_path):
    values = edited(tmp_path, "values.csv", "ss_hot,4.05963,MHz,configured",
                    "ss_hot,4.05963,MHz,schematic")
    run = case_run()
    run.values = read_values(values)
    with pytest.raises(DatasheetError):
        row_table(run, run.specs, {})


def test_stretch_note():
    match = STRETCH_NOTE.match("stretch row noise, met on the schematic: 22.74 nV/rtHz "
                               "(at most 40) at tt")
    assert (match["name"], match["status"]) == ("noise", "met")
    assert STRETCH_NOTE.match("stretch row psrr, missed: 30 dB (at least 40) at tt")["status"] \
        == "missed"
    assert STRETCH_NOTE.match("frost_drive_twin: simulated from the SPICE netlist") is None


def test_open_items(tmp_path):
    lines = open_section(CASES / "pending")
    assert lines[0] == "| Item | Why it is open |"
    assert lines[2] == "| frost_drive:spec:ugf_load | the load rows wait for the wider sweep |"
    assert len(lines) == 5
    empty = tmp_path / "pending"
    empty.write_text("")
    assert open_section(empty) == ["None: signoff/pending is empty."]
    with pytest.raises(PlotError):
        open_section(tmp_path / "missing")


def test_pending():
    pending = read_pending(CASES / "pending")
    assert pending == {"ugf_load": "the load rows wait for the wider sweep",
                       "datasheet": "the sheet is not built yet",
                       "frost_drive:goals:spec.wake_excursion": "goal of 20 mV missed"}


# Power-down and wake-up figures

WAKE_TIMES = {"tt": 230.0, "ss_hot": 270.0, "ss_cold": 250.0, "ff_hot": 200.0, "ff_cold": 210.0}
POWER_DOWN_ROWS = {"pd_droop": "pd.pd_droop_mv", "wake_time": "wake.wake_time_ns",
                   "powerup_pd_overshoot": "powerup.powerup_pd_overshoot_mv",
                   "m10_switch_drop": "switch.switch_drop_mv"}


def power_down_value(name, number):
    if name == "wake_time_ns":
        return WAKE_TIMES[CORNERS[number]]
    return 2.5 * (1 + number / 10)


def power_down_run(folder):
    """Logs of the pd, wake, powerup and switch benches at every corner, and a run with one
    row on each bench. The switch bench ran on the schematic."""
    for file, name, _, _ in POWER_DOWN:
        for number, corner in enumerate(CORNERS):
            path = folder / file.format(corner=corner)
            path.parent.mkdir(parents=True, exist_ok=True)
            with path.open("a") as log:
                log.write(f"{name} = {power_down_value(name, number):.10e}\n")

    specs, values = [], {}
    for row, figure in POWER_DOWN_ROWS.items():
        bench, _, name = figure.partition(".")
        specs.append({"name": row, "figure": figure, "about": row})
        netlist = "schematic" if bench == "switch" else "extracted"
        values[row] = [Value(corner, power_down_value(name, number), "", netlist)
                       for number, corner in enumerate(CORNERS)]
    return Run("signoff run config.toml", {}, set(), specs, values, {}, {})


def test_power_down_case(tmp_path):
    lines = power_down_section(power_down_run(tmp_path), tmp_path)
    assert lines[0] == ("From the pd, wake, powerup and switch benches of "
                        "`signoff run config.toml`, over the five corners:")
    assert len(lines) == 4 + len(POWER_DOWN)
    rows = {line.split(" | ")[0].lstrip("| "): line.split(" | ")[1:] for line in lines[4:]}

    wake = rows["Wake-up, pd falling to out within 1 mV of its held value"]
    assert wake == ["200.0 ns (ff_hot)", "230.0 ns", "270.0 ns (ss_hot)", "wake", "extracted |"]
    switch = rows["Drop across M10's source switch at 2 mA"]
    assert switch == ["2.500 mV (tt)", "2.500 mV", "3.500 mV (ff_cold)", "switch", "schematic |"]
    ibias = rows["Current into ibias with pd high, taken to vss"]
    assert ibias[3:] == ["pd", "extracted |"]


@pytest.mark.parametrize("damage, message", [
    ("missing", "no such file"),
    ("garbled", "not a number"),
    ("truncated", "0 times"),
])
def test_power_down_damaged_log(tmp_path, damage, message):
    run = power_down_run(tmp_path)
    path = tmp_path / "wake" / "ss_cold" / "post.log"
    lines = path.read_text().splitlines(keepends=True)
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text("".join(lines).replace("e+02", "x+02", 1))
    else:
        path.write_text("".join(lines[:-1]))
    with pytest.raises(DatasheetError, match=message):
        power_down_section(run, tmp_path)


def test_power_down_bench_without_row(tmp_path):
    run = power_down_run(tmp_path)
    run.specs = [spec for spec in run.specs if spec["name"] != "m10_switch_drop"]
    with pytest.raises(DatasheetError, match="no row on the switch bench"):
        power_down_section(run, tmp_path)


# Both ranges side by side

def range_run(folder):
    """Logs of every figure of the range table in both ranges at every corner; the 500 pF
    range reads twice the 200 pF range, plus the corner's number."""
    for bench, log, low, high, name, *_ in RANGES:
        for number, corner in enumerate(CORNERS):
            for params, value in ((low, 10.0 + number), (high, 20.0 + 2 * number)):
                run = "_".join([corner] + [f"{key}_{params[key]}" for key in sorted(params)])
                path = folder / bench / run / log
                path.parent.mkdir(parents=True, exist_ok=True)
                with path.open("a") as text:
                    text.write(f"{name} = {value:.10e}\n")
    benches = dict.fromkeys(bench for bench, *_ in RANGES)
    specs = [{"name": bench, "figure": f"{bench}.x", "about": bench} for bench in benches]
    values = {bench: [Value("tt", 1.0, "", "schematic" if bench == "stage3" else "extracted")]
              for bench in benches}
    return Run("signoff run config.toml", {}, set(), specs, values, {}, {})


def test_range_case(tmp_path):
    lines = range_section(range_run(tmp_path), tmp_path)
    assert len(lines) == 4 + len(RANGES)
    rows = {line.split(" | ")[0].lstrip("| "): line.split(" | ")[1:] for line in lines[4:]}
    assert rows["Phase margin"] == ["deg", "10.0 to 14.0 (10.0)", "20.0 to 28.0 (20.0)", "loop",
                                    "extracted |"]
    assert rows["Supply current at 3.3 V and 27 C"][1:3] == ["10 to 14 (10)", "20 to 28 (20)"]
    assert rows["Mirror gate-node pole"][3:] == ["stage3", "schematic |"]


def test_range_missing_run(tmp_path):
    run = range_run(tmp_path)
    shutil.rmtree(tmp_path / "wake" / "ff_cold_cload_500p_range_high_1")
    with pytest.raises(DatasheetError, match="0 run folders of ff_cold"):
        range_section(run, tmp_path)


# model.json

def test_model_case(tmp_path):
    data = read_model(CASES)
    assert data["figures"]["ugf_error_pct"] == pytest.approx(0.20517)
    figures = network.figures(data["values"])
    assert figures["ugf_mhz"] == pytest.approx(data["figures"]["model_ugf_mhz"], rel=1e-3)


@pytest.mark.parametrize("change", ["drop_figure", "drop_value", "text_figure", "not_json"])
def test_model_garbled(tmp_path, change):
    data = json.loads((CASES / "model.json").read_text())
    if change == "drop_figure":
        del data["figures"]["settle_fall_ns"]
    elif change == "drop_value":
        del data["values"]["cc1"]
    elif change == "text_figure":
        data["figures"]["model_pm_deg"] = "88.6"
    text = json.dumps(data)
    (tmp_path / "model.json").write_text(text[:-40] if change == "not_json" else text)
    with pytest.raises(DatasheetError):
        read_model(tmp_path)


def test_model_notes():
    data = read_model(CASES)
    models = {corner: data for corner in CORNERS}
    notes = " ".join(model_notes(models, 15))
    assert "within 0.21% of the transistors'" in notes
    assert "3.4 degrees above the transistors'" in notes
    assert "12 ns below the transistors'" in notes
    assert "90 ns below the transistors'" in notes


# Template and numbers

def test_fill():
    template = (CASES / "template.md.in").read_text()
    text = fill(template, {"generated": ["generated here"], "table": ["| a |", "| b |"]})
    assert text == "# Test sheet\n\ngenerated here\n\n| a |\n| b |\n"
    with pytest.raises(DatasheetError):
        fill(template, {"generated": ["x"]})
    with pytest.raises(DatasheetError):
        fill(template, {"generated": ["x"], "table": ["y"], "model": ["z"]})
    with pytest.raises(DatasheetError):
        fill(template + "@@@@\n", {"generated": ["x"], "table": ["y"]})


def test_numbers():
    assert engineering(164.076e-6, "S") == "164.1 uS"
    assert engineering(20136.8, "Ohm") == "20.14 kOhm"
    assert engineering(2e-10, "F") == "200 pF"
    assert engineering(1.43e-18, "F") == "0.00143 fF"
    assert span([12.2, 17.4], "%", 0) == "12 to 17%"
    assert span([2.84, 2.79], "degrees", 1) == "2.8 degrees"


def test_example():
    lines = example_section()
    code = "\n".join(lines[lines.index("```python") + 1:lines.index("```")])
    scope = {}
    exec(code.replace("network.figures(paper)", "result = network.figures(paper)"), scope)
    assert set(scope["paper"]) == set(network.REQUIRED)
    printed = lines[-2]
    assert f"'ugf_mhz': {scope['result']['ugf_mhz']:.4g}" in printed
    assert all(math.isfinite(value) for value in scope["result"].values())
