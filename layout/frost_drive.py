"""Draw the frost-drive core into build/gds/frost_drive.gds from the kit's PCells."""

import argparse
import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

KLAYOUT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[0:0] = [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary
# folder and deletes them, so two builds at once (planted faults) race. Each build takes a
# folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="frost_drive_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

import lef  # noqa: E402

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
TEXT = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25)}

# Rule-driven sizes, um
CUT = {"cont": 0.16, "via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42}
GRID = 0.005
WIRE = 0.30          # ordinary wire width on Metal2 to Metal4
STRAP_GAP = 0.18     # poly finger end beyond Activ
STRAP = 0.30         # poly strap height, one contact and its enclosure
GATE_BAR = (0.20, 0.49)   # Metal1 over the strap contacts, above the Activ edge
VIA_PITCH = 0.45     # Via1 down a strip under a wide bus

# n2 is kept to two Metal2 buses and one riser. M7's gate bus (4.5 um fingers) and M13's
# (4 um fingers) lie at these heights, inside the Activ of M5 and M6, whose drains join them.
N2_LEVEL = 4.5 + 0.95
N2_LEVEL_P = 4.0 + 0.95

# M10's and the sections' sources to their switches, wide for the slewing current of up to 2 mA
SLEW = {"s10": 2.4, "s10b": 2.4, "s9b": 2.4}


def snap(value):
    """Nearest point of the 5 nm drawing grid."""
    return round(value / GRID) * GRID


class Core:
    """The top cell, with boxes in um and every layer by name."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.risers = []
        self.landings = []

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def cut(self, layer, x, y):
        half = CUT[layer] / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def pcell(self, name, params, x, y, flip=False):
        cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if cell is None:
            raise SystemExit(f"frost_drive.py: the kit has no PCell {name}")
        rotation = db.DTrans.M0 if flip else db.DTrans.R0
        origin = db.DVector(snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, origin)))
        return cell

    def label(self, layer, text, x, y):
        position = db.DTrans(db.DVector(snap(x), snap(y)))
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, position))

    # Vias with the pads that their enclosure rules want

    def via12(self, x, y):
        self.box("metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.cut("via1", x, y)
        self.box("metal2", x - 0.145, y - 0.25, x + 0.145, y + 0.25)

    def via23(self, x, y):
        self.cut("via2", x, y)
        self.box("metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via34(self, x, y):
        self.cut("via3", x, y)
        self.box("metal4", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via45(self, x, y):
        self.box("metal4", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.cut("via4", x, y)
        self.box("metal5", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via4t(self, x, y):
        """Metal4 up to TopMetal1 in one place, the plate bridges' drop to n1's track."""
        self.via45(x, y)
        self.box("metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        self.cut("topvia1", x, y)

    def stack(self, x, y):
        """Metal1 to Metal4 in one place."""
        self.via12(x, y)
        self.via23(x, y)
        self.box("metal3", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        self.via34(x, y)

    def riser(self, net, x, y1, y2, vias2=(), vias3=()):
        """Metal3 column from y1 to y2, with Via2 down to Metal2 and Via3 up to Metal4."""
        low, high = min(y1, y2) - 0.15, max(y1, y2) + 0.15
        if high - low < 0.48:
            # A bus level with its track still needs 0.144 um2 of Metal3 (M3.d)
            middle = (low + high) / 2
            low, high = middle - 0.24, middle + 0.24
        self.box("metal3", x - WIRE / 2, low, x + WIRE / 2, high)
        for y in vias2:
            self.via23(x, y)
        for y in vias3:
            self.via34(x, y)
            self.landings.append((net, x, y))
        self.risers.append((net, x, low, high))

    def check_risers(self):
        """Risers may share a place only as one net at one x; anything closer is a short or a notch."""
        for i, (net_a, x_a, low_a, high_a) in enumerate(self.risers):
            for net_b, x_b, low_b, high_b in self.risers[i + 1:]:
                if net_a == net_b and abs(x_a - x_b) < 1e-6:
                    continue
                if abs(x_a - x_b) < WIRE + 0.25 and low_a < high_b + 0.25 and low_b < high_a + 0.25:
                    raise SystemExit(f"frost_drive.py: risers of {net_a} and {net_b} collide at x = {x_a:.2f}")

    def write(self, path):
        self.check_risers()
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


class Mos:
    """One MOS PCell, drawn with its sources on the rail side and its gate strap on the other.

    Local y runs from the rail towards the gates: the Activ spans 0 to the finger width, and a
    flipped device grows downwards from its frame's y.
    """

    def __init__(self, core, kind, w, l, ng, x, y, flip=False):
        self.core, self.x, self.y, self.flip = core, x, y, flip
        cell = core.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x, y, flip)
        metal = core.layout.layer(*LAYERS["metal1"])
        poly = core.layout.layer(*LAYERS["poly"])
        activ = core.layout.layer(*LAYERS["activ"])
        dbu = core.layout.dbu
        self.strips = sorted((s.bbox().center().x * dbu) for s in cell.shapes(metal).each())
        self.gates = sorted((s.bbox().left * dbu, s.bbox().right * dbu) for s in cell.shapes(poly).each())
        self.finger = max(s.bbox().height() for s in cell.shapes(activ).each()) * dbu
        self.width = max(s.bbox().width() for s in cell.shapes(activ).each()) * dbu

    # Frame

    def gy(self, local):
        return self.y - local if self.flip else self.y + local

    def box(self, layer, x1, y1, x2, y2):
        self.core.box(layer, self.x + x1, self.gy(y1), self.x + x2, self.gy(y2))

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]

    def gx(self, local):
        return self.x + local

    # Terminals

    def gate_strap(self):
        """Poly strap over every finger with one contact each, and the Metal1 bar over them."""
        top = self.finger + STRAP_GAP
        self.box("poly", self.gates[0][0], top, self.gates[-1][1], top + STRAP)
        centres = [(left + right) / 2 for left, right in self.gates]
        for centre in centres:
            self.box("cont", centre - 0.08, top + 0.07, centre + 0.08, top + 0.23)
        self.box("metal1", centres[0] - 0.13, self.finger + GATE_BAR[0],
                 centres[-1] + 0.13, self.finger + GATE_BAR[1])
        self.gate_centres = centres

    def strips_to_rail(self, strips, rail):
        """Metal1 strips straight down to a rail at local y = rail (negative)."""
        for x in strips:
            self.box("metal1", x - 0.08, rail, x + 0.08, 0)

    def gate_to_bus(self, local_y):
        """Metal1 tab from the gate bar to the bus at local_y, and Via1 there."""
        x = self.gx(self.gate_centres[len(self.gate_centres) // 2])
        bar = self.finger + GATE_BAR[0]
        self.core.box("metal1", x - 0.105, self.gy(bar), x + 0.105, self.gy(local_y + 0.145))
        self.core.via12(x, self.gy(local_y))

    def tie_gate_to_source(self):
        """Dummy: the gate bar joins the first source strip, which is the rail's net."""
        x = self.strips[0]
        self.box("metal1", x - 0.08, self.finger, self.gate_centres[0], self.finger + GATE_BAR[1])


class Block:
    """Units of one size in a row, each letter of the pattern a unit and D a dummy on the rail.

    Every drain net gets a Metal2 bus across the Activ and every gate net one beyond the gate
    bars, so that a riser anywhere along the block can reach them. A drain net of None puts
    the drains on the rail too. A level below zero puts a bus between the Activ and the rail,
    which lets a 1 um finger carry both its source and its drain on buses.
    """

    def __init__(self, core, kind, size, x, y, pattern, nets, flip=False, gap=1.0, rail=-0.8,
                 source=None, reach=0.1, order=(), levels=None, wide=None):
        w, l, ng = size
        self.core = core
        self.wide = wide or {}
        self.units = []
        cursor = x
        for letter in pattern:
            unit = Mos(core, kind, w, l, ng, cursor, y, flip)
            unit.letter = letter
            self.units.append(unit)
            cursor += unit.width + gap
        self.x1, self.x2 = x, cursor - gap
        finger = self.units[0].finger
        margin = 0.62 if kind == "pmosHV" else 0.3
        self.units[0].box("tgo", -margin, -0.62, self.x2 - x + margin, finger + 0.62)

        # Bus levels, local
        rank = {net: k for k, net in enumerate(order)}
        drain_nets = list(dict.fromkeys(nets[letter][0] for letter in pattern if letter != "D"))
        drain_nets = [net for net in drain_nets if net]
        drain_nets = sorted(drain_nets + ([source] if source else []), key=lambda net: rank.get(net, 0))
        gate_nets = list(dict.fromkeys(nets[letter][1] for letter in pattern if letter != "D"))
        gate_nets = sorted(gate_nets, key=lambda net: rank.get(net, 0))
        drain_level = {net: finger * (k + 1) / (len(drain_nets) + 1) for k, net in enumerate(drain_nets)}
        gate_level = {net: finger + 0.95 + 0.7 * k for k, net in enumerate(gate_nets)}
        for net, level in (levels or {}).items():
            (drain_level if net in drain_level else gate_level)[net] = level
        self.top = finger + 0.95 + 0.7 * len(gate_nets)

        # Units
        for unit in self.units:
            unit.gate_strap()
            if source:
                for strip in unit.sources:
                    self.contact(unit.gx(strip), source, drain_level[source])
            else:
                unit.strips_to_rail(unit.sources, rail)
            if unit.letter == "D":
                unit.strips_to_rail(unit.drains, rail)
                unit.tie_gate_to_source()
                continue
            drain, gate = nets[unit.letter]
            if drain:
                for strip in unit.drains:
                    self.contact(unit.gx(strip), drain, drain_level[drain])
            else:
                unit.strips_to_rail(unit.drains, rail)
            unit.gate_to_bus(gate_level[gate])

        # Buses
        self.buses = {}
        for net, level in list(drain_level.items()) + list(gate_level.items()):
            y, half = self.gy(level), self.wide.get(net, WIRE) / 2
            core.box("metal2", self.x1 - reach, y - half, self.x2 + reach, y + half)
            self.buses.setdefault(net, []).append(y)

    def gy(self, local):
        return self.units[0].gy(local)

    def contact(self, x, net, level):
        """Via1 from a strip to the bus of net, a column of them under a wide bus."""
        count = max(1, int((self.wide.get(net, WIRE) - 0.5) / VIA_PITCH) + 1)
        ends = [self.gy(level + (k - (count - 1) / 2) * VIA_PITCH) for k in range(count)]
        for y in ends:
            self.core.via12(x, y)

        # One Metal1 pad down the column, since pads apart leave notches in the strip (M1.b)
        low, high = min(ends) - 0.145, max(ends) + 0.145
        if level < 0:
            low, high = min(low, self.gy(0)), max(high, self.gy(0))
        self.core.box("metal1", x - 0.105, low, x + 0.105, high)

    def riser(self, net, x, track_y, *others):
        """Metal3 from every bus of net in this block (and others) to the track at track_y."""
        levels = self.buses[net] + [y for other in others for y in other.buses[net]]
        self.core.riser(net, x, min(levels + [track_y]), max(levels + [track_y]), levels, [track_y])

    def over(self, index):
        """x over the middle of unit index."""
        unit = self.units[index]
        return unit.x + unit.width / 2


def rail(core, x1, x2, y1, y2, tap, taps=None):
    """Metal1 supply rail over tap strips of the kit, 1 um tall for NBL.a on an ntap1."""
    core.box("metal1", x1, y1, x2, y2)
    for left, right in taps or [(x1, x2)]:
        core.pcell(tap, {"w": f"{right - left - 0.6:.2f}u", "l": "1u"}, left + 0.3, (y1 + y2) / 2 - 0.5)


def rail_riser(core, net, x, rail_y, track_y):
    """Riser from a Metal1 rail up or down to a track."""
    core.via12(x, rail_y)
    core.riser(net, x, rail_y, track_y, [rail_y], [track_y])


def join(core, net, left, right, width=WIRE):
    """Metal2 across the gap between two blocks whose buses of net lie at one height."""
    y = left.buses[net][0]
    core.box("metal2", left.x2, y - width / 2, right.x1, y + width / 2)


def spans(core, tracks):
    """Left and right end of every track, from the risers that land on it."""
    span = {}
    for net, x, y in core.landings:
        if tracks.get(net) == y:
            left, right = span.get(net, (x, x))
            span[net] = (min(left, x), max(right, x))
    return span


def build():
    core = Core("frost_drive")
    blocks = {}

    # Device sizes are typed again here from cells/, and LVS holds the two together.

    # nMOS row on vss, gates up
    x = 0.0
    for name, size, pattern, nets, options in [
        ("mb1", (10, 2, 2), "A", {"A": ("vbn", "vbn")}, {}),
        ("mb2", (10, 2, 2), "A", {"A": ("vbp", "vbn")}, {}),
        ("mc1", (2, 0.45, 1), "A", {"A": ("vbn", "pd")}, {}),
        ("mk", (2.5, 2, 1), "A", {"A": ("g8", "vbn")}, {}),
        ("ms7", (20, 0.45, 4), "A", {"A": ("s7", "run")}, {"levels": {"s7": 1.0}}),
        ("m7", (18, 0.5, 4), "A", {"A": ("g8", "n2")}, {"source": "s7", "levels": {"s7": 1.0, "g8": 2.6}}),
        ("m5", (70, 1, 10), "A", {"A": ("n2", "n1")}, {"levels": {"n2": N2_LEVEL}}),
        ("m10", (280, 1, 40), "A", {"A": ("out", "n1")},
         {"source": "s10", "levels": {"s10": 1.5, "out": 4.6}, "wide": SLEW}),
        ("ms10", (112, 0.45, 16), "A", {"A": ("s10", "run")}, {"levels": {"s10": 1.5}, "wide": SLEW}),
        ("ms10b", (112, 0.45, 16), "A", {"A": ("s10b", "range_on")}, {"levels": {"s10b": 1.5}, "wide": SLEW}),
        ("m10b", (280, 1, 40), "A", {"A": ("out", "n1")},
         {"source": "s10b", "levels": {"s10b": 1.5, "out": 4.6}, "wide": SLEW}),
        ("mirror", (24, 1.7, 2), "DABBAD", {"A": ("d1", "d1"), "B": ("n1", "d1")}, {}),
    ]:
        blocks[name] = Block(core, "nmosHV", size, x, 0.0, pattern, nets, order=("d1", "n1"), **options)
        x = blocks[name].x2 + 1.6
    nmos_right = x - 1.6
    join(core, "s7", blocks["ms7"], blocks["m7"])
    join(core, "s10", blocks["m10"], blocks["ms10"], SLEW["s10"])
    join(core, "s10b", blocks["ms10b"], blocks["m10b"], SLEW["s10b"])
    rail(core, -1.0, nmos_right + 1.0, -2.4, -0.8, "ptap1")
    nmos_top = max(block.top for block in blocks.values())

    # Channel, one Metal4 track a level
    level = {"vbn": 0, "d1": 0, "g8": 1, "tail": 1, "pd": 2, "run": 2, "inn": 2, "vss": 3, "inp": 3,
             "n1": 4, "vbp": 5, "fol": 6, "out": 7}
    width = {"out": 1.2}
    track = {net: nmos_top + 0.8 + 0.8 * index for net, index in level.items()}
    track["out"] += 0.45
    channel_top = track["out"] + 0.6

    # pMOS row on vdd, gates down. Its lowest buses, under M8:M9's 10 um fingers, clear the
    # channel by about 1 um.
    row_p = channel_top + 10.0 + 2.4
    x = 0.0
    for name, size, pattern, nets, gap in [
        ("mb3", (10, 1, 2), "A", {"A": ("vbp", "vbp")}, 1.0),
        ("m14", (10, 1, 2), "A", {"A": ("fol", "vbp")}, 1.0),
        ("m6", (25, 1, 4), "A", {"A": ("n2", "vbp")}, 0.0),
    ]:
        levels = None
        if name == "m6":
            x, levels = blocks["m5"].x1, {"n2": N2_LEVEL_P}
        blocks[name] = Block(core, "pmosHV", size, x, row_p, pattern, nets, flip=True, levels=levels)
        x = blocks[name].x2 + gap
    well_left = (-1.2, blocks["m6"].x2 + 1.0)

    # Follower device in a well of its own on fol, 1.8 um from the vdd wells (NW.b1)
    m13_x = well_left[1] + 1.8 + 2.6
    blocks["m13"] = Block(core, "pmosHV", (4, 1, 1), m13_x, row_p, "A", {"A": ("vss", "n2")},
                          flip=True, source="fol", reach=1.6, order=("vss", "fol"))
    tie_x = m13_x - 1.6
    core.pcell("ntap1", {"w": "1u", "l": "3u"}, tie_x, row_p - 3.5)
    core.box("metal1", tie_x + 0.5, row_p - 2.15, m13_x + 0.23, row_p - 1.85)
    m13_well = (tie_x - 0.6, m13_x + 1.68 + 0.8)
    core.box("nwell", m13_well[0], row_p - 5.0, m13_well[1], row_p + 0.8)

    x = max(m13_well[1] + 1.8 + 1.0, blocks["m10"].x1)
    blocks["m89"] = Block(core, "pmosHV", (20, 0.5, 2), x, row_p, "DBBABBD",
                          {"A": ("g8", "g8"), "B": ("out", "g8")}, flip=True, order=("g8", "out"))
    g8_level = row_p - blocks["m89"].buses["g8"][0]
    blocks["mc3"] = Block(core, "pmosHV", (4, 0.45, 1), blocks["m89"].x2 + 1.0, row_p, "A",
                          {"A": ("g8", "run")}, flip=True, levels={"g8": g8_level})
    join(core, "g8", blocks["m89"], blocks["mc3"])

    # M9b beside XMC3 with M9's fingers, its source switch after it on the wide s9b bus.
    # Its gate bus lies level with M9's and passes under XMC3.
    blocks["m9b"] = Block(core, "pmosHV", (20, 0.5, 2), blocks["mc3"].x2 + 1.0, row_p, "BBBB",
                          {"B": ("out", "g8")}, flip=True, source="s9b", levels={"s9b": 2.5, "out": 7.0}, wide=SLEW)
    blocks["ms9b"] = Block(core, "pmosHV", (160, 0.45, 16), blocks["m9b"].x2 + 1.0, row_p, "A",
                           {"A": ("s9b", "range_onb")}, flip=True, levels={"s9b": 2.5}, wide=SLEW)
    join(core, "s9b", blocks["m9b"], blocks["ms9b"], SLEW["s9b"])

    # XMT9B after XMS9B on the vdd rail, its drain bus taken up to the s9b bus by a riser in the
    # gap between them
    blocks["mt9b"] = Block(core, "pmosHV", (1, 1, 1), blocks["ms9b"].x2 + 1.0, row_p, "A",
                           {"A": ("s9b", "g8")}, flip=True)
    join(core, "s9b", blocks["ms9b"], blocks["mt9b"])
    low, high = blocks["ms9b"].buses["s9b"][0], blocks["mt9b"].buses["s9b"][0]
    core.riser("s9b", blocks["mt9b"].x1 - 0.5, low, high, [low, high])
    core.box("metal2", blocks["mt9b"].x1 - 0.5, high - WIRE / 2, blocks["mt9b"].x1, high + WIRE / 2)
    gate_y = blocks["m9b"].buses["g8"][0]
    core.box("metal2", blocks["m89"].x2, gate_y - WIRE / 2, blocks["m9b"].x1, gate_y + WIRE / 2)
    pair_x = blocks["mirror"].x1 - 1.0
    m11_x = pair_x - 4.0 - 5.82  # M11's Activ is 5.82 um wide; its well clears the pair's by 1.8 um
    blocks["m11"] = Block(core, "pmosHV", (20, 1, 4), m11_x, row_p, "A", {"A": ("td", "vbp")}, flip=True,
                          levels={"td": 3.75})

    # Tail switch XMT beside M11, its Activ 1.96 um wide, its source bus level with M11's drains
    blocks["mt"] = Block(core, "pmosHV", (10, 0.45, 2), m11_x - 1.0 - 1.96, row_p, "A", {"A": ("tail", "runb")},
                         flip=True, source="td", levels={"td": 3.75})
    join(core, "td", blocks["mt"], blocks["m11"])
    well_right = (blocks["m89"].x1 - 1.0, blocks["m11"].x2 + 1.0)
    rail(core, -1.0, well_right[1], row_p + 0.8, row_p + 2.4, "ntap1",
         taps=[(well_left[0] + 0.4, well_left[1] - 0.4), (well_right[0] + 0.4, well_right[1] - 0.4)])
    for left, right in (well_left, well_right):
        core.box("nwell", left, row_p - 11.2, right, row_p + 2.8)

    # Input pair, two rows in a well on the common source
    pair = {"A": ("d1", "inn"), "B": ("n1", "inp")}
    order = ("d1", "n1", "inn", "inp")
    lower = Block(core, "pmosHV", (15, 0.7, 2), pair_x, row_p, "DABBAD", pair, flip=True, order=order)
    upper = Block(core, "pmosHV", (15, 0.7, 2), pair_x, row_p + 3.2, "DBAABD", pair, order=order)
    rail(core, pair_x - 1.0, lower.x2 + 1.0, row_p + 0.8, row_p + 2.4, "ntap1")
    core.box("nwell", pair_x - 1.2, row_p - 9.6, lower.x2 + 1.2, row_p + 3.2 + 9.6)

    # Risers, nMOS row up and pMOS row down
    b = blocks
    for name, net, x in [
        ("mb1", "vbn", b["mb1"].over(0)),
        ("mb2", "vbn", b["mb2"].x1 + 1.0), ("mb2", "vbp", b["mb2"].x2 - 1.0),
        ("mc1", "vbn", b["mc1"].x1 + 0.15), ("mc1", "pd", b["mc1"].x2 - 0.15),
        ("mk", "vbn", b["mk"].x1 + 0.5), ("mk", "g8", b["mk"].x2 - 0.5),
        ("m7", "g8", b["m7"].x1 + 0.4),
        ("m5", "n1", b["m5"].x2 - 1.5),
        ("m10", "n1", b["m10"].x1 + 1.5),
        ("m10b", "n1", b["m10b"].x1 + 1.5),
        ("ms10", "run", b["ms10"].over(0)),
        ("mirror", "d1", b["mirror"].over(2)), ("mirror", "n1", b["mirror"].over(3)),
        ("mb3", "vbp", b["mb3"].over(0)),
        ("m14", "vbp", b["m14"].x1 + 0.8), ("m14", "fol", b["m14"].x2 - 0.8),
        ("m6", "vbp", b["m6"].x1 + 2.0),
        ("m13", "fol", b["m13"].x1 - 1.2),
        ("m13", "vss", b["m13"].x2 + 1.2),
        ("m89", "g8", b["m89"].over(3)),
        ("m11", "vbp", b["m11"].x1 + 1.0), ("mt", "tail", b["mt"].x1 + 0.15),
    ]:
        b[name].riser(net, x, track[net])
    for name in ("m10", "m10b"):
        for index in (5, 13, 21, 29):
            b[name].riser("out", b[name].x1 + 0.15 + 1.38 * index + 0.69, track["out"])
    for index in (1, 5):
        b["m89"].riser("out", b["m89"].over(index), track["out"])
    for index in (1, 3):
        b["m9b"].riser("out", b["m9b"].over(index), track["out"])
    for net, index in (("d1", 1), ("n1", 2), ("inn", 3), ("inp", 4)):
        lower.riser(net, lower.over(index), track[net], upper)
    rail_riser(core, "tail", lower.over(0), row_p + 1.6, track["tail"])

    # n2: M7's gate bus and M5's drain bus in the nMOS row, M6's drain bus and M13's gate bus
    # in the pMOS row, and one riser between them with no track
    low, high = b["m5"].buses["n2"][0], b["m6"].buses["n2"][0]
    core.box("metal2", b["m7"].x2, low - WIRE / 2, b["m5"].x1, low + WIRE / 2)
    core.box("metal2", b["m6"].x2, high - WIRE / 2, b["m13"].x1, high + WIRE / 2)
    core.riser("n2", b["m6"].x1 + 4.0, low, high, [low, high])
    rail_riser(core, "vss", -0.55, -1.6, track["vss"])

    # Control over the vdd rail: power-down and release on the left, then the bound on n1 and
    # the supply-ready detector. Its pMOS stand on the rail, its nMOS hang from a vss rail of
    # their own, and a band of tracks lies between. XMC2 stands over MB3, on its vbp.
    control_p_y = row_p + 3.2

    # pMOS of a group standing on the vdd rail, in a well down to the row's
    def place_p(group, x, left=None):
        for name, size, nets, options in group:
            b[name] = Block(core, "pmosHV", size, x, control_p_y, "A", nets, **options)
            x = b[name].x2 + 1.0
        first, last = b[group[0][0]], b[group[-1][0]]
        top = control_p_y + max(b[name].units[0].finger for name, *_ in group) + 0.62
        core.box("nwell", first.x1 - 0.62 if left is None else left, row_p + 2.8, last.x2 + 0.62, top)
        return last.x2

    # nMOS of a group hanging from the control's vss rail
    def place_n(group, x):
        for name, size, pattern, nets, options in group:
            b[name] = Block(core, "nmosHV", size, x, control_n_y, pattern, nets, flip=True, **options)
            x = b[name].x2 + 1.6
        return b[group[-1][0]].x2

    # XMD3, the delay's gate capacitor, last and over the gap in the pMOS row by XMS7
    control_p = [
        ("mc2", (2, 0.45, 1), {"A": ("vbp", "pdb")}, {}),
        ("mi1", (2, 0.45, 1), {"A": ("pdb", "pd")}, {}),
        ("md2", (1, 0.45, 1), {"A": ("dlyn", "pdb")}, {}),
        ("md4", (1, 0.45, 1), {"A": ("dlyn", "rdy")}, {}),
        ("ms1", (1, 0.45, 1), {"A": ("done", "dlyn")}, {}),
        ("mi3", (1, 0.45, 1), {"A": ("runb", "done")}, {}),
        ("mi5", (8, 0.45, 1), {"A": ("run", "runb")}, {}),
        ("md3", (10, 10, 1), {"A": (None, "dlyn")}, {}),
    ]
    place_p(control_p, b["mb3"].x1, left=-1.2)

    # Band, one Metal4 track a level over XMI5. At 0.6 um a level the nine levels keep the
    # control under the top of CC1, which sets the core's height. XMD3 stands taller, with its
    # gate bus in the band, where no nMOS hangs over it. The delay's and the squarer's nets
    # stay on the left, so each shares a level with a net further right.
    band_base = control_p_y + b["mi5"].top
    band_level = {"vbp": 0, "load_range": 0, "pd": 1, "pdb": 2, "range_onb": 2, "dlyn": 3, "vgu": 3,
                  "range_on": 3, "done": 4, "short": 4, "rdy": 5, "runb": 6, "run": 7, "vcp": 8}
    band = {net: band_base + 0.6 * (index + 1) for net, index in band_level.items()}

    # nMOS right of XMD3: the release's, then the mirror of the copy's current with the diode
    # XMV3 between XMD1 and XMV4. The 1 um devices hang with their gate buses level with the
    # top track.
    run_x = b["ms7"].over(0)
    vss_x, pd_x = run_x - 1.2, run_x - 2.4
    control_n_y = max(band.values()) + 1.0 + 0.95
    control_n = [
        ("mi2", (1, 0.45, 1), "A", {"A": ("pdb", "pd")}, {}),
        ("ms2", (1, 0.45, 1), "A", {"A": ("done", "dlyn")}, {}),
        ("ms3", (4, 4, 1), "A", {"A": (None, "done")}, {}),
        ("mi4", (1, 0.45, 1), "A", {"A": ("runb", "done")}, {}),
        ("mi6", (4, 0.45, 1), "A", {"A": ("run", "runb")}, {}),
        ("md1", (1, 2, 1), "A", {"A": ("dlyn", "vcp")}, {}),
        ("mv3", (1, 2, 1), "A", {"A": ("vcp", "vcp")}, {}),
        ("mv4", (1, 2, 1), "A", {"A": ("short", "vcp")}, {}),
    ]

    # Bound, the control's XMBn keyed boundn apart from the bias's mb1 to mb3: XMB3 to XMB2 in
    # series from vdd, then the follower and its replica. XMB4 and XMB6 stand side by side, and
    # so do XMB5 and XMB7 in one block. Where a 1 um finger holds both ends of a series device,
    # one of them lies on a bus between the Activ and the rail.
    bound_p = [
        ("bound3", (10, 1, 1), {"A": ("bsa", "vbp")}, {"levels": {"bsa": 0.5}}),
        ("bound1", (1, 0.45, 1), {"A": ("bsb", "run")}, {"source": "bsa", "levels": {"bsa": 0.5, "bsb": -0.4}}),
        ("bound2", (1, 0.45, 1), {"A": ("vgu", "pd")}, {"source": "bsb", "levels": {"bsb": -0.4, "vgu": 0.5}}),
    ]
    bound_n = [
        ("bound6", (8, 1, 1), "A", {"A": ("vdd", "vgu")}, {"source": "n1", "levels": {"n1": 1.5, "vdd": 3.0}}),
        ("bound4", (8, 1, 1), "A", {"A": ("vgu", "vgu")}, {"source": "ref", "levels": {"ref": 1.5, "vgu": 3.0}}),
        ("replica", (25, 1, 2), "AB", {"A": ("ref", "ref"), "B": ("bd", "n1")}, {"levels": {"ref": 1.5, "bd": 0.5}}),
        ("bound9", (1, 0.45, 1), "A", {"A": ("be", "pdb")}, {"source": "bd", "levels": {"bd": 0.5, "be": -0.4}}),
        ("bound8", (1, 0.45, 1), "A", {"A": ("n1", "runb")}, {"source": "be", "levels": {"be": -0.4, "n1": 0.5}}),
        ("bound10", (1, 0.45, 1), "A", {"A": ("vgu", "run")}, {}),
        ("bound11", (1, 0.45, 1), "A", {"A": ("vgu", "pd")}, {}),
    ]

    # Supply-ready detector right of the bound: XMV7, XMV1 and the copy XMV2 in series, and
    # XMV5 in the vdd well, then XMV6 and XMV8
    ready_p = [
        ("mv7", (1, 0.45, 1), {"A": ("rdy", "short")}, {}),
        ("mv1", (2.5, 1, 1), {"A": ("vrt", "vbp")}, {"levels": {"vrt": 0.5}}),
        ("mv2", (1, 2.1, 1), {"A": ("vcp", "inp")}, {"source": "vrt", "levels": {"vrt": 0.5, "vcp": -0.4}}),
        ("mv5", (1, 1, 1), {"A": ("short", "vbp")}, {}),
    ]
    ready_n = [
        ("mv6", (1, 0.45, 1), "A", {"A": ("short", "pd")}, {}),
        ("mv8", (1, 0.45, 1), "A", {"A": ("rdy", "short")}, {}),
    ]

    # Range gate right of the detector: NAND of run and load_range, and its inverter. XMR5 has
    # two 4 um fingers so that its gate bus stays under the inp line to the pair.
    range_p = [
        ("range1", (4, 0.45, 1), {"A": ("range_onb", "load_range")}, {}),
        ("range2", (4, 0.45, 1), {"A": ("range_onb", "run")}, {}),
        ("range5", (8, 0.45, 2), {"A": ("range_on", "range_onb")}, {}),
    ]
    range_n = [
        ("range4", (4, 0.45, 1), "A", {"A": ("rstack", "load_range")}, {"levels": {"rstack": 1.3}}),
        ("range3", (4, 0.45, 1), "A", {"A": ("range_onb", "run")},
         {"source": "rstack", "levels": {"rstack": 1.3, "range_onb": 2.7}}),
        ("range6", (4, 0.45, 1), "A", {"A": ("range_on", "range_onb")}, {}),
    ]

    # Groups left to right
    x = place_n(control_n, b["md3"].x2 + 1.0)
    x = place_p(bound_p, x + 1.6)
    x = place_n(bound_n, x + 1.6)
    x = place_p(ready_p, x + 1.6)
    x = place_n(ready_n, x + 1.6)
    x = place_p(range_p, x + 1.6)
    place_n(range_n, x + 1.6)
    rail(core, vss_x - 0.6, b["range6"].x2 + 1.0, control_n_y + 0.8, control_n_y + 2.4, "ptap1")

    # Series joins
    for net, left, right in [("bsa", "bound3", "bound1"), ("bsb", "bound1", "bound2"), ("ref", "bound4", "replica"),
                             ("bd", "replica", "bound9"), ("be", "bound9", "bound8"), ("vrt", "mv1", "mv2"),
                             ("rstack", "range4", "range3")]:
        join(core, net, b[left], b[right])

    # Control risers, drain at the left of each device and gate at the right
    singles = [(name, nets) for name, _, nets, _ in control_p + bound_p + ready_p + range_p]
    singles += [(name, nets) for name, _, _, nets, _ in control_n + bound_n + ready_n + range_n]
    for name, nets in singles:
        drain, gate = nets["A"]
        if drain in band:
            b[name].riser(drain, b[name].x1 + 0.15, band[drain])
        if gate in band and gate != drain:
            b[name].riser(gate, b[name].x2 - 0.15, band[gate])
    low, high = b["mb3"].buses["vbp"][0], b["mc2"].buses["vbp"][0]
    core.riser("vbp", b["mc2"].x1 + 0.15, low, high, [low, high])

    # pd, vss and XMS7's run through the gap in the pMOS row
    core.riser("pd", pd_x, track["pd"], band["pd"], [], [track["pd"], band["pd"]])
    rail_riser(core, "vss", vss_x, control_n_y + 1.6, track["vss"])
    b["ms7"].riser("run", run_x, band["run"])

    # run down through XMC3 to the channel, on to XMS10
    low, high = track["run"], band["run"]
    core.riser("run", b["mc3"].over(0), low, high, b["mc3"].buses["run"], [low, high])

    # runb down to XMT in the pMOS row
    b["mt"].riser("runb", b["mt"].x2 - 0.15, band["runb"])

    # The sections' switches straight from the band: range_onb down to XMS9B in the pMOS row,
    # range_on through both rows and the channel to XMS10B
    for name, net, x in (("ms9b", "range_onb", b["ms9b"].x1 + 0.15), ("ms10b", "range_on", b["ms10b"].x2 - 0.15)):
        gate_y = b[name].buses[net][0]
        core.riser(net, x, gate_y, band[net], [gate_y], [band[net]])

    # XMT9B's gate down to g8's channel track
    b["mt9b"].riser("g8", b["mt9b"].x2 - 0.15, track["g8"])

    # XCR over the empty end of the pMOS row: its bottom plate on range_on's riser, its top
    # plate down over the channel to n1's track on TopMetal1
    riser_x = b["ms10b"].x2 - 0.15
    cap_x, cap_y = riser_x - 6.0, row_p - 7.5
    core.pcell("cmim", {"w": "3.1u", "l": "3.1u"}, cap_x, cap_y)
    core.box("metal5", cap_x + 3.7, cap_y + 1.0, riser_x + 0.3, cap_y + 2.1)
    core.via45(riser_x, cap_y + 1.55)
    core.via34(riser_x, cap_y + 1.55)
    core.box("metal4", riser_x - 0.15, cap_y + 1.3, riser_x + 0.15, cap_y + 1.8)
    core.box("topmetal1", cap_x + 0.35, track["n1"] - 1.25, cap_x + 2.75, cap_y + 2.81)
    core.via4t(cap_x + 1.55, track["n1"])

    # XMB5's diode, and XMB6's drain down to the vdd rail
    ref = b["replica"].buses["ref"]
    core.riser("ref", b["replica"].x1 + 0.15, ref[0], ref[1], ref)
    drain_x, drain_y, vdd_y = b["bound6"].over(0), b["bound6"].buses["vdd"][0], row_p + 1.6
    core.via12(drain_x, vdd_y)
    core.riser("vdd", drain_x, drain_y, vdd_y, [drain_y, vdd_y])

    # n1: one Metal2 line along the foot of the bound, level with XMB7's gate bus, and one
    # riser from there to the channel, all well clear of n2, which ends at M13
    foot = b["replica"].buses["n1"][0]
    ends = []
    for name in ("bound6", "bound8"):
        x, y = b[name].x1 + 0.15, b[name].buses["n1"][0]
        core.riser("n1", x, y, foot, [y, foot])
        ends.append(x)
    core.box("metal2", ends[0], foot - WIRE / 2, ends[1], foot + WIRE / 2)
    core.riser("n1", b["replica"].over(0), track["n1"], foot, [foot], [track["n1"]])

    # inp from XMV2's gate up to the level of the pair's inp bus, and across to it under the band
    inp_x, inp_y = b["mv2"].x2 - 0.15, b["mv2"].buses["inp"][0]
    pair_inp = upper.buses["inp"][0]
    core.riser("inp", inp_x, inp_y, pair_inp, [inp_y, pair_inp])
    core.box("metal2", inp_x - 0.15, pair_inp - WIRE / 2, upper.x1, pair_inp + WIRE / 2)

    span = spans(core, track)
    band_span = spans(core, band)

    # Compensation: CC2 under the channel, RC over it, CC1 beside both
    x = max(blocks["mirror"].x2, lower.x2) + 4.0
    core.pcell("cmim", {"w": "14.1u", "l": "14.1u"}, x, -2.0)
    core.pcell("rppd", {"w": "1u", "l": "8u"}, x + 1.5, channel_top + 1.5)
    cc1_x = x + 17.0
    core.pcell("cmim", {"w": "57.7u", "l": "57.7u"}, cc1_x, -2.0)

    # out to the lower end of RC, at the centres of the PCell's end contacts
    rc_low, rc_high = channel_top + 1.5 - 0.28, channel_top + 1.5 + 8.28
    rc_x = x + 2.0
    core.stack(rc_x, rc_low)
    core.box("metal4", rc_x - 0.6, track["out"], rc_x + 0.6, rc_low + 0.3)
    span["out"] = (span["out"][0], rc_x + 0.6)

    # join from the upper end of RC to the bottom plate of CC1
    core.stack(rc_x, rc_high)
    core.box("metal4", rc_x - 0.25, rc_high - 0.25, cc1_x - 1.3, rc_high + 0.25)
    core.box("metal5", cc1_x - 2.1, rc_high - 0.4, cc1_x - 0.5, rc_high + 0.4)
    core.via45(cc1_x - 1.6, rc_high)

    # fol to the bottom plate of CC2
    core.box("metal5", x - 0.4, 12.0, x + 0.4, track["fol"] + 0.4)
    core.via45(x, track["fol"])
    span["fol"] = (span["fol"][0], x + 0.3)

    # n1 to both top plates through one TopMetal1 bridge
    via_x = x + 12.8
    core.via4t(via_x, track["n1"])
    core.box("topmetal1", x + 11.5, 9.0, x + 13.9, track["n1"] + 1.25)
    core.box("topmetal1", x + 11.5, track["n1"] - 1.25, cc1_x + 2.0, track["n1"] + 1.25)
    span["n1"] = (span["n1"][0], via_x + 0.3)

    # Tracks over the span of their risers
    for net, (left, right) in span.items():
        half = width.get(net, WIRE) / 2
        core.box("metal4", left - 0.3, track[net] - half, right + 0.3, track[net] + half)
    for net, (left, right) in band_span.items():
        core.box("metal4", left - 0.3, band[net] - WIRE / 2, right + 0.3, band[net] + WIRE / 2)

    # Nets that share a level keep 1 um apart, in the channel and in the band
    for spanned, levels in ((span, level), (band_span, band_level)):
        for net, (left, right) in spanned.items():
            for other, (left_other, right_other) in spanned.items():
                apart = right_other + 1.0 < left or right + 1.0 < left_other
                if net < other and levels[net] == levels[other] and not apart:
                    raise SystemExit(f"frost_drive.py: the tracks of {net} and {other} meet")

    # Ports and probed nets
    core.label("metal1", "vss", 0.5, -1.6)
    core.label("metal1", "vdd", 0.5, row_p + 1.6)
    for net, text in (("vbn", "ibias"), ("inp", "inp"), ("inn", "inn"), ("out", "out"), ("pd", "pd"),
                      ("n1", "n1"), ("fol", "fol"), ("run", "run"), ("g8", "g8")):
        core.label("metal4", text, span[net][0], track[net])
    core.label("metal4", "load_range", band_span["load_range"][0], band["load_range"])
    core.label("metal2", "n2", b["m5"].x1, b["m5"].buses["n2"][0])
    return core, blocks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/gds/frost_drive.gds"))
    parser.add_argument("--lef", type=Path, help="LEF abstract (default: beside the GDS)")
    parser.add_argument("--schematic", type=Path, default=Path(__file__).resolve().parents[1] / "cells/frost_drive.sp",
                        help="netlist whose .subckt frost_drive names the ports")
    options = parser.parse_args(argv)
    core, _ = build()
    core.write(options.out)
    print(f"frost_drive.py: wrote {options.out}")

    # Labels that the schematic names are ports, the others probes
    lef_path = options.lef or options.out.with_suffix(".lef")
    lef_path.unlink(missing_ok=True)
    try:
        ports = lef.subckt_ports(options.schematic, core.cell.name)
        text = lef.abstract(core.layout, core.cell, lef.labels(core.layout, core.cell), ports,
                            power=["vdd"], ground=["vss"], outputs=["out"])
    except (OSError, lef.LefError) as error:
        raise SystemExit(f"frost_drive.py: no LEF written: {error}")
    lef.write(lef_path, text)
    print(f"frost_drive.py: wrote {lef_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
