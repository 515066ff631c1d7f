import math
import re

import klayout.db as db

from .. import pcells, route, tech
from . import bank4, switch
from .bank4 import (CONTROL_LAYER, PIN_REACH_NM, RING_GAP_NM, STUB_NM, TANK_CURRENT_MA, TANK_LAYER, TAP_LAYER,
                    control_x, cut_up, gate_contact, gate_tap)
from .common import Device, Drawer, Record

NAME_PREFIX = "bankhalf"
BITS = bank4.BITS
PORTS = list(bank4.PORTS)
NAME = re.compile(r"^bankhalf$")
SWEEP = ["bankhalf"]

# bit of each switch cell, rows from the bottom and the outer column first (the tile's axis lies to the right);
# every bit is point-symmetric about the middle row's centre
PLACEMENT = ((3, 3), (2, 1), (0, 0), (1, 2), (3, 3))
# switch cell of each bit and its share of the unit's capacitance
KINDS = {3: "full", 2: "full", 1: "half", 0: "quarter"}
SHARES = {"full": 1.0, "half": 0.5, "quarter": 0.25}

BRIDGE_LAYER = "TopMetal2"
BRIDGE_VIA = "TopVia2"
# least room between the two columns' switch cells
COLUMN_GAP_NM = 2000


def cell_name():
    return NAME_PREFIX


def parse_name(name):
    if not isinstance(name, str) or not NAME.match(name):
        raise ValueError(f"{name!r} is not a bank half name (bankhalf)")
    return {}


def _side(path, key, unit_side, default_nm):
    """A smaller unit's MIM side: the design's [bank] key where it gives one, else default_nm."""
    value = bank4._bank(path).get(key)
    if value is None:
        return default_nm
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < unit_side:
        raise ValueError(f"{path}: [bank] {key} = {value!r} is not a positive side under the unit's {unit_side:g} um")
    side = tech.nm(value)
    if abs(value * 1000 - side) > 1e-6 or side % tech.GRID_NM:
        raise ValueError(f"{path}: [bank] {key} = {value!r} is off the {tech.GRID_NM} nm grid")
    return side


def half_unit_name(path=bank4.DESIGN):
    """The switch cell of bit 1: half the unit's switch in half the fingers, and the MIM side [bank] half_side
    gives, or half the unit's MIM area.

    The default side is rounded down to the grid, because the perimeter term makes a smaller MIM larger for its
    area.
    """
    unit = switch.parse_name(bank4.unit_name(path))
    side = _side(path, "half_side", unit["side"],
                 tech.GRID_NM * math.floor(tech.nm(unit["side"]) / math.sqrt(2) / tech.GRID_NM))
    width = tech.nm(unit["width"])
    if width % 2 or unit["fingers"] % 2:
        raise ValueError(f"{path}: the unit's switch ({unit['width']} um in {unit['fingers']} fingers) does not halve")
    return switch.cell_name(tech.um(side), tech.um(width // 2), unit["fingers"] // 2, unit["length"])


def quarter_unit_name(path=bank4.DESIGN):
    """The switch cell of bit 0: a quarter of the unit's switch, and the MIM side [bank] quarter_side gives, or a
    quarter of the unit's MIM area.

    The switch generator takes no fewer than 2 fingers, so the quarter's switch is always 2 fingers. Its fingers
    are as wide as the unit's only for a unit of 8 fingers, and half as wide for today's 4.
    """
    unit = switch.parse_name(bank4.unit_name(path))
    side = _side(path, "quarter_side", unit["side"],
                 tech.GRID_NM * math.floor(tech.nm(unit["side"]) / 2 / tech.GRID_NM))
    width = tech.nm(unit["width"])
    if width % 4:
        raise ValueError(f"{path}: the unit's switch ({unit['width']} um) does not quarter")
    return switch.cell_name(tech.um(side), tech.um(width // 4), 2, unit["length"])


def unit_names(path=bank4.DESIGN):
    return {"full": bank4.unit_name(path), "half": half_unit_name(path), "quarter": quarter_unit_name(path)}


def units_per_bit():
    """Switch cells of each bit in the half."""
    found = {bit: 0 for bit in range(BITS)}
    for row in PLACEMENT:
        for bit in row:
            found[bit] += 1
    return found


def shares_per_bit():
    """Each bit's capacitance in the half, in units: 2 ** (bit - 1)."""
    found = {bit: 0.0 for bit in range(BITS)}
    for row in PLACEMENT:
        for bit in row:
            found[bit] += SHARES[KINDS[bit]]
    return found


def _unit(layout, name):
    cell, record = switch.draw(layout, **switch.parse_name(name))
    pins = {net: route.find_pin(cell, net) for net in switch.PORTS}
    mim = cell.bbox_per_layer(pcells.layer_index(layout, "MIM"))
    return dict(cell=cell, record=record, pins=pins, bbox=cell.bbox(),
                activ=cell.bbox_per_layer(pcells.layer_index(layout, "Activ")),
                gate=gate_contact(layout, cell, pins["B"]), inverse_y=pins["NB"].box.center().y,
                ring=pins["VSS"].shape.bbox(), mim_twice=mim.bottom + mim.top,
                mims=[polygon.bbox() for polygon in pcells.shapes_on(layout, cell, "MIM").each()])


def _row_origins(units, track):
    """Origin of a full unit in each row, with the rows' MIM centres point-symmetric about the middle row's.

    Rows away from the middle stand a whole number of Metal2 tracks apart, so that their full units keep their
    gates on tracks. The two gaps beside the middle row take half tracks.
    """
    full = units["full"]
    kinds = [{KINDS[bit] for bit in bits} for bits in PLACEMENT]
    above = {kind: 2 * unit["activ"].top - unit["mim_twice"] for kind, unit in units.items()}
    below = {kind: unit["mim_twice"] - 2 * unit["activ"].bottom for kind, unit in units.items()}
    needs = [(max(above[k] for k in lower) + max(below[k] for k in upper) + 1) // 2 + RING_GAP_NM
             for lower, upper in zip(kinds, kinds[1:])]
    centre = len(PLACEMENT) // 2
    half_track = track // 2 if track % (2 * tech.GRID_NM) == 0 else track
    origins = [-full["gate"].y % track]
    for index, need in enumerate(needs):
        need = max(need, needs[-1 - index])
        step = half_track if index in (centre - 1, centre) else track
        origins.append(origins[-1] + step * math.ceil(need / step))
    return origins


def _cell_y(origin, full, unit, row):
    """Origin of a unit whose MIMs share the full unit's centre line in a row, rounded down below the middle row
    and up above it, so that mirror rows stay point-symmetric to the nanometre."""
    twice = 2 * origin + full["mim_twice"] - unit["mim_twice"]
    grid = 2 * tech.GRID_NM
    if row > len(PLACEMENT) // 2:
        return -(-twice // grid) * tech.GRID_NM
    return twice // grid * tech.GRID_NM


def _mirrored(box, x, y):
    return db.Box(x - box.right, y + box.bottom, x - box.left, y + box.top)


def _bridge_cut(draw, x, y):
    size = tech.rule_nm("TV2_a")
    half = size // 2
    lower = half + tech.rule_nm("TV2_c")
    draw.box(BRIDGE_VIA, x - half, y - half, x + half, y + half)
    draw.box(TANK_LAYER, x - lower, y - lower, x + lower, y + lower)


def draw(layout, name=None):
    """One half of the 4-bit bank, drawn as the tile's left half: 2 columns of 5 switch cells, each cell turned so
    that its OUTP plate faces the tile's axis on the right, the bits' inverters under the inner column and every
    control pin on the bottom edge. The right half is this cell mirrored, its OUTP and OUTN exchanged."""
    name = name or cell_name()
    parse_name(name)
    sizes = bank4.inverter_sizes()
    cell = layout.create_cell(name)
    draw = Drawer(layout, cell)
    record = Record(cell=name, ports=list(PORTS))
    units = {kind: _unit(layout, unit) for kind, unit in unit_names().items()}
    full = units["full"]

    # rows with their MIM centres point-symmetric about the middle row's
    track = route.pitch(TAP_LAYER)
    rows = _row_origins(units, track)

    # column axes on both TopMetal1 and Metal3 tracks, so that every spine and bus lies on its own track
    step = math.lcm(route.pitch(TANK_LAYER), route.pitch(CONTROL_LAYER))
    width = max(unit["bbox"].width() for unit in units.values())
    reach = step * math.ceil((width + COLUMN_GAP_NM) / (2 * step))
    axes = (-reach, reach)

    # switch cells, each mirrored so that OUTP's plate is on its right
    placed = []
    counts = {bit: 0 for bit in range(BITS)}
    for row, bits in enumerate(PLACEMENT):
        for column, bit in enumerate(bits):
            unit = units[KINDS[bit]]
            x, y = axes[column], _cell_y(rows[row], full, unit, row)
            draw.place(unit["cell"], x, y, mirror=True)
            nets = {"X": f"X{bit}_{counts[bit]}", "Y": f"Y{bit}_{counts[bit]}", "B": f"B{bit}"}
            for device in unit["record"].devices:
                record.devices.append(Device(f"{device.name}{bit}", device.model, x - device.x_nm, y + device.y_nm,
                                             device.fingers, nets.get(device.net, device.net)))
            counts[bit] += 1
            placed.append(dict(column=column, row=row, bit=bit, unit=unit, x=x, y=y,
                               ring=_mirrored(unit["ring"], x, y)))

    # VSS rings joined up each column and across the columns at every row
    band = full["pins"]["VSS"].box.height()
    for column in range(len(axes)):
        stack = [p for p in placed if p["column"] == column]
        for lower, upper in zip(stack, stack[1:]):
            left = max(lower["ring"].left, upper["ring"].left)
            right = min(lower["ring"].right, upper["ring"].right)
            draw.box("Metal1", left, lower["ring"].top, right, upper["ring"].bottom)
    for row in range(len(PLACEMENT)):
        outer, inner = sorted((p for p in placed if p["row"] == row), key=lambda p: p["column"])
        bottoms = (outer["ring"].bottom, inner["ring"].bottom)
        draw.box("Metal1", outer["ring"].right - band, min(bottoms), inner["ring"].left + band, max(bottoms) + band)

    # tank spines, mirrored about each column's axis
    plate = full["pins"]["OUTP"].box
    plate = db.Box(-plate.right, plate.bottom, -plate.left, plate.top)
    half_width = route.width_for(TANK_LAYER, TANK_CURRENT_MA) // 2
    spine = route.track(TANK_LAYER, plate.left + half_width, plate.right - half_width, plate.center().x)
    ends = (rows[0] + plate.center().y, rows[-1] + plate.center().y)
    record.routes = []
    for axis in axes:
        path = [(TANK_LAYER, (axis + spine, ends[0])), (TANK_LAYER, (axis + spine, ends[1]))]
        record.routes += route.route_mirrored(cell, "OUTP", "OUTN", path, axis, TANK_CURRENT_MA)

    # smaller units' plates stop short of the spine, so each plate is widened on TopMetal1 to take it in; where the
    # spine's edge would pass within MIM.e of the smaller MIM, the TopMetal1 covers the MIM and that margin round it
    margin = tech.rule_nm("Mim_e")
    for unit in placed:
        own = unit["unit"]["pins"]["OUTP"].box
        left, right = min(-own.right, spine - half_width), max(-own.left, spine + half_width)
        for x0, x1 in ((left, right), (-right, -left)):
            draw.box(TANK_LAYER, unit["x"] + x0, unit["y"] + own.bottom, unit["x"] + x1, unit["y"] + own.top)
        for mim_box in unit["unit"]["mims"]:
            low, high = -mim_box.right, -mim_box.left
            near = spine if (low + high) > 0 else -spine
            if low <= near - half_width and near + half_width <= high:
                continue
            x0 = min(low - margin, near - half_width)
            x1 = max(high + margin, near + half_width)
            draw.box(TANK_LAYER, unit["x"] + x0, unit["y"] + mim_box.bottom - margin, unit["x"] + x1,
                     unit["y"] + mim_box.top + margin)

    # TopMetal2 bridges between the middle row and the one below, clear of every MIM: OUTP's outer spine to its
    # inner one, over the inner OUTN spine; OUTN's spines to the cell's right edge, over both OUTP spines.
    # At mid height their TopMetal1 landings would come within MIM.e of the quarter units' MIMs
    centre = len(PLACEMENT) // 2
    middle = tech.snap((rows[centre - 1] + rows[centre]) / 2) + plate.center().y
    bridge = tech.metal_rules(BRIDGE_LAYER)["width"]
    space = tech.metal_rules(BRIDGE_LAYER)["space"]
    end = tech.rule_nm("TV2_a") // 2 + tech.rule_nm("TV2_d")
    right_edge = max(p["x"] - p["unit"]["bbox"].left for p in placed)
    bridges = {"OUTP": (middle + (bridge + space) // 2, [axis + spine for axis in axes]),
               "OUTN": (middle - (bridge + space) // 2, [axis - spine for axis in axes])}
    for net, (y, xs) in bridges.items():
        for x in xs:
            _bridge_cut(draw, x, y)
        last = right_edge if net == "OUTN" else xs[-1] + end
        draw.box(BRIDGE_LAYER, xs[0] - end, y - bridge // 2, last, y + bridge // 2)

    # gate and NB taps to the bit's buses in each row. A cell placed for its MIM centre rather than its gate can
    # have its taps between Metal2 tracks, so each tap's landing is stretched down to the track below it, as
    # wide as the landing to leave no notch. Down, because the NB landing already keeps only Metal2's space from
    # the switch node above it
    landing = tech.via_rules("Metal1")["size"] // 2 + tech.via_rules("Metal1")["upper"]
    wire = route.width_for(TAP_LAYER, 0)
    highest = {}
    for unit in placed:
        x, y, bit = unit["x"], unit["y"], unit["bit"]
        gate_tap(draw, x, y + unit["unit"]["gate"].y)
        draw.via("Metal1", x, y + unit["unit"]["inverse_y"])
        for kind, cut in (("B", y + unit["unit"]["gate"].y), ("NB", y + unit["unit"]["inverse_y"])):
            tap = cut - cut % track
            if tap != cut:
                draw.box(TAP_LAYER, x - landing, tap - wire // 2, x + landing, cut)
            offset = control_x(kind, bit)
            path = [(CONTROL_LAYER, (x - offset, tap)), (TAP_LAYER, (x - offset, tap)), (TAP_LAYER, (x + offset, tap)),
                    (CONTROL_LAYER, (x + offset, tap))]
            record.routes.append(route.draw_route(cell, f"{kind}{bit}", path))
            key = (kind, bit, unit["column"])
            highest[key] = max(highest.get(key, tap), tap)

    # junction under the array: each bus on every other Metal2 track, so that a via stack's pad keeps its space
    # from the next bus, joining both columns' buses and the inner column's run down to the inverters
    nets = [(kind, bit) for bit in reversed(range(BITS)) for kind in ("B", "NB")]
    array_bottom = min(p["y"] + p["unit"]["bbox"].bottom for p in placed)
    first = track * math.floor((array_bottom - track) / track)
    junction = {net: first - 2 * track * index for index, net in enumerate(nets)}
    inner = axes[-1]
    for (kind, bit, column), top in sorted(highest.items()):
        for sign in (-1, 1):
            x = axes[column] + sign * control_x(kind, bit)
            record.routes.append(route.draw_route(cell, f"{kind}{bit}", route.straight(
                (x, top), (x, junction[(kind, bit)]), CONTROL_LAYER)))
    for (kind, bit), y in junction.items():
        xs = {axes[column] + sign * control_x(kind, bit) for (k, b, column) in highest if (k, b) == (kind, bit)
              for sign in (-1, 1)}
        xs |= {inner + sign * control_x(kind, bit) for sign in (-1, 1)}
        xs = sorted(xs)
        path = [(CONTROL_LAYER, (xs[0], y)), (TAP_LAYER, (xs[0], y)), (TAP_LAYER, (xs[-1], y)),
                (CONTROL_LAYER, (xs[-1], y))]
        record.routes.append(route.draw_route(cell, f"{kind}{bit}", path))
        for x in xs[1:-1]:
            draw.via(TAP_LAYER, x, y)

    # inverters under the inner column, flattened into the half so that its only instances stay its switch
    # cells; their ring joined to the bottom row's
    block, inputs, outputs, vdd, devices = bank4.inverters(layout, sizes)
    block_ring = block.bbox_per_layer(draw.index("Activ"))
    block_y = min(junction.values()) - 2 * track - block_ring.top
    children = list(block.each_child_cell())
    cell.insert(db.CellInstArray(block.cell_index(), db.Trans(inner, block_y))).flatten()
    layout.delete_cell(block.cell_index())
    for child in children:
        if layout.cell(child).parent_cells() == 0:
            layout.delete_cell(child)
    record.devices += [Device(d.name, d.model, d.x_nm + inner, d.y_nm + block_y, d.fingers, d.net) for d in devices]
    joint = full["pins"]["VSS"].box
    lowest = min((p for p in placed if p["column"] == len(axes) - 1), key=lambda p: p["y"])
    draw.box("Metal1", inner + joint.left, block_y + block_ring.top - bank4.PTAP_WIDTH_NM // 2, inner + joint.right,
             lowest["ring"].bottom + band)
    bottom = block_y + block_ring.bottom - PIN_REACH_NM

    # the inner column's buses on to the inverters, drawn on both sides of its axis so that X and Y see the
    # same wiring; B runs on past its inverter's gate to its pin, NB ends at its inverter's drains
    pad = tech.via_rules("Metal1")["size"] // 2 + tech.via_rules("Metal1")["upper"]
    for (kind, bit), start in junction.items():
        x, y = inputs[bit] if kind == "B" else outputs[bit]
        x, y = x + inner, y + block_y
        stop = bottom if kind == "B" else y
        for sign in (-1, 1):
            record.routes.append(route.draw_route(cell, f"{kind}{bit}", route.straight(
                (inner + sign * control_x(kind, bit), start), (inner + sign * control_x(kind, bit), stop),
                CONTROL_LAYER)))
        bus = inner - control_x(kind, bit)
        cut_up(draw, x, y, height=None if kind == "B" else STUB_NM)
        draw.box("Metal2", min(x, bus) - pad, y - pad, max(x, bus) + pad, y + pad)
        draw.via("Metal2", bus, y)
        mirror = 2 * inner - bus
        draw.box(CONTROL_LAYER, mirror - pad, y - pad, mirror + pad, y + pad)

    # VDD from the n-tap down to its pin
    vdd = (inner + vdd[0], block_y + vdd[1])
    record.routes.append(route.draw_route(cell, "VDD", route.stack(vdd, "Metal1", CONTROL_LAYER)))
    record.routes.append(route.draw_route(cell, "VDD", route.straight(vdd, (vdd[0], bottom), CONTROL_LAYER)))

    # the switch cells' own labels give way to the half's, so that a broken tap shows in LVS
    for metal in tech.METALS:
        number, _ = tech.layers()[metal]
        index = layout.find_layer(number, tech.LABEL)
        if index is not None:
            for unit in units.values():
                unit["cell"].shapes(index).clear()

    # pins
    half = tech.metal_rules(CONTROL_LAYER)["width"] // 2
    for bit in range(BITS):
        x = inner - control_x("B", bit)
        draw.pin(CONTROL_LAYER, f"B{bit}", db.Box(x - half, bottom - half, x + half, bottom + PIN_REACH_NM // 2))
    draw.pin(CONTROL_LAYER, "VDD", db.Box(vdd[0] - half, bottom - half, vdd[0] + half, bottom + PIN_REACH_NM // 2))
    top_inner = max((p for p in placed if p["column"] == len(axes) - 1), key=lambda p: p["y"])
    top_plate = top_inner["unit"]["pins"]["OUTP"].box
    top_plate = db.Box(-top_plate.right, top_plate.bottom, -top_plate.left, top_plate.top)
    draw.pin(TANK_LAYER, "OUTP", top_plate.moved(inner, top_inner["y"]))
    y = bridges["OUTN"][0]
    draw.pin(BRIDGE_LAYER, "OUTN", db.Box(right_edge - bridge, y - bridge // 2, right_edge, y + bridge // 2))
    inset = joint.bottom - full["activ"].bottom
    ring_bottom = block_y + block_ring.bottom + inset
    draw.pin("Metal1", "VSS", db.Box(inner + joint.left, ring_bottom, inner + joint.right, ring_bottom + band))

    record.groups = {f"bit{bit}": [f"CP{bit}", f"CN{bit}"] for bit in range(BITS)}
    record.rows = [list(bits) for bits in PLACEMENT]
    return cell, record


def schematic(name):
    parse_name(name)
    bodies = {}
    for kind, unit in unit_names().items():
        lines = switch.schematic(unit).splitlines()
        bodies[kind] = [line for line in lines[1:] if line and not line.startswith(".")]
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    counts = {bit: 0 for bit in range(BITS)}
    for bits in PLACEMENT:
        for bit in bits:
            count = counts[bit]
            nets = {"X": f"X{bit}_{count}", "Y": f"Y{bit}_{count}", "B": f"B{bit}", "NB": f"NB{bit}"}
            for line in bodies[KINDS[bit]]:
                words = line.split()
                model = next(i for i, word in enumerate(words) if "=" in word) - 1
                terminals = [nets.get(word, word) for word in words[1:model]]
                lines.append(" ".join([f"{words[0]}{bit}_{count}"] + terminals + words[model:]))
            counts[bit] += 1
    sizes = bank4.inverter_sizes()
    length = f"{sizes['length']:g}u"
    for bit in range(BITS):
        lines.append(f"XMIP{bit} NB{bit} B{bit} VDD VDD sg13_lv_pmos w={sizes['pmos']:g}u l={length} ng=1")
        lines.append(f"XMIN{bit} NB{bit} B{bit} VSS VSS sg13_lv_nmos w={sizes['nmos']:g}u l={length} ng=1")
    return "\n".join(lines + [".ends", ""])
