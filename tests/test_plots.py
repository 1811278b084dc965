"""Checks of the datasheet plots' readers on small tables (tests/cases/plots)."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from frostdrive.measure import MeasureError, unity_gain
from frostdrive.plots import (
    CORNERS,
    PlotError,
    interpolate,
    plot_noise,
    plot_wake,
    read_corners,
    read_loop,
    read_noise,
    read_offsets,
    read_printed,
    read_step,
    read_wake,
)

CASES = Path(__file__).resolve().parent / "cases" / "plots"
READERS = {"loop.txt": read_loop, "step.txt": read_step, "noise.txt": read_noise,
           "wake.txt": read_wake}


def copy_case(name, folder):
    return Path(shutil.copy(CASES / name, folder / name))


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
    assert interpolate(frequency, density, 1e5) == pytest.approx(2.5e-8)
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


def test_wake_pd_never_falls(tmp_path):
    path = copy_case("wake.txt", tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    for n in range(7, len(lines)):
        fields = lines[n].split()
        fields[5] = "3.3000000000e+00"
        lines[n] = " " + "  ".join(fields) + " \n"
    path.write_text("".join(lines))
    with pytest.raises(MeasureError, match="1 edges"):
        read_wake(path)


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
