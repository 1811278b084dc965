"""Checks of the LEF writer on a small layout of known answer."""

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import lef  # noqa: E402

METAL1, METAL2, METAL3, METAL4, NWELL = (8, 0), (10, 0), (30, 0), (50, 0), (31, 0)
TEXT1, TEXT4 = (8, 25), (50, 25)


def block(labels):
    """vss rail with a strip, a Metal4 track, a probed Metal4 piece and loose metal, in um.

    NWell reaches 0.5 um past the metal on every side but the top, so the size is 11 by 9.5 um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    boxes = [
        (METAL1, (0, 0, 10, 1)), (METAL1, (2, 1, 2.5, 4)), (METAL1, (6, 2, 8, 4)),
        (METAL2, (3, 3, 4, 8)), (METAL4, (1, 5, 9, 5.5)), (METAL4, (1, 7, 4, 7.5)),
        (NWELL, (-0.5, -0.5, 10.5, 9)),
    ]
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    inner = layout.create_cell("inner")
    inner.shapes(layout.layer(*METAL3)).insert(db.DBox(0, 0, 1, 1))
    top.insert(db.DCellInstArray(inner.cell_index(), db.DTrans(db.DVector(5, 6))))
    for layer, text, x, y in labels:
        top.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    return layout, top


LABELS = [(TEXT1, "vss", 0.5, 0.5), (TEXT4, "a", 1.2, 5.2), (TEXT4, "p", 1.5, 7.2)]


def parse(text):
    """Header statements, and the rectangles of each pin and of OBS as regions by layer."""
    header, shapes, pins = {}, {}, {}
    owner = layer = None
    for line in text.splitlines():
        words = line.replace(";", "").split()
        if not words:
            continue
        if words[0] in ("ORIGIN", "SIZE", "CLASS", "FOREIGN") and owner is None:
            header[words[0]] = words[1:]
        elif words[0] == "PIN":
            owner = words[1]
            pins[owner] = {}
        elif words[0] in ("DIRECTION", "USE") and owner:
            pins[owner][words[0]] = words[1]
        elif words[0] == "OBS":
            owner = "OBS"
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            box = db.DBox(*map(float, words[1:5]))
            shapes.setdefault(owner, {}).setdefault(layer, db.Region()).insert(box.to_itype(0.001))
        elif words[0] == "END" and len(words) == 2 and words[1] == owner:
            owner = None
        elif words[0] == "END" and owner == "OBS" and len(words) == 1:
            owner = None
    return header, shapes, pins


def region(*boxes):
    result = db.Region()
    for box in boxes:
        result.insert(db.DBox(*box).to_itype(0.001))
    return result.merged()


def same(found, *boxes):
    # Equal cover, and no rectangle counted twice
    expected = region(*boxes)
    return (found ^ expected).is_empty() and found.area() == expected.area()


def written(labels=LABELS, ports=("vss", "a")):
    layout, top = block(labels)
    return lef.abstract(layout, top, lef.labels(layout, top), list(ports), ground=["vss"])


def test_size_and_origin():
    header, _, _ = parse(written())
    assert header["CLASS"] == ["BLOCK"]
    assert header["SIZE"] == ["11", "BY", "9.5"]
    assert header["ORIGIN"] == ["0.5", "0.5"]
    assert header["FOREIGN"] == ["block", "0", "0"]


def test_pins_on_their_own_metal():
    _, shapes, pins = parse(written())
    assert list(pins) == ["vss", "a"]
    assert pins["vss"] == {"DIRECTION": "INOUT", "USE": "GROUND"}
    assert pins["a"] == {"DIRECTION": "INPUT", "USE": "SIGNAL"}
    assert list(shapes["vss"]) == ["Metal1"]
    assert same(shapes["vss"]["Metal1"], (0, 0, 10, 1), (2, 1, 2.5, 4))
    assert list(shapes["a"]) == ["Metal4"]
    assert same(shapes["a"]["Metal4"], (1, 5, 9, 5.5))


def test_other_metal_is_obstruction():
    _, shapes, pins = parse(written())
    obstruction = shapes["OBS"]
    assert "p" not in pins
    assert sorted(obstruction) == ["Metal1", "Metal2", "Metal3", "Metal4"]
    assert same(obstruction["Metal1"], (6, 2, 8, 4))
    assert same(obstruction["Metal2"], (3, 3, 4, 8))
    assert same(obstruction["Metal3"], (5, 6, 6, 7))
    assert same(obstruction["Metal4"], (1, 7, 4, 7.5))


def test_ports_in_schematic_order():
    _, _, pins = parse(written(ports=("a", "vss")))
    assert list(pins) == ["a", "vss"]


def test_label_on_no_metal_fails():
    labels = LABELS + [(TEXT4, "a", 9.5, 5.2)]
    with pytest.raises(lef.LefError, match=r"a at \(9.5, 5.2\) um on Metal4 sits on no Metal4"):
        written(labels)


def test_probe_on_a_pin_fails():
    labels = LABELS + [(TEXT4, "n1", 8.0, 5.2)]
    with pytest.raises(lef.LefError, match="sit on one piece of metal"):
        written(labels)


def test_port_without_label_fails():
    with pytest.raises(lef.LefError, match="ports with no label on metal in block: vdd"):
        written(ports=("vss", "a", "vdd"))


def test_subckt_ports(tmp_path):
    netlist = tmp_path / "cell.sp"
    netlist.write_text("* title\n.subckt other x y\n.ends other\n"
                       ".subckt block vss a\n+ load_range params: w=1u\nR1 a vss 1k\n.ends block\n")
    assert lef.subckt_ports(netlist, "block") == ["vss", "a", "load_range"]
    with pytest.raises(lef.LefError, match="no subcircuit missing"):
        lef.subckt_ports(netlist, "missing")
