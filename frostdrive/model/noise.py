"""Input-referred noise of every device of the buffer, from ngspice's noise summary."""

import math
import re
from dataclasses import dataclass

BEGIN, END = "noise table begins", "noise table ends"
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
TABLE_LINE = re.compile(rf"(?P<name>\S.*?) = (?P<value>{NUMBER})")
GAIN_LINE = re.compile(rf"gain_100k = (?P<value>{NUMBER})")
SOLVER = "Using SPARSE"
TOTALS = ("inoise_spectrum", "onoise_spectrum")
SUM_TOLERANCE = 0.01
GAIN_TOLERANCE = 1e-3
# Devices that must make noise, so that a silent resistor model is seen
NOISY = ("RC", "RIN")


class NoiseError(Exception):
    """A noise log that is missing, garbled, cut short or does not add up."""


@dataclass
class Share:
    device: str
    output: float
    input: float
    share: float


@dataclass
class Split:
    frequency: float
    gain: float
    total: float
    root_sum: float
    shares: list


def read_table(text):
    """Vectors of the noise plot printed between the deck's two markers, by name."""
    lines = [line.rstrip() for line in text.splitlines()]
    begins = [index for index, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise NoiseError(f"the log does not hold one noise table between '{BEGIN}' and '{END}'; "
                         "the run was cut short or the deck changed")

    vectors = {}
    for line in lines[begins[0] + 1:ends[0]]:
        if not line.strip():
            continue
        found = TABLE_LINE.fullmatch(line.strip())
        if found is None:
            raise NoiseError(f"unparsed line in the noise table: {line.strip()}")
        value = float(found["value"])
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{found['name']} = {value:g} is no noise density")
        # PSP gives two of its generators the same name. Both are components, never read alone.
        vectors.setdefault(found["name"], []).append(value)
    return vectors


def read_gain(text):
    values = []
    for line in text.splitlines():
        found = GAIN_LINE.fullmatch(line.strip())
        if found:
            values.append(float(found["value"]))
    if len(values) != 1:
        raise NoiseError(f"the log prints gain_100k {len(values)} times")
    if not values[0] > 0:
        raise NoiseError(f"gain_100k = {values[0]:g}")
    return values[0]


def device_totals(vectors):
    """Each generator group's output noise, leaving out its components (name_component)."""
    names = [name[len("onoise_"):] for name in vectors
             if name.startswith("onoise_") and name not in TOTALS]
    groups = {}
    for name in names:
        if any(name.startswith(other + "_") for other in names if other != name):
            continue
        values = vectors["onoise_" + name]
        if len(values) != 1:
            raise NoiseError(f"onoise_{name} is printed {len(values)} times")
        groups[name] = values[0]
    return groups


def device_of(vector):
    """Device name of a noise vector: M1 from n.xdut.xinput.xm1.nsg13_hv_pmos, RIN from rin."""
    parts = vector.split(".")
    if len(parts) == 1:
        return vector.upper()

    # twin, block, then the device's own subcircuit (the kit's cell)
    instances = parts[1:-1]
    if len(instances) >= 3:
        return instances[2].removeprefix("x").upper()
    return parts[-1].upper()


def split(text):
    """Input-referred noise of every device, from the log of the noise deck."""
    if SOLVER not in text:
        raise NoiseError("the noise run did not use the sparse solver (KLU breaks .noise)")
    vectors = read_table(text)
    gain = read_gain(text)

    for name in ("frequency",) + TOTALS:
        if len(vectors.get(name, [])) != 1:
            raise NoiseError(f"the noise table has {len(vectors.get(name, []))} values of {name}")
    frequency = vectors["frequency"][0]
    total = vectors["inoise_spectrum"][0]
    output = vectors["onoise_spectrum"][0]
    if not total > 0:
        raise NoiseError(f"inoise_spectrum = {total:g}")

    # ngspice's own referral must be the gain of the ac point
    if not math.isclose(output / total, gain, rel_tol=GAIN_TOLERANCE):
        raise NoiseError(f"onoise over inoise is {output / total:.6g}, the ac gain is {gain:.6g}")

    powers = {}
    for vector, value in device_totals(vectors).items():
        device = device_of(vector)
        powers[device] = powers.get(device, 0.0) + value ** 2
    if not powers:
        raise NoiseError("the noise table holds no device")

    root_sum = math.sqrt(sum(powers.values())) / gain
    if abs(root_sum / total - 1) > SUM_TOLERANCE:
        raise NoiseError(f"the devices add up to {root_sum * 1e9:.4g} nV/rtHz, ngspice's total is "
                         f"{total * 1e9:.4g} nV/rtHz")
    for device in NOISY:
        if not powers.get(device, 0.0) > 0:
            raise NoiseError(f"{device} makes no noise")

    shares = [Share(device, math.sqrt(power), math.sqrt(power) / gain,
                    100 * power / gain ** 2 / total ** 2)
              for device, power in powers.items()]
    shares.sort(key=lambda share: -share.input)
    return Split(frequency, gain, total, root_sum, shares)
