"""Checks of layout/check_rules.py on small layouts of known answer (tests/cases/rule_layouts.py)."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from cases import rule_layouts as cases

ROOT = Path(__file__).resolve().parents[1]
METALS = list(cases.METALS)
NAMES = ["lu_b_max_um"] + [f"{m}_wide_violations" for m in METALS] + ["wide_space_violations"]


def check(*arguments):
    return subprocess.run(
        [sys.executable, str(ROOT / "layout" / "check_rules.py"), *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )


def figures(*arguments):
    run = check(*arguments)
    assert run.returncode == 0, run.stderr
    result = {}
    for line in run.stdout.splitlines():
        name, equals, value = line.split(" ", 2)
        assert equals == "="
        result[name] = float(value)
    assert list(result) == NAMES
    return result


def fails(*arguments, message):
    run = check(*arguments)
    assert run.returncode != 0
    assert message in run.stderr
    assert run.stdout == ""


# LU.b

@pytest.mark.parametrize("dx, dy", [(12, 9), (20, 15)])
def test_lu_b_diagonal(tmp_path, dx, dy):
    # Euclidean: square sizing would give max(dx, dy), 12 or 20
    lu = figures(cases.lu_diagonal(tmp_path, dx, dy))["lu_b_max_um"]
    assert lu == pytest.approx(math.hypot(dx, dy), abs=0.01)


@pytest.mark.parametrize("gap", [11, 21])
def test_lu_b_beside(tmp_path, gap):
    assert figures(cases.lu_beside(tmp_path, gap))["lu_b_max_um"] == pytest.approx(gap + 4, abs=0.01)


def test_lu_b_butted_tie(tmp_path):
    assert figures(cases.lu_butted(tmp_path))["lu_b_max_um"] == pytest.approx(29, abs=0.01)


def test_lu_b_ring_tie(tmp_path):
    assert figures(cases.lu_ring(tmp_path))["lu_b_max_um"] == pytest.approx(28, abs=0.01)


def test_lu_b_wells(tmp_path):
    assert figures(cases.lu_wells(tmp_path))["lu_b_max_um"] == pytest.approx(15, abs=0.01)


def test_lu_b_hierarchy(tmp_path):
    assert figures(cases.lu_hierarchy(tmp_path))["lu_b_max_um"] == pytest.approx(15, abs=0.01)


def test_lu_b_no_tie(tmp_path):
    fails(cases.lu_no_tie(tmp_path), message="no substrate tie")


def test_no_n_plus(tmp_path):
    path = cases.wide_pair(tmp_path, "metal1", 1.0, 0.5, 5)
    assert figures(path)["lu_b_max_um"] == 0


# Wide-metal space

@pytest.mark.parametrize("metal", METALS)
def test_wide_at_and_below_space(tmp_path, metal):
    width, space = cases.WIDE[metal]
    run = 60 if metal == "topmetal2" else 2
    at = figures(cases.wide_pair(tmp_path, metal, width, space, run))
    below = figures(cases.wide_pair(tmp_path, metal, width, round(space - 0.02, 3), run))
    assert at["wide_space_violations"] == 0
    assert below[f"{metal}_wide_violations"] == 1
    assert below["wide_space_violations"] == 1


@pytest.mark.parametrize("metal, width, space, run, count", [
    ("metal1", 1.0, 0.2, 0.9, 0),      # run under 1 um
    ("metal1", 1.0, 0.2, 1.0, 0),      # a run of 1 um is not above 1 um
    ("metal1", 1.0, 0.2, 1.1, 1),
    ("metal1", 0.3, 0.2, 5, 0),        # 0.3 um is not wider than 0.3 um
    ("metal1", 0.31, 0.2, 5, 1),
    ("metal2", 0.39, 0.2, 5, 0),       # 0.39 um is not wider than 0.39 um
    ("metal2", 0.4, 0.2, 5, 1),
    ("metal2", 0.5, 0.22, 0.9, 0),
    ("topmetal2", 6.0, 4.98, 50, 0),   # a run of 50 um is not above 50 um
    ("topmetal2", 6.0, 4.98, 51, 1),
    ("topmetal2", 5.0, 4.98, 60, 0),   # 5 um is not wider than 5 um
])
def test_wide_thresholds(tmp_path, metal, width, space, run, count):
    result = figures(cases.wide_pair(tmp_path, metal, width, space, run))
    assert result[f"{metal}_wide_violations"] == count


@pytest.mark.parametrize("metal", ["metal1", "metal4"])
@pytest.mark.parametrize("space, run, count", [
    (0.6, 12, 0),
    (0.58, 12, 1),
    (0.58, 9, 0),   # run under 10 um: only the 0.22 or 0.24 um rule applies
    (0.2, 12, 2),   # breaks both rules, one count each
])
def test_wide_ten_micron_rule(tmp_path, metal, space, run, count):
    path = cases.wide_pair(tmp_path, metal, 12.0, space, run, length=15, neighbour=1.0)
    assert figures(path)[f"{metal}_wide_violations"] == count


def test_wide_ten_micron_narrow_line(tmp_path):
    # 10 um is not wider than 10 um; 0.5 um passes the 0.22 um rule
    assert figures(cases.wide_pair(tmp_path, "metal1", 10.0, 0.5, 12))["metal1_wide_violations"] == 0


@pytest.mark.parametrize("notch, count", [(0.22, 0), (0.2, 1)])
def test_wide_notch(tmp_path, notch, count):
    # Both walls of the notch are wide: one pair, counted once
    assert figures(cases.wide_notch(tmp_path, notch))["metal1_wide_violations"] == count


# Failures

def test_missing_file(tmp_path):
    fails(tmp_path / "none.gds", message="no GDS file")


def test_unreadable_file(tmp_path):
    path = tmp_path / "junk.gds"
    path.write_text("not a layout\n")
    fails(path, message="cannot read")


@pytest.mark.parametrize("layer, name", [((1, 0), "Activ"), ((14, 0), "pSD"), ((8, 0), "Metal1")])
def test_missing_layer(tmp_path, layer, name):
    fails(cases.missing_layer(tmp_path, layer), message=f"layer {name}")


def test_top_cell(tmp_path):
    path = cases.two_tops(tmp_path)
    fails(path, message="2 top cells")
    assert figures(path, "--cell", "frost_drive")["lu_b_max_um"] == pytest.approx(10, abs=0.01)
    fails(path, "--cell", "other", message="no cell other")


# Ports of the extracted netlist against the layout's labels

def test_ports_labelled(tmp_path):
    gds = cases.labelled(tmp_path, ["vdd", "vss", "out"])
    netlist = cases.subcircuit(tmp_path, ["vdd", "vss", "out"])
    assert figures(gds, "--netlist", netlist)["lu_b_max_um"] == pytest.approx(math.hypot(8, 1), abs=0.01)


def test_port_without_label_fails(tmp_path):
    gds = cases.labelled(tmp_path, ["vdd", "vss"])
    netlist = cases.subcircuit(tmp_path, ["vdd", "vss", "out"])
    fails(gds, "--netlist", netlist, message="no label in the layout: out")


def test_netlist_missing_or_without_cell_fails(tmp_path):
    gds = cases.labelled(tmp_path, ["vdd"])
    fails(gds, "--netlist", tmp_path / "none.spice", message="no netlist")
    other = cases.subcircuit(tmp_path, ["vdd"], cell="nokit_cell")
    fails(gds, "--netlist", other, message="no subcircuit frost_drive")
