"""Small GDS layouts of known answer for layout/check_rules.py, in um on a 1 nm grid."""

import klayout.db as db

ACTIV, GATPOLY, PSD, NWELL = (1, 0), (5, 0), (14, 0), (31, 0)
METALS = {
    "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0),
    "metal4": (50, 0), "metal5": (67, 0), "topmetal2": (134, 0),
}
# A width wider than the first rule's width, and that rule's space, for each metal
WIDE = {
    "metal1": (1.0, 0.22), "metal2": (0.5, 0.24), "metal3": (0.5, 0.24),
    "metal4": (0.5, 0.24), "metal5": (0.5, 0.24), "topmetal2": (6.0, 5.0),
}


def write(path, shapes, cell="frost_drive", extra_top=None):
    """shapes: (layer, box (x1, y1, x2, y2) or list of points) pairs, in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, shape in shapes:
        index = layout.layer(*layer)
        if len(shape) == 4 and not isinstance(shape[0], tuple):
            top.shapes(index).insert(db.DBox(*shape))
        else:
            top.shapes(index).insert(db.DPolygon([db.DPoint(*p) for p in shape]))
    if extra_top:
        layout.create_cell(extra_top).shapes(layout.layer(*METALS["metal1"])).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def tie(x, y, w=1.0, h=1.0):
    """Substrate tie: Activ w x h at (x, y) inside pSD."""
    return [(ACTIV, (x, y, x + w, y + h)), (PSD, (x - 0.2, y - 0.2, x + w + 0.2, y + h + 0.2))]


def nmos(x, y, w=4.0, h=2.0):
    """nMOS-like N+ Activ with a gate across it (no pSD)."""
    gate = (x + w / 2 - 0.5, y - 0.3, x + w / 2 + 0.5, y + h + 0.3)
    return [(ACTIV, (x, y, x + w, y + h)), (GATPOLY, gate)]


SANITY = [(METALS["metal1"], (-20, -20, -19, -19))]


def lu_diagonal(folder, dx, dy):
    """nMOS at the origin, tie with its lower-left corner at (dx, dy): answer hypot(dx, dy)."""
    return write(folder / f"lu_{dx}_{dy}.gds", nmos(0, 0) + tie(dx, dy) + SANITY)


def lu_beside(folder, gap):
    """nMOS 4 um long, tie to its right across gap: the far end is gap + 4 um from the tie."""
    return write(folder / f"lu_beside_{gap}.gds", nmos(0, 0) + tie(4 + gap, 0, h=2.0) + SANITY)


def lu_butted(folder):
    """One Activ 30 um long, its first 1 um under pSD: the N+ part ends 29 um from the tie."""
    shapes = [(ACTIV, (0, 0, 30, 2)), (PSD, (-0.3, -0.3, 1, 2.3))]
    return write(folder / "lu_butted.gds", shapes + SANITY)


def lu_ring(folder):
    """nMOS across the middle of a 60 um square ring tie 2 um wide (inside 2 to 58 um):
    answer 28 um, from the centre, which is no corner of the N+ Activ."""
    sides = ((0, 0, 60, 2), (0, 58, 60, 60), (0, 0, 2, 60), (58, 0, 60, 60))
    ring = [s for x1, y1, x2, y2 in sides for s in tie(x1, y1, x2 - x1, y2 - y1)]
    shapes = ring + nmos(28, 29)
    return write(folder / "lu_ring.gds", shapes + SANITY)


def lu_wells(folder):
    """nMOS whose far end is 15 um from a tie; a pMOS and an N+ well tie in NWell far away
    do not count, and P+ Activ inside NWell 1 um from the nMOS is no substrate tie."""
    shapes = nmos(0, 0) + tie(15, 0, h=2.0) + SANITY + [
        (NWELL, (-60, -10, -40, 10)),
        (ACTIV, (-55, 0, -51, 2)), (PSD, (-55.3, -0.3, -50.7, 2.3)),  # pMOS
        (ACTIV, (-45, 0, -44, 1)),  # N+ well tie
        (NWELL, (4.5, -5, 6, 5)), (ACTIV, (5, 0, 5.5, 1)), (PSD, (4.8, -0.2, 5.7, 1.2)),  # P+ in a well
    ]
    return write(folder / "lu_wells.gds", shapes)


def lu_hierarchy(folder):
    """The nMOS and the tie in child cells, the tie placed twice, rotated, 33 and 15 um from
    the far end of the nMOS: answer 15 um, read through the instances."""
    layout = db.Layout()
    layout.dbu = 0.001
    top, ptap, device = (layout.create_cell(name) for name in ("frost_drive", "ptap", "device"))
    for child, shapes in ((ptap, tie(0, 0, w=2.0)), (device, nmos(0, 0) + SANITY)):
        for layer, box in shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(0, 0))))
    top.insert(db.DCellInstArray(ptap.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(34, 0))))
    top.insert(db.DCellInstArray(ptap.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(16, 0))))
    layout.write(str(folder / "lu_hierarchy.gds"))
    return folder / "lu_hierarchy.gds"


def lu_no_tie(folder):
    """nMOS and a lone pSD shape, but no P+ Activ anywhere."""
    shapes = nmos(0, 0) + [(PSD, (20, 20, 21, 21))] + SANITY
    return write(folder / "lu_no_tie.gds", shapes)


def missing_layer(folder, drop):
    """A passing LU.b layout with one of Activ, pSD, Metal1 left out."""
    shapes = [s for s in nmos(0, 0) + tie(10, 0, h=2.0) + SANITY if s[0] != drop]
    return write(folder / f"missing_{drop[0]}.gds", shapes)


def two_tops(folder):
    """The LU.b layout of missing_layer with all layers, and a second top cell."""
    return write(folder / "two_tops.gds", nmos(0, 0) + tie(10, 0, h=2.0) + SANITY, extra_top="stray")


def wide_pair(folder, metal, width, space, run, length=None, neighbour=0.2):
    """A line `width` wide and `length` long, and a `neighbour` wide line of length `run`
    beside it at `space`, both on `metal`; plus a tie for the required layers."""
    layer = METALS[metal]
    length = max(length or run, run)
    shapes = tie(-30, -30) + SANITY + [
        (layer, (0, 0, width, length)),
        (layer, (width + space, 0, width + space + neighbour, run)),
    ]
    name = f"{metal}_{width}_{space}_{run}_{neighbour}.gds"
    return write(folder / name, shapes)


def wide_notch(folder, notch):
    """A Metal1 U of two 1 um arms 5 um long and a notch `notch` wide between them."""
    u = [(0, 0), (0, 5), (1, 5), (1, 1), (1 + notch, 1), (1 + notch, 5), (2 + notch, 5), (2 + notch, 0)]
    return write(folder / f"notch_{notch}.gds", tie(-30, -30) + SANITY + [(METALS["metal1"], u)])


def labelled(folder, names):
    """A tie and an nMOS-like area with Metal1 labels (8/25) of the given names."""
    path = write(folder / "labelled.gds", tie(0, 0) + nmos(5, 0) + [(METALS["metal1"], (0, 5, 1, 6))])
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    for k, name in enumerate(names):
        top.shapes(layout.layer(8, 25)).insert(db.DText(name, db.DTrans(db.DVector(0.5, 5.5 + 0.01 * k))))
    layout.write(str(path))
    return path


def subcircuit(folder, ports, cell="frost_drive"):
    path = folder / "cell.spice"
    path.write_text(f"* extracted\n.subckt {cell} {' '.join(ports)}\nC0 {ports[0]} {ports[-1]} 1f\n.ends {cell}\n")
    return path
