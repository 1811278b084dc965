"""Checks of the plain deck's reader: which method found the operating point, and its figures."""

from pathlib import Path

import numpy as np
import pytest

from frostdrive.measure import MeasureError, measure_plain, op_method, read_table
from frostdrive.measure.plain import GMIN, NEWTON, SOURCE, TRANSIENT

CASES = Path(__file__).resolve().parent / "cases" / "plain"


def case(name):
    return (CASES / name).read_text()


def three_pole_loop(path, dc_gain=1e6, ugf=5e6, pole=100e6):
    frequency = np.logspace(-2, 10, 481)
    loop = dc_gain / (1 + 1j * frequency * dc_gain / ugf) / (1 + 1j * frequency / pole) ** 2
    lines = ["frequency loop loop"]
    lines += [f"{f:.10e} {z.real:.10e} {z.imag:.10e}" for f, z in zip(frequency, loop)]
    path.write_text("\n".join(lines) + "\n")
    return read_table(path)


def test_gmin_stepping_is_found():
    assert op_method(case("gmin_pd_low.log")) == GMIN


def test_fallback_is_found():
    assert op_method(case("fallback_pd_high.log")) == TRANSIENT


def test_newton_without_notes():
    text = "\n".join(line for line in case("gmin_pd_low.log").splitlines() if "gmin" not in line)
    assert op_method(text) == NEWTON


def test_source_stepping_is_found():
    text = case("gmin_pd_low.log").replace(
        "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed",
        "Note: Starting source stepping\nNote: Source stepping completed")
    assert op_method(text) == SOURCE


def test_stepping_without_an_end_fails():
    text = case("gmin_pd_low.log").replace("Note: Dynamic gmin stepping completed\n", "")
    with pytest.raises(MeasureError, match="neither completes nor falls back"):
        op_method(text)


def test_pd_low_figures(tmp_path):
    figures = measure_plain(case("gmin_pd_low.log"), three_pole_loop(tmp_path / "loop.txt"))
    assert figures["op_method"] == GMIN
    assert figures["plain_op_mv"] == pytest.approx(0.1499954, rel=1e-5)
    assert figures["plain_ugf_mhz"] == pytest.approx(5.0, rel=1e-2)
    assert "plain_op_pd_ua" not in figures


def test_loop_without_unity_keeps_the_op_figure(tmp_path):
    # an output stage that never starts: the loop gain never reaches unity
    figures = measure_plain(case("gmin_pd_low.log"), three_pole_loop(tmp_path / "loop.txt", dc_gain=0.5))
    assert figures["plain_op_mv"] == pytest.approx(0.1499954, rel=1e-5)
    assert "plain_ugf_mhz" not in figures and "plain_pm_deg" not in figures


def test_loop_without_a_crossing_fails(tmp_path):
    # gain above unity to the end of the sweep: a fault of the table, not a stage that never starts
    table = three_pole_loop(tmp_path / "loop.txt", dc_gain=1e6, ugf=1e15, pole=1e15)
    with pytest.raises(MeasureError):
        measure_plain(case("gmin_pd_low.log"), table)


def test_pd_high_figures(tmp_path):
    figures = measure_plain(case("gmin_pd_high.log"), three_pole_loop(tmp_path / "loop.txt"))
    assert figures["plain_op_pd_ua"] == pytest.approx(4.0391747604e-3)
    assert "plain_op_mv" not in figures and "plain_ugf_mhz" not in figures


def test_fallback_gives_no_row_figure(tmp_path):
    figures = measure_plain(case("fallback_pd_high.log"), three_pole_loop(tmp_path / "loop.txt"))
    assert figures == {"op_method": TRANSIENT}


def test_missing_value_fails(tmp_path):
    text = "\n".join(line for line in case("gmin_pd_low.log").splitlines() if "op_vdd_v" not in line)
    with pytest.raises(MeasureError, match="op_vdd_v"):
        measure_plain(text, three_pole_loop(tmp_path / "loop.txt"))


def test_garbled_value_fails(tmp_path):
    text = case("gmin_pd_low.log").replace("op_out_v = 1.2501499954e+00", "op_out_v = 1.25O1e+00")
    with pytest.raises(MeasureError, match="op_out_v"):
        measure_plain(text, three_pole_loop(tmp_path / "loop.txt"))
