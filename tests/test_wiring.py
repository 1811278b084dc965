"""Checks of the wiring sums on a small extracted netlist of known answer."""

import subprocess
import sys
from pathlib import Path

import pytest

from frostdrive.wiring import WiringError, value_of, wiring

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "wiring" / "extracted.spice"


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "frostdrive.wiring", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_sums_of_known_netlist():
    totals = wiring(CASE.read_text().splitlines(), "frost_drive")
    assert totals["n2"] == pytest.approx(7.0e-15)
    assert totals["out"] == pytest.approx(2e-15 + 0.25e-12 + 1e-13)
    assert totals["vss"] == pytest.approx(4.5e-15 + 0.25e-12)
    assert "a" not in totals


@pytest.mark.parametrize("text, farads", [("4.5e-15", 4.5e-15), ("2f", 2e-15), ("0.25p", 0.25e-12),
                                          ("1MEG", 1e6), ("3", 3.0)])
def test_values(text, farads):
    assert value_of(text) == pytest.approx(farads)


def test_command_prints_in_femtofarads():
    result = run(CASE, "--cell", "frost_drive", "--nets", "n2", "out")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["n2_wiring_ff = 7", "out_wiring_ff = 352"]


@pytest.mark.parametrize("body, message", [
    (".subckt frost_drive a b\nCw0 a b 2x\n.ends frost_drive\n", "cannot read the capacitance"),
    (".subckt frost_drive a b\nCw0 a b 2f\n", "has no .ends"),
    (".subckt nokit a b\nCw0 a b 2f\n.ends nokit\n", "no subcircuit frost_drive"),
    (".subckt frost_drive a b\nR0 a b 1k\n.ends frost_drive\n", "holds no capacitor"),
    (".subckt frost_drive a b\nCw0 a b\n.ends frost_drive\n", "no value"),
])
def test_garbled_netlists_fail(tmp_path, body, message):
    path = tmp_path / "garbled.spice"
    path.write_text(body)
    result = run(path, "--cell", "frost_drive", "--nets", "a")
    assert result.returncode != 0
    assert message in result.stderr
    with pytest.raises(WiringError):
        wiring(body.splitlines(), "frost_drive")


def test_missing_net_or_file_fails(tmp_path):
    result = run(CASE, "--cell", "frost_drive", "--nets", "n2", "n1")
    assert result.returncode != 0 and "no capacitor on n1" in result.stderr
    result = run(tmp_path / "none.spice", "--cell", "frost_drive", "--nets", "n2")
    assert result.returncode != 0
