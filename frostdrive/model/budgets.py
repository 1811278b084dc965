"""Write doc/budgets.md: the offset budget from the kit's mismatch constants and the noise split."""

import argparse
import csv
import math
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from frostdrive.model import noise, offset

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "benches/budgets.toml"
BENCHES = ("offset", "budget_op", "budget_noise")
CORNER = "tt"
ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)", re.IGNORECASE)


class BudgetError(Exception):
    """A run of the budgets that is missing or does not add up."""


def sim_command(runs):
    return ["signoff", "sim", CONFIG, *BENCHES, "--corner", CORNER, "--schematic", "-j", "1",
            "--out", str(runs)]


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BudgetError(str(error)) from None


# Run and its records

def simulate(runs, log):
    command = sim_command(runs)
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    try:
        with open(log, "w") as file:
            result = subprocess.run(command, cwd=ROOT, stdout=file, stderr=subprocess.STDOUT)
    except OSError as error:
        raise BudgetError(f"{shlex.join(command)}: {error}") from None

    # signoff sim exits 1 when a figure misses a row. The budget still holds, and the
    # document quotes the row's verdict.
    if result.returncode not in (0, 1):
        raise BudgetError(f"{shlex.join(command)} exited {result.returncode}; see {log}")


def check_log(text):
    """Every bench printed its figures and the offset row has a verdict."""
    lines = [line.strip() for line in text.splitlines()]
    if not any(line.startswith("Not a sign-off.") for line in lines):
        raise BudgetError("the sim log has no closing line; the run was cut short")
    for bench in BENCHES:
        if not any(line.startswith(f"{bench} {CORNER}") for line in lines):
            raise BudgetError(f"the sim log prints no figures of {bench} at {CORNER}")
    verdicts = [line for line in lines if line.startswith("row offset,")]
    if len(verdicts) != 1:
        raise BudgetError("the sim log gives no verdict of the offset row")
    return verdicts[0]


def run_log(runs, bench):
    path = Path(runs) / "spec" / bench / CORNER / "run.log"
    text = read_text(path)
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise BudgetError(f"{path}: {errors[0]}")
    return text


def offset_samples(config):
    """Sample count of the row that judges offset.vos_mv, through the configuration's includes."""
    found = []

    def visit(path):
        try:
            data = tomllib.loads(read_text(ROOT / path))
        except tomllib.TOMLDecodeError as error:
            raise BudgetError(f"{path}: {error}") from None
        includes = data.get("include", [])
        for include in includes if isinstance(includes, list) else [includes]:
            visit(include)
        found.extend(spec.get("samples") for spec in data.get("spec", [])
                     if spec.get("figure") == "offset.vos_mv")

    visit(config)
    if len(found) != 1 or not found[0]:
        raise BudgetError(f"{config} has no single offset row with samples")
    return found[0]


def offset_figures(runs):
    """Mean and sigma (V) of the offset row from values.csv, which holds mean -/+ 3 sigma in mV."""
    path = Path(runs) / "spec" / "values.csv"
    try:
        with open(path, newline="") as file:
            records = [record for record in csv.DictReader(file) if record.get("row") == "offset"]
    except OSError as error:
        raise BudgetError(str(error)) from None
    if len(records) != 2:
        raise BudgetError(f"{path} holds {len(records)} offset values, two were expected")
    if any(record.get("netlist") != "schematic" for record in records):
        raise BudgetError(f"{path}: the offset row did not run on the schematic")
    try:
        low, high = sorted(float(record["value"]) for record in records)
    except (TypeError, ValueError):
        raise BudgetError(f"{path}: an offset value is not a number") from None
    return (low + high) / 2 * 1e-3, (high - low) / 6 * 1e-3


# Document

def microvolts(value):
    return f"{value * 1e6:.3g}"


def millivolts(value):
    return f"{value * 1e3:.3f}"


def nanovolts(value):
    return f"{value * 1e9:.3f}" if value >= 1e-12 else f"{value * 1e9:.2g}"


def percent(value):
    return f"{value:.2f}" if value >= 0.01 else "< 0.01"


def agreement(difference, error):
    if abs(difference) <= error:
        return "so the two agree within one standard error"
    if abs(difference) <= 2 * error:
        return "so the two agree within two standard errors"
    return "which is more than two standard errors, so the budget misses a term"


def offset_section(mismatch, devices, values, systematic, samples, run_figures):
    contributions = offset.budget(devices, mismatch)
    sigma = offset.total_sigma(contributions)
    gm1, gain1 = offset.first_stage(devices)
    run_mean, run_sigma = run_figures
    count = len(samples.values)
    pair, mirror = devices["M1"], devices["M3"]
    n1_over_d1 = values["m4_vds"] - values["m3_vds"]

    lines = [
        "## Input offset",
        "",
        "The sigma of the offset is a budget of the model. Each device's mismatch comes from "
        "the kit's own constants and is referred to the input with the transconductances of "
        "the nominal operating point (budget_op). The mean, and the samples that the budget "
        f"is held against, come from the schematic ({count} fixed-seed mismatch samples of "
        "the offset bench).",
        "",
        "The kit draws four parameters of every hv MOS device with agauss(nominal, spread, n), "
        "a Gaussian of standard deviation spread / n, and the table gives that standard "
        "deviation. The threshold and mobility spreads are divided by sqrt(W L), with W L "
        "in um2.",
        "",
        "| Parameter | nMOS | pMOS | Scaling |",
        "|---|---|---|---|",
        f"| Threshold shift (delvto) | {mismatch['nmos'].threshold * 1e3:g} mV "
        f"| {mismatch['pmos'].threshold * 1e3:g} mV | 1/sqrt(W L) |",
        f"| Mobility factor (factuo) | {mismatch['nmos'].mobility * 100:g}% "
        f"| {mismatch['pmos'].mobility * 100:g}% | 1/sqrt(W L) |",
        f"| Width | {mismatch['nmos'].width * 1e9:g} nm | {mismatch['pmos'].width * 1e9:g} nm "
        "| none |",
        f"| Length | {mismatch['nmos'].length * 1e9:g} nm | {mismatch['pmos'].length * 1e9:g} nm "
        "| none |",
        "",
        "At each gate, the threshold term is the threshold sigma itself, and the mobility, "
        "width and length terms are a relative current error times ID/gm. Width and length act "
        "through the drain current's own sensitivity, which budget_op takes from copies of the "
        f"device at its bias, {(values['m1_wider_w'] - values['m1_copy_w']) * 1e9:.0f} nm wider "
        f"and {(values['m1_longer_l'] - values['m1_copy_l']) * 1e9:.0f} nm longer. For the pair "
        "the length sensitivity "
        f"is {-pair.length_sensitivity * pair.l:.2f} times 1/L and for the mirror "
        f"{-mirror.length_sensitivity * mirror.l:.2f} times 1/L, because the threshold moves "
        "with L as well. Each gate error is then referred to the input:",
        "",
        "| Device | Referral to the input | Reason |",
        "|---|---|---|",
        "| M1, M2 | gm / gm1, with gm1 the mean of the pair | the pair's own gates |",
        "| M3, M4 | gm4 / gm1 | M3 moves d1, and M4 turns that into a current at n1, as it "
        "does its own error |",
        f"| M5 | 1 / A1, with A1 = gm1 / (gds2 + gds4) = {gain1:.0f} | n1 moves by M5's gate "
        "error to hold n2, and the first stage divides that by its gain |",
        "| M6 | (gm6 / gm5) / A1 | M6's error is a current at n2, which M5 takes up |",
        "",
        "The tail (M11) and the bias mirror move both halves of the pair alike. An error of the "
        "output stage (M7 to M10) moves n2, which pulls on n1 only through the output "
        "conductance at n2. These devices are left out.",
        "",
        "| Device | W / L (um) | gm (uA/V) | ID/gm (mV) | Threshold (uV) | Mobility (uV) "
        "| Width (uV) | Length (uV) | Referral | At the input (mV) | Share of variance (%) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for each in contributions:
        device = each.device
        lines.append(
            f"| {device.name} | {device.w * 1e6:g} / {device.l * 1e6:g} | {device.gm * 1e6:.1f} "
            f"| {device.id_over_gm * 1e3:.1f} | {microvolts(each.threshold)} "
            f"| {microvolts(each.mobility)} | {microvolts(each.width)} "
            f"| {microvolts(each.length)} | {each.referral:.4g} | {millivolts(each.input_sigma)} "
            f"| {percent(100 * each.input_sigma ** 2 / sigma ** 2)} |")

    standard_error = 1 / math.sqrt(2 * (count - 1))
    sigma_difference = sigma / run_sigma - 1
    budget_worst = abs(systematic) + 3 * sigma
    run_worst = abs(run_mean) + 3 * run_sigma
    lines += [
        "",
        f"| Figure | Budget (model) | {count} samples (schematic) |",
        "|---|---|---|",
        f"| Mean | {millivolts(systematic)} mV, nominal operating point "
        f"| {millivolts(run_mean)} mV |",
        f"| Sigma | {millivolts(sigma)} mV | {millivolts(run_sigma)} mV |",
        f"| Mean + 3 sigma | {millivolts(budget_worst)} mV | {millivolts(run_worst)} mV |",
        "",
        f"The budget's sigma is {abs(sigma_difference) * 100:.1f}% "
        f"{'below' if sigma_difference < 0 else 'above'} that of the samples, and its mean + 3 "
        f"sigma {abs(budget_worst / run_worst - 1) * 100:.1f}% "
        f"{'below' if budget_worst < run_worst else 'above'}. The sigma of {count} samples has "
        f"a standard error of {standard_error * 100:.0f}%, {agreement(sigma_difference, standard_error)}.",
        "",
        f"The mean is the systematic offset. At the nominal operating point n1 rests "
        f"{n1_over_d1 * 1e3:.1f} mV above d1, which the first stage's gain of {gain1:.0f} turns "
        f"into {n1_over_d1 / gain1 * 1e3:.3f} mV at the input, and the operating point reads "
        f"{millivolts(systematic)} mV. The samples' mean differs from it by "
        f"{abs(run_mean - systematic) * 1e3:.3f} mV, against a standard error of "
        f"{run_sigma / math.sqrt(count) * 1e3:.2f} mV for the mean of {count} samples.",
        "",
    ]
    return lines


def noise_section(result):
    by_device = {share.device: share for share in result.shares}
    input_stage = sum(by_device[name].share for name in ("M1", "M2", "M3", "M4"))
    mirror = by_device["M3"].share + by_device["M4"].share
    lines = [
        f"## Noise at {result.frequency / 1e3:g} kHz",
        "",
        "The split comes from the schematic (budget_noise). It is the noise bench's circuit "
        "with ngspice's noise summary, which gives every generator's output noise. The "
        "generators of each device are added in power and divided by the gain of "
        f"{result.gain:.4f} from the source to the output, from an ac point of the same deck. "
        "None of these figures comes from the model.",
        "",
        "| Device | Input-referred (nV/rtHz) | Share of power (%) |",
        "|---|---|---|",
    ]
    for share in result.shares:
        lines.append(f"| {share.device} | {nanovolts(share.input)} | {percent(share.share)} |")
    lines += [
        "",
        f"The devices add up to {result.root_sum * 1e9:.3f} nV/rtHz against ngspice's total of "
        f"{result.total * 1e9:.3f} nV/rtHz ({abs(result.root_sum / result.total - 1) * 100:.2f}% "
        f"apart; the generator fails beyond {noise.SUM_TOLERANCE * 100:g}%). The input stage "
        f"gives {input_stage:.1f}% of the power, {mirror:.1f}% from the mirror M3/M4. RIN, the "
        f"1 kOhm source resistor, gives {by_device['RIN'].input * 1e9:.2f} nV/rtHz, and RC "
        f"{by_device['RC'].input * 1e9:.3f} nV/rtHz.",
        "",
    ]
    return lines


def write(runs, command, verdict, mismatch, operating_point, samples, run_figures, result):
    systematic, devices, values = operating_point
    offset_lines = offset_section(mismatch, devices, values, systematic, samples, run_figures)
    lines = [
        "This file is generated by `make budgets` (python3 -m frostdrive.model.budgets). "
        "Do not edit it.",
        "",
        "# Offset and noise budgets",
        "",
        "Both budgets come from one run on the schematic twin (frost_drive_twin, the block cells "
        "with estimated wire loads) at tt (3.3 V, 27 C), in unity gain at 1.25 V through the "
        "1 kOhm source resistor:",
        "",
        f"    {command}",
        "",
        "The offset bench gives the fixed-seed mismatch samples, budget_op the nominal operating "
        "point and the copies of the budgeted devices, and budget_noise the noise summary. The "
        f"run folders are under {runs}, and the offset row's verdict of the same run reads:",
        "",
        f"    {verdict}",
        "",
        *offset_lines,
        *noise_section(result),
    ]
    return "\n".join(lines)


@dataclass
class Budgets:
    """What one run of the budgets holds, read and checked."""
    command: str
    verdict: str
    mismatch: dict
    operating_point: tuple
    samples: offset.Samples
    run_figures: tuple
    split: noise.Split


def read_budgets(runs, log):
    """The budgets of the run folders under runs (relative to the project) and its sim log."""
    command = shlex.join(sim_command(runs))
    folder = ROOT / runs
    verdict = check_log(read_text(ROOT / log))
    mismatch = offset.read_mismatch()
    operating_point = offset.read_operating_point(run_log(folder, "budget_op"),
                                                  f"{runs} budget_op")
    samples = offset.read_samples(folder / "spec" / "offset", offset_samples(CONFIG))
    run_figures = offset_figures(folder)

    split = noise.split(run_log(folder, "budget_noise"))
    return Budgets(command, verdict, mismatch, operating_point, samples, run_figures, split)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m frostdrive.model.budgets", description=__doc__)
    parser.add_argument("--runs", default="build/budgets", help="signoff sim's --out folder")
    parser.add_argument("--log", default="build/budgets.log", help="standard output of signoff sim")
    parser.add_argument("--reuse", action="store_true",
                        help="read the runs and log already there instead of simulating")
    parser.add_argument("--out", default="doc/budgets.md")
    options = parser.parse_args(argv)

    try:
        if not options.reuse:
            simulate(options.runs, ROOT / options.log)
        found = read_budgets(options.runs, options.log)
        text = write(options.runs, found.command, found.verdict, found.mismatch,
                     found.operating_point, found.samples, found.run_figures, found.split)
    except (BudgetError, offset.OffsetError, noise.NoiseError) as error:
        print(f"budgets: {error}", file=sys.stderr)
        return 1

    Path(ROOT / options.out).write_text(text)
    print(f"budgets: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
