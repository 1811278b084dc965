"""Measure LU.b and the wide-metal space rules on a drawn GDS, as figures."""

import argparse
import math
import os
import sys

import klayout.db as db

# Layers (GDS layer, datatype)
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1 = (8, 0)
REQUIRED = {"Activ": ACTIV, "pSD": PSD, "Metal1": METAL1}

# Wide-metal space rules: name, layer, [(wider than, run above, least space) in um]
WIDE_RULES = [
    ("metal1", METAL1, [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    ("metal2", (10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("metal3", (30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("metal4", (50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("metal5", (67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("topmetal2", (134, 0), [(5.0, 50.0, 5.0)]),
]

DISK_POINTS = 256  # disk that sizes the ties: inscribed, so the figure errs high, by < 0.01%


class RuleError(Exception):
    pass


def load(path, cell_name):
    if not os.path.isfile(path):
        raise RuleError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    if cell_name:
        if not layout.has_cell(cell_name):
            raise RuleError(f"no cell {cell_name} in {path}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
    return layout, tops[0]


def port_labels(layout, cell, netlist):
    """Every port of the cell's subcircuit in the netlist must be a label in the layout."""
    if not os.path.isfile(netlist):
        raise RuleError(f"no netlist at {netlist}")
    ports = None
    with open(netlist) as lines:
        for line in lines:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell.name:
                ports = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise RuleError(f"{netlist} has no subcircuit {cell.name} with ports")
    texts = set()
    for index in layout.layer_indexes():
        for shape in cell.each_shape(index):
            if shape.is_text():
                texts.add(shape.text_string)
    missing = [port for port in ports if port not in texts]
    if missing:
        raise RuleError(f"ports of {cell.name} with no label in the layout: {', '.join(missing)}")
    return len(ports)


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disk(radius):
    step = 2 * math.pi / DISK_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(DISK_POINTS)])


def lu_b_max(layout, cell):
    """Largest distance in um from any part of N+ Activ outside NWell to a substrate tie."""
    activ, psd, nwell = (flat(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        raise RuleError("N+ Activ outside NWell but no substrate tie (P+ Activ outside NWell) in the layout")
    # Bisection on the tie sizing, in database units: lo leaves N+ uncovered, hi covers it all
    box = nplus.bbox() + ties.bbox()
    lo, hi = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if (nplus - ties.minkowski_sum(disk(mid))).is_empty():
            hi = mid
        else:
            lo = mid
    return hi * layout.dbu


def wide_violations(layout, cell, layer, rules):
    """Edge pairs from the parts wider than the width to other metal, closer than the space.
    A pair that breaks two rules of the layer counts once for each, as the kit's deck marks it."""
    metal = flat(layout, cell, layer)
    count = 0
    for width, run, space in rules:
        width, run, space = (round(um / layout.dbu) for um in (width, run, space))
        # Wide parts: opening by half the width keeps what is strictly wider
        wide = metal.sized(-(width // 2)).sized(width // 2)
        # Unshielded: the walls of a notch in a wide polygon lie on both inputs, and shielding hides them
        found = metal.separation_check(wide, space, min_projection=run + 1, shielded=False)
        # Both walls of such a notch are wide, so its pair comes out twice: count it once
        pairs = set()
        for pair in found.each():
            ends = [tuple(sorted(((e.p1.x, e.p1.y), (e.p2.x, e.p2.y)))) for e in (pair.first, pair.second)]
            pairs.add(tuple(sorted(ends)))
        count += len(pairs)
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the single top cell)")
    parser.add_argument("--netlist", help="extracted netlist whose ports must be labelled in the layout")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.cell)
        if args.netlist:
            port_labels(layout, cell, args.netlist)
        for name, layer in REQUIRED.items():
            if flat(layout, cell, layer).is_empty():
                raise RuleError(f"layer {name} {layer[0]}/{layer[1]} is absent from {cell.name}")
        figures = {"lu_b_max_um": round(lu_b_max(layout, cell), 3)}
        for name, layer, rules in WIDE_RULES:
            figures[f"{name}_wide_violations"] = wide_violations(layout, cell, layer, rules)
        figures["wide_space_violations"] = sum(figures[f"{name}_wide_violations"] for name, _, _ in WIDE_RULES)
    except RuleError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
