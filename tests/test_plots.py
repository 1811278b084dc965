"""Checks of the datasheet plots' readers on small tables, and of the generator on a made-up
run folder built from them (tests/cases/plots)."""

import csv
import hashlib
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from frostdrive import plots
from frostdrive.measure import MeasureError, unity_gain
from frostdrive.plots import (
    CORNERS,
    PlotError,
    gather,
    main,
    plot_noise,
    plot_wake,
    read_corners,
    read_loop,
    read_noise,
    read_offsets,
    read_printed,
    read_range_loops,
    read_step,
    read_wake,
    read_wake_long,
    read_wake_moved,
)

CASES = Path(__file__).resolve().parent / "cases" / "plots"
READERS = {"loop.txt": read_loop, "step.txt": read_step, "noise.txt": read_noise,
           "wake.txt": read_wake, "wake_long.txt": read_wake_long,
           "wake_moved.txt": read_wake_moved}


def copy_case(name, folder):
    return Path(shutil.copy(CASES / name, folder / name))


def halve_loop(path):
    """Rewrite a loop table with half the gain, which halves a one-pole unity frequency."""
    lines = path.read_text().splitlines(keepends=True)
    for n in range(1, len(lines)):
        frequency, real, imaginary = (float(field) for field in lines[n].split())
        lines[n] = f" {frequency:.10e}  {real / 2:.10e}  {imaginary / 2:.10e} \n"
    path.write_text("".join(lines))


# Known values

def test_loop_case():
    frequency, gain = read_loop(CASES / "loop.txt")
    assert len(frequency) == 13
    assert frequency[0] == pytest.approx(1e-2)
    assert gain[2] == pytest.approx(5e4 - 5e4j)

    # One pole at 1 Hz under a gain of 1e5
    ugf, margin = unity_gain(frequency, gain)
    assert ugf == pytest.approx(1e5, rel=1e-3)
    assert margin == pytest.approx(90, abs=0.1)


def test_step_case():
    windows = read_step(CASES / "step.txt")
    time, source, output = windows["rising"]
    assert time[0] == 0
    assert time[-1] == pytest.approx(2e-6)
    assert np.interp(1.5e-6 - 1.0001e-6, time, output) == pytest.approx(1.4)

    time, source, output = windows["falling"]
    assert source[-1] == pytest.approx(1.0)
    assert np.interp(3.5e-6 - 3.0001e-6, time, output) == pytest.approx(1.1)


def test_noise_case():
    frequency, density = read_noise(CASES / "noise.txt")
    assert np.interp(1e5, frequency, density) == pytest.approx(2.5e-8)
    assert density[-1] == pytest.approx(7e-8)


def test_wake_case():
    time, pd, output, n1 = read_wake(CASES / "wake.txt")

    # pd falls from 105 us, so its 1% point is 0.1 ns later
    assert time[0] == pytest.approx(-0.2e-6)
    assert time[-1] == pytest.approx(1e-6)
    assert pd[0] == pytest.approx(3.3)
    assert pd[-1] == pytest.approx(0.0)

    # The 1.25 V buffer, against its level and n1's before pd rose
    assert output[0] == pytest.approx(-4e-3)
    assert n1[0] == pytest.approx(-80e-3)
    assert np.interp(0.2e-6 - 0.0001e-6, time, output) == pytest.approx(6e-3)
    assert np.interp(0.2e-6 - 0.0001e-6, time, n1) == pytest.approx(2e-3)
    assert output[-1] == pytest.approx(0.0, abs=1e-12)
    assert n1[-1] == pytest.approx(0.0, abs=1e-12)


def hold_pd_high(path, first_row, column):
    """Rewrite a case table so that pd stays high from a given data row on."""
    lines = path.read_text().splitlines(keepends=True)
    for n in range(first_row, len(lines)):
        fields = lines[n].split()
        fields[column] = "3.3000000000e+00"
        lines[n] = " " + "  ".join(fields) + " \n"
    path.write_text("".join(lines))


def test_wake_corners(tmp_path):
    for corner in CORNERS:
        folder = tmp_path / "wake" / corner
        folder.mkdir(parents=True)
        copy_case("wake.txt", folder)
    wakes = read_corners(tmp_path, "wake", read_wake)
    assert list(wakes) == list(CORNERS)

    (tmp_path / "wake" / "ff_cold" / "wake.txt").unlink()
    with pytest.raises(MeasureError, match="ff_cold/wake.txt: no such file"):
        read_corners(tmp_path, "wake", read_wake)


def test_wake_long_case():
    time, output, n1, n2 = read_wake_long(CASES / "wake_long.txt")

    # pd falls from 20.005 ms, so its 1% point is 0.1 ns later
    assert time[0] == pytest.approx(-0.2e-6)
    assert time[-1] == pytest.approx(1.5e-6)

    # Against 1.25 V and n1's 0.672 V before pd rose
    assert output[0] == pytest.approx(-5e-3)
    assert n1[0] == pytest.approx(-110e-3)
    assert np.interp(0.3e-6 - 0.0001e-6, time, output) == pytest.approx(-40e-3)
    assert np.interp(0.3e-6 - 0.0001e-6, time, n1) == pytest.approx(28e-3)
    assert n2[0] == pytest.approx(0.0)
    assert n2[-1] == pytest.approx(0.676)


def test_wake_moved_case():
    buffers = read_wake_moved(CASES / "wake_moved.txt")
    assert list(buffers) == ["fall", "rise"]
    at = 0.5e-6 - 0.0001e-6

    # Moved from 1.5 to 1.0 V, n1 against its 0.642 V before pd rose
    time, output, n1, n2 = buffers["fall"]
    assert time[0] == pytest.approx(-0.2e-6)
    assert output[0] == pytest.approx(0.496)
    assert np.interp(at, time, output) == pytest.approx(-80e-3)
    assert np.interp(0.3e-6 - 0.0001e-6, time, n1) == pytest.approx(0.198)
    assert np.interp(at, time, n2) == pytest.approx(0.8)

    # Moved from 1.0 to 1.5 V, n1 against 0.702 V
    time, output, n1, n2 = buffers["rise"]
    assert output[0] == pytest.approx(-0.504)
    assert np.interp(at, time, output) == pytest.approx(-10e-3)
    assert n1[0] == pytest.approx(-80e-3)
    assert n2[-1] == pytest.approx(0.676)


@pytest.mark.parametrize("case, first_row, column, reader", [
    ("wake.txt", 7, 5, read_wake),
    ("wake_long.txt", 4, 1, read_wake_long),
])
def test_pd_never_falls(tmp_path, case, first_row, column, reader):
    path = copy_case(case, tmp_path)
    hold_pd_high(path, first_row, column)
    with pytest.raises(MeasureError, match=f"{case}: pd has 1 edges"):
        reader(path)


def test_wake_moved_without_n2(tmp_path):
    path = copy_case("wake_moved.txt", tmp_path)
    rows = [line.split() for line in path.read_text().splitlines()]
    column = rows[0].index("v(xfall.n2)")
    path.write_text("".join(" " + "  ".join(row[:column] + row[column + 1:]) + " \n"
                            for row in rows))
    with pytest.raises(MeasureError, match=r"wake_moved.txt: no column named v\(xfall.n2\)"):
        read_wake_moved(path)


# Damaged tables

@pytest.mark.parametrize("name", sorted(READERS))
def test_cut_mid_row(tmp_path, name):
    path = copy_case(name, tmp_path)
    path.write_text(path.read_text()[:-12])
    with pytest.raises(MeasureError, match="incomplete"):
        READERS[name](path)


@pytest.mark.parametrize("name", sorted(READERS))
def test_cut_at_a_row(tmp_path, name):
    path = copy_case(name, tmp_path)
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(MeasureError, match="cut short"):
        READERS[name](path)


@pytest.mark.parametrize("name", sorted(READERS))
def test_garbled_number(tmp_path, name):
    path = copy_case(name, tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    lines[3] = lines[3].replace("e", "x", 1)
    path.write_text("".join(lines))
    with pytest.raises(MeasureError, match="not a number"):
        READERS[name](path)


def test_wrong_column(tmp_path):
    path = copy_case("noise.txt", tmp_path)
    path.write_text(path.read_text().replace("inoise_spectrum", "onoise_spectrum"))
    with pytest.raises(MeasureError, match="no column named inoise_spectrum"):
        read_noise(path)


# Run logs and samples

def write_sample(folder, number, text):
    sample = folder / f"tt_sample_{number}"
    sample.mkdir()
    (sample / "run.log").write_text(text)


def test_offsets(tmp_path):
    for number, value in ((1, "-1.5e+00"), (2, "2.0e+00"), (3, "5.0e-01")):
        write_sample(tmp_path, number, f"No. of Data Rows : 1\nvos_mv = {value}\n")
    assert list(read_offsets(tmp_path, "tt", 3)) == [-1.5, 2.0, 0.5]
    with pytest.raises(PlotError, match=r"missing \[4\]"):
        read_offsets(tmp_path, "tt", 4)


def test_printed_once(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("psrr_10k_db         =  1.061665e+02\n")
    assert read_printed(path, "psrr_10k_db") == pytest.approx(106.1665)
    path.write_text("psrr_10k_db = 1.0e+02\npsrr_10k_db = 1.1e+02\n")
    with pytest.raises(PlotError, match="2 times"):
        read_printed(path, "psrr_10k_db")
    path.write_text("psrr_10k_db = nan\n")
    with pytest.raises(PlotError, match="not a number"):
        read_printed(path, "psrr_10k_db")


# One drawing

def test_noise_png(tmp_path):
    frequency, density = read_noise(CASES / "noise.txt")
    path = tmp_path / "noise.png"
    plot_noise(frequency, density, 25.0, path, "test footnote", "Generated by a test")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert b"tEXtComment\x00Generated by a test" in data


def test_wake_png(tmp_path):
    wake = read_wake(CASES / "wake.txt")
    path = tmp_path / "wake.png"
    plot_wake({corner: wake for corner in CORNERS}, {corner: corner for corner in CORNERS}, path,
              "test footnote", "Generated by a test")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert b"tEXtComment\x00Generated by a test" in data


# Made-up run folder

OFFSETS = (-1.5, 2.0, 0.5)
OFFSET_BOUNDS = ("-4.75", "5.08")
SWEEP_CORNERS = ("tt", "ff_cold")
NETLIST = "* The cells of bench loop\n.subckt frost_drive vdd vss\n.ends\n"


def write_deck(folder, params):
    lines = ["frost-drive loop gain", ".param vdd=3.3"]
    lines += [f".param {key}={value}" for key, value in params]
    lines += [".param cload=200p vin=1.25 range_high=0", "CL out 0 {cload}", ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text(NETLIST)


def write_sweep(sweep):
    """Load-sweep folders at 500 pF, the 200 pF range's table at half the sign-off's gain."""
    for corner in SWEEP_CORNERS:
        for suffix, params in (("_cload_500p", [("cload", "500p")]),
                               ("_cload_500p_vin_1.0", [("cload", "500p"), ("vin", "1.0")]),
                               ("_cload_500p_range_high_1",
                                [("cload", "500p"), ("range_high", "1")])):
            folder = sweep / "spec" / "loop" / f"{corner}{suffix}"
            folder.mkdir(parents=True)
            copy_case("loop.txt", folder)
            write_deck(folder, params)
        halve_loop(sweep / "spec" / "loop" / f"{corner}_cload_500p" / "loop.txt")


def write_run(runs, config, gds):
    spec = runs / "spec"

    # Tables at every corner
    for bench in ("loop", "step", "wake", "wake_long", "wake_moved"):
        for corner in CORNERS:
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            copy_case(f"{bench}.txt", folder)

    # The 500 pF range at 500 pF
    for corner in CORNERS:
        folder = spec / "loop" / f"{corner}_cload_500p_range_high_1"
        folder.mkdir(parents=True)
        copy_case("loop.txt", folder)
        write_deck(folder, [("cload", "500p"), ("range_high", "1")])

    # Typical-only tables with the figures that their runs print
    for bench, printed in (("noise", "vn_100k_nv = 2.5e+01"), ("psrr", "psrr_10k_db = 1.0e+02")):
        folder = spec / bench / "tt"
        folder.mkdir(parents=True)
        copy_case(f"{bench}.txt", folder)
        (folder / "run.log").write_text(f"No. of Data Rows : 1\n{printed}\n")

    # Offset samples and the 3 sigma row as signoff records it
    for number, value in enumerate(OFFSETS, 1):
        sample = spec / "offset" / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(f"vos_mv = {value!r}\n")
    where = f"tt, 3sigma of {len(OFFSETS)} samples"

    rows = [("ugf", "tt", "5.0", "MHz", "configured"),
            ("settling", "tt", "400", "ns", "configured"),
            ("offset", where, OFFSET_BOUNDS[1], "mV", "schematic"),
            ("offset", where, OFFSET_BOUNDS[0], "mV", "schematic"),
            ("noise", "tt", "25.0", "nV/rtHz", "configured"),
            ("psrr", "tt", "100.0", "dB", "configured"),
            ("wake_time", "tt", "350", "ns", "configured"),
            ("wake_long_time", "tt", "500", "ns", "configured"),
            ("wake_moved_time", "tt", "700", "ns", "configured")]
    with (spec / "values.csv").open("w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(("row", "where", "value", "unit", "netlist"))
        writer.writerows(rows)

    inputs = {str(path): hashlib.sha256(path.read_bytes()).hexdigest() for path in (config, gds)}
    (runs / "report.json").write_text(json.dumps({"name": config.stem, "inputs": inputs}))


@pytest.fixture
def run(tmp_path):
    runs, gds = tmp_path / "runs", tmp_path / "frost_drive.gds"
    gds.write_bytes(b"made-up layout")
    write_run(runs, CASES / "config.toml", gds)
    write_sweep(tmp_path / "sweep")
    return runs, CASES / "config.toml", gds


def test_range_loops(run, tmp_path):
    runs, _, _ = run
    curves = read_range_loops(runs / "spec", tmp_path / "sweep" / "spec", SWEEP_CORNERS)
    assert list(curves) == list(SWEEP_CORNERS)

    # The sign-off's table for the 500 pF range, the sweep's halved one for the 200 pF range
    high, _ = unity_gain(*curves["ff_cold"][1])
    low, _ = unity_gain(*curves["ff_cold"][0])
    assert high == pytest.approx(1e5, rel=1e-3)
    assert low == pytest.approx(5e4, rel=1e-3)


def test_range_loops_without_the_sweep(run, tmp_path):
    runs, _, _ = run
    shutil.rmtree(tmp_path / "sweep" / "spec" / "loop" / "ff_cold_cload_500p")
    with pytest.raises(PlotError, match="0 run folders of ff_cold cload=500p,"):
        read_range_loops(runs / "spec", tmp_path / "sweep" / "spec", SWEEP_CORNERS)


def test_range_loops_without_the_range(run, tmp_path):
    runs, _, _ = run
    shutil.rmtree(runs / "spec" / "loop" / "tt_cload_500p_range_high_1")
    with pytest.raises(PlotError, match="0 run folders of tt cload=500p range_high=1"):
        read_range_loops(runs / "spec", tmp_path / "sweep" / "spec", SWEEP_CORNERS)


@pytest.mark.parametrize("name, old, new, message", [
    ("cells.spice", "vdd vss", "vdd vss pd", "is not the netlist of"),
    ("run.sp", "CL out 0 {cload}", "CL out 0 {cload*2}", "in more than the load and range"),
])
def test_range_loops_from_another_checkout(run, tmp_path, name, old, new, message):
    runs, _, _ = run
    path = tmp_path / "sweep" / "spec" / "loop" / "ff_cold_cload_500p" / name
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(PlotError, match=message):
        read_range_loops(runs / "spec", tmp_path / "sweep" / "spec", SWEEP_CORNERS)


def test_gather(run):
    data = gather(*run)
    assert list(data["wake_long"]) == list(CORNERS)
    assert list(data["wake_moved"]["ss_cold"]) == ["fall", "rise"]
    assert data["sources"]["wake_long"] == "extracted layout (capacitance only)"
    assert data["sources"]["wake_moved"] == "extracted layout (capacitance only)"
    assert data["labels"]["ff_cold"] == "ff_cold (3.6 V, -40 C)"
    corner, offsets, low, high = data["offset"]
    assert (corner, list(offsets)) == ("tt", list(OFFSETS))
    assert (low, high) == (-4.75, 5.08)


def test_gather_offset_not_a_number(run):
    runs, _, _ = run
    values = runs / "spec" / "values.csv"
    values.write_text(values.read_text().replace(OFFSET_BOUNDS[0], "low"))
    with pytest.raises(PlotError, match="offset value is not a number"):
        gather(*run)


def test_gather_missing_corner(run):
    runs, _, _ = run
    (runs / "spec" / "wake_moved" / "ss_hot" / "wake_moved.txt").unlink()
    with pytest.raises(MeasureError, match="ss_hot/wake_moved.txt: no such file"):
        gather(*run)


def test_gather_without_netlist(run):
    runs, _, _ = run
    values = runs / "spec" / "values.csv"
    lines = values.read_text().splitlines(keepends=True)
    values.write_text("".join(line for line in lines if not line.startswith("wake_long_time,")))
    with pytest.raises(PlotError, match="no netlist is recorded for bench wake_long"):
        gather(*run)


def test_main(run, tmp_path, monkeypatch, capsys):
    # The scratch run has no git tree of its own and no real GDS, so we stand in for both.
    drawn = []
    monkeypatch.setattr(plots, "checkout", lambda outputs: "0123abc")
    monkeypatch.setattr(plots, "draw_layout", lambda gds, out, footnote, comment: drawn.append(out))

    runs, config, gds = run
    out, layout = tmp_path / "plots", tmp_path / "layout.png"
    assert main(["--runs", str(runs), "--config", str(config), "--gds", str(gds),
                 "--out", str(out), "--layout", str(layout), "--sweep", str(tmp_path / "sweep"),
                 "--sweep-corners", ",".join(SWEEP_CORNERS)]) == 0
    assert drawn == [layout]
    assert sorted(path.name for path in out.iterdir()) == [
        "loop_gain.png", "noise.png", "offset.png", "psrr.png", "range_loop.png", "start.png",
        "step.png", "wake.png"]
    assert b"tEXtComment\x00Generated by frostdrive/plots.py" in (out / "start.png").read_bytes()
    assert b"tEXtComment\x00Generated by frostdrive/plots.py" in (
        out / "range_loop.png").read_bytes()
    assert "psrr, wake and start in" in capsys.readouterr().out


def test_main_refuses_an_unknown_sweep_corner(run, tmp_path, capsys):
    runs, config, gds = run
    out = tmp_path / "plots"
    assert main(["--runs", str(runs), "--config", str(config), "--gds", str(gds),
                 "--out", str(out), "--layout", str(tmp_path / "layout.png"),
                 "--sweep", str(tmp_path / "sweep"), "--sweep-corners", "tt,ff_warm"]) == 1
    assert not out.exists()
    assert "no corner ff_warm" in capsys.readouterr().err
