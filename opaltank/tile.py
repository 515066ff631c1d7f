import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import build, floorplan, pcells, route, tech, vco
from .prims import tankpair
from .prims.common import Drawer, tap_ring

NAME = "vco"
PORTS = list(vco.PORTS)

# the tank routes carry what the tank pair's do; supplies carry the core's current at the worst point of the
# full characterisation (2.06 mA) with room
TANK_CURRENT_MA = tankpair.TANK_CURRENT_MA
SUPPLY_CURRENT_MA = 2.5
CONTROL_WIDTH_NM = 500
TANK_STACKS = 3

BRIDGE_WIDTH_NM = 2000
BRIDGE_CUTS = 4
RING_WIDTH_NM = 1000
BOUNDARY = (189, 0)
# The coil's no-fill octagon is over half of the bare tile, so the kit's fill alone can't lift it to the deck's
# global minimum densities; a fill border this wide on the three sides away from the pins does (Metal3, the
# lowest, reaches 35.7 % against 35).
FILL_MARGIN_UM = 200.0


class TileError(RuntimeError):
    pass


@dataclass
class TileRecord:
    """What the tile drew: its blocks' names, cells and boxes (nm), and the router's records of its routes."""

    cell: str
    ports: list
    blocks: list = field(default_factory=list)
    routes: list = field(default_factory=list)


def _nm(value):
    return tech.nm(value)


def _trans(block):
    x, y = block.origin
    return db.Trans(db.Trans.M90 if block.mirrored else db.Trans.R0, _nm(x), _nm(y))


class Tile:
    def __init__(self, layout, design):
        self.layout = layout
        self.design = design
        self.sizes = floorplan.measure(design)
        self.plan = floorplan.check(floorplan.place(self.sizes, floorplan.leads_of(design)))
        bank = next(b for b in self.plan.blocks if b.name == "bank, left half")
        self.bank_middle = tech.snap(_nm(sum(self.sizes["bank"]["spine_y"]) / 2 + bank.origin[1]))
        self.cell = layout.create_cell(NAME)
        self.draw = Drawer(layout, self.cell)
        self.record = TileRecord(cell=NAME, ports=list(PORTS))
        self.cells = {}
        self.blocks = {}
        self.feeds = {}

    # blocks

    def place_blocks(self):
        for block in self.plan.blocks:
            if block.cell not in self.cells:
                generator = build.prims.generator_of(block.cell)
                self.cells[block.cell], _ = generator.draw(self.layout, **generator.parse(block.cell))
            child = self.cells[block.cell]
            trans = _trans(block)
            self.cell.insert(db.CellInstArray(child.cell_index(), trans))
            self.blocks[block.name] = (child, trans)
            box = child.bbox().transformed(trans)
            self.record.blocks.append((block.name, block.cell, (box.left, box.bottom, box.right, box.top)))

    def pin_metal(self, block, label, layer):
        """The largest metal of a block's pins of one label, in tile coordinates."""
        child, trans = self.blocks[block]
        pins = route.find_pins(child, label, layer)
        if not pins:
            raise TileError(f"{block} has no {label} pin on {layer}")
        return max(pins, key=lambda pin: pin.shape.area()).shape.transformed(trans)

    # coil

    def place_coil(self):
        coil = self.design["inductor"]
        cell = pcells.device(self.layout, "inductor2", w=coil["width"], s=coil["spacing"], d=coil["diameter"],
                             nr_r=int(coil["turns"]))
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
        self.coil = cell

    # tank nets

    def leads(self):
        leads = self.plan.leads
        half = _nm(leads.spacing) // 2
        outer = half + _nm(leads.width)
        nmos = next(b for b in self.plan.blocks if b.name == "NMOS pair")
        self.lead_bottom = _nm(nmos.box[1])
        bottom = _nm(self.plan.tile[1])
        pin = _nm(floorplan.PIN_SIZE)
        self.lead_boxes = {}
        for net, sign in (("OUTP", -1), ("OUTN", 1)):
            box = db.Box(min(sign * half, sign * outer), self.lead_bottom, max(sign * half, sign * outer), 0)
            self.draw.box("TopMetal1", box.left, box.bottom, box.right, box.top)
            self.lead_boxes[net] = box
            centre = sign * (half + outer) // 2
            self.draw.box("TopMetal1", centre - pin // 2, bottom, centre + pin // 2, self.lead_bottom)
            # a pin for the router's mirrored routes, taken away once they are drawn
            self.draw.pin("TopMetal1", net, box)

    def pair_stacks(self):
        """Via stacks from each pair's drain straps up to the leads, in the straps' upper part."""
        for block in ("PMOS pair", "NMOS pair"):
            strap = self.pin_metal(block, "OUTP", "Metal3").bbox()
            x = strap.center().x
            step = strap.height() // (2 * TANK_STACKS)
            for index in range(TANK_STACKS):
                y = tech.snap(strap.top - step * (2 * index + 1) * 2 // 3)
                path = [("Metal3", (x, y)), ("TopMetal1", (x, y))]
                records = route.route_mirrored(self.cell, "OUTP", "OUTN", path, 0, TANK_CURRENT_MA, across=1)
                self.record.routes += list(records)

    def _bridge(self, y, x_from, x_to, cuts_at):
        """A TopMetal2 bridge along y with TopVia2 cuts at each x of cuts_at."""
        half = BRIDGE_WIDTH_NM // 2
        self.draw.box("TopMetal2", min(x_from, x_to), y - half, max(x_from, x_to), y + half)
        size = tech.rule_nm("TV2_a") // 2
        pad = size + tech.rule_nm("TV2_c")
        for x in cuts_at:
            self.draw.box("TopVia2", x - size, y - size, x + size, y + size)
            self.draw.box("TopMetal1", x - pad, y - pad, x + pad, y + pad)

    @staticmethod
    def _landing(centre, cuts=BRIDGE_CUTS):
        pitch = tech.rule_nm("TV2_a") + tech.rule_nm("TV2_b")
        return [tech.snap(centre + (2 * index - cuts + 1) * pitch / 2) for index in range(cuts)]

    def crossovers(self):
        """Each bank half's far tank net crosses the near lead to the far one on TopMetal2. The two bridges are
        point images about the bank's middle, not mirror images: mirror images of two nets that cross the axis
        would meet on it."""
        reach = tech.rule_nm("TV2_a") // 2 + tech.rule_nm("TV2_d")
        child, trans = self.blocks["bank, left half"]
        ports = self._boxes(child, "TopMetal2.pin", trans)
        if len(ports) != 1:
            raise TileError(f"bankhalf has {len(ports)} TopMetal2 pins instead of its OUTN port")
        port = ports[0]
        y_left = port.center().y
        landing = self._landing(self.lead_boxes["OUTN"].center().x)
        self._bridge(y_left, port.left, landing[-1] + reach, landing)

        # the left half's own cuts on its far spines, mirrored onto the right half
        cut_x = sorted(box.center().x for box in self._boxes(child, "TopVia2", trans)
                       if abs(box.center().y - y_left) < 10)
        if len(cut_x) != 2:
            raise TileError(f"bankhalf has {len(cut_x)} cuts on its OUTN bridge instead of 2")
        start, far = -cut_x[-1], -cut_x[0]
        y_right = 2 * self.bank_middle - y_left
        landing = self._landing(self.lead_boxes["OUTP"].center().x)
        self._bridge(y_right, far + reach, landing[0] - reach, landing + [start, far])

    def _boxes(self, child, layer, trans):
        """Every shape's box of a kit layer in a block, in tile coordinates."""
        shapes = child.begin_shapes_rec(self.layout.layer(*tech.layers()[layer]))
        boxes = []
        while not shapes.at_end():
            boxes.append(shapes.shape().bbox().transformed(shapes.trans()).transformed(trans))
            shapes.next()
        return boxes

    def varactor_bridges(self):
        """Each varactor's tank plate reaches its lead on TopMetal2 over the bank half's top, with a cut on the
        outer column's near spine on the way."""
        plate = self.pin_metal("varactor, OUTP", "TANK", "TopMetal1").bbox()
        bank = next(b for b in self.plan.blocks if b.name == "bank, left half")
        spine = tech.snap(_nm(min(self.sizes["bank"]["spines"]["OUTP"]) + bank.origin[0]))
        y = tech.snap(plate.center().y)
        reach = tech.rule_nm("TV2_a") // 2 + tech.rule_nm("TV2_d")
        start = self._landing(plate.right - _nm(2.5), 2)
        landing = self._landing(self.lead_boxes["OUTP"].center().x)
        for sign in (1, -1):
            cuts = [sign * x for x in start + [spine] + landing]
            self._bridge(y, sign * (start[0] - reach), sign * (landing[-1] + reach), cuts)

    # low-frequency nets

    def wire(self, layer, a, b, width):
        """A straight wire from a to b, width wide, its ends squared off half a width beyond the points."""
        half = tech.snap_up(width / 2)
        (x0, y0), (x1, y1) = a, b
        if x0 != x1 and y0 != y1:
            raise TileError(f"a {layer} wire from {a} to {b} is not straight")
        self.draw.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def stack(self, net, point, low, high, current_ma=0.0, across=None):
        if low == high:
            return
        self.record.routes.append(route.draw_route(self.cell, net, route.stack(point, low, high), current_ma, across))

    def edge_y(self, metal, x, above=None, below=None):
        """Middle of the piece of a region that a vertical line at x crosses, the highest one below `below` or the
        lowest one above `above`."""
        strip = metal & db.Region(db.Box(x - 5, -10 ** 7, x + 5, 10 ** 7))
        pieces = sorted((piece.bbox() for piece in strip.each()), key=lambda box: box.center().y)
        if below is not None:
            pieces = [box for box in pieces if box.top <= below]
            if pieces:
                return tech.snap(pieces[-1].center().y)
        else:
            pieces = [box for box in pieces if box.bottom >= above]
            if pieces:
                return tech.snap(pieces[0].center().y)
        raise TileError(f"no metal crosses x = {x} nm beyond the point given")

    def _rings(self, block, label):
        """A block's two pieces of metal labelled label on Metal1, its outer guard ring first."""
        child, trans = self.blocks[block]
        pins = sorted(route.find_pins(child, label, "Metal1"), key=lambda pin: pin.shape.bbox().area())
        shapes = {pin.shape.bbox().to_s(): pin.shape for pin in pins}
        ordered = sorted(shapes.values(), key=lambda shape: -shape.bbox().area())[:2]
        return [shape.transformed(trans) for shape in ordered]

    def channel_y(self, net):
        return _nm(dict(self.plan.channel)[net])

    def tail_and_supplies(self):
        """TAIL from the PMOS pair's sources and well down to the mirror on Metal5, VDD into the mirror, and the
        NMOS pair's sources down to VSS on Metal4."""
        strap = self.pin_metal("PMOS pair", "S", "Metal3").bbox()
        x = route.track("Metal5", strap.left, strap.right, strap.center().x)
        y = tech.snap(strap.bottom + 2000)
        tail = self.pin_metal("tail mirror", "TAIL", "Metal2").bbox()
        self.stack("TAIL", (x, y), "Metal3", "Metal5", SUPPLY_CURRENT_MA, across=1)
        width = route.width_for("Metal5", SUPPLY_CURRENT_MA)
        self.wire("Metal5", (x, y), (x, tail.center().y), width)
        self.stack("TAIL", (x, tail.center().y), "Metal2", "Metal5", SUPPLY_CURRENT_MA, across=4)
        # the pair's guard ring and well taps, which the ringed cell joins, go to TAIL with its bulk
        guard, well = self._rings("PMOS pair", "VDD")
        self.stack("TAIL", (x, self.edge_y(well, x, below=strap.bottom)), "Metal1", "Metal5")

        # VDD on the TAIL line's mirror image, from under the guard ring down to the mirror's ring and taps, so
        # that both leads pass over the same metal
        ring, taps = self._rings("tail mirror", "VDD")
        y_guard = self.edge_y(guard, -x, below=strap.bottom)
        y_taps = self.edge_y(taps, -x, above=self.pin_metal("tail mirror", "IBIAS", "Metal2").bbox().top)
        self.wire("Metal5", (-x, y_guard), (-x, y_taps), route.width_for("Metal5", 0.5))
        self.stack("VDD", (-x, self.edge_y(ring, -x, below=y_guard - 3000)), "Metal1", "Metal5")
        self.stack("VDD", (-x, y_taps), "Metal1", "Metal5")

        # VDD from the channel up into the mirror's foot, one feed each side of the axis
        bus = self.channel_y("VDD")
        # the foot of the taps and of the ring, well below the TAIL strap
        for sign in (1, -1):
            feed = sign * route.track("Metal5", _nm(20), _nm(30), _nm(25))
            self.wire("Metal5", (feed, bus), (feed, self.edge_y(taps, feed, above=-10 ** 7)),
                      route.width_for("Metal5", SUPPLY_CURRENT_MA / 2))
            self.stack("VDD", (feed, bus), "Metal4", "Metal5", SUPPLY_CURRENT_MA / 2)
            self.feeds.setdefault("VDD", []).append(feed)
            for metal in (taps, ring):
                self.stack("VDD", (feed, self.edge_y(metal, feed, above=-10 ** 7)), "Metal1", "Metal5",
                           SUPPLY_CURRENT_MA / 2, across=4)

        # VSS: the NMOS pair's sources and taps down to the channel
        strap = self.pin_metal("NMOS pair", "S", "Metal3").bbox()
        x = route.track("Metal4", strap.left, strap.right, strap.center().x)
        y = tech.snap(strap.bottom + 2000)
        self.stack("VSS", (x, y), "Metal3", "Metal4", SUPPLY_CURRENT_MA, across=1)
        bus = self.channel_y("VSS")
        self.wire("Metal4", (x, y), (x, bus), route.width_for("Metal4", SUPPLY_CURRENT_MA))
        for metal in self._rings("NMOS pair", "VSS"):
            self.stack("VSS", (x, self.edge_y(metal, x, below=strap.bottom)), "Metal1", "Metal4")
        self.feeds.setdefault("VSS", []).append(x)

    def down(self, net, x, y, low):
        """A Metal3 line from (x, y) on metal low down to net's bus in the channel, with its vias."""
        bus = self.channel_y(net)
        current = SUPPLY_CURRENT_MA if net in ("VDD", "VSS") else 0.0
        self.stack(net, (x, y), low, "Metal3")
        self.wire("Metal3", (x, y), (x, bus), max(CONTROL_WIDTH_NM, route.width_for("Metal3", current)))
        self.stack(net, (x, bus), "Metal3", "Metal4", current)
        self.feeds.setdefault(net, []).append(x)

    def bank_controls(self):
        for block in ("bank, left half", "bank, right half"):
            for net in ("B0", "B1", "B2", "B3", "VDD"):
                pin = self.pin_metal(block, net, "Metal3").bbox()
                self.down(net, pin.center().x, pin.bottom, "Metal3")
            child, trans = self.blocks[block]
            ring = route.find_pin(child, "VSS", "Metal1").shape.transformed(trans)
            box = ring.bbox()
            # the first Metal3 track inside the tap ring's label metal, left of the control lines
            inner = box.right - route.pitch("Metal3") if trans.is_mirror() else box.left + route.pitch("Metal3")
            x = route.track("Metal3", min(inner, box.left + 200), max(inner, box.right - 200), inner)
            self.down("VSS", x, self.edge_y(ring, x, above=box.bottom - 10), "Metal1")

    def plan_origin(self, name):
        return next(b for b in self.plan.blocks if b.name == name).origin

    def varactor_controls(self):
        for block in ("varactor, OUTP", "varactor, OUTN"):
            strap = self.pin_metal(block, "VTUNE", "Metal2").bbox()
            x = route.track("Metal3", strap.left + 1000, strap.right - 1000, strap.center().x)
            self.down("VTUNE", x, strap.center().y, "Metal2")
            for net in ("VG", "VSS"):
                child, trans = self.blocks[block]
                pin = route.find_pin(child, net, "Metal1").box.transformed(trans)
                self.down(net, pin.center().x, pin.center().y, "Metal1")

    def bias_controls(self):
        """The bias cell's pins on its right edge, each along to a column of its own and down to the channel; the
        lowest pin takes the nearest column, so that no stub crosses another line."""
        child, trans = self.blocks["varactor bias"]
        pins = [(route.find_pin(child, net, "Metal3").box.transformed(trans), net)
                for net in ("VTUNE", "VG", "VSS", "VDD")]
        pins.sort(key=lambda item: item[0].center().y)
        edge = max(box.right for box, _ in pins)
        for index, (box, net) in enumerate(pins):
            x = route.track("Metal3", edge, edge + _nm(floorplan.BIAS_ROOM), edge + (index + 1) * _nm(1.5))
            current = SUPPLY_CURRENT_MA if net in ("VDD", "VSS") else 0.0
            width = max(CONTROL_WIDTH_NM, route.width_for("Metal3", current))
            y = box.center().y
            self.wire("Metal3", (box.center().x, y), (x, y), min(width, box.height()))
            self.down(net, x, y, "Metal3")

    def ibias(self):
        strap = self.pin_metal("tail mirror", "IBIAS", "Metal2").bbox()
        self.ibias_y = strap.center().y
        self.stack("IBIAS", (0, strap.center().y), "Metal2", "Metal3")
        self.feeds.setdefault("IBIAS", []).append(0)

    def channel(self):
        """The buses, each from its leftmost feed to its rightmost, and every port's line down to its pin."""
        margin = 1000
        for net, y in self.plan.channel:
            feeds = self.feeds.get(net, []) + [_nm(floorplan.PIN_X[net])] if net in floorplan.PIN_X else \
                self.feeds.get(net, [])
            if not feeds:
                continue
            current = SUPPLY_CURRENT_MA if net in ("VDD", "VSS") else 0.0
            width = max(CONTROL_WIDTH_NM, route.width_for("Metal4", current))
            self.draw.box("Metal4", min(feeds) - margin, _nm(y) - width // 2, max(feeds) + margin,
                          _nm(y) + width // 2)

        bottom = _nm(self.plan.tile[1])
        size = _nm(floorplan.PIN_SIZE)
        ring_bottom = _nm(self.plan.ring[0][1])
        for pin in self.plan.pins:
            x = _nm((pin.box[0] + pin.box[2]) / 2)
            box = db.Box(x - size // 2, bottom, x + size // 2, bottom + size)
            if pin.name in ("OUTP", "OUTN"):
                self.draw.pin(pin.metal, pin.name, box)
                continue
            if pin.metal != "Metal3":
                raise TileError(f"pin {pin.name} is planned on {pin.metal}, but its line comes down on Metal3")
            current = SUPPLY_CURRENT_MA if pin.name in ("VDD", "VSS") else 0.0
            width = max(CONTROL_WIDTH_NM, route.width_for("Metal3", current))
            top = self.ibias_y if pin.name == "IBIAS" else self.channel_y(pin.name)
            self.draw.box("Metal3", x - width // 2, bottom, x + width // 2, top + width // 2)
            if pin.name != "IBIAS":
                self.stack(pin.name, (x, top), "Metal3", "Metal4", current)
            if pin.name == "VSS":
                self.stack("VSS", (x, ring_bottom + RING_WIDTH_NM // 2), "Metal1", "Metal3", current, across=4)
            self.draw.box("Metal3", box.left, box.bottom, box.right, box.top)
            self.draw.pin("Metal3", pin.name, box)

    def boundary(self, margin=0.0):
        """The tile's prBoundary, grown by margin um on every side but the pins' edge."""
        left, bottom, right, top = (_nm(v) for v in self.plan.tile)
        grow = _nm(margin)
        self.cell.shapes(self.layout.layer(*BOUNDARY)).insert(db.Box(left - grow, bottom, right + grow, top + grow))

    def ring(self):
        outer, inner = self.plan.ring
        box = db.Box(*(_nm(v) for v in inner))
        tap_ring(self.draw, box, "ptap", RING_WIDTH_NM)

    def labels(self):
        """Only the tile's own pins keep labels: every block's and the router's are taken away, so that a route
        left open shows in LVS. The coil keeps its own, by which the kit's LVS deck knows the inductor."""
        for cell in self.layout.each_cell():
            if cell.cell_index() == self.coil.cell_index():
                continue
            for layer in self.layout.layer_indexes():
                info = self.layout.get_info(layer)
                if info.datatype in (tech.PIN, tech.LABEL):
                    cell.shapes(layer).clear()


def _cut_centres(layout, top, layer):
    index = layout.find_layer(*tech.layers()[layer])
    if index is None:
        return []
    return [(polygon.bbox().center().x * layout.dbu, polygon.bbox().center().y * layout.dbu)
            for polygon in db.Region(top.begin_shapes_rec(index)).merged().each()]


def _rows(points, tolerance=0.5):
    rows = []
    for x, y in sorted(points, key=lambda point: point[1]):
        if rows and abs(rows[-1][0] - y) < tolerance:
            rows[-1][1].append(x)
        else:
            rows.append([y, [x]])
    return [(y, sorted(xs)) for y, xs in rows]


def _manhattan(*points):
    return sum(abs(a[0] - b[0]) + abs(a[1] - b[1]) for a, b in zip(points, points[1:]))


def drawn_taps(path, design=None):
    """The OUTP side's taps as the GDS draws them: each a floorplan.Tap whose path is the length in um of the
    tank metal from the centre of the coil's LA pin to where the block meets OUTP, along the metal's axes.

    The pairs are met at the middle of their TopVia1 stacks on the lead, each bank column at the middle of its
    spine and each varactor at the middle of its TopVia2 cuts on its plate. The junctions on the way are read
    from the TopVia2 cuts: the bank's own OUTP bridge, the crossover to the right half and the varactor's bridge.
    """
    design = design or vco.load()
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TileError(f"{path} can't be read: {str(error).splitlines()[0]}") from None
    top = layout.cell(NAME)
    if top is None:
        raise TileError(f"{path} holds no cell {NAME}")
    plan = floorplan.place(floorplan.measure(design), floorplan.leads_of(design))
    boxes = {block.name: block.box for block in plan.blocks}
    lead = plan.leads
    inner, outer = -(lead.spacing / 2 + lead.width), -lead.spacing / 2

    pins = sorted((polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(
        layout.find_layer(*tech.layers()["TopMetal1.pin"]))).each()), key=lambda box: box.center().x)
    coil = [box for box in pins if box.center().y * layout.dbu > -1.5]
    if len(coil) != 2:
        raise TileError(f"{path}: {len(coil)} TopMetal1 pins at the coil's port edge instead of LA and LB")
    port = (coil[0].center().x * layout.dbu, coil[0].center().y * layout.dbu)

    taps = []
    stacks = _cut_centres(layout, top, "TopVia1")
    for name in ("PMOS pair", "NMOS pair"):
        left, bottom, right, upper = boxes[name]
        cuts = [(x, y) for x, y in stacks if inner <= x <= outer and left <= x <= right and bottom <= y <= upper]
        if not cuts:
            raise TileError(f"{path}: no TopVia1 stack of the {name} on the OUTP lead")
        point = (sum(x for x, _ in cuts) / len(cuts), sum(y for _, y in cuts) / len(cuts))
        taps.append((floorplan.Tap(name, name.split()[0].lower(), *point, 1.0), _manhattan(port, point)))

    rows = _rows([(x, y) for x, y in _cut_centres(layout, top, "TopVia2") if y < 0])
    plates = [row for row in rows if any(x < boxes["varactor, OUTP"][2] for x in row[1])]
    crossing_left = [row for row in rows if sum(-outer <= x <= -inner for x in row[1]) >= BRIDGE_CUTS
                     and row not in plates]
    crossing_right = [row for row in rows if sum(inner <= x <= outer for x in row[1]) >= BRIDGE_CUTS
                      and row not in plates]
    bank_right = boxes["bank, left half"][2]
    own = [row for row in rows if len(row[1]) == 4 and all(abs(x) < -bank_right + 40 and abs(x) > -bank_right - 3
                                                          for x in row[1])]
    if not (len(crossing_left) == len(crossing_right) == len(own) == len(plates) == 1):
        raise TileError(f"{path}: the TopVia2 cuts ({len(crossing_left)}, {len(crossing_right)}, {len(own)}, {len(plates)} rows) do not show one crossover each way, one OUTP bridge a half and one "
                        f"bridge a varactor")
    (y_left, _), (y_right, right_xs), (y_own, own_xs), (y_plate, plate_xs) = (
        crossing_left[0], crossing_right[0], own[0], plates[0])
    middle = (y_left + y_right) / 2

    # left half: the inner spine at the lead, the outer one over the varactor's bridge or the half's own
    near, far = max(x for x in own_xs if x < 0), min(x for x in own_xs if x < 0)
    on_lead = [x for x in plate_xs if inner <= x <= outer]
    over_top = min(x for x in plate_xs if boxes["varactor, OUTP"][2] < x < inner)
    taps.append((floorplan.Tap("bank, left half, column 2", "bank", near, middle, 0.25),
                 _manhattan(port, (near, middle))))
    taps.append((floorplan.Tap("bank, left half, column 1", "bank", far, middle, 0.25),
                 min(_manhattan(port, (near, y_own), (far, y_own), (far, middle)),
                     _manhattan(port, (sum(on_lead) / len(on_lead), y_plate), (over_top, y_plate),
                                (over_top, middle)))))

    # right half: over the crossover to its inner far spine, and on over its own bridge to the outer one
    landing = [x for x in right_xs if inner <= x <= outer]
    spine = min(x for x in right_xs if x > 0)
    outer_spine = max(x for x in crossing_left[0][1] if x > 0)
    start = (sum(landing) / len(landing), y_right)
    taps.append((floorplan.Tap("bank, right half, column 2", "bank", spine, middle, 0.25),
                 _manhattan(port, start, (spine, y_right), (spine, middle))))
    taps.append((floorplan.Tap("bank, right half, column 1", "bank", outer_spine, middle, 0.25),
                 _manhattan(port, start, (outer_spine, y_right), (outer_spine, middle))))

    # varactor: over its bridge from the lead to its plate
    on_plate = [x for x in plate_xs if x < boxes["varactor, OUTP"][2]]
    on_lead = [x for x in plate_xs if inner <= x <= outer]
    plate = (sum(on_plate) / len(on_plate), y_plate)
    taps.append((floorplan.Tap("varactor, OUTP", "varactor", *plate, 1.0),
                 _manhattan(port, (sum(on_lead) / len(on_lead), y_plate), plate)))
    return taps


def drawn_length(taps, states):
    """The longest capacitance-weighted mean of the drawn paths over the tank states, and its state."""
    lengths = {}
    for state, weights in states.items():
        total = sum(weights[tap.kind] * tap.share for tap, _ in taps)
        lengths[state] = sum(weights[tap.kind] * tap.share * length for tap, length in taps) / total
    worst = max(lengths, key=lambda state: (lengths[state], state))
    return lengths[worst], worst


def centroid_groups(design=None):
    """Each block of the tile that holds a common-centroid group: its name, its box in nm and its groups, with the
    roles' nets as the tile names them (TAIL carries no label, so the checker finds it)."""
    from . import check

    design = design or vco.load()
    plan = floorplan.place(floorplan.measure(design), floorplan.leads_of(design))
    kinds = {"PMOS pair": {"pair": {"MA": "OUTP", "MB": "OUTN"}},
             "NMOS pair": {"pair": {"MA": "OUTP", "MB": "OUTN"}},
             "tail mirror": {"mirror": {"MR": "IBIAS", "MT": "TAIL"}},
             "bank, left half": {"bits": check.BANK_BITS},
             "bank, right half": {"bits": check.BANK_BITS}}
    found = [(block.name, tuple(_nm(v) for v in block.box), kinds[block.name])
             for block in plan.blocks if block.name in kinds]
    halves = [box for name, box, _ in found if name.startswith("bank")]
    whole = (min(b[0] for b in halves), min(b[1] for b in halves), max(b[2] for b in halves), max(b[3] for b in halves))
    return found + [("bank, both halves", whole, {"bits": check.BANK_BITS})]


def draw(layout, design=None, margin=FILL_MARGIN_UM):
    design = design or vco.load()
    tile = Tile(layout, design)
    tile.place_coil()
    tile.place_blocks()
    tile.leads()
    tile.pair_stacks()
    tile.crossovers()
    tile.varactor_bridges()
    tile.tail_and_supplies()
    tile.bank_controls()
    tile.varactor_controls()
    tile.bias_controls()
    tile.ibias()
    tile.ring()
    tile.boundary(margin)
    tile.labels()
    tile.channel()
    return tile.cell, tile.record


def report_leads(path, design_path=vco.DESIGN):
    try:
        design = vco.load(design_path)
        taps = drawn_taps(path, design)
        states = floorplan.capacitances(design)
        length, (code, vtune) = drawn_length(taps, states)
    except (vco.DesignError, floorplan.FloorplanError, TileError, tech.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for tap, path_um in taps:
        print(f"{tap.block:28s} x {tap.x:8.2f} y {tap.y:8.2f} path {path_um:6.1f} um")
    modelled = design["leads"]["length"]
    print(f"drawn lead {length:.1f} um at code {code}, VTUNE {(0.3, 0.6, 0.9)[vtune]:g} V; the model's {modelled:g} um; "
          f"{100 * (length - modelled) / modelled:+.1f} %")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m opaltank.tile",
                                     description="Draw the VCO tile from design/vco.toml.")
    parser.add_argument("--design", default=str(vco.DESIGN))
    parser.add_argument("--out", default="build/gds/vco.gds")
    parser.add_argument("--leads", metavar="GDS", help="measure the drawn leads of a built tile instead")
    parser.add_argument("--margin", type=float, default=FILL_MARGIN_UM,
                        help="fill border in um beyond the coil and the sides (default: %(default)s)")
    args = parser.parse_args(argv)
    if args.leads:
        return report_leads(args.leads, args.design)
    try:
        design = vco.load(args.design)
        layout = pcells.new_layout()
        cell, _ = draw(layout, design, args.margin)
    except (vco.DesignError, floorplan.FloorplanError, TileError, route.RouteError, tech.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"built {cell.name} in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
