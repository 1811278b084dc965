"""Small-signal values of the model from simulations of the leaf cells."""

import re
import subprocess
from pathlib import Path

import numpy as np

from frostdrive.measure import MeasureError, read_table
from frostdrive.measure.table import printed_values
from frostdrive.model.network import NODES
from frostdrive.wiring import WiringError, subcircuit, value_of

LOW_HZ = 1e3
HIGH_HZ = 1e7
SWEEP_SPAN_V = 1.0
SWEEP_STEP_V = 2e-3
SUPPLY_MARGIN_V = 0.1

# Nets of the extracted core that are nodes of the model; every other net is AC ground.
EXTRACTED_NODES = {"n1": "n1", "n2": "n2", "fol": "fol", "out": "out", "xcomp_join": "join", "g8": "g8"}

# Block ports that the AC runs drive, each block held at the buffer's operating point
BLOCKS = {
    "input": ("frost_drive_input", ["vdd", "0", "vbp", "0", "inp", "inn", "n1"]),
    "gain": ("frost_drive_gain", ["vdd", "0", "vbp", "n1", "n2"]),
    "output": ("frost_drive_output", ["vdd", "0", "vbn", "n1", "n2", "out", "vdd", "g8", "range_on", "range_onb"]),
    "follower": ("frost_drive_follower", ["vdd", "0", "vbp", "n2", "fol"]),
    "comp": ("frost_drive_comp", ["0", "n1", "fol", "out"]),
}
SHARED = {"vdd", "0", "vbp", "vbn", "range_on", "range_onb"}
# Block ports that are only probed, never driven
PROBED = {"g8"}
DRIVES = ("inn", "n1", "n2", "fol", "out")

OPERATING = {
    "n1": "v(n1)",
    "n2": "v(n2)",
    "fol": "v(fol)",
    "out": "v(out)",
    "inp": "v(inp)",
    "vbp": "v(vbp)",
    "vbn": "v(vbn)",
    "tail": "abs(@n.xinput.xm11.nsg13_hv_pmos[ids])",
    "m9": "abs(@n.xoutput.xm9.nsg13_hv_pmos[ids])",
    "m10": "abs(@n.xoutput.xm10.nsg13_hv_nmos[ids])",
    "m9b": "abs(@n.xoutput.xm9b.nsg13_hv_pmos[ids])",
    "m10b": "abs(@n.xoutput.xm10b.nsg13_hv_nmos[ids])",
    "m14": "abs(@n.xfollower.xm14.nsg13_hv_pmos[ids])",
}

FAILURE = re.compile(r"error|fatal|aborted|too small|not converge|singular", re.I)


class BlockError(Exception):
    """A block simulation that failed or gave no usable figure."""


def run(deck_path):
    """Run one ngspice deck in batch mode in its own folder; the log text."""
    deck_path = Path(deck_path)
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                              stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    bad = [line for line in text.splitlines() if FAILURE.search(line) and "warning" not in line.lower()]
    if done.returncode != 0 or bad:
        detail = bad[0].strip() if bad else f"exit code {done.returncode}"
        raise BlockError(f"{deck_path.name} failed: {detail} (see {log_path})")
    return text


def printed(text, names):
    try:
        return printed_values(text, names)
    except MeasureError as error:
        raise BlockError(str(error)) from None


def header_lines(header, netlist, title, high):
    """Title, models and cells, and the range switches of the output cell: the 500 pF sections in when high."""
    on, onb = ("{vdd}", "0") if high else ("0", "{vdd}")
    return [title, f".include {header}", f".include {netlist}", "",
            f"VRANGE_ON range_on 0 {on}", f"VRANGE_ONB range_onb 0 {onb}", ""]


def operating_deck(header, netlist, vin, cload, high):
    """The leaf cells wired as the buffer in unity gain, for the operating point."""
    lines = header_lines(header, netlist, "frost-drive model, operating point of the leaf cells", high)
    lines += [
        "VDD vdd 0 {vdd}",
        "IBIAS vdd vbn 10u",
        f"VIN src 0 {vin}",
        "RIN src inp 1k",
        "* pd low and run high, as in operation",
        "Xbias vdd 0 vbn vbp 0 vdd frost_drive_bias",
        "Xinput vdd 0 vbp 0 inp out n1 frost_drive_input",
        "Xgain vdd 0 vbp n1 n2 frost_drive_gain",
        "Xoutput vdd 0 vbn n1 n2 out vdd g8 range_on range_onb frost_drive_output",
        "Xfollower vdd 0 vbp n2 fol frost_drive_follower",
        "Xcomp 0 n1 fol out frost_drive_comp",
        f"CL out 0 {cload}",
        "",
        ".control",
        "op",
    ]
    for name, expression in OPERATING.items():
        lines += [f"let op_{name} = {expression}", f"print op_{name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(folder, header, netlist, vin, cload, high):
    deck = Path(folder) / "model_op.sp"
    deck.write_text(operating_deck(header, netlist, vin, cload, high))
    values = printed(run(deck), [f"op_{name}" for name in OPERATING])
    return {name: values[f"op_{name}"] for name in OPERATING}


def port_net(block, port):
    return port if port in SHARED else f"{block}_{port}"


def source_name(block, port):
    return f"V{block}_{port}"


def ac_deck(header, netlist, op, high):
    """Each block on its own port sources at the operating point, one AC run for each driven port."""
    lines = header_lines(header, netlist, "frost-drive model, small-signal runs of the leaf cells", high)
    lines += ["VDD vdd 0 {vdd}", f"VBP vbp 0 {op['vbp']:.9g}", f"VBN vbn 0 {op['vbn']:.9g}", ""]
    level = {"inn": op["out"], "inp": op["inp"], "n1": op["n1"], "n2": op["n2"], "fol": op["fol"], "out": op["out"]}
    sources = []
    for block, (cell, ports) in BLOCKS.items():
        nets = [port_net(block, port) for port in ports]
        for port in ports:
            if port not in SHARED | PROBED:
                name = source_name(block, port)
                lines.append(f"{name} {port_net(block, port)} 0 dc {level[port]:.9g} ac 0")
                sources.append((block, port, name))
        lines += [f"X{block} {' '.join(nets)} {cell}", ""]

    lines += [".control"]
    saved = " ".join(f"i({name})" for _, _, name in sources) + " v(output_g8)"
    lines.append(f"save {saved}")
    lines += ["set wr_singlescale", "set wr_vecnames"]
    for drive in DRIVES:
        driven = [name for _, port, name in sources if port == drive]
        lines += [f"alter {name} ac = 1" for name in driven]
        lines.append(f"ac dec 1 {LOW_HZ:g} {HIGH_HZ:g}")
        lines.append(f"wrdata model_ac_{drive}.txt {saved}")
        lines += [f"alter {name} ac = 0" for name in driven]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), sources


class Admittance:
    """Port currents of the blocks for each driven port, at the low and the high frequency."""

    def __init__(self, folder, sources):
        self.current = {}
        self.g8 = {}
        for drive in DRIVES:
            table = read_table(Path(folder) / f"model_ac_{drive}.txt")
            table.require_scale("frequency")
            if not np.allclose(table.scale[[0, -1]], [LOW_HZ, HIGH_HZ]):
                raise BlockError(f"model_ac_{drive}.txt does not span the frequencies of the run")
            for block, port, name in sources:
                # current into the block at its port
                self.current[block, port, drive] = -table.complex(f"i({name})")[[0, -1]]
            self.g8[drive] = table.complex("v(output_g8)")[[0, -1]]

    def y(self, block, port, drive):
        return self.current[block, port, drive]

    def conductance(self, block, port, drive):
        return float(self.y(block, port, drive)[0].real)

    def capacitance(self, block, port, drive):
        return float(self.y(block, port, drive)[1].imag / (2 * np.pi * HIGH_HZ))


def block_values(admittance, gm7):
    """Named values of the model from the blocks' admittances; gm7 comes from M7's operating point."""
    y = admittance
    values = {}

    # input stage: pair into the mirror
    values["gm1"] = -y.conductance("input", "n1", "inn")
    values["go1"] = y.conductance("input", "n1", "n1")
    c_n1 = y.capacitance("input", "n1", "n1")

    # stage 2, Cgd of M5 kept between n1 and n2
    values["gm2"] = y.conductance("gain", "n2", "n1")
    values["go2"] = y.conductance("gain", "n2", "n2")
    c_n1_n2 = -y.capacitance("gain", "n1", "n2")
    c_n1 += y.capacitance("gain", "n1", "n1") - c_n1_n2
    c_n2 = y.capacitance("gain", "n2", "n2") - c_n1_n2

    # follower, its gate-source capacitance kept between n2 and fol
    values["gmv"] = -y.conductance("follower", "fol", "n2")
    values["rv"] = 1 / y.conductance("follower", "fol", "fol")
    c_n2_fol = -y.capacitance("follower", "n2", "fol")
    c_n2 += y.capacitance("follower", "n2", "n2") - c_n2_fol
    c_fol = y.capacitance("follower", "fol", "fol") - c_n2_fol

    # stage 3 through the mirror node: g8 = -gm7 v(n2) / (go_g8 + s c_g8) with out held
    g8_low, g8_high = admittance.g8["n2"]
    load = -gm7 / g8_low, -gm7 / g8_high
    values["gm7"] = gm7
    values["go_g8"] = float(load[0].real)
    values["c_g8"] = float(load[1].imag / (2 * np.pi * HIGH_HZ))
    values["gm9"] = float((y.y("output", "out", "n2")[0] / g8_low).real)
    values["gm10"] = y.conductance("output", "out", "n1")
    values["go3"] = y.conductance("output", "out", "out")
    c_n1_out = -y.capacitance("output", "n1", "out")
    c_n1 += y.capacitance("output", "n1", "n1") - c_n1_out
    c_n2 += y.capacitance("output", "n2", "n2")
    c_out = y.capacitance("output", "out", "out") - c_n1_out

    # compensation: RC in series with CC1 seen from out, CC2 seen from fol
    impedance = 1 / y.y("comp", "out", "out")[1]
    values["rc"] = float(impedance.real)
    values["cc1"] = float(-1 / (2 * np.pi * HIGH_HZ * impedance.imag))
    values["cc2"] = -y.capacitance("comp", "n1", "fol")
    c_fol += y.capacitance("comp", "fol", "fol") - values["cc2"]

    values.update(c_n1=c_n1, c_n2=c_n2, c_fol=c_fol, c_join=0.0, c_g8=values["c_g8"], c_out=c_out,
                  c_n1_n2=c_n1_n2, c_n2_fol=c_n2_fol, c_n1_out=c_n1_out)
    return values


def small_signal(folder, header, netlist, op, high):
    deck = Path(folder) / "model_ac.sp"
    text, sources = ac_deck(header, netlist, op, high)
    deck.write_text(text)
    run(deck)
    return block_values(Admittance(folder, sources), transconductance_m7(folder, header, netlist, op, high))


def m7_deck(header, netlist, op, high):
    """The output cell alone with its inputs and out held at the operating point."""
    lines = header_lines(header, netlist, "frost-drive model, M7 at its operating point", high)
    lines += [
        "VDD vdd 0 {vdd}",
        f"VBN vbn 0 {op['vbn']:.9g}",
        f"VN1 n1 0 {op['n1']:.9g}",
        f"VN2 n2 0 {op['n2']:.9g}",
        f"VOUT out 0 {op['out']:.9g}",
        "Xoutput vdd 0 vbn n1 n2 out vdd g8 range_on range_onb frost_drive_output",
        ".control",
        "op",
        "let gm7 = @n.xoutput.xm7.nsg13_hv_nmos[gm]",
        "print gm7",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def transconductance_m7(folder, header, netlist, op, high):
    """M7's transconductance at the operating point, from the output cell alone."""
    deck = Path(folder) / "model_gm7.sp"
    deck.write_text(m7_deck(header, netlist, op, high))
    return printed(run(deck), ["gm7"])["gm7"]


def wiring_values(lines, cell="frost_drive"):
    """Wiring capacitance of the extracted core on the model's nodes: to ground, and between nodes."""
    try:
        body = subcircuit(lines, cell)
    except WiringError as error:
        raise BlockError(str(error)) from None

    # The schematic core has no wiring, nor have the transistors it is compared with,
    # so it adds none. A flat core must carry wiring on every node of the model.
    if is_schematic(body, cell):
        return {}

    values = {}
    found = set()
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise BlockError(f"a capacitor line with no value: {line!r}")
        try:
            farads = value_of(words[3])
        except WiringError as error:
            raise BlockError(str(error)) from None
        nodes = sorted({EXTRACTED_NODES.get(net) for net in words[1:3]} - {None}, key=node_order)
        found.update(nodes)
        if len(nodes) == 2:
            key = f"c_{nodes[0]}_{nodes[1]}"
        elif len(nodes) == 1:
            key = f"c_{nodes[0]}"
        else:
            continue
        values[key] = values.get(key, 0.0) + farads
    missing = sorted(set(EXTRACTED_NODES.values()) - found)
    if missing:
        raise BlockError(f"no wiring capacitance on {', '.join(missing)} in {cell}; is it extracted?")
    return values


def is_schematic(body, cell):
    """True for a core made only of its own leaf cells, with no capacitor of its own."""
    instances = [line.split() for line in body if line[0].lower() == "x"]
    if not instances or any(line[0].lower() == "c" for line in body):
        return False
    return all([word for word in words if "=" not in word][-1].startswith(f"{cell}_") for words in instances)


def node_order(node):
    return NODES.index(node)


def large_signal_deck(header, netlist, op, vdd, high):
    """The output cell swept on n1 and on n2 with out held, and the follower swept on n2."""
    lines = header_lines(header, netlist, "frost-drive model, large-signal sweeps of the leaf cells", high)
    lines += [
        "VDD vdd 0 {vdd}",
        f"VBP vbp 0 {op['vbp']:.9g}",
        f"VBN vbn 0 {op['vbn']:.9g}",
        "",
        "* falling edge: n2 at ground, n1 rising",
        "VSINK_N1 sink_n1 0 0",
        "VSINK_N2 sink_n2 0 0",
        f"VSINK_OUT sink_out 0 {op['out']:.9g}",
        "Xsink vdd 0 vbn sink_n1 sink_n2 sink_out vdd sink_g8 range_on range_onb frost_drive_output",
        "",
        "* rising edge: n1 at rest, n2 rising",
        f"VSOURCE_N1 source_n1 0 {op['n1']:.9g}",
        "VSOURCE_N2 source_n2 0 0",
        f"VSOURCE_OUT source_out 0 {op['out']:.9g}",
        "Xsource vdd 0 vbn source_n1 source_n2 source_out vdd source_g8 range_on range_onb frost_drive_output",
        "",
        "* follower with n2 at ground",
        "VFOLLOWER_N2 follower_n2 0 0",
        "Xfollower vdd 0 vbp follower_n2 follower_fol frost_drive_follower",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc VSINK_N1 {op['n1']:.6f} {op['n1'] + SWEEP_SPAN_V:.6f} {SWEEP_STEP_V:g}",
        "wrdata model_sink.txt i(VSINK_OUT)",
        f"dc VSOURCE_N2 {op['n2']:.6f} {vdd - SUPPLY_MARGIN_V:.6f} {SWEEP_STEP_V:g}",
        "wrdata model_source.txt i(VSOURCE_OUT)",
        "op",
        "let follower_low = v(follower_fol)",
        "print follower_low",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def large_signal(folder, header, netlist, op, vdd, slewing_current, high):
    """Slew limits of the output stage and the steps of n1 and fol on a falling edge."""
    deck = Path(folder) / "model_large.sp"
    deck.write_text(large_signal_deck(header, netlist, op, vdd, high))
    follower_low = printed(run(deck), ["follower_low"])["follower_low"]

    # the held source takes what the cell sources into out, and gives what it sinks
    sink = read_table(Path(folder) / "model_sink.txt")
    sink_current = -sink.real("i(VSINK_OUT)")
    source = read_table(Path(folder) / "model_source.txt")
    source_current = source.real("i(VSOURCE_OUT)")

    reached = np.nonzero(sink_current >= slewing_current)[0]
    if reached.size == 0:
        raise BlockError(f"M10 does not sink {slewing_current * 1e6:.0f} uA within {SWEEP_SPAN_V} V of n1")
    k = int(reached[0])
    n1_level = float(np.interp(slewing_current, sink_current[k - 1:k + 1], sink.scale[k - 1:k + 1])) if k else float(sink.scale[0])
    return {
        "tail": op["tail"],
        "drive_rise": float(np.max(source_current)),
        "drive_fall": float(np.max(sink_current)),
        "n1_step": n1_level - op["n1"],
        "fol_drop": op["fol"] - follower_low,
    }
