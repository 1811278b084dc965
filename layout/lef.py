"""LEF abstract of a drawn block: its size, a pin on each port's own metal, the other metal as obstruction."""

from pathlib import Path
from typing import NamedTuple

import klayout.db as db

# Routing layers by their names in the kit's technology LEF, with their GDS layer numbers
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
DRAWING, PIN, TEXT = 0, 2, 25
MICRONS = 1000
GRID = 5  # manufacturing grid, in database units


class LefError(Exception):
    """A layout whose abstract cannot be written."""


class Label(NamedTuple):
    text: str
    layer: str
    x: int
    y: int

    def where(self, dbu):
        return f"{self.text} at ({self.x * dbu:g}, {self.y * dbu:g}) um on {self.layer}"


def subckt_ports(path, name):
    """The ports of one .subckt in a SPICE file, continuation lines included."""
    lines = Path(path).read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != name:
            continue
        for following in lines[number + 1:]:
            if not following.startswith("+"):
                break
            words += following[1:].split()
        ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
        if not ports:
            raise LefError(f"the subcircuit {name} in {path} has no ports")
        return ports
    raise LefError(f"no subcircuit {name} in {path}")


def labels(layout, cell):
    """Every text of the top cell on the pin or text purpose of a routing layer."""
    found = []
    for layer, number in METALS.items():
        for datatype in (PIN, TEXT):
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                found.append(Label(text.string, layer, text.x, text.y))
    return found


def metal(layout, cell, layer):
    region = db.Region()
    for datatype in (DRAWING, PIN):
        index = layout.find_layer(METALS[layer], datatype)
        if index is not None:
            region.insert(cell.begin_shapes_rec(index))
    return region.merged()


def piece(metals, label, dbu):
    """The one merged polygon of the label's layer under the label."""
    spot = db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1))
    under = list(metals[label.layer].interacting(spot).each())
    if not under:
        raise LefError(f"the label {label.where(dbu)} sits on no {label.layer}")
    if len(under) > 1:
        raise LefError(f"the label {label.where(dbu)} touches {len(under)} pieces of {label.layer}")
    return under[0]


def pins(layout, cell, found, ports):
    """The metal of each port under its labels, as regions by layer.

    Every label is traced, probes too, so that a piece of metal that carries two names fails
    here instead of becoming a pin that holds another net's metal."""
    dbu = layout.dbu
    metals = {layer: metal(layout, cell, layer) for layer in {label.layer for label in found}}
    names = {}
    shapes = {port: {} for port in ports}
    for label in found:
        polygon = piece(metals, label, dbu)
        key = (label.layer, str(polygon))
        other = names.setdefault(key, label)
        if other.text != label.text:
            raise LefError(f"the labels {other.where(dbu)} and {label.where(dbu)} sit on one piece of metal")
        if label.text in shapes:
            shapes[label.text].setdefault(label.layer, db.Region()).insert(polygon)
    missing = [port for port, layers in shapes.items() if not layers]
    if missing:
        raise LefError(f"ports with no label on metal in {cell.name}: {', '.join(missing)}")
    return {port: {layer: region.merged() for layer, region in layers.items()} for port, layers in shapes.items()}


def frame(cell):
    """The cell's extent over every layer, widened to the manufacturing grid."""
    box = cell.bbox()
    if box.empty():
        raise LefError(f"the cell {cell.name} is empty")
    return db.Box(box.left // GRID * GRID, box.bottom // GRID * GRID,
                  -(-box.right // GRID) * GRID, -(-box.top // GRID) * GRID)


def um(value):
    sign = "-" if value < 0 else ""
    whole, part = divmod(abs(value), MICRONS)
    return f"{sign}{whole}.{part:03d}".rstrip("0").rstrip(".")


def geometry(region, indent):
    lines = []
    for polygon in region.each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if part.is_box():
                box = part.bbox()
                corners = (box.left, box.bottom, box.right, box.top)
                lines.append(f"{indent}RECT {' '.join(um(value) for value in corners)} ;")
            else:
                points = " ".join(f"{um(point.x)} {um(point.y)}" for point in part.each_point())
                lines.append(f"{indent}POLYGON {points} ;")
    return lines


def abstract(layout, cell, found, ports, power=(), ground=(), outputs=()):
    """The LEF text of the cell as a CLASS BLOCK macro.

    found: the labels of the top cell; those whose text is in ports become pins, in the order of
    ports. The geometry stays in the layout's own coordinates and ORIGIN moves its lower-left
    corner to 0 0, so the GDS cell needs no offset."""
    if round(layout.dbu * MICRONS, 9) != 1:
        raise LefError(f"the layout's database unit is {layout.dbu} um, not 1 nm as in the technology LEF")
    port_metal = pins(layout, cell, found, ports)
    box = frame(cell)
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        f"  DATABASE MICRONS {MICRONS} ;",
        "END UNITS",
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {um(box.width())} BY {um(box.height())} ;",
        "  SYMMETRY X Y ;",
    ]

    # Pins
    for port in ports:
        if port in power or port in ground:
            direction, use = "INOUT", "POWER" if port in power else "GROUND"
        else:
            direction, use = "OUTPUT" if port in outputs else "INPUT", "SIGNAL"
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, region in port_metal[port].items():
            lines.append(f"      LAYER {layer} ;")
            lines += geometry(region, "        ")
        lines += ["    END", f"  END {port}"]

    # Everything else as obstruction
    obstruction = []
    for layer in METALS:
        rest = metal(layout, cell, layer)
        for layers in port_metal.values():
            if layer in layers:
                rest -= layers[layer]
        if not rest.is_empty():
            obstruction.append(f"    LAYER {layer} ;")
            obstruction += geometry(rest, "      ")
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
