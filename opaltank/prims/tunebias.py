import re
import tomllib
from pathlib import Path

import klayout.db as db

from .. import pcells, tech
from . import mim
from .common import Device, Drawer, Record, layer_boxes, tap_ring

NAME_PREFIX = "tunebias"
NAME = re.compile(r"^tunebias$")
PORTS = ["VDD", "VG", "VTUNE", "VSS"]
DESIGN = Path(__file__).resolve().parents[2] / "design" / "vco.toml"
KEYS = {"width": "divider_width", "top": "divider_top_length", "bottom": "divider_bottom_length",
        "gate_cap": "divider_cap_side", "tune_cap": "tune_cap_side"}

# the tile keeps this corner free for the cell
WIDTH_MAX_NM = 45000
HEIGHT_MAX_NM = 110000

PTAP_WIDTH_NM = 780
RING_CLEARANCE_NM = 600
# the two resistors differ in length, so their SalBlocks keep Sal.b apart rather than merge
RESISTOR_SPACE_NM = 420
RHIGH_MIN_WIDTH_NM = 500
RHIGH_MIN_LENGTH_NM = 960

PIN_NM = 2000
STACK_NM = 1200
# wide-metal space on every metal between different nets, well clear of M1.e to M5.e
NET_SPACE_NM = 600
# Via4 keeps 0.81 um from a MIM, as the kit's Magic rules ask
VIA_FROM_MIM_NM = 810
ARRAY_SPACE_NM = 290


def cell_name():
    return NAME_PREFIX


def parse_name(name):
    if not isinstance(name, str) or not NAME.match(name):
        raise ValueError(f"{name!r} is not a tune bias cell name (tunebias)")
    return {}


def sizes(path=DESIGN):
    """The gate divider's rhigh width and lengths and the two MIM sides in um, from the design's [varactor]."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no design file {path}")
    varactor = tomllib.loads(path.read_text()).get("varactor", {})
    found = {}
    for role, key in KEYS.items():
        value = varactor.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ValueError(f"{path}: [varactor] {key} = {value!r} is not a positive size in um")
        if abs(value * 1000 - tech.nm(value)) > 1e-6 or tech.nm(value) % tech.GRID_NM:
            raise ValueError(f"{path}: [varactor] {key} = {value!r} is off the 5 nm grid")
        found[role] = float(value)
    if tech.nm(found["width"]) < RHIGH_MIN_WIDTH_NM:
        raise ValueError(f"{path}: [varactor] divider_width = {found['width']} is under rhigh's 0.5 um")
    for role in ("top", "bottom"):
        if tech.nm(found[role]) < RHIGH_MIN_LENGTH_NM:
            raise ValueError(f"{path}: [varactor] {KEYS[role]} = {found[role]} is under rhigh's 0.96 um")
    for role in ("gate_cap", "tune_cap"):
        mim.check_side(found[role])
    return found


def _um(value):
    return f"{value:.6g}u"


def _stack(draw, x, y, lower, upper, half=STACK_NM // 2):
    """Square pads on every metal from lower to upper at (x, y), joined by 2 x 2 cuts."""
    metals = tech.METALS[tech.METALS.index(lower): tech.METALS.index(upper) + 1]
    for metal in metals:
        draw.box(metal, x - half, y - half, x + half, y + half)
    for metal in metals[:-1]:
        rule = tech.via_rules(metal)
        offset = (rule["size"] + max(rule["space"], ARRAY_SPACE_NM)) // 2 + tech.GRID_NM
        for dx in (-offset, offset):
            for dy in (-offset, offset):
                draw.via(metal, x + dx, y + dy)


def _cut_reach(metal):
    rule = tech.via_rules(metal)
    return (rule["size"] + max(rule["space"], ARRAY_SPACE_NM)) // 2 + tech.GRID_NM + rule["size"] // 2


def _plate_drop(draw, plate, right, y):
    """A TopMetal1 tab from a MIM's top plate to the right edge, and under its end a stack from TopVia1 down to a
    Metal3 pad PIN_NM square."""
    half = PIN_NM // 2
    x = right - half
    draw.box("TopMetal1", plate.right - tech.GRID_NM * 2, y - half, right, y + half)
    cut = tech.via_rules("Metal5")["size"] // 2
    draw.box("TopVia1", x - cut, y - cut, x + cut, y + cut)
    _stack(draw, x, y, "Metal3", "Metal5", half)
    return db.Box(right - PIN_NM, y - half, right, y + half)


def _cap_gap(lower_inset, upper_inset):
    """Room between two MIMs stacked on different top-plate nets: MIM.b, MIM.e and TM1.b between the plates,
    each inset the distance its TopMetal1 stays inside its MIM (negative where it reaches out)."""
    space = tech.metal_rules("TopMetal1")["space"]
    edge = tech.rule_nm("Mim_e")
    return tech.snap_up(max(tech.rule_nm("Mim_b"), space - lower_inset - upper_inset, edge - lower_inset,
                            edge - upper_inset))


def draw(layout, name=None, design=DESIGN):
    """The varactors' gate divider (RG1 from VDD to VG, RG2 from VG to VSS) in a p-tap ring on VSS, CG from VG and
    CT from VTUNE with their bottom plates on VSS. The caps stand below the ring, right-aligned with it, and every
    port has a Metal3 pin on the right edge."""
    name = name or cell_name()
    parse_name(name)
    size = sizes(design)
    cell = layout.create_cell(name)
    draw = Drawer(layout, cell)
    record = Record(cell=name, ports=list(PORTS))

    tune_side, gate_side = tech.nm(size["tune_cap"]), tech.nm(size["gate_cap"])
    tune_cap = pcells.device(layout, "cmim", w=size["tune_cap"], l=size["tune_cap"])
    gate_cap = pcells.device(layout, "cmim", w=size["gate_cap"], l=size["gate_cap"])
    tune_top = tune_cap.bbox_per_layer(draw.index("TopMetal1"))
    gate_top = gate_cap.bbox_per_layer(draw.index("TopMetal1"))
    sheet = tune_cap.bbox_per_layer(draw.index("Metal5"))
    sheet_reach = sheet.right - tune_side

    # the right edge clears both bottom plates by the wide-metal space before the pins' stacks begin
    right = tune_side + sheet_reach + NET_SPACE_NM + PIN_NM

    # CT at the origin, CG above it, both MIMs ending at the same x
    draw.place(tune_cap, 0, 0)
    gap = _cap_gap(tune_side - tune_top.top, gate_top.bottom)
    gate_x, gate_y = tune_side - gate_side, tune_side + gap
    draw.place(gate_cap, gate_x, gate_y)
    record.devices.append(Device("CT", "cap_cmim", tune_side // 2, tune_side // 2, 1, "VTUNE"))
    record.devices.append(Device("CG", "cap_cmim", gate_x + gate_side // 2, gate_y + gate_side // 2, 1, "VG"))

    # one bottom plate across the gap
    draw.box("Metal5", gate_x - sheet_reach, tune_side, tune_side + sheet_reach, gate_y)

    # top plates down to their pins
    tune_pin = _plate_drop(draw, tune_top, right, tech.snap(tune_side / 2))
    gate_plate = gate_top.moved(gate_x, gate_y)
    gate_pin = _plate_drop(draw, gate_plate, right, tech.snap(gate_y + gate_side / 2))

    # divider above CG: RG2 beside RG1 with both bottom heads at the same height
    width = size["width"]
    upper = pcells.device(layout, "rhigh", w=width, l=size["top"])
    lower = pcells.device(layout, "rhigh", w=width, l=size["bottom"])
    heads = {}
    for role, resistor in (("top", upper), ("bottom", lower)):
        ends = sorted(layer_boxes(layout, resistor, "Metal1"), key=lambda b: b[1])
        if len(ends) != 2:
            raise RuntimeError(f"unexpected rhigh PCell: {len(ends)} metal1 ends")
        heads[role] = [db.Box(*end) for end in ends]
    body = upper.bbox()

    # the ring's bottom side carries the bottom plates' stack, whose lowest Via4 keeps its distance from CG
    ring_y = gate_y + gate_side + VIA_FROM_MIM_NM + _cut_reach("Metal4") - PTAP_WIDTH_NM // 2
    ring_y = tech.snap_up(ring_y)
    inner_bottom = ring_y + PTAP_WIDTH_NM
    # the ring's implant reaches pSD.c1 past its Activ, so the ring stops that short of the pins' edge
    inner_right = right - PTAP_WIDTH_NM - tech.rule_nm("pSD_c1")
    lower_x = inner_right - RING_CLEARANCE_NM - body.right
    upper_x = lower_x + body.left - RESISTOR_SPACE_NM - body.right
    resistor_y = inner_bottom + RING_CLEARANCE_NM - body.bottom
    draw.place(upper, upper_x, resistor_y)
    draw.place(lower, lower_x, resistor_y)
    inner = db.Box(upper_x + body.left - RING_CLEARANCE_NM, inner_bottom, inner_right,
                   resistor_y + upper.bbox().top + RING_CLEARANCE_NM)
    _, metal_outer, metal_hole = tap_ring(draw, inner, "ptap", PTAP_WIDTH_NM)

    centre = (body.left + body.right) // 2
    record.devices.append(Device("RG1", "rhigh", upper_x + centre, resistor_y + tech.nm(size["top"]) // 2, 1, "VG"))
    record.devices.append(Device("RG2", "rhigh", lower_x + centre, resistor_y + tech.nm(size["bottom"]) // 2, 1,
                                 "VG"))

    def head(x, box):
        return box.moved(x, resistor_y)

    # VG: the bottom heads joined, up to Metal3 at RG2 and out to the right edge, then down to CG's pin
    upper_foot, upper_end = head(upper_x, heads["top"][0]), head(upper_x, heads["top"][1])
    lower_foot, lower_end = head(lower_x, heads["bottom"][0]), head(lower_x, heads["bottom"][1])
    draw.box("Metal1", upper_foot.left, upper_foot.bottom, lower_foot.right, lower_foot.top)
    junction = lower_foot.center()
    _stack(draw, junction.x, junction.y, "Metal1", "Metal3")
    half = STACK_NM // 2
    draw.box("Metal3", junction.x - half, junction.y - half, right, junction.y + half)
    draw.box("Metal3", gate_pin.left, gate_pin.bottom, right, junction.y + half)

    # VSS: RG2's far end across to the ring's right side
    draw.box("Metal1", lower_end.left, lower_end.bottom, metal_hole.right + tech.GRID_NM * 2, lower_end.top)

    # VDD: RG1's far end up to Metal3 and out to the right edge
    supply = upper_end.center()
    _stack(draw, supply.x, supply.y, "Metal1", "Metal3")
    draw.box("Metal3", supply.x - half, supply.y - half, right, supply.y + half)
    vdd_pin = db.Box(right - PIN_NM, supply.y - PIN_NM // 2, right, supply.y + PIN_NM // 2)
    draw.box("Metal3", vdd_pin.left, vdd_pin.bottom, vdd_pin.right, vdd_pin.top)

    # bottom plates up CG's sheet to the ring's bottom side, under RG1 so that its Metal3 pad keeps clear of VG's
    ring_metal = (metal_outer.bottom + metal_hole.bottom) // 2
    drop_x = upper_x + centre
    _stack(draw, drop_x, ring_metal, "Metal1", "Metal5")
    draw.box("Metal5", drop_x - half, gate_y + gate_side + sheet_reach - tech.GRID_NM * 2, drop_x + half, ring_metal)

    # VSS pin on the ring's right side, halfway between VG's and VDD's wires
    vss_y = tech.snap((junction.y + supply.y) / 2)
    if vss_y - PIN_NM // 2 < junction.y + half + NET_SPACE_NM:
        raise ValueError("the divider is too short to fit the VSS pin between VG and VDD")
    _stack(draw, right - PIN_NM // 2, vss_y, "Metal1", "Metal3")
    vss_pin = db.Box(right - PIN_NM, vss_y - PIN_NM // 2, right, vss_y + PIN_NM // 2)
    draw.box("Metal3", vss_pin.left, vss_pin.bottom, vss_pin.right, vss_pin.top)

    # pins
    draw.pin("Metal3", "VDD", vdd_pin)
    draw.pin("Metal3", "VG", gate_pin)
    draw.pin("Metal3", "VTUNE", tune_pin)
    draw.pin("Metal3", "VSS", vss_pin)
    draw.pin("Metal1", "VSS", db.Box(metal_hole.right, vss_pin.bottom, metal_outer.right, vss_pin.top))

    extent = cell.bbox()
    if extent.right != right:
        raise RuntimeError(f"{name}: a shape reaches past the pins' edge at {tech.um(right):g} um")
    if extent.width() > WIDTH_MAX_NM or extent.height() > HEIGHT_MAX_NM:
        raise ValueError(f"{name} is {tech.um(extent.width()):g} x {tech.um(extent.height()):g} um, more than the "
                         f"tile's {tech.um(WIDTH_MAX_NM):g} x {tech.um(HEIGHT_MAX_NM):g} um")
    return cell, record


def schematic(name, design=DESIGN):
    parse_name(name)
    size = sizes(design)
    width = _um(size["width"])
    gate, tune = _um(size["gate_cap"]), _um(size["tune_cap"])
    return "\n".join([
        f".subckt {name} {' '.join(PORTS)}",
        f"XRG1 VDD VG VSS rhigh w={width} l={_um(size['top'])} m=1 b=0",
        f"XRG2 VG VSS VSS rhigh w={width} l={_um(size['bottom'])} m=1 b=0",
        f"XCG VG VSS cap_cmim w={gate} l={gate} m=1",
        f"XCT VTUNE VSS cap_cmim w={tune} l={tune} m=1",
        ".ends",
        "",
    ])
