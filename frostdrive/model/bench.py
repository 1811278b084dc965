"""Model bench: the loop model from block simulations, set against the extracted transistors, in both load ranges."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

from frostdrive.measure import MeasureError, measure_loop, measure_step, read_table  # noqa: E402
from frostdrive.model import blocks, network, settling  # noqa: E402
from frostdrive.simlog import SimLogError, spice_value  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
STEP_V = 0.5
EDGE_S = 10e-9
STEP_STOP_S = 5e-6
VIN = 1.25
SHOWN_POLES = 5
SHOWN_ZEROS = 4
RANGE_PREFIX = "range_"
RANGE_FOLDER = "range_high"
PARAM_NAME = re.compile(r"(\w+)\s*=")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise blocks.BlockError(f"{name} is not set; the model bench runs under signoff")
    return value


def transistor_deck(path, header, netlist, params):
    """A bench deck of the project, with the sign-off's models and netlists put in front and params set."""
    lines = Path(path).read_text().splitlines()
    declared = [i for i, line in enumerate(lines) if line.lower().startswith(".param")]
    names = {match for i in declared for match in PARAM_NAME.findall(lines[i])}
    missing = sorted(set(params) - names)
    if missing:
        raise blocks.BlockError(f"{Path(path).name} declares no parameter {', '.join(missing)}")

    # ngspice takes the last definition of a parameter, so ours go after the deck's own
    setting = ".param " + " ".join(f"{name}={value}" for name, value in params.items())
    last = declared[-1] + 1
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:last], setting,
                      *lines[last:], ""])


def transistors(folder, header, netlist, params):
    """Loop and step figures of the extracted core, from the project's own loop and step decks."""
    figures = {}
    for bench, measure, stop in (("loop", measure_loop, 1e10), ("step", measure_step, STEP_STOP_S)):
        deck = folder / f"transistors_{bench}.sp"
        deck.write_text(transistor_deck(ROOT / "benches" / f"{bench}.sp", header, netlist, params))
        blocks.run(deck)
        table = folder / f"{bench}.txt"
        figures.update(measure(read_table(table, stop=stop)))
    return figures


def model_values(folder, header, netlist, cload, wiring, high):
    op = blocks.operating_point(folder, header, netlist, VIN, cload, high)
    values = blocks.small_signal(folder, header, netlist, op, high)
    for name, farads in wiring.items():
        values[name] = values.get(name, 0.0) + farads
    values["cl"] = cload
    return op, values


def model_figures(folder, header, netlist, op, values, vdd, high):
    figures = {f"model_{name}": value for name, value in network.figures(values).items()}

    # poles and zeros above the dominant pole, by magnitude
    poles = np.sort(np.abs(network.poles(values)))[1:SHOWN_POLES + 1] / (2 * np.pi)
    zeros = np.sort(np.abs(network.zeros(values)))[:SHOWN_ZEROS] / (2 * np.pi)
    figures.update({f"model_pole{i + 2}_mhz": f / 1e6 for i, f in enumerate(poles)})
    figures.update({f"model_zero{i + 1}_mhz": f / 1e6 for i, f in enumerate(zeros)})

    # settling: slewing on the tail and the output stage, then the linear loop
    slewing_current = op["tail"] / values["cc1"] * values["cl"]
    large = blocks.large_signal(folder, header, netlist, op, vdd, slewing_current, high)
    edges = settling.settling(values, large, STEP_V, EDGE_S)
    for edge, parts in edges.items():
        figures[f"model_settle_{edge}_ns"] = parts["settle_ns"]
        figures[f"model_slew_{edge}_v_us"] = parts["slew_v_us"]
        figures[f"model_slewing_{edge}_ns"] = parts["slewing_ns"]
        figures[f"model_delay_{edge}_ns"] = parts["delay_ns"]
    figures["model_linear_ns"] = edges["rise"]["linear_ns"]
    figures["model_overshoot_mv"] = edges["rise"]["overshoot_mv"]
    figures["model_n1_step_mv"] = large["n1_step"] * 1e3
    return figures, large


def block_figures(values):
    gm3 = values["gm9"] * values["gm7"] / values["go_g8"]
    return {
        "gm1_ua_v": values["gm1"] * 1e6,
        "gm2_ua_v": values["gm2"] * 1e6,
        "gm3_ma_v": gm3 * 1e3,
        "gm10_ma_v": values["gm10"] * 1e3,
        "rv_kohm": values["rv"] / 1e3,
        "rc_kohm": values["rc"] / 1e3,
        "cc1_pf": values["cc1"] * 1e12,
        "cc2_pf": values["cc2"] * 1e12,
        "cn1_ff": values["c_n1"] * 1e15,
        "cn2_ff": values["c_n2"] * 1e15,
        "mirror_pole_mhz": values["go_g8"] / (2 * np.pi * values["c_g8"]) / 1e6,
    }


def range_figures(folder, header, netlist, vdd, load, wiring, high, with_transistors):
    """Figures of one load range, the model's and the transistors', and the model's record."""
    cload = spice_value(load)
    op, values = model_values(folder, header, netlist, cload, wiring, high)
    figures, large = model_figures(folder, header, netlist, op, values, vdd, high)
    figures.update(block_figures(values))
    record = {"operating_point": op, "values": values, "large_signal": large}

    if with_transistors:
        measured = transistors(folder, header, netlist, {"range_high": int(high), "cload": load})
        figures.update(measured)
        figures["ugf_error_pct"] = abs(figures["model_ugf_mhz"] / measured["ugf_mhz"] - 1) * 100
        figures["pm_error_deg"] = abs(figures["model_pm_deg"] - measured["pm_deg"])
    return figures, record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m frostdrive.model.bench", description=__doc__)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="cells from signoff")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models from signoff")
    parser.add_argument("--cload", default="200p", help="load capacitance of the 200 pF range (default 200p)")
    parser.add_argument("--range-cload", default="500p",
                        help="load capacitance of the 500 pF range (default 500p)")
    parser.add_argument("--model-only", action="store_true",
                        help="the model of the 200 pF range alone, with no transistor loop and step, "
                             "for the settling spread")
    options = parser.parse_args(argv)

    try:
        header, netlist = options.header, options.netlist
        if not header or not netlist:
            raise blocks.BlockError("no netlist or header; the model bench runs under signoff")
        folder = Path(environment("SIGNOFF_DIR"))
        vdd = float(environment("SIGNOFF_VDD"))
        with open(netlist) as lines:
            wiring = blocks.wiring_values(lines)
        transistors_too = not options.model_only

        # 200 pF range under the plain names, the 500 pF range in a folder of its own
        figures, record = range_figures(folder, header, netlist, vdd, options.cload, wiring, False,
                                        transistors_too)
        if transistors_too:
            high_folder = folder / RANGE_FOLDER
            high_folder.mkdir(exist_ok=True)
            high_figures, record[RANGE_FOLDER] = range_figures(high_folder, header, netlist, vdd,
                                                               options.range_cload, wiring, True, True)
            figures.update({f"{RANGE_PREFIX}{name}": value for name, value in high_figures.items()})
        record["wiring"] = wiring
        record["figures"] = figures
        (folder / "model.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    except (OSError, ValueError, SimLogError, MeasureError, network.ModelError, blocks.BlockError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
