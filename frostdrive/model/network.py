"""Loop gain of the buffer from its small-signal network, by nodal analysis."""

import itertools

import numpy as np

from frostdrive.measure.loop import loop_figures

NODES = ("n1", "n2", "fol", "join", "g8", "out")

# Every value in SI units: siemens, ohms, farads.
REQUIRED = {
    "gm1": "stage 1 transconductance, inn to n1",
    "go1": "stage 1 output conductance on n1",
    "gm2": "stage 2 transconductance, n1 to n2 (inverting)",
    "go2": "stage 2 output conductance on n2",
    "gmv": "follower transconductance, n2 to fol (M13)",
    "rv": "follower output resistance on fol",
    "gm7": "stage 3 input transconductance, n2 to the mirror node g8 (M7)",
    "go_g8": "conductance on g8, mostly the mirror diode M8",
    "gm9": "stage 3 pull-up transconductance, g8 to out (M9)",
    "gm10": "pull-down transconductance, n1 to out (M10, gmf of the paper)",
    "go3": "output conductance on out",
    "rc": "nulling resistor RC, join to out",
    "cc1": "outer Miller capacitor CC1, n1 to join",
    "cc2": "inner Miller capacitor CC2, n1 to fol",
    "cl": "load capacitance on out",
    "c_n1": "capacitance from n1 to ground",
    "c_n2": "capacitance from n2 to ground",
    "c_fol": "capacitance from fol to ground",
    "c_join": "capacitance from join to ground",
    "c_g8": "capacitance from g8 to ground",
    "c_out": "capacitance from out to ground, load excluded",
}

# Capacitance between two nodes of the network, c_<a>_<b> in the order of NODES; zero when left out.
BRIDGES = {f"c_{a}_{b}": (a, b) for a, b in itertools.combinations(NODES, 2)}

ROOT_SHIFT_HZ = 1e6
SWEEP_START_HZ = 1e-3
SWEEP_STOP_HZ = 1e11
POINTS_PER_DECADE = 400
POLE_LIMIT_HZ = 1e13


class ModelError(Exception):
    """A set of values that the loop model cannot take."""


def checked(values):
    unknown = sorted(set(values) - set(REQUIRED) - set(BRIDGES))
    if unknown:
        raise ModelError(f"unknown small-signal values: {', '.join(unknown)}")
    missing = sorted(set(REQUIRED) - set(values))
    if missing:
        raise ModelError(f"missing small-signal values: {', '.join(missing)}")
    numbers = {}
    for name, value in values.items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ModelError(f"{name} is not a number: {value!r}") from None
        if not np.isfinite(number):
            raise ModelError(f"{name} is not a finite number")
        numbers[name] = number
    for name in ("rv", "rc"):
        if numbers[name] <= 0:
            raise ModelError(f"{name} must be above zero")
    return numbers


class Network:
    """Conductance and capacitance matrices, with the current that inn drives into n1."""

    def __init__(self):
        size = len(NODES)
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))
        self.drive = np.zeros(size)

    @staticmethod
    def index(node):
        return NODES.index(node)

    def stamp(self, matrix, a, b, value):
        i = self.index(a)
        matrix[i, i] += value
        if b is not None:
            j = self.index(b)
            matrix[j, j] += value
            matrix[i, j] -= value
            matrix[j, i] -= value

    def conductance(self, a, b, value):
        self.stamp(self.g, a, b, value)

    def capacitance(self, a, b, value):
        self.stamp(self.c, a, b, value)

    def source(self, node, control, gm):
        """Current gm v(control) driven into node."""
        self.g[self.index(node), self.index(control)] -= gm


def network(values):
    """The buffer's small-signal network, broken at inn."""
    v = checked(values)
    net = Network()

    # stage 1, pMOS pair into the mirror
    net.drive[net.index("n1")] = v["gm1"]
    net.conductance("n1", None, v["go1"])
    net.capacitance("n1", None, v["c_n1"])

    # stage 2, inverting
    net.source("n2", "n1", -v["gm2"])
    net.conductance("n2", None, v["go2"])
    net.capacitance("n2", None, v["c_n2"])

    # voltage buffer, rv = 1/gm13 when ideal
    net.source("fol", "n2", v["gmv"])
    net.conductance("fol", None, 1 / v["rv"])
    net.capacitance("fol", None, v["c_fol"])

    # stage 3, M7 into the mirror node, M9 onto out
    net.source("g8", "n2", -v["gm7"])
    net.conductance("g8", None, v["go_g8"])
    net.capacitance("g8", None, v["c_g8"])
    net.source("out", "g8", -v["gm9"])

    # pull-down on n1
    net.source("out", "n1", -v["gm10"])
    net.conductance("out", None, v["go3"])
    net.capacitance("out", None, v["c_out"] + v["cl"])

    # compensation
    net.capacitance("n1", "join", v["cc1"])
    net.conductance("join", "out", 1 / v["rc"])
    net.capacitance("join", None, v["c_join"])
    net.capacitance("n1", "fol", v["cc2"])

    # capacitance between nodes
    for name, (a, b) in BRIDGES.items():
        if v.get(name):
            net.capacitance(a, b, v[name])
    return net


def loop_gain(values, frequency):
    """Return ratio -v(out)/v(inn) at each frequency in Hz, positive at DC."""
    net = network(values)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    matrices = net.g[None, :, :] + s[:, None, None] * net.c[None, :, :]
    try:
        voltages = np.linalg.solve(matrices, np.broadcast_to(net.drive, (len(s), len(NODES)))[..., None])
    except np.linalg.LinAlgError:
        raise ModelError("the network is singular; a node has no path to ground") from None
    return -voltages[:, net.index("out"), 0]


def roots(constant, linear):
    """Finite s where constant + s linear is singular.

    We take the eigenvalues mu of (constant + shift linear)^-1 linear, so s = shift - 1/mu.
    The shift sits among the poles; without it, a DC gain of 120 dB leaves constant so
    near singular that rounding puts false poles in the right half plane.
    """
    shift = 2 * np.pi * ROOT_SHIFT_HZ
    try:
        mu = np.linalg.eigvals(np.linalg.solve(constant + shift * linear, linear))
    except np.linalg.LinAlgError:
        raise ModelError("the network is singular at the root shift") from None
    s = shift - 1 / mu[np.abs(mu) > 1 / (2 * np.pi * POLE_LIMIT_HZ)]
    return np.sort_complex(s[np.abs(s) < 2 * np.pi * POLE_LIMIT_HZ])


def poles(values):
    """Poles of the loop gain in rad/s."""
    net = network(values)
    return roots(net.g, net.c)


def zeros(values):
    """Zeros of the loop gain in rad/s, from the network bordered by its input and output."""
    net = network(values)
    size = len(NODES)
    constant = np.zeros((size + 1, size + 1))
    linear = np.zeros((size + 1, size + 1))
    constant[:size, :size] = net.g
    constant[:size, size] = -net.drive
    constant[size, net.index("out")] = 1
    linear[:size, :size] = net.c
    return roots(constant, linear)


def sweep():
    decades = np.log10(SWEEP_STOP_HZ) - np.log10(SWEEP_START_HZ)
    return np.logspace(np.log10(SWEEP_START_HZ), np.log10(SWEEP_STOP_HZ), int(decades * POINTS_PER_DECADE) + 1)


def figures(values):
    """Unity frequency, phase and gain margins and DC gain, as the loop bench reports them."""
    frequency = sweep()
    return loop_figures(frequency, loop_gain(values, frequency))


def equation_one(values, frequency):
    """Equation (1) of the RNM-VB-OR paper (Section II), with gm3 = gm9 gm7 / go_g8 and Co2 = c_n2.

    It takes the stages as ideal above their dominant pole and leaves out C(n1), the
    mirror pole, the follower's loss and the pull-down M10.
    """
    v = checked(values)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gm3 = v["gm9"] * v["gm7"] / v["go_g8"]
    a0 = (v["gm1"] / v["go1"]) * (v["gm2"] / v["go2"]) * (gm3 / v["go3"])
    wp1 = 1 / ((1 / v["go1"]) * (v["gm2"] / v["go2"]) * (gm3 / v["go3"]) * v["cc1"])
    rv, rc, cc1, cc2, cl = v["rv"], v["rc"], v["cc1"], v["cc2"], v["cl"]

    numerator = 1 + (rc * cc1 + rv * cc2) * s + rv * rc * cc1 * cc2 * s**2
    intermediate = 1 + cc2 / (gm3 * cc1) * (cl + cc1 * (1 + gm3 * rv)) * s + rc * cc2 * cl * s**2 / gm3
    parasitic = 1 + v["c_n2"] * (rv + rc) / (v["gm2"] * rc) * s
    return a0 * numerator / ((1 + s / wp1) * intermediate * parasitic)
