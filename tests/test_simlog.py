"""Checks of the sim-log reader and the load-sweep and crossings generators."""

import shutil
from pathlib import Path

import pytest

from frostdrive import crossings, load_sweep
from frostdrive.simlog import (
    SimLogError,
    load,
    parse_log,
    parse_verdict,
    read_configuration,
    spice_value,
)

CASES = Path(__file__).resolve().parent / "cases"
SWEEP = CASES / "sweep"
CROSSINGS = CASES / "crossings"


def copy_case(source, destination):
    shutil.copytree(source, destination)
    return destination


def replace_line(path, prefix, text):
    lines = path.read_text().splitlines()
    hits = [i for i, line in enumerate(lines) if line.startswith(prefix)]
    assert len(hits) == 1
    if text is None:
        del lines[hits[0]]
    else:
        lines[hits[0]] = text
    path.write_text("\n".join(lines) + "\n")


def sweep_args(folder, out):
    return ["--log", str(folder / "sim.log"), "--runs", str(folder),
            "--config", str(folder / "config.toml"), "--corners", "tt,ff_cold",
            "--loads", "50p,200p", "--command", "signoff sim config loop step", "--out", str(out)]


def crossing_args(folder, out):
    return ["--log", str(folder / "sim.log"), "--runs", str(folder),
            "--config", str(folder / "config.toml"), "--benches", "loop", "step",
            "--corners", "ff_hot_3v0,tt_cold_3v0", "--command", "signoff sim config loop step",
            "--out", str(out)]


# Values and lines

@pytest.mark.parametrize("text, value", [
    ("160p", 160e-12), ("1.0", 1.0), ("10meg", 10e6), ("2m", 2e-3), ("1e+30", 1e30),
    ("3.3", 3.3),
])
def test_spice_value(text, value):
    assert spice_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1.0x", "p160", "1..0"])
def test_spice_value_refuses_garbage(text):
    with pytest.raises(SimLogError):
        spice_value(text)


def test_verdict_counts():
    assert parse_verdict("row a, met on the schematic: 5 MHz (at least 2.5) at tt").outside == 0
    assert parse_verdict("row a, missed on the schematic: 1 dB (at least 10) at tt").outside == 1
    line = ("row a, missed on the schematic: 1 dB (at least 10) at tt; "
            "9 values from 1 to 20, 3 outside")
    assert parse_verdict(line).outside == 3


def test_verdict_not_measured_fails():
    with pytest.raises(SimLogError, match="not measured"):
        parse_verdict("row ugf, not measured: 1 of 1 runs gave no value: at tt")


def test_parse_log_known_answer():
    log = parse_log((SWEEP / "sim.log").read_text(), ("loop", "step"))
    assert len(log.figures) == 16
    runs = {run.label: figures for run, figures in log.figures.items()}
    assert runs["loop ff_cold cload=50p"]["gain_margin_db"] == pytest.approx(3.7033)
    assert runs["loop tt cload=200p vin=1.5"]["pm_deg"] == pytest.approx(84.982)
    assert log.verdicts["gain_margin_input"].outside == 4


@pytest.mark.parametrize("line", [
    "loop tt cload=50p: the post of bench loop exited with 1: post: loop: no crossing",
    "loop tt cload=50p: gain_db=nan, ugf_mhz=5.6",
    "loop tt cload=50p: gain_db=121.06 ugf_mhz=5.6",
    "loop tt cload=50p: gain_db=121.06, gain_db=121.06",
    "noise tt: vn_100k_nv=22.7",
    "something else entirely",
])
def test_parse_log_refuses_garbled_lines(line):
    text = (SWEEP / "sim.log").read_text().replace("Not a sign-off.", line + "\nNot a sign-off.")
    with pytest.raises(SimLogError):
        parse_log(text, ("loop", "step"))


def test_parse_log_refuses_a_cut_log():
    text = (SWEEP / "sim.log").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("Not a sign-off"))
    with pytest.raises(SimLogError, match="cut short"):
        parse_log(cut, ("loop", "step"))


def test_configuration_rows():
    configuration = read_configuration(CROSSINGS / "config.toml")
    rows = {row.name: row for row in configuration.rows}
    assert rows["gain_margin_load"].at == {"cload": ["160p", "240p"]}
    assert rows["gain_margin_input"].at == {"vin": ["1.0", "1.5"]}
    assert rows["settle_fall"].limit == "at most 800"
    assert rows["dc_gain_tt"].corners == ["tt"]
    assert set(configuration.corners) == {"ff_hot_3v0", "tt_cold_3v0"}


# Cross-checks against the configuration

def test_load_accepts_the_sweep_case():
    log, _, netlists = load(SWEEP / "sim.log", SWEEP, SWEEP / "config.toml", ("loop", "step"),
                            ["tt", "ff_cold"], {"cload": ["50p", "200p"]})
    assert netlists == {"loop": "schematic", "step": "schematic"}


def load_sweep_case(folder):
    return load(folder / "sim.log", folder, folder / "config.toml", ("loop", "step"),
                ["tt", "ff_cold"], {"cload": ["50p", "200p"]})


def test_load_refuses_a_missing_run(tmp_path):
    folder = copy_case(SWEEP, tmp_path / "case")
    replace_line(folder / "sim.log", "loop ff_cold cload=50p vin=1.5:", None)
    with pytest.raises(SimLogError, match="printed no figures"):
        load_sweep_case(folder)


def test_load_refuses_a_run_that_lacks_a_figure(tmp_path):
    folder = copy_case(SWEEP, tmp_path / "case")
    replace_line(folder / "sim.log", "step tt cload=50p:",
                 "step tt cload=50p: settle_rise_ns=220.84, settle_fall_ns=217.36")
    with pytest.raises(SimLogError, match="prints"):
        load_sweep_case(folder)


def test_load_refuses_a_verdict_that_disagrees(tmp_path):
    folder = copy_case(SWEEP, tmp_path / "case")
    replace_line(folder / "sim.log", "row gain_margin,",
                 "row gain_margin, met on the schematic: 3.7 dB (at least 10) at tt; 4 values")
    with pytest.raises(SimLogError, match="gain_margin"):
        load_sweep_case(folder)


def test_load_refuses_missing_values(tmp_path):
    folder = copy_case(SWEEP, tmp_path / "case")
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(SimLogError, match="values.csv"):
        load_sweep_case(folder)


# Generated files

def test_load_sweep_file(tmp_path):
    out = tmp_path / "load_sweep.md"
    assert load_sweep.main(sweep_args(SWEEP, out)) == 0
    text = out.read_text()
    assert "generated by `make load-sweep`" in text
    assert "the schematic (the block cells" in text
    assert "| 50 pF | 5.473 (outside) | 3.703 (outside) |" in text
    assert "| Gain margin | 50 pF | 1.5 V | ff_cold | 3.467 dB | at least 10 dB |" in text
    assert "| Loop-gain unity frequency | tt | 5.662 MHz |" in text


def test_load_sweep_fails_on_a_void_run(tmp_path, capsys):
    folder = copy_case(SWEEP, tmp_path / "case")
    replace_line(folder / "sim.log", "loop tt cload=200p:",
                 "loop tt cload=200p: the post of bench loop exited with 1")
    out = tmp_path / "load_sweep.md"
    assert load_sweep.main(sweep_args(folder, out)) == 1
    assert not out.exists()
    assert "exited with 1" in capsys.readouterr().err


def test_crossings_file(tmp_path):
    out = tmp_path / "crossings.md"
    assert crossings.main(crossing_args(CROSSINGS, out)) == 0
    text = out.read_text()
    assert "generated by `make crossings`" in text
    assert "| ff_hot_3v0 | fast | 3.0 V | 105 C | best-case |" in text
    assert "| tt_cold_3v0 | typical | 3.0 V | -40 C | typical |" in text
    assert ("| ugf_mhz | 5.037 (miss) | 6.959 | ugf: at least 2.5 MHz; ugf_high: at least 6 MHz |"
            in text)
    assert "| gain_db | 120.2 (outside, row at tt only) | 120.8 |" in text
    assert "| gain_margin_db, 160 pF | 15.54 | 15.32 | gain_margin_load: at least 10 dB |" in text
    assert "| ugf_high | ff_hot_3v0 | 5.037 MHz | at least 6 MHz |" in text


def test_crossings_fails_on_an_unknown_corner(tmp_path, capsys):
    out = tmp_path / "crossings.md"
    args = crossing_args(CROSSINGS, out)
    args[args.index("ff_hot_3v0,tt_cold_3v0")] = "ff_hot_3v0,nokit_corner"
    assert crossings.main(args) == 1
    assert not out.exists()
    assert "no corner" in capsys.readouterr().err
