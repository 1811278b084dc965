"""Wiring capacitance of named nets, summed from the capacitors of an extracted netlist."""

import argparse
import os
import sys

from frostdrive.simlog import SimLogError, spice_value


class WiringError(Exception):
    """A netlist that cannot give the wiring of a net."""


def value_of(text):
    try:
        return spice_value(text)
    except SimLogError:
        raise WiringError(f"cannot read the capacitance {text!r}") from None


def subcircuit(lines, cell):
    """The element lines of one .subckt, with continuation lines joined."""
    body, inside, found = [], False, False
    for raw in lines:
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, found = True, True
            continue
        if not inside:
            continue
        if keyword == ".ends":
            return body
        if line.startswith("+") and body:
            body[-1] += " " + line[1:]
        else:
            body.append(line)
    if found:
        raise WiringError(f"the subcircuit {cell} has no .ends")
    raise WiringError(f"no subcircuit {cell} in the netlist")


def wiring(lines, cell):
    """Total capacitance in farads on every net of the cell's capacitors."""
    totals = {}
    for line in subcircuit(lines, cell):
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise WiringError(f"a capacitor line with no value: {line!r}")
        farads = value_of(words[3])
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + farads
    if not totals:
        raise WiringError(f"the subcircuit {cell} holds no capacitor; is it extracted?")
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--cell", required=True)
    parser.add_argument("--nets", nargs="+", required=True)
    options = parser.parse_args(argv)

    if not options.netlist:
        print("wiring: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        with open(options.netlist) as lines:
            totals = wiring(lines, options.cell)
        missing = [net for net in options.nets if net not in totals]
        if missing:
            raise WiringError(f"no capacitor on {', '.join(missing)} in {options.cell}")
    except (OSError, WiringError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1

    for net in options.nets:
        print(f"{net}_wiring_ff = {totals[net] * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
