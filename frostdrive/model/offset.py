"""Input offset budget of the buffer from the kit's mismatch constants."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
CONSTANTS_FILE = "sg13g2_moshv_mismatch.lib"
INSTANCES_FILE = "sg13g2_moshv_mod_mismatch.lib"
KINDS = ("nmos", "pmos")

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
PARAM = re.compile(rf"^\s*\.param\s+(\w+)\s*=\s*({NUMBER})\s*$", re.IGNORECASE | re.MULTILINE)
SUBCKT = re.compile(r"^\.subckt\s+sg13_hv_(\w+)\b(.*?)^\.ends", re.IGNORECASE | re.MULTILINE | re.DOTALL)
AGAUSS = re.compile(r"\b(\w+)\s*=\s*'agauss\((.*)\)'")
AREA_SCALED = re.compile(r"(\w+)/sqrt\(m\*l\*w\*1e12\)")
PLAIN = re.compile(r"\w+")
SIGMA_SWITCH = re.compile(rf"\(mm_ok!=1\?({NUMBER}):({NUMBER})\)")
VALUE_LINE = re.compile(rf"^(\w+) = ({NUMBER})$")

# Nominal value that each drawn parameter must take, and whether its spread scales with area
DRAWN = {"delvto": ("0", True), "factuo": ("1", True), "w": ("w", False), "l": ("l", False)}

BUDGETED = ("M1", "M2", "M3", "M4", "M5", "M6")
# Devices with copies in the operating-point deck, and the partners that share their figures
COPIES = {"M1": "M1", "M2": "M1", "M3": "M3", "M4": "M3", "M5": "M5", "M6": "M6"}
KIND_OF = {"M1": "pmos", "M2": "pmos", "M3": "nmos", "M4": "nmos", "M5": "nmos", "M6": "pmos"}
DEVICE_FIGURES = ("gm", "id", "gds", "vgs", "vds", "w", "l", "ng")
COPY_FIGURES = ("copy_id", "longer_id", "wider_id", "copy_w", "copy_l", "copy_ng", "longer_l",
                "wider_w")
COPY_TOLERANCE = 1e-3


class OffsetError(Exception):
    """A kit file, run log or operating point that the offset budget cannot use."""


# Kit constants

@dataclass(frozen=True)
class Mismatch:
    """One sigma of each drawn parameter: threshold (V) and mobility factor for 1 um2, W and L (m)."""

    threshold: float
    mobility: float
    width: float
    length: float

    def threshold_sigma(self, w, l):
        return self.threshold / math.sqrt(w * l * 1e12)

    def mobility_sigma(self, w, l):
        return self.mobility / math.sqrt(w * l * 1e12)


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise OffsetError("PDK_ROOT is not set, so the kit's mismatch constants cannot be read")
    return Path(root) / KIT_MODELS


def split_arguments(text):
    arguments, depth, start = [], 0, 0
    for index, character in enumerate(text):
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
        elif character == "," and depth == 0:
            arguments.append(text[start:index])
            start = index + 1
    arguments.append(text[start:])
    return ["".join(argument.split()) for argument in arguments]


def sigma_divisor(text, where):
    """The third argument of agauss with mm_ok = 1: the number of sigmas that the spread stands for."""
    found = SIGMA_SWITCH.fullmatch(text)
    if found:
        value = float(found.group(2))
    elif re.fullmatch(NUMBER, text):
        value = float(text)
    else:
        raise OffsetError(f"{where}: agauss's sigma argument {text!r} is not understood")
    if value <= 0:
        raise OffsetError(f"{where}: agauss's sigma argument gives {value:g} with mm_ok = 1")
    return value


def read_draws(text, path):
    """How each hv MOS subcircuit draws delvto, factuo, w and l: (constant name, divisor)."""
    draws = {}
    for found in SUBCKT.finditer(text):
        kind = found.group(1).lower()
        if kind not in KINDS:
            continue
        forms = {}
        for line in found.group(2).splitlines():
            for name, body in AGAUSS.findall(line):
                arguments = split_arguments(body)
                if len(arguments) != 3:
                    raise OffsetError(f"{path}: sg13_hv_{kind}: agauss of {name} takes "
                                      f"{len(arguments)} arguments")
                forms.setdefault(name.lower(), set()).add(tuple(arguments))

        draws[kind] = {}
        for name, (nominal, scaled) in DRAWN.items():
            where = f"{path}: sg13_hv_{kind} {name}"
            if name not in forms:
                raise OffsetError(f"{where} is not drawn with agauss")
            if len(forms[name]) != 1:
                raise OffsetError(f"{where} is drawn in {len(forms[name])} different ways")
            centre, spread, sigma = next(iter(forms[name]))
            if centre != nominal:
                raise OffsetError(f"{where} is centred on {centre}, not {nominal}")
            found_spread = (AREA_SCALED if scaled else PLAIN).fullmatch(spread)
            if found_spread is None:
                shape = "constant/sqrt(m*l*w*1e12)" if scaled else "a plain constant"
                raise OffsetError(f"{where}: spread {spread} is not {shape}")
            name_of_constant = found_spread.group(1) if scaled else spread
            draws[kind][name] = (name_of_constant, sigma_divisor(sigma, where))

    for kind in KINDS:
        if kind not in draws:
            raise OffsetError(f"{path} has no subcircuit sg13_hv_{kind}")
    return draws


def read_constants(text):
    return {name.lower(): float(value) for name, value in PARAM.findall(text)}


def read_mismatch(constants_path=None, instances_path=None):
    """One-sigma mismatch of the hv nMOS and pMOS, as the kit's model files draw it."""
    constants_path = Path(constants_path or kit_models() / CONSTANTS_FILE)
    instances_path = Path(instances_path or kit_models() / INSTANCES_FILE)
    try:
        constants = read_constants(constants_path.read_text())
        draws = read_draws(instances_path.read_text(), instances_path)
    except OSError as error:
        raise OffsetError(str(error)) from None

    # agauss(nominal, spread, n) draws a Gaussian of standard deviation spread / n
    mismatch = {}
    for kind in KINDS:
        sigmas = {}
        for name, (constant, divisor) in draws[kind].items():
            if constant.lower() not in constants:
                raise OffsetError(f"{constants_path} does not define {constant}, which "
                                  f"sg13_hv_{kind} draws {name} with")
            sigmas[name] = constants[constant.lower()] / divisor
        mismatch[kind] = Mismatch(sigmas["delvto"], sigmas["factuo"], sigmas["w"], sigmas["l"])
    return mismatch


# Operating point

@dataclass
class Device:
    name: str
    kind: str
    w: float
    l: float
    ng: int
    gm: float
    id: float
    gds: float
    width_sensitivity: float
    length_sensitivity: float

    @property
    def id_over_gm(self):
        return self.id / self.gm


def read_values(text, where):
    """The "name = value" lines of an ngspice log; a name printed twice is refused."""
    values = {}
    for line in text.splitlines():
        found = VALUE_LINE.fullmatch(line.strip())
        if found is None:
            continue
        name, value = found.group(1), float(found.group(2))
        if name in values:
            raise OffsetError(f"{where}: {name} is printed twice")
        if not math.isfinite(value):
            raise OffsetError(f"{where}: {name} = {value}")
        values[name] = value
    return values


def read_operating_point(text, where="budget_op log"):
    """Systematic offset (V) and the budgeted devices of the operating-point deck's log."""
    values = read_values(text, where)
    wanted = ["vos_mv"]
    wanted += [f"{name.lower()}_{figure}" for name in BUDGETED for figure in DEVICE_FIGURES]
    wanted += [f"{name.lower()}_{figure}" for name in set(COPIES.values()) for figure in COPY_FIGURES]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise OffsetError(f"{where} has no {', '.join(sorted(missing)[:4])}"
                          + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))

    devices = {}
    for name in BUDGETED:
        own = {figure: values[f"{name.lower()}_{figure}"] for figure in DEVICE_FIGURES}
        copy = {figure: values[f"{COPIES[name].lower()}_{figure}"] for figure in COPY_FIGURES}
        if own["gm"] <= 0 or own["id"] <= 0 or own["gds"] <= 0:
            raise OffsetError(f"{where}: {name} has gm {own['gm']:g}, id {own['id']:g}, "
                              f"gds {own['gds']:g}")

        # The copies must be the device as drawn, at its bias
        for figure in ("w", "l", "ng"):
            if not math.isclose(own[figure], copy[f"copy_{figure}"], rel_tol=1e-9):
                raise OffsetError(f"{where}: the copy for {name} has {figure} = "
                                  f"{copy[f'copy_{figure}']:g}, {name} has {own[figure]:g}")
        partner_id = values[f"{COPIES[name].lower()}_id"]
        if not math.isclose(copy["copy_id"], partner_id, rel_tol=COPY_TOLERANCE):
            raise OffsetError(f"{where}: the copy for {name} carries {copy['copy_id']:g} A, "
                              f"{COPIES[name]} carries {partner_id:g} A")

        step_w = copy["wider_w"] - copy["copy_w"]
        step_l = copy["longer_l"] - copy["copy_l"]
        if step_w <= 0 or step_l <= 0:
            raise OffsetError(f"{where}: the copies for {name} are not wider and longer")
        width_sensitivity = (copy["wider_id"] / copy["copy_id"] - 1) / step_w
        length_sensitivity = (copy["longer_id"] / copy["copy_id"] - 1) / step_l

        devices[name] = Device(name, KIND_OF[name], own["w"], own["l"], round(own["ng"]),
                               own["gm"], own["id"], own["gds"], width_sensitivity,
                               length_sensitivity)
    return values["vos_mv"] * 1e-3, devices, values


# Budget

@dataclass
class Contribution:
    device: Device
    referral: float
    threshold: float
    mobility: float
    width: float
    length: float

    @property
    def gate_sigma(self):
        return math.sqrt(self.threshold ** 2 + self.mobility ** 2 + self.width ** 2
                         + self.length ** 2)

    @property
    def input_sigma(self):
        return self.referral * self.gate_sigma


def first_stage(devices):
    """gm1 of the pair and the first stage's gain at n1."""
    gm1 = (devices["M1"].gm + devices["M2"].gm) / 2
    return gm1, gm1 / (devices["M2"].gds + devices["M4"].gds)


def referrals(devices):
    """Gain from each device's gate to the input."""
    m1, m2, m4, m5, m6 = (devices[name] for name in ("M1", "M2", "M4", "M5", "M6"))
    gm1, gain1 = first_stage(devices)
    return {
        "M1": m1.gm / gm1,
        "M2": m2.gm / gm1,
        # M3 moves d1, which M4 turns into a current at n1, as M4's own error does
        "M3": m4.gm / gm1,
        "M4": m4.gm / gm1,
        # n1 must move by M5's gate error to hold n2, and the first stage divides that by its gain
        "M5": 1 / gain1,
        "M6": (m6.gm / m5.gm) / gain1,
    }


def gate_terms(device, mismatch):
    """One sigma of each mismatch term at the device's gate (V); current errors act through ID/gm."""
    kit = mismatch[device.kind]
    return {
        "threshold": kit.threshold_sigma(device.w, device.l),
        "mobility": kit.mobility_sigma(device.w, device.l) * device.id_over_gm,
        "width": abs(device.width_sensitivity) * kit.width * device.id_over_gm,
        "length": abs(device.length_sensitivity) * kit.length * device.id_over_gm,
    }


def budget(devices, mismatch):
    factors = referrals(devices)
    return [Contribution(devices[name], factors[name], **gate_terms(devices[name], mismatch))
            for name in BUDGETED]


def total_sigma(contributions):
    return math.sqrt(sum(each.input_sigma ** 2 for each in contributions))


# Fixed-seed samples of the offset bench

@dataclass
class Samples:
    values: list


def read_samples(folder, count, figure="vos_mv"):
    """The offset of every sample run under folder (V, from a figure in mV); exactly count runs."""
    folder = Path(folder)
    runs = sorted(folder.glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(runs) != count:
        raise OffsetError(f"{folder} holds {len(runs)} sample runs, {count} were expected")
    values = []
    for run in runs:
        log = run / "run.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise OffsetError(str(error)) from None
        found = read_values(text, log)
        if figure not in found:
            raise OffsetError(f"{log} prints no {figure}")
        values.append(found[figure] * 1e-3)
    return Samples(values)
