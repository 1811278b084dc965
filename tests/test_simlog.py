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


SWEEP_LOADS = ["50p", "200p", "500p"]


def sweep_args(folder, out):
    return ["--log", str(folder / "sim.log"), "--runs", str(folder),
            "--config", str(folder / "config.toml"), "--corners", "tt,ff_cold",
            "--loads", ",".join(SWEEP_LOADS), "--command", "signoff sim config loop step",
            "--out", str(out)]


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


def test_verdict_as_printed():
    verdict = parse_verdict("row a, met on the schematic: 5 MHz (at least 2.5) at tt")
    assert (verdict.name, verdict.status) == ("a", "met")
    line = ("row a, missed on the schematic: 1 dB (at least 10) at tt; "
            "9 values from 1 to 20, 3 outside")
    assert parse_verdict(line).line == line
    with pytest.raises(SimLogError, match="unparsed"):
        parse_verdict("row a, passed: 5 MHz at tt")


def test_verdict_not_measured_fails():
    with pytest.raises(SimLogError, match="not measured"):
        parse_verdict("row ugf, not measured: 1 of 1 runs gave no value: at tt")


def test_parse_log_known_answer():
    log = parse_log((SWEEP / "sim.log").read_text(), ("loop", "step"))
    assert len(log.figures) == 36
    runs = {run.label: figures for run, figures in log.figures.items()}
    assert runs["loop ff_cold cload=50p"]["gain_margin_db"] == pytest.approx(3.7033)
    assert runs["loop ff_cold cload=50p range_high=1"]["gain_margin_db"] == pytest.approx(8.122)
    assert runs["loop tt cload=200p vin=1.5"]["pm_deg"] == pytest.approx(84.982)
    assert log.verdicts["gain_margin_input"].status == "missed"
    assert log.verdicts["range_ugf"].status == "met"
    assert log.verdicts["range_gain_margin"].line.endswith("8.122 to 17.896, 1 outside")


def test_parse_log_refuses_a_row_judged_twice():
    text = (SWEEP / "sim.log").read_text()
    line = next(line for line in text.splitlines() if line.startswith("row ugf,"))
    with pytest.raises(SimLogError, match="judged twice"):
        parse_log(text.replace(line, line + "\n" + line), ("loop", "step"))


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
    assert rows["settle_fall"].unit == "ns"
    assert rows["dc_gain_tt"].corners == ["tt"]
    assert set(configuration.corners) == {"ff_hot_3v0", "tt_cold_3v0"}


# Runs and verdicts against the configuration

def test_load_accepts_the_sweep_case():
    log, _, netlists = load(SWEEP / "sim.log", SWEEP, SWEEP / "config.toml", ("loop", "step"),
                            ["tt", "ff_cold"], {"cload": SWEEP_LOADS})
    assert netlists == {"loop": "configured", "step": "configured"}


def load_sweep_case(folder):
    return load(folder / "sim.log", folder, folder / "config.toml", ("loop", "step"),
                ["tt", "ff_cold"], {"cload": SWEEP_LOADS})


@pytest.mark.parametrize("prefix, text, message", [
    ("loop ff_cold cload=50p vin=1.5:", None, "printed no figures"),
    ("step tt cload=50p:", "step tt cload=50p: settle_rise_ns=220.84, settle_fall_ns=217.36",
     "prints"),
    ("row gain_margin,", None, "no verdict for row gain_margin"),
    ("row gain_margin,", "row gain_margin_fast, missed: 3.7 dB (at least 10) at tt; 6 values",
     "judged row gain_margin_fast"),
])
def test_load_refuses_a_damaged_log(tmp_path, prefix, text, message):
    folder = copy_case(SWEEP, tmp_path / "case")
    replace_line(folder / "sim.log", prefix, text)
    with pytest.raises(SimLogError, match=message):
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
    assert "the extracted core (build/gds" in text
    assert "run in both ranges from 50 to 500 pF" in text
    assert "(outside)" not in text

    # Both ranges of one figure, each with its rows and signoff's verdict as printed
    gain_margin = text.split("### Gain margin (dB)")[1].split("###")[0]
    low, high = gain_margin.split("500 pF range. The sign-off judges row range_gain_margin")
    assert ("200 pF range. The sign-off judges row gain_margin at 200 pF, and the log of this "
            "sweep reads:") in low
    assert ("    row gain_margin, missed: 3.7033 dB (at least 10) at ff_cold cload=50p; "
            "6 values from 3.7033 to 24.182, 2 outside\n") in low
    assert "| 50 pF | 5.473 | 3.703 |" in low
    assert " at 400, 500 and 600 pF, and the log of this sweep reads:" in high
    assert "| 50 pF | 10.85 | 8.122 |" in high
    assert "| 500 pF | 17.9 | 15.07 |" in high
    assert "The sign-off judges row range_settle_fall at 500 pF" in text

    # A figure that no row judges stands alone
    f180 = text.split("### Frequency where the phase reaches -180 deg (MHz)")[1].split("###")[0]
    assert "row" not in f180
    assert "| 50 pF | 47.74 | 53.65 |" in f180

    # The input rows, and the lowest loop figures at each load
    inputs = text.split("## Input level")[1].split("## Choosing the range")[0]
    assert "The sign-off judges row gain_margin_input at these inputs" in inputs
    assert "    row gain_margin_input, missed: 3.4675 dB" in inputs
    choice = text.split("## Choosing the range")[1]
    low, high = choice.split("500 pF range.")
    assert "| 50 pF | 5.58 | 101 | 3.467 |" in low
    assert "| 500 pF | 4.701 | 53.88 | 23.27 |" in low
    assert "| 200 pF | 6.203 | 92.75 | 11.96 |" in high

    # Worst corners, the lower value picked once from each side
    low = text.split("| Figure, 200 pF range at 200 pF |")[1].split("\n\n")[0]
    high = text.split("| Figure, 500 pF range at 500 pF |")[1].split("\n\n")[0]
    assert "| Loop-gain unity frequency | tt | 5.662 MHz |" in low
    assert "| Gain margin | ff_cold | 15.51 dB |" in low
    assert "| Loop-gain unity frequency | tt | 5.541 MHz |" in high
    assert "| Settling to 1%, falling 0.5 V step | tt | 412.9 ns |" in high
    assert "| Phase margin | ff_cold | 72.64 deg |" in high


def test_load_sweep_quotes_a_missed_row(tmp_path, capsys):
    folder = copy_case(SWEEP, tmp_path / "case")
    line = ("row range_phase_margin, missed: 54.9 deg (at least 55) at tt cload=200p "
            "range_high=1; 6 values from 54.9 to 104.2, 1 outside")
    replace_line(folder / "sim.log", "row range_phase_margin,", line)
    out = tmp_path / "load_sweep.md"
    assert load_sweep.main(sweep_args(folder, out)) == 0
    phase_margin = out.read_text().split("### Phase margin (deg)")[1].split("###")[0]
    assert f"    {line}\n" in phase_margin.split("500 pF range.")[1]
    assert "5 of 9 rows missed" in capsys.readouterr().out


def refused_sweep(folder, capsys):
    """The error of a load sweep that must write nothing."""
    out = folder.parent / "load_sweep.md"
    assert load_sweep.main(sweep_args(folder, out)) == 1
    assert not out.exists()
    return capsys.readouterr().err


def test_load_sweep_fails_without_a_range_run(tmp_path, capsys):
    folder = copy_case(SWEEP, tmp_path / "case")
    replace_line(folder / "sim.log", "loop ff_cold cload=200p range_high=1:", None)
    assert "loop printed no figures at ff_cold" in refused_sweep(folder, capsys)


def test_load_sweep_fails_without_range_rows(tmp_path, capsys):
    # Without the rows of the 500 pF range, signoff runs no range_high=1 and nothing is judged.
    folder = copy_case(SWEEP, tmp_path / "case")
    config = folder / "config.toml"
    config.write_text(config.read_text().split('[[spec]]\nname = "range_ugf"')[0])
    log = folder / "sim.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if "range_high=1" not in line and not line.startswith("row range_")))
    assert "no run of the 500 pF range" in refused_sweep(folder, capsys)


VOID_STEP = ("step ff_cold cload=50p range_high=1: the post of bench step exited with 1: post: "
             "step: the output has not settled; see build/step/post.log")
VOID_VERDICT = ("row range_settle_fall, not measured: 1 of 6 runs gave no value: at ff_cold "
                "cload=50p range_high=1, the post of bench step exited with 1")


def void_case(tmp_path):
    """The sweep case with one step run of the 500 pF range that gave no figures."""
    folder = copy_case(SWEEP, tmp_path / "case")
    replace_line(folder / "sim.log", "step ff_cold cload=50p range_high=1:", VOID_STEP)
    replace_line(folder / "sim.log", "row range_settle_fall,", VOID_VERDICT)
    return folder


def test_verdict_not_measured_for_runs_without_figures():
    verdict = parse_verdict(VOID_VERDICT, allow_void=True)
    assert (verdict.status, verdict.line) == ("not measured", VOID_VERDICT)
    with pytest.raises(SimLogError, match="not measured"):
        parse_verdict("row ugf, not measured: the bench is missing", allow_void=True)


def test_load_keeps_a_void_run_only_when_allowed(tmp_path):
    folder = void_case(tmp_path)
    args = (folder / "sim.log", folder, folder / "config.toml", ("loop", "step"),
            ["tt", "ff_cold"], {"cload": SWEEP_LOADS})
    with pytest.raises(SimLogError):
        load(*args)
    log, _, _ = load(*args, allow_void=True)
    assert [run.label for run in log.voids] == ["step ff_cold cload=50p range_high=1"]


def test_load_sweep_records_a_void_run(tmp_path):
    folder = void_case(tmp_path)
    out = tmp_path / "load_sweep.md"
    assert load_sweep.main(sweep_args(folder, out)) == 0
    text = out.read_text()
    assert "| 50 pF | 231.2 | no value |" in text
    assert ("| step | 500 pF range | 50 pF | 1.25 V | ff_cold | the output has not settled |"
            in text)
    assert f"    {VOID_VERDICT}\n" in text


def test_load_sweep_fails_on_a_garbled_run(tmp_path, capsys):
    folder = copy_case(SWEEP, tmp_path / "case")
    replace_line(folder / "sim.log", "loop tt cload=200p:", "loop tt cload=200p: the loop failed")
    assert "the loop failed" in refused_sweep(folder, capsys)


def test_crossings_file(tmp_path):
    out = tmp_path / "crossings.md"
    assert crossings.main(crossing_args(CROSSINGS, out)) == 0
    text = out.read_text()
    assert "generated by `make crossings`" in text
    assert "| ff_hot_3v0 | fast | 3.0 V | 105 C | best-case |" in text
    assert "| tt_cold_3v0 | typical | 3.0 V | -40 C | typical |" in text
    assert "| ugf_mhz | 5.037 | 6.959 | ugf, ugf_high |" in text
    assert "| gain_db | 120.2 | 120.8 | dc_gain_tt (tt only) |" in text
    assert "| gain_margin_db, 160 pF | 15.54 | 15.32 | gain_margin_load |" in text
    assert "(miss" not in text and "(outside" not in text

    # signoff's verdicts below each bench, and the missed ones once more at the end
    step = text.split("## Step bench")[1].split("## Missed rows")[0]
    assert ("    row settle_fall, met on the schematic: 359.2 ns (at most 800) at ff_hot_3v0; "
            "2 values from 324.19 to 359.2\n") in step
    missed = text.split("## Missed rows")[1]
    assert ("    row ugf_high, missed on the schematic: 5.0375 MHz (at least 6) at ff_hot_3v0; "
            "2 values from 5.0375 to 6.9588, 1 outside\n") in missed
    assert "row ugf," not in missed
    assert ("Row dc_gain_tt (DC gain at typical) is judged at tt only in the sign-off, so its "
            "miss here gates nothing.") in missed


def test_crossings_without_a_miss(tmp_path):
    folder = copy_case(CROSSINGS, tmp_path / "case")
    log = folder / "sim.log"
    for name in ("ugf_high", "dc_gain_tt"):
        line = next(line for line in log.read_text().splitlines()
                    if line.startswith(f"row {name},"))
        replace_line(log, f"row {name},", line.replace("missed", "met").split(", 1 outside")[0])
    out = tmp_path / "crossings.md"
    assert crossings.main(crossing_args(folder, out)) == 0
    assert "Every verdict that signoff printed for these crossings is met." in out.read_text()


def test_crossings_fails_on_an_unknown_corner(tmp_path, capsys):
    out = tmp_path / "crossings.md"
    args = crossing_args(CROSSINGS, out)
    args[args.index("ff_hot_3v0,tt_cold_3v0")] = "ff_hot_3v0,nokit_corner"
    assert crossings.main(args) == 1
    assert not out.exists()
    assert "no corner" in capsys.readouterr().err


def test_crossing_labels():
    high = (("cload", "400p"), ("range_high", "1"))
    assert crossings.run_suffix(high) == "500 pF range, 400 pF"
    assert crossings.run_suffix((("range_high", "0"),)) == "200 pF range"
    assert crossings.run_suffix((("cload", "160p"), ("vin", "1.0"))) == "160 pF, input 1.0 V"

    # The 500 pF range after every run of the 200 pF range
    variants = [(("vin", "1.0"),), high, (("cload", "240p"),), ()]
    assert sorted(variants, key=crossings.variant_order) == [
        (), (("cload", "240p"),), (("vin", "1.0"),), high]


# Runs whose figures the log cuts short

CUT_RUN = "loop tt cload=200p: gain_db=121.06, ugf_mhz=5.662, pm_deg=84.482 and 2 more"
CUT_LOG = ("gain_db = 121.06\nugf_mhz = 5.662\npm_deg = 84.482\nf180_mhz = 33.098\n"
           "gain_margin_db = 17.696\n")


def cut_case(tmp_path, post):
    folder = copy_case(SWEEP, tmp_path / "case")
    replace_line(folder / "sim.log", "loop tt cload=200p:", CUT_RUN)
    run = folder / "spec" / "loop" / "tt_cload_200p"
    run.mkdir(parents=True)
    (run / "post.log").write_text(post)
    return folder


def cut_load(folder):
    return load(folder / "sim.log", folder, folder / "config.toml", ("loop", "step"),
                ["tt", "ff_cold"], {"cload": SWEEP_LOADS})


def test_load_completes_a_cut_run_from_its_folder(tmp_path):
    log, _, _ = cut_load(cut_case(tmp_path, CUT_LOG))
    figures = [figures for run, figures in log.figures.items() if run.label == "loop tt cload=200p"]
    assert figures == [{"gain_db": 121.06, "ugf_mhz": 5.662, "pm_deg": 84.482, "f180_mhz": 33.098,
                        "gain_margin_db": 17.696}]


def test_load_keeps_the_printed_figures_of_a_cut_run(tmp_path):
    log, _, _ = cut_load(cut_case(tmp_path, CUT_LOG.replace("ugf_mhz = 5.662", "ugf_mhz = 5.66")))
    figures = [figures for run, figures in log.figures.items() if run.label == "loop tt cload=200p"]
    assert figures[0]["ugf_mhz"] == 5.662


@pytest.mark.parametrize("post, message", [
    (CUT_LOG.replace("gain_margin_db = 17.696\n", ""), "counts 2 more figures"),
    ("", "prints gain_db, which .* does not hold"),
])
def test_load_refuses_a_cut_run_that_its_folder_does_not_complete(tmp_path, post, message):
    with pytest.raises(SimLogError, match=message):
        cut_load(cut_case(tmp_path, post))
