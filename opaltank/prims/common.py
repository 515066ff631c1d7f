from dataclasses import dataclass, field
from typing import NamedTuple

import klayout.db as db

from .. import pcells, tech


@dataclass
class Device:
    name: str
    model: str
    x_nm: int
    y_nm: int
    fingers: int
    net: str = ""
    dummy: bool = False


@dataclass
class Record:
    """What a primitive says it drew: its devices' places and its ports."""

    cell: str
    ports: list
    devices: list = field(default_factory=list)
    groups: dict = field(default_factory=dict)

    def centroid(self, name):
        units = [d for d in self.devices if d.name == name]
        if not units:
            raise KeyError(name)
        total = sum(d.fingers for d in units)
        x = sum(d.x_nm * d.fingers for d in units) / total
        y = sum(d.y_nm * d.fingers for d in units) / total
        return x, y


class Drawer:
    """Thin helper that puts boxes, vias and pins on named kit layers."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._index = {}

    def index(self, name):
        if name not in self._index:
            self._index[name] = pcells.layer_index(self.layout, name)
        return self._index[name]

    def box(self, layer, x0, y0, x1, y1):
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.index(layer)).insert(box)
        return box

    def via(self, lower, x, y, width=None, height=None):
        """One cut between a metal and the next one up, centred on (x, y), with both landings."""
        rule = tech.via_rules(lower)
        upper = tech.METALS[tech.METALS.index(lower) + 1]
        half = rule["size"] // 2
        self.box(tech.VIAS[lower], x - half, y - half, x + half, y + half)
        for layer, enclosure in ((lower, rule["lower"]), (upper, rule["upper"])):
            self.box(layer, x - half - enclosure, y - half - enclosure, x + half + enclosure, y + half + enclosure)

    def pin(self, layer, name, box):
        number, _ = tech.layers()[layer]
        pin_layer = self.layout.layer(number, tech.PIN)
        label_layer = self.layout.layer(number, tech.LABEL)
        self.cell.shapes(pin_layer).insert(box)
        text = db.Text(name, db.Trans(box.center().x, box.center().y))
        self.cell.shapes(label_layer).insert(text)

    def place(self, child, x, y, mirror=False):
        trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, x, y)
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))


def layer_boxes(layout, cell, layer):
    index = pcells.layer_index(layout, layer)
    boxes = [shape.bbox() for shape in cell.shapes(index).each()]
    return sorted(set((b.left, b.bottom, b.right, b.top) for b in boxes))


def one_finger(layout, device, kind):
    """Active box, gate box and the two sorted contact columns of a one-finger MOS PCell."""
    active = device.bbox_per_layer(pcells.layer_index(layout, "Activ"))
    polys = layer_boxes(layout, device, "GatPoly")
    strips = sorted(layer_boxes(layout, device, "Metal1"))
    if len(polys) != 1 or len(strips) != 2:
        raise RuntimeError(f"unexpected {kind} PCell: {len(polys)} gates, {len(strips)} contact columns")
    return active, db.Box(*polys[0]), strips


def tap_ring(drawer, inner, kind, width_nm):
    """A closed ring of ptap1 (VSS) or ntap1 (VDD) around the box inner; returns its outer box."""
    layout = drawer.layout
    name = "ptap1" if kind == "ptap" else "ntap1"
    x0, y0, x1, y1 = inner.left - width_nm, inner.bottom - width_nm, inner.right + width_nm, inner.top + width_nm

    # the sides stop short of the corners because the PCells' contact rows would clash there
    gap = 250
    horizontal = pcells.device(layout, name, w=tech.um(x1 - x0), l=tech.um(width_nm))
    vertical = pcells.device(layout, name, w=tech.um(width_nm), l=tech.um(inner.top - inner.bottom - 2 * gap))
    drawer.place(horizontal, x0, y0)
    drawer.place(horizontal, x0, inner.top)
    drawer.place(vertical, x0, inner.bottom + gap)
    drawer.place(vertical, inner.right, inner.bottom + gap)
    for x in (x0, inner.right):
        for y in (inner.bottom, inner.top - gap):
            drawer.box("Activ", x, y, x + width_nm, y + gap)
            if kind == "ptap":
                implant = tech.rule_nm("pSD_c1")
                drawer.box("pSD", x - implant, y - implant, x + width_nm + implant, y + gap + implant)

    # one metal1 loop covers the pieces' own metal and joins them
    metal = [b for b in layer_boxes(layout, horizontal, "Metal1")]
    inset = min(min(b[1] for b in metal), width_nm - max(b[3] for b in metal))
    outer = db.Box(x0 + inset, y0 + inset, x1 - inset, y1 - inset)
    hole = db.Box(inner.left - inset, inner.bottom - inset, inner.right + inset, inner.top + inset)
    ring = db.Region(outer) - db.Region(hole)
    drawer.cell.shapes(drawer.index("Metal1")).insert(ring)
    return db.Box(x0, y0, x1, y1), outer, hole


def deck_header(title, vmid=False):
    """Title, generator note and supply parameters that open every generated bench deck."""
    lines = [title, "* generated by python3 -m opaltank.decks; edit the generator, not this file", ".param supply = {vdd}"]
    if vmid:
        lines.append(".param vmid = 'supply / 2'")
    return lines


def check_finger(finger_width, length):
    """The kit's ranges for one MOS finger, in um, on the 5 nm grid."""
    w = tech.nm(finger_width)
    l = tech.nm(length)
    if not 150 <= w <= 10000:
        raise ValueError(f"finger width {finger_width} um is outside the kit's 0.15 to 10 um")
    if not 130 <= l <= 10000:
        raise ValueError(f"length {length} um is outside the kit's 0.13 to 10 um")
    if abs(finger_width * 1000 - w) > 1e-6 or abs(length * 1000 - l) > 1e-6:
        raise ValueError("finger width and length must be whole nanometres")
    if w % tech.GRID_NM or l % tech.GRID_NM:
        raise ValueError("finger width and length must lie on the 5 nm grid")
    # the nmos and pmos PCells draw no contacts on such fingers
    if w < 300 and w % 10:
        raise ValueError(f"a finger under 0.3 um must be a multiple of 10 nm, not {finger_width} um")


class UnitGeometry(NamedTuple):
    strips: list
    polys: list
    active: db.Box
    centres: list
    pitch: int
    half: int
    strip_half: int
    poly_top: int
    poly_left: int
    poly_right: int


def unit_geometry(drawer, unit, kind):
    """Contact columns, gate fingers and active area of a two-finger PCell unit, in the unit's coordinates."""
    strips = layer_boxes(drawer.layout, unit, "Metal1")
    polys = layer_boxes(drawer.layout, unit, "GatPoly")
    centres = sorted({(s[0] + s[2]) // 2 for s in strips})
    if len(centres) != 3 or len(polys) != 2:
        raise RuntimeError(f"unexpected {kind} PCell: {len(centres)} contact columns, {len(polys)} fingers")
    pitch = centres[2] - centres[0]
    return UnitGeometry(strips, polys, unit.bbox_per_layer(drawer.index("Activ")), centres, pitch, pitch // 2,
                        (strips[0][2] - strips[0][0]) // 2, max(p[3] for p in polys),
                        min(p[0] for p in polys) - centres[0], max(p[2] for p in polys) - centres[0])
