"""Checks of the loop model against ngspice on the same network, and against equation (1)."""

import math
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

from frostdrive.measure import MeasureError, read_table, unity_gain  # noqa: E402
from frostdrive.model import bench, blocks, network  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
DECK = CASES / "network.sp"
VALUES = CASES / "values.toml"
PARAMS_DECK = CASES / "params.sp"
OUTPUT_CELL = ROOT / "cells" / "frost_drive_output.sp"

SPICE_STOP_HZ = 1e11
CURVE_STOP_HZ = 1e9
CURVE_FLOOR = 0.01
LIMITS = {"magnitude": 0.01, "phase_deg": 1.0, "ugf": 0.01, "pm_deg": 1.0}

CAPACITANCES = ("cc1", "cc2", "cl")
TRANSCONDUCTANCES = ("gm1", "gm2", "gmv", "gm7", "gm9", "gm10")
PARASITICS = ("c_n1", "c_n2", "c_fol", "c_join", "c_g8", "c_out")

# Equation (1) drops terms of order (rv + rc) / (rc A2), 1.2 % of the curve at 60 dB
# a stage, so the limit runs at 80 dB.
LIMIT_GAIN_DB = 80.0
LIMIT_SWEEP = np.logspace(-9, 11, 20 * 100 + 1)


def value_sets():
    sets = tomllib.loads(VALUES.read_text())
    for name, values in sets.items():
        base = values.pop("based_on", None)
        if base is not None:
            sets[name] = {**sets[base], **values}
    return sets


SETS = value_sets()


# ngspice on the same network

def spice_deck(values):
    lines = DECK.read_text().splitlines()
    every = {name: 0.0 for name in network.BRIDGES} | network.checked(values)
    params = [f".param {name}={value!r}" for name, value in every.items()]
    return "\n".join([lines[0], *params, *lines[1:], ""])


def simulate(folder, values):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = folder / "network.sp"
    deck.write_text(spice_deck(values))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    log = run.stdout + run.stderr
    assert run.returncode == 0 and "error" not in log.lower(), log
    table = read_table(folder / "loop.txt", stop=SPICE_STOP_HZ)
    table.require_scale("frequency")
    return table.scale, table.complex("loop")


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    found = {}

    def record(name):
        if name not in found:
            found[name] = simulate(tmp_path_factory.mktemp(name), SETS[name])
        return found[name]

    return record


# Comparison with tolerances

def deviations(values, frequency, reference):
    """Worst mismatch of the model's curve, unity frequency and margin against a reference."""
    ugf, margin = unity_gain(frequency, reference)
    shown = (frequency <= 10 * ugf) | ((np.abs(reference) > CURVE_FLOOR) & (frequency <= CURVE_STOP_HZ))

    gain = network.loop_gain(values, frequency)
    ratio = gain[shown] / reference[shown]
    model_ugf, model_margin = unity_gain(frequency, gain)
    return {
        "magnitude": float(np.max(np.abs(np.abs(ratio) - 1))),
        "phase_deg": float(np.max(np.abs(np.degrees(np.angle(ratio))))),
        "ugf": abs(model_ugf / ugf - 1),
        "pm_deg": abs(model_margin - margin),
    }


def outside(deviation):
    return [name for name, limit in LIMITS.items() if deviation[name] > limit]


# Model against ngspice

@pytest.mark.parametrize("name", list(SETS))
def test_model_against_spice(records, name):
    values = SETS[name]
    frequency, reference = records(name)
    deviation = deviations(values, frequency, reference)
    assert not outside(deviation), deviation

    # the figures that the model bench reports
    figures = network.figures(values)
    ugf, margin = unity_gain(frequency, reference)
    assert figures["ugf_mhz"] * 1e6 == pytest.approx(ugf, rel=LIMITS["ugf"])
    assert figures["pm_deg"] == pytest.approx(margin, abs=LIMITS["pm_deg"])
    assert figures["gain_db"] == pytest.approx(20 * math.log10(abs(reference[0])), abs=0.01)


def test_doublet_below_unity():
    def under_unity(values):
        ugf = 2 * math.pi * network.figures(values)["ugf_mhz"] * 1e6
        poles = np.abs(network.poles(values))
        zeros = np.abs(network.zeros(values))
        return poles[(poles > poles.min()) & (poles < ugf)], zeros[zeros < ugf]

    poles, zeros = under_unity(SETS["doublet"])
    assert poles.size == 1 and zeros.size == 1
    assert 1 < zeros[0] / poles[0] < 3

    # none at the design
    poles, zeros = under_unity(SETS["typical"])
    assert poles.size == 0 and zeros.size == 0


# Faults that the comparison must catch

def assert_caught(records, name, factor):
    values = SETS["exaggerated"]
    frequency, reference = records("exaggerated")
    assert not outside(deviations(values, frequency, reference))

    changed = dict(values, **{name: factor * values[name]})
    try:
        deviation = deviations(changed, frequency, reference)
    except MeasureError:
        return
    assert outside(deviation), f"{name} times {factor} passes: {deviation}"


@pytest.mark.parametrize("name", [name for name in SETS["exaggerated"]
                                  if name in CAPACITANCES or name.startswith("c_")])
def test_doubled_capacitance_is_caught(records, name):
    assert_caught(records, name, 2.0)


@pytest.mark.parametrize("name", TRANSCONDUCTANCES)
def test_flipped_transconductance_is_caught(records, name):
    assert_caught(records, name, -1.0)


def test_every_capacitance_is_exercised():
    values = SETS["exaggerated"]
    every = set(CAPACITANCES) | set(PARASITICS) | set(network.BRIDGES)
    assert {name for name in every if values.get(name, 0.0) > 0} == every


# Equation (1) of the paper

def limit_values(values, gain_db=LIMIT_GAIN_DB, **changes):
    """Parasitics, bridges and the pull-down at zero, a lossless follower and gain_db a stage."""
    stage = 10 ** (gain_db / 20)
    gm3 = values["gm9"] * values["gm7"] / values["go_g8"]
    limit = {name: value for name, value in values.items() if name not in network.BRIDGES}
    limit.update({name: 0.0 for name in PARASITICS})
    limit.update(gm10=0.0, gmv=1 / values["rv"], go1=values["gm1"] / stage,
                 go2=values["gm2"] / stage, go3=gm3 / stage)
    limit.update(changes)
    return limit


def equation_one_roots(values):
    """DC gain, dominant pole, other poles and zeros of equation (1), the roots in rad/s."""
    v = values
    gm3 = v["gm9"] * v["gm7"] / v["go_g8"]
    gain = (v["gm1"] / v["go1"]) * (v["gm2"] / v["go2"]) * (gm3 / v["go3"])
    dominant = -1 / ((1 / v["go1"]) * (v["gm2"] / v["go2"]) * (gm3 / v["go3"]) * v["cc1"])
    rv, rc, cc1, cc2, cl = v["rv"], v["rc"], v["cc1"], v["cc2"], v["cl"]
    zeros = np.roots([rv * rc * cc1 * cc2, rc * cc1 + rv * cc2, 1])
    poles = np.roots([rc * cc2 * cl / gm3, cc2 / (gm3 * cc1) * (cl + cc1 * (1 + gm3 * rv)), 1])
    if v["c_n2"]:
        poles = np.append(poles, -v["gm2"] * rc / (v["c_n2"] * (rv + rc)))
    return gain, dominant, np.sort_complex(poles), np.sort_complex(zeros)


def from_roots(gain, dominant, poles, zeros, frequency):
    s = 2j * np.pi * frequency
    curve = gain / (1 - s / dominant)
    for pole in poles:
        curve = curve / (1 - s / pole)
    for zero in zeros:
        curve = curve * (1 - s / zero)
    return curve


def band_deviation(values):
    """Worst mismatch of the model against equation (1), a decade above the dominant pole to 10 x UGF."""
    frequency = LIMIT_SWEEP
    gain = network.loop_gain(values, frequency)
    ugf, _ = unity_gain(frequency, gain)
    dominant = np.abs(network.poles(values)).min() / (2 * np.pi)
    band = (frequency >= 10 * dominant) & (frequency <= 10 * ugf)
    ratio = gain[band] / network.equation_one(values, frequency[band])
    return float(np.max(np.abs(np.abs(ratio) - 1))), float(np.max(np.abs(np.degrees(np.angle(ratio)))))


def assert_same_roots(found, expected, rel):
    found, expected = np.sort_complex(found), np.sort_complex(expected)
    shown = (found / (2 * np.pi), expected / (2 * np.pi))
    assert found.size == expected.size, shown
    assert np.all(np.abs(found - expected) <= rel * np.abs(expected)), shown


@pytest.mark.parametrize("name", ["typical", "paper"])
def test_equation_one_from_its_roots(name):
    values = limit_values(SETS[name], c_n2=SETS[name]["c_n2"])
    curve = from_roots(*equation_one_roots(values), LIMIT_SWEEP)
    assert np.allclose(curve, network.equation_one(values, LIMIT_SWEEP), rtol=1e-9, atol=0)


@pytest.mark.parametrize("name", ["typical", "paper"])
def test_model_reduces_to_equation_one(name):
    magnitude, phase = band_deviation(limit_values(SETS[name]))
    assert magnitude < 0.01 and phase < 1.0, (magnitude, phase)


@pytest.mark.parametrize("name", ["typical", "paper"])
def test_roots_reduce_to_equation_one(name):
    values = limit_values(SETS[name])
    _, _, poles, zeros = equation_one_roots(values)
    model_poles = network.poles(values)
    model_poles = model_poles[np.abs(model_poles) > np.abs(model_poles).min()]
    assert_same_roots(model_poles, poles, 0.01)
    assert_same_roots(network.zeros(values), zeros, 0.01)


def test_equation_one_misses_the_typical_design():
    magnitude, phase = band_deviation(SETS["typical"])
    assert magnitude > 0.05 and phase > 10, (magnitude, phase)


@pytest.mark.parametrize("gain_db", [60.0, 80.0])
def test_n2_capacitance_adds_the_parasitic_pole(gain_db):
    typical = SETS["typical"]
    values = limit_values(typical, gain_db=gain_db, c_n2=typical["c_n2"])
    _, _, poles, _ = equation_one_roots(values)
    parasitic = poles[np.argmax(np.abs(poles))]

    model_poles = network.poles(values)
    model_poles = model_poles[np.abs(model_poles) > np.abs(model_poles).min()]
    real = model_poles[model_poles.imag == 0]
    assert real.size == 1 and model_poles.size == 3, model_poles / (2 * np.pi)
    assert real[0] == pytest.approx(parasitic.real, rel=0.05)

    # and no such pole without it
    model_poles = network.poles(limit_values(typical, gain_db=gain_db))
    assert np.all(model_poles.imag[np.abs(model_poles) > np.abs(model_poles).min()] != 0)


def pole_cases():
    typical, paper = SETS["typical"], SETS["paper"]
    return [
        pytest.param(typical, id="typical"),
        pytest.param(SETS["exaggerated"], id="exaggerated"),
        pytest.param(limit_values(typical), id="typical-limit"),
        pytest.param(limit_values(typical, gain_db=60.0, c_n2=typical["c_n2"]), id="typical-limit-n2-60db"),
        # a DC gain of 240 dB, where the roots need the shift
        pytest.param(limit_values(typical, c_n2=typical["c_n2"]), id="typical-limit-n2"),
        pytest.param(limit_values(paper), id="paper-limit"),
    ]


@pytest.mark.parametrize("values", pole_cases())
def test_pole_count(values):
    # det(G + sC) has at most rank(C) roots
    poles = network.poles(values)
    assert poles.size <= np.linalg.matrix_rank(network.network(values).c), poles / (2 * np.pi)
    assert np.all(poles.real < 0), poles / (2 * np.pi)


# Interface

def test_unknown_and_missing_values():
    typical = SETS["typical"]
    with pytest.raises(network.ModelError, match="unknown.*gm11"):
        network.checked(dict(typical, gm11=1e-3))
    with pytest.raises(network.ModelError, match="unknown.*c_n2_n1"):
        network.checked(dict(typical, c_n2_n1=1e-15))

    missing = {name: value for name, value in typical.items() if name != "go_g8"}
    with pytest.raises(network.ModelError, match="missing.*go_g8"):
        network.loop_gain(missing, [1.0])


@pytest.mark.parametrize("name", ["rv", "rc"])
def test_resistance_above_zero(name):
    with pytest.raises(network.ModelError, match=name):
        network.checked(dict(SETS["typical"], **{name: 0.0}))


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_non_finite_value(value):
    with pytest.raises(network.ModelError, match="cc2"):
        network.loop_gain(dict(SETS["typical"], cc2=value), [1.0])
    with pytest.raises(network.ModelError, match="c_n1_out"):
        network.poles(dict(SETS["typical"], c_n1_out=value))


# Load ranges of the model bench

def output_ports():
    for line in OUTPUT_CELL.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "frost_drive_output"]:
            return words[2:]
    raise AssertionError(f"no frost_drive_output in {OUTPUT_CELL}")


def block_decks(high):
    op = {name: 1.0 for name in blocks.OPERATING}
    return {
        "operating": blocks.operating_deck("header.spice", "cells.spice", 1.25, 500e-12, high),
        "ac": blocks.ac_deck("header.spice", "cells.spice", op, high)[0],
        "m7": blocks.m7_deck("header.spice", "cells.spice", op, high),
        "large": blocks.large_signal_deck("header.spice", "cells.spice", op, 3.3, high),
    }


def output_switches(text):
    """Levels on run, range_on and range_onb of every output cell in a deck."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    levels = {words[1]: words[3] for words in lines
              if words[0][0].upper() == "V" and len(words) == 4 and words[2] == "0"}
    levels["vdd"] = "{vdd}"
    ports = output_ports()
    found = []
    for words in lines:
        if words[-1] == "frost_drive_output":
            assert len(words) == len(ports) + 2, words
            nets = dict(zip(ports, words[1:-1]))
            found.append(tuple(levels[nets[port]] for port in ("run", "range_on", "range_onb")))
    return found


@pytest.mark.parametrize("high, levels", [(False, ("{vdd}", "0", "{vdd}")), (True, ("{vdd}", "{vdd}", "0"))])
def test_range_reaches_every_output_cell(high, levels):
    for name, text in block_decks(high).items():
        switches = output_switches(text)
        assert switches and all(found == levels for found in switches), (name, switches)


def test_operating_deck_takes_the_load():
    for high, cload in ((False, 200e-12), (True, 500e-12)):
        text = blocks.operating_deck("header.spice", "cells.spice", 1.25, cload, high)
        loads = [line.split()[3] for line in text.splitlines() if line.startswith("CL ")]
        assert len(loads) == 1 and float(loads[0]) == cload


def read_back(folder, params):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    header, cells = folder / "header.spice", folder / "cells.spice"
    header.write_text(".param vdd=3.3\n")
    cells.write_text("* no cells\n")
    deck = folder / "params.sp"
    deck.write_text(bench.transistor_deck(PARAMS_DECK, header, cells, params))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return blocks.printed(run.stdout, ["range_v", "cload_f"])


@pytest.mark.parametrize("params, range_v, cload_f", [
    ({"range_high": 1, "cload": "500p"}, 3.3, 500e-12),
    ({"range_high": 0, "cload": "160p"}, 0.0, 160e-12),
])
def test_transistor_deck_parameters_reach_ngspice(tmp_path, params, range_v, cload_f):
    found = read_back(tmp_path, params)
    assert found["range_v"] == pytest.approx(range_v, abs=1e-6)
    assert found["cload_f"] == pytest.approx(cload_f, rel=1e-9)


@pytest.mark.parametrize("name", ["loop", "step"])
def test_bench_decks_take_the_range(name):
    text = bench.transistor_deck(ROOT / "benches" / f"{name}.sp", "header.spice", "cells.spice",
                                 {"range_high": 1, "cload": "500p"})
    lines = text.splitlines()
    ours = lines.index(".param range_high=1 cload=500p")
    own = [i for i, line in enumerate(lines) if line.startswith(".param") and i != ours]
    assert own and max(own) < ours
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]


def test_undeclared_parameter_fails(tmp_path):
    deck = tmp_path / "bare.sp"
    deck.write_text("bare deck\n.param cload=200p\nCL out 0 {cload}\n.end\n")
    with pytest.raises(blocks.BlockError, match="no parameter range_high"):
        bench.transistor_deck(deck, "header.spice", "cells.spice", {"range_high": 1, "cload": "500p"})


SCHEMATIC_CORE = """.subckt frost_drive vdd vss out
Xoutput vdd vss vbn n1 n2 out run g8 range_on range_onb frost_drive_output
Xcomp vss n1 fol out frost_drive_comp
.ends frost_drive
"""


def test_schematic_core_adds_no_wiring():
    assert blocks.wiring_values(SCHEMATIC_CORE.splitlines()) == {}


@pytest.mark.parametrize("core", [
    SCHEMATIC_CORE.replace(".ends", "Cw0 n1 vss 1f\n.ends"),
    ".subckt frost_drive vdd vss out\nX0 out n1 vss vss sg13_hv_nmos w=1u l=1u\n.ends frost_drive\n",
    ".subckt frost_drive vdd vss out\nX0 out n1 vss vss sg13_hv_nmos w=1u l=1u\nCw0 n1 vss 1f\n.ends frost_drive\n",
])
def test_core_without_wiring_on_every_node_fails(core):
    with pytest.raises(blocks.BlockError, match="no wiring capacitance"):
        blocks.wiring_values(core.splitlines())


def test_bench_prints_both_ranges(tmp_path, monkeypatch, capsys):
    calls = []

    def ranged(folder, header, netlist, vdd, load, wiring, high, with_transistors):
        calls.append((Path(folder), load, high, with_transistors))
        return {"ugf_error_pct": 4.0 if high else 3.0}, {}

    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC_CORE)
    monkeypatch.setattr(bench, "range_figures", ranged)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert bench.main(["--netlist", str(netlist), "--header", "header.spice"]) == 0
    assert calls == [(tmp_path, "200p", False, True), (tmp_path / "range_high", "500p", True, True)]
    assert capsys.readouterr().out.splitlines() == ["ugf_error_pct = 3", "range_ugf_error_pct = 4"]
