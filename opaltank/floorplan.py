import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import build, characterised, pcells, tech, vco
from .models import inductor
from .prims import bank4, bankhalf, mirror, pairs, rings, tunebias

CHARACTERISED = Path("design/characterised.toml")

# clearances in um
IND_CLEARANCE = 1.0
RING_WIDTH = 1.0
RING_CLEARANCE = pairs.RING_CLEARANCE_NM / 1000
BLOCK_GAP = 2.0
EDGE = 1.0
PIN_SIZE = 2.0

# block origins sit on the Metal2 to Metal5 track pitch, so that the router's wires meet their pins on tracks
TRACK = 0.41

# buses of the routing channel under the tail mirror, top first, on Metal4
CHANNEL_NETS = ("VSS", "VDD", "B3", "B2", "B1", "B0", "VTUNE", "VG")
CHANNEL_PITCH = 2.0
BIAS_ROOM = 8.0
# blocks that carry no tank current stand apart from the mirrored core, in their own ring
APART = ("varactor bias",)

PIN_X = {"VTUNE": -75.0, "B3": -65.0, "B2": -55.0, "B1": -45.0, "B0": -40.0, "IBIAS": 0.0,
         "VSS": 45.0, "VDD": 55.0}
PIN_METAL = {"VTUNE": "Metal3", "B0": "Metal3", "B1": "Metal3", "B2": "Metal3", "B3": "Metal3", "IBIAS": "Metal3",
             "VSS": "Metal3", "VDD": "Metal3", "OUTP": "TopMetal1", "OUTN": "TopMetal1"}

# tank capacitance states: bank code and the varactor's VTUNE index (0.3, 0.6, 0.9 V)
STATES = ((0, 0), (0, 2), (15, 0), (15, 2))
CODES = 15


class FloorplanError(ValueError):
    pass


@dataclass(frozen=True)
class Block:
    name: str
    cell: str
    box: tuple
    mirrored: bool = False
    origin: tuple = None


@dataclass(frozen=True)
class Tap:
    block: str
    kind: str
    x: float
    y: float
    share: float


@dataclass(frozen=True)
class Pin:
    name: str
    metal: str
    box: tuple


@dataclass(frozen=True)
class Plan:
    tile: tuple
    keep_out: tuple
    ports: dict
    blocks: tuple
    ring: tuple
    pins: tuple
    taps: tuple
    leads: inductor.TileLeads
    channel: tuple = ()

    @property
    def area(self):
        left, bottom, right, top = self.tile
        return (right - left) * (top - bottom)


def cell_names(design):
    """The generator cells that give each block its size."""
    nmos, pmos, tail, var = design["core"]["nmos"], design["core"]["pmos"], design["tail"], design["varactor"]

    def pair(kind, sizes):
        fingers = int(sizes["fingers"])
        return pairs.pair_name(kind, "common_centroid", sizes["width"] / fingers, fingers, sizes["length"])

    return {
        "pmos": rings.cell_name("nwell", pair("pmos", pmos)),
        "nmos": rings.cell_name("ptap", pair("nmos", nmos)),
        "tail": rings.cell_name("nwell", mirror.cell_name(int(tail["units"]), tail["unit_width"] / tail["fingers"],
                                                          tail["length"], int(tail["reference_units"]))),
        "bank": bankhalf.NAME_PREFIX,
        "varactor": characterised.design_cells(design)["varactor"],
        "bias": tunebias.NAME_PREFIX,
    }


def _labels(layout, cell):
    """Centre of the first label of every net on the metals, in um."""
    found = {}
    for metal in tech.METALS:
        number, _ = tech.layers()[metal]
        index = layout.find_layer(number, tech.LABEL)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                point = shapes.trans() * shape.text_pos
                found.setdefault(shape.text_string, (point.x * layout.dbu, point.y * layout.dbu))
            shapes.next()
    return found


def _box(cell):
    box = cell.dbbox()
    return box.left, box.bottom, box.right, box.top


def measure(design):
    """Boxes and pins of every block as its generator draws it, in the cell's own coordinates (um)."""
    names = cell_names(design)
    sizes = {}
    for kind, name in names.items():
        layout, cell, _ = build.layout_of(name)
        sizes[kind] = {"cell": name, "box": _box(cell), "pins": _labels(layout, cell)}
        if kind == "bank":
            # in each column the OUTN spine is the left one and the OUTP spine the right one
            spines = sorted((shape.bbox() for shape in db.Region(cell.begin_shapes_rec(
                pcells.layer_index(layout, "TopMetal1"))).merged().each()), key=lambda box: box.left)
            if len(spines) != 4:
                raise FloorplanError(f"{name} has {len(spines)} TopMetal1 spines instead of 4")
            sizes[kind]["spines"] = {"OUTN": [spines[i].center().x * layout.dbu for i in (0, 2)],
                                     "OUTP": [spines[i].center().x * layout.dbu for i in (1, 3)]}
            sizes[kind]["spine_y"] = (spines[0].bottom * layout.dbu, spines[0].top * layout.dbu)

    # the coil, as the kit's PCell draws it at the design's geometry
    coil = design["inductor"]
    layout = pcells.new_layout()
    cell = pcells.device(layout, "inductor2", w=coil["width"], s=coil["spacing"], d=coil["diameter"],
                         nr_r=int(coil["turns"]))
    outline = list(pcells.shapes_on(layout, cell, "IND").each())
    if len(outline) != 1:
        raise FloorplanError(f"the inductor2 PCell has {len(outline)} IND shapes instead of 1")
    pins = sorted((shape.bbox() for shape in pcells.shapes_on(layout, cell, "TopMetal1.pin").each()),
                  key=lambda box: box.center().x)
    if len(pins) != 2:
        raise FloorplanError(f"the inductor2 PCell has {len(pins)} TopMetal1 pins instead of LA and LB")
    geometry = inductor.Geometry(int(coil["turns"]), coil["width"], coil["spacing"], coil["diameter"])
    sizes["coil"] = {
        "cell": f"inductor2 {geometry.parameters}",
        "keep_out": tuple((point.x * layout.dbu, point.y * layout.dbu) for point in outline[0].each_point_hull()),
        "ports": {net: tuple(v * layout.dbu for v in (box.left, box.bottom, box.right, box.top))
                  for net, box in zip(("LA", "LB"), pins)},
    }
    return sizes


def _outward(value):
    """value rounded away from zero to the track pitch."""
    steps = value / TRACK
    steps = math.ceil(steps - 1e-9) if steps > 0 else math.floor(steps + 1e-9)
    return round(steps * TRACK, 3)


def _centred(name, size, top, mirrored=False):
    """A block centred on the axis with its top at top; a mirrored one has its origin at -x."""
    left, bottom, right, top_edge = size["box"]
    width, height = right - left, top_edge - bottom
    shift_x = -(left + right) / 2
    shift_y = top - top_edge
    origin = (-shift_x if mirrored else shift_x, shift_y)
    return Block(name, size["cell"], (-width / 2, top - height, width / 2, top), mirrored, origin)


def _mirror(box):
    left, bottom, right, top = box
    return (-right, bottom, -left, top)


def _axis(size, net_a="OUTP", net_b="OUTN"):
    """Offset of a symmetric cell's axis from its box centre, and its tank pins' distance from the axis."""
    left, _, right, _ = size["box"]
    axis = (size["pins"][net_a][0] + size["pins"][net_b][0]) / 2
    return axis - (left + right) / 2, abs(size["pins"][net_a][0] - axis)


def place(sizes, leads):
    """The floorplan: blocks, ring, pins and tank taps in tile coordinates (um)."""
    top = -(IND_CLEARANCE + RING_WIDTH + RING_CLEARANCE)
    blocks, taps = [], []

    # core on the axis, the PMOS pair nearest the coil; the pairs' generator draws OUTP right of the axis,
    # and LA, which carries OUTP, is on the left
    pmos = _centred("PMOS pair", sizes["pmos"], top, mirrored=True)
    nmos = _centred("NMOS pair", sizes["nmos"], pmos.box[1] - BLOCK_GAP, mirrored=True)
    for block, kind in ((pmos, "pmos"), (nmos, "nmos")):
        offset, reach = _axis(sizes[kind])
        if abs(offset) > 0.01:
            raise FloorplanError(f"{block.cell}: its tank pins' axis is {offset:.3f} um off its box centre")
        blocks.append(block)
        taps.append(Tap(block.name, kind, -reach, (block.box[1] + block.box[3]) / 2, 1.0))

    # bank halves beside the core, the left one as drawn with its OUTP spines towards the axis, the right one
    # its mirror image; each column is a tap at the middle of its spine and carries a quarter of the bank
    bank = sizes["bank"]
    left, bottom, right, top_edge = bank["box"]
    shift_x = _outward(-(pmos.box[2] + BLOCK_GAP) - right)
    shift_y = _outward(top - top_edge)
    left_half = (left + shift_x, bottom + shift_y, right + shift_x, top_edge + shift_y)
    blocks.append(Block("bank, left half", bank["cell"], left_half, origin=(shift_x, shift_y)))
    blocks.append(Block("bank, right half", bank["cell"], _mirror(left_half), True, origin=(-shift_x, shift_y)))
    middle = (bank["spine_y"][0] + bank["spine_y"][1]) / 2 + shift_y
    outp, outn = bank["spines"]["OUTP"], bank["spines"]["OUTN"]
    for index, (near, far) in enumerate(zip(sorted(outp, reverse=True), sorted(outn, reverse=True))):
        taps.append(Tap(f"bank, left half, column {2 - index}", "bank", near + shift_x, middle, 0.25))
        taps.append(Tap(f"bank, right half, column {2 - index}", "bank", -(far + shift_x), middle, 0.25))

    # varactors outside the bank, each tank pin towards the axis
    var = sizes["varactor"]
    left, bottom, right, top_edge = var["box"]
    shift_x = _outward(left_half[0] - BLOCK_GAP + left)
    shift_y = _outward(top - top_edge)
    left_var = (shift_x - right, bottom + shift_y, shift_x - left, top_edge + shift_y)
    blocks.append(Block("varactor, OUTP", var["cell"], left_var, True, origin=(shift_x, shift_y)))
    blocks.append(Block("varactor, OUTN", var["cell"], _mirror(left_var), origin=(-shift_x, shift_y)))
    pin_x, pin_y = var["pins"]["TANK"]
    taps.append(Tap("varactor, OUTP", "varactor", shift_x - pin_x, pin_y + shift_y, 1.0))

    # tail below the rest, then the routing channel
    lowest = min(block.box[1] for block in blocks)
    blocks.append(_centred("tail mirror", sizes["tail"], lowest - BLOCK_GAP))
    channel_top = blocks[-1].box[1] - BLOCK_GAP
    channel = tuple((net, _outward(channel_top - CHANNEL_PITCH * (index + 0.5)))
                    for index, net in enumerate(CHANNEL_NETS))

    # p-tap ring round every block and the channel, tile edges
    inner_box = (min(b.box[0] for b in blocks) - RING_CLEARANCE, channel[-1][1] - CHANNEL_PITCH,
                 max(b.box[2] for b in blocks) + RING_CLEARANCE, max(b.box[3] for b in blocks) + RING_CLEARANCE)
    outer_box = (inner_box[0] - RING_WIDTH, inner_box[1] - RING_WIDTH, inner_box[2] + RING_WIDTH,
                 inner_box[3] + RING_WIDTH)
    keep_out = sizes["coil"]["keep_out"]
    half_width = max(max(abs(x) for x, _ in keep_out), outer_box[2] + EDGE)
    tile = (-half_width, outer_box[1] - EDGE, half_width, max(y for _, y in keep_out))

    # the varactors' bias outside the ring on the left, its foot level with the channel's top, with room for
    # its four lines down to the channel
    if "bias" in sizes:
        left, bottom, right, top_edge = sizes["bias"]["box"]
        shift_x = _outward(outer_box[0] - BIAS_ROOM - right)
        shift_y = _outward(channel_top - bottom)
        blocks.append(Block("varactor bias", sizes["bias"]["cell"],
                            (left + shift_x, bottom + shift_y, right + shift_x, top_edge + shift_y),
                            origin=(shift_x, shift_y)))

    # pins on the bottom edge, OUTP and OUTN under the leads
    centres = dict(PIN_X, OUTP=-(leads.spacing + leads.width) / 2, OUTN=(leads.spacing + leads.width) / 2)
    pins = tuple(Pin(name, PIN_METAL[name], (x - PIN_SIZE / 2, tile[1], x + PIN_SIZE / 2, tile[1] + PIN_SIZE))
                 for name, x in sorted(centres.items(), key=lambda item: item[1]))
    return Plan(tile=tile, keep_out=keep_out, ports=sizes["coil"]["ports"], blocks=tuple(blocks),
                ring=(outer_box, inner_box), pins=pins, taps=tuple(taps), leads=leads, channel=channel)


def _overlap(first, second, gap=0.0):
    return (first[0] < second[2] + gap - 1e-9 and second[0] < first[2] + gap - 1e-9
            and first[1] < second[3] + gap - 1e-9 and second[1] < first[3] + gap - 1e-9)


def _keep_out_region(plan, clearance):
    dbu = 0.001
    polygon = db.Polygon([db.Point(round(x / dbu), round(y / dbu)) for x, y in plan.keep_out])
    return db.Region(polygon).sized(round(clearance / dbu))


def _box_region(box):
    dbu = 0.001
    return db.Region(db.Box(*(round(v / dbu) for v in box)))


def _inside(box, outer, margin):
    return (outer[0] <= box[0] - margin + 1e-9 and box[2] + margin <= outer[2] + 1e-9
            and outer[1] <= box[1] - margin + 1e-9 and box[3] + margin <= outer[3] + 1e-9)


def check(plan):
    """Raise FloorplanError naming every block or pin that breaks the plan's rules; return the plan."""
    problems = []
    keep_out = _keep_out_region(plan, IND_CLEARANCE)
    ring, inner = plan.ring
    for block in plan.blocks:
        if not (keep_out & _box_region(block.box)).is_empty():
            problems.append(f"{block.name} lies within {IND_CLEARANCE:g} um of the coil's IND outline")
        if block.name in APART:
            if _overlap(block.box, ring):
                problems.append(f"{block.name} overlaps the tile's ring")
            if not _inside(block.box, plan.tile, EDGE):
                problems.append(f"{block.name} is not {EDGE:g} um inside the tile")
            continue
        if not _inside(block.box, inner, RING_CLEARANCE):
            problems.append(f"{block.name} is not {RING_CLEARANCE:g} um inside the tile's ring")
        image = _mirror(block.box)
        if not any(all(abs(a - b) < 1e-6 for a, b in zip(other.box, image)) for other in plan.blocks):
            problems.append(f"{block.name} has no mirror image about the axis")
    for index, block in enumerate(plan.blocks):
        for other in plan.blocks[index + 1:]:
            if _overlap(block.box, other.box, BLOCK_GAP):
                problems.append(f"{block.name} and {other.name} are closer than {BLOCK_GAP:g} um")
    if not (keep_out & _box_region(ring)).is_empty():
        problems.append(f"the tile's ring lies within {IND_CLEARANCE:g} um of the coil's IND outline")
    left, bottom, right, top = plan.tile
    if not (left <= ring[0] - EDGE + 1e-9 and ring[2] + EDGE <= right + 1e-9 and bottom <= ring[1] - EDGE + 1e-9):
        problems.append(f"the tile's ring is not {EDGE:g} um inside the tile")
    for pin in plan.pins:
        box = pin.box
        on_edge = abs(box[1] - bottom) < 1e-9 and left <= box[0] and box[2] <= right
        if not on_edge:
            problems.append(f"pin {pin.name} is not on the tile's bottom edge")
    ordered = sorted(plan.pins, key=lambda pin: pin.box[0])
    for pin, other in zip(ordered, ordered[1:]):
        if pin.box[2] > other.box[0] - PIN_SIZE + 1e-9:
            problems.append(f"pins {pin.name} and {other.name} are closer than {PIN_SIZE:g} um")
    names = sorted(pin.name for pin in plan.pins)
    if names != sorted(vco.PORTS):
        problems.append(f"the tile's pins are {', '.join(names)}, not the VCO's ports")
    if problems:
        raise FloorplanError("; ".join(problems))
    return plan


def _read_characterised(path):
    path = Path(path)
    if not path.is_file():
        raise FloorplanError(f"no characterised figures {path}")
    try:
        figures = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FloorplanError(f"{path}: {error}") from None
    try:
        switch_cell, var = figures["switch_cell"], figures["varactor"]
        values = {key: float(switch_cell[key]) for key in ("con_ff", "coff_ff", "schematic_coff_ff")}
        values["varactor_ff"] = [float(v) + float(var["tank_extra_ff"]) for v in var["c_ff"]]
        values["schematic_varactor_ff"] = [float(v) for v in var["schematic_c_ff"]]
    except KeyError as error:
        raise FloorplanError(f"{path}: no {error.args[0]} in [switch_cell] or [varactor]") from None
    except (TypeError, ValueError):
        raise FloorplanError(f"{path}: a capacitance in [switch_cell] or [varactor] is not a number") from None
    if len(values["varactor_ff"]) != 3 or len(values["schematic_varactor_ff"]) != 3:
        raise FloorplanError(f"{path}: [varactor] must give 3 capacitances, at VTUNE 0.3, 0.6 and 0.9 V")
    return values


def capacitances(design, path=CHARACTERISED):
    """Each block's capacitance in fF from one tank net to the common mode, at each state of STATES."""
    figures = _read_characterised(path)
    coil = design["inductor"]
    geometry = inductor.Geometry(int(coil["turns"]), coil["width"], coil["spacing"], coil["diameter"])
    coil_ff = inductor.element_values(geometry.turns, geometry.width, geometry.spacing,
                                      geometry.diameter).c_ox / 2 * 1e15

    # The core's share is what the schematic's tank at tt, code 0 and VTUNE 0.6 V leaves after the bank's off
    # units, the varactor and the coil, split between the pairs by gate width.
    tank_ff = 2 * bank4.TANK_CODE0_F * 1e15
    core_ff = tank_ff - 2 * CODES * figures["schematic_coff_ff"] - figures["schematic_varactor_ff"][1] - coil_ff
    nmos, pmos = design["core"]["nmos"]["width"], design["core"]["pmos"]["width"]
    states = {}
    for code, vtune in STATES:
        bank = 2 * (code * figures["con_ff"] + (CODES - code) * figures["coff_ff"])
        states[(code, vtune)] = {"pmos": core_ff * pmos / (nmos + pmos), "nmos": core_ff * nmos / (nmos + pmos),
                                 "bank": bank, "varactor": figures["varactor_ff"][vtune]}
    return states


def path_length(plan, tap):
    """Length in um from the OUTP port's centre to a tap, along the axes."""
    left, bottom, right, top = plan.ports["LA"]
    return abs(tap.x - (left + right) / 2) + abs(tap.y - (bottom + top) / 2)


def centre(plan, weights):
    """Capacitance-weighted mean path length in um from the port to the taps, for one state's weights."""
    total = sum(weights[tap.kind] * tap.share for tap in plan.taps)
    if total <= 0:
        raise FloorplanError("the taps carry no capacitance")
    return sum(weights[tap.kind] * tap.share * path_length(plan, tap) for tap in plan.taps) / total


def effective_length(plan, states):
    """The longest capacitance-weighted centre over the states, and the state that gives it."""
    if not states:
        raise FloorplanError("no tank states to weigh the taps by")
    lengths = {state: centre(plan, weights) for state, weights in states.items()}
    worst = max(lengths, key=lambda state: (lengths[state], state))
    return lengths[worst], worst


def leads_of(design):
    section = design.get("leads")
    if not isinstance(section, dict):
        raise FloorplanError("design has no [leads]")
    try:
        return inductor.TileLeads(section["metal"], section["width"], section["spacing"], section["length"])
    except KeyError as error:
        raise FloorplanError(f"[leads] has no {error.args[0]}") from None


def floorplan(design, path=CHARACTERISED):
    plan = check(place(measure(design), leads_of(design)))
    return plan, capacitances(design, path)


def _row(cells):
    return "   * - " + "\n     - ".join(cells)


def _table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", "", _row(header)]
    lines += [_row(row) for row in rows]
    return "\n".join(lines)


def _um(value):
    return f"{value:.2f}"


def tables(plan, states):
    """The floorplan's tables as reStructuredText, blocks, pins and taps."""
    outline = (min(x for x, _ in plan.keep_out), min(y for _, y in plan.keep_out),
               max(x for x, _ in plan.keep_out), max(y for _, y in plan.keep_out))
    blocks = [["coil, IND outline", "inductor2 PCell", *(_um(v) for v in outline), "no"]]
    for block in plan.blocks:
        blocks.append([block.name, f"``{block.cell}``", *(_um(v) for v in block.box),
                       "yes" if block.mirrored else "no"])
    outer, inner = plan.ring
    blocks.append(["p-tap ring, outer edge", "", *(_um(v) for v in outer), ""])
    blocks.append(["p-tap ring, inner edge", "", *(_um(v) for v in inner), ""])
    blocks.append(["tile", "", *(_um(v) for v in plan.tile), ""])
    block_table = _table(["block", "cell", "left", "bottom", "right", "top", "mirrored"], blocks)

    pin_rows = [[pin.name, pin.metal, *(_um(v) for v in pin.box)] for pin in plan.pins]
    pin_table = _table(["pin", "metal", "left", "bottom", "right", "top"], pin_rows)

    header = ["tap (OUTP side)", "x", "y", "path (um)"] + [f"code {code}, VTUNE {(0.3, 0.6, 0.9)[vtune]:g} V (fF)"
                                                          for code, vtune in states]
    tap_rows = []
    for tap in plan.taps:
        tap_rows.append([tap.block, _um(tap.x), _um(tap.y), f"{path_length(plan, tap):.1f}"]
                        + [f"{weights[tap.kind] * tap.share:.1f}" for weights in states.values()])
    tap_rows.append(["weighted centre", "", "", ""]
                    + [f"{centre(plan, weights):.1f} um" for weights in states.values()])
    tap_table = _table(header, tap_rows)
    return block_table, pin_table, tap_table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m opaltank.floorplan",
                                     description="Place the VCO tile's blocks and weigh its leads.")
    parser.add_argument("--design", default=str(vco.DESIGN))
    parser.add_argument("--characterised", default=str(CHARACTERISED))
    args = parser.parse_args(argv)
    try:
        design = vco.load(args.design)
        plan, states = floorplan(design, args.characterised)
        length, (code, vtune) = effective_length(plan, states)
    except (vco.DesignError, FloorplanError, tech.KitError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for table in tables(plan, states):
        print(table)
        print()
    print(f"tile {plan.tile[2] - plan.tile[0]:.2f} x {plan.tile[3] - plan.tile[1]:.2f} um, area {plan.area:.0f} um2")
    print(f"effective lead length {length:.1f} um at code {code}, VTUNE {(0.3, 0.6, 0.9)[vtune]:g} V; "
          f"[leads] length {plan.leads.length:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
