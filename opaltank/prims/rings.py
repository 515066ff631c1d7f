import re
from dataclasses import dataclass, field

import klayout.db as db

from .. import netlists, pcells, tech
from . import mirror, pairs
from .common import Drawer, Record, layer_boxes

NAME_PREFIX = "ringed_"
SIDES = ("bottom", "right", "top", "left")
KINDS = {"ptap": ("ptap1", "VSS"), "nwell": ("ntap1", "VDD")}
LETTERS = {"p": "ptap", "n": "nwell"}
GAP_FIELD = re.compile(r"g(" + "|".join(SIDES) + r")(\d+)")

WIDTH_NM = {"ptap": 1000, "nwell": 1800}
MIN_TAP_NM = 780
# the kit's deck wants an ntap1 1 um across (NBL.a)
MIN_TAP_WIDTH_NM = {"ptap": 780, "nwell": 1000}
WELL_MARGIN_NM = 400
CORNER_NM = 250
MIN_STRETCH_NM = 1200

# the n-well ring clears the part's own well by the different-net rules (NW.b1 1.8 um, NBL.c 3.2 um
# between the taps' buried layers), so it stays legal even where the straps are cut
CLEARANCE_NM = {"ptap": 1000, "nwell": 3000}
STRAP_NM = 1000

SWEEP = [
    "ringed_p_xpair_nmos_id_w150_f2_l130",
    "ringed_p_xpair_nmos_cc_w2000_f8_l130",
    "ringed_p_xpair_nmos_cc_w4375_f24_l130",
    "ringed_p_xpair_nmos_cc_w10000_f4_l10000",
    "ringed_p_gtop2000_xpair_nmos_id_w2000_f4_l130",
    "ringed_n_xpair_pmos_id_w150_f2_l130",
    "ringed_n_xpair_pmos_cc_w3950_f40_l130",
    "ringed_n_xpair_pmos_id_w10000_f2_l10000",
    "ringed_n_mirror_pmos_r8_w150_l1000",
    "ringed_n_mirror_pmos_r10_w290_l135",
    "ringed_n_mirror_pmos_r30_w6500_l300",
    "ringed_n_mirror_pmos_r32_w6500_l300",
    "ringed_n_mirror_pmos_r8_w10000_l2000",
    "ringed_n_gleft3000_mirror_pmos_r16_w2000_l130",
    "ringed_n_mirror_pmos_r60_k4_w4875_l300",
    "ringed_n_mirror_pmos_r16_k2_w2000_l130",
]

ROWS = []


@dataclass
class Gap:
    side: str
    width_nm: int
    box: db.Box


@dataclass
class Ring:
    """What guard_ring drew: every layer of the ring lies between inner and outer, outside the gap."""

    kind: str
    net: str
    outer: db.Box
    inner: db.Box
    width_nm: int
    gap: Gap = None
    metal_outer: db.Box = None
    metal_inner: db.Box = None

    @property
    def closed(self):
        return self.gap is None


@dataclass
class RingedRecord(Record):
    rings: list = field(default_factory=list)


def on_grid_nm(value_um, what):
    value_nm = tech.nm(value_um)
    if abs(value_um * 1000 - value_nm) > 1e-6 or value_nm % tech.GRID_NM:
        raise ValueError(f"{what} of {value_um} um is off the {tech.GRID_NM} nm grid")
    return value_nm


def least_opening(kind):
    """The narrowest gap or hole a ring may have: the same-net notch rules of its own layers."""
    if kind == "ptap":
        return max(tech.rule_nm("pSD_b"), tech.rule_nm("M1_b"))
    # each ntap1's buried layer reaches NW_e past its diffusion, which stops WELL_MARGIN_NM short of the opening
    buried = tech.rule_nm("NBL_b") - 2 * (WELL_MARGIN_NM - tech.rule_nm("NW_e"))
    return max(tech.rule_nm("NW_b"), buried)


def check_ring(box, kind, width_nm, gap):
    """Refuses a ring the kit's taps can't draw; returns its gap, if any."""
    if box.empty() or any(v % tech.GRID_NM for v in (box.left, box.bottom, box.right, box.top)):
        raise ValueError(f"the ring's box {box} is empty or off the {tech.GRID_NM} nm grid")
    inset = tech.rule_nm("pSD_c1") if kind == "ptap" else WELL_MARGIN_NM
    narrowest = MIN_TAP_WIDTH_NM[kind] + 2 * inset
    if width_nm < narrowest:
        raise ValueError(f"a {kind} ring needs a width of at least {tech.um(narrowest):g} um, "
                         f"not {tech.um(width_nm):g} um")
    if box.height() + 2 * inset - 2 * CORNER_NM < MIN_TAP_NM:
        raise ValueError(f"the box {box} is too low for the kit's {KINDS[kind][0]} on its left and right sides")
    least = least_opening(kind)
    if min(box.width(), box.height()) < least:
        raise ValueError(f"the box {box} is narrower than the {tech.um(least):g} um a {kind} ring's hole needs")
    if gap is None:
        return None
    if not isinstance(gap, (tuple, list)) or len(gap) != 2:
        raise ValueError(f"a gap is (side, width in um), not {gap!r}")
    side, width_um = gap
    if side not in SIDES:
        raise ValueError(f"gap side must be one of {', '.join(SIDES)}, not {side!r}")
    gap_nm = on_grid_nm(width_um, "gap")
    if gap_nm < least:
        raise ValueError(f"a gap in a {kind} ring must be at least {tech.um(least):g} um wide, not {width_um} um")
    horizontal = side in ("top", "bottom")
    start, end = (box.left, box.right) if horizontal else (box.bottom, box.top)
    low = tech.snap((start + end - gap_nm) / 2)
    high = low + gap_nm
    if low - start < MIN_STRETCH_NM or end - high < MIN_STRETCH_NM:
        raise ValueError(f"a gap of {width_um} um is wider than the {side} side allows: it must leave "
                         f"{tech.um(MIN_STRETCH_NM):g} um of the {tech.um(end - start):g} um side at each end")
    outer = box.enlarged(width_nm, width_nm)
    boxes = {
        "bottom": db.Box(low, outer.bottom, high, box.bottom),
        "top": db.Box(low, box.top, high, outer.top),
        "left": db.Box(outer.left, low, box.left, high),
        "right": db.Box(box.right, low, outer.right, high),
    }
    return Gap(side=side, width_nm=gap_nm, box=boxes[side])


def split(piece, gap, inset, horizontal):
    """The parts of a tap piece left beside the gap, each kept inset clear of it."""
    if gap is None or not piece.overlaps(gap.box):
        return [piece]
    if horizontal:
        return [db.Box(piece.left, piece.bottom, gap.box.left - inset, piece.top),
                db.Box(gap.box.right + inset, piece.bottom, piece.right, piece.top)]
    return [db.Box(piece.left, piece.bottom, piece.right, gap.box.bottom - inset),
            db.Box(piece.left, gap.box.top + inset, piece.right, piece.top)]


def guard_ring(drawer_or_cell, box, kind, width=None, gap=None):
    """A ptap1 ring on VSS or an n-well ring of ntap1 on VDD around box, open only at the gap asked for."""
    drawer = drawer_or_cell if isinstance(drawer_or_cell, Drawer) else Drawer(drawer_or_cell.layout(), drawer_or_cell)
    if kind not in KINDS:
        raise ValueError(f"ring kind must be one of {', '.join(KINDS)}, not {kind!r}")
    width_nm = WIDTH_NM[kind] if width is None else on_grid_nm(width, "ring width")
    opening = check_ring(box, kind, width_nm, gap)
    tap, net = KINDS[kind]
    layout = drawer.layout

    # tap band, clear of the ring's edges by the implant or the well
    inset = tech.rule_nm("pSD_c1") if kind == "ptap" else WELL_MARGIN_NM
    outer = box.enlarged(width_nm, width_nm)
    band_out = outer.enlarged(-inset, -inset)
    band_in = box.enlarged(inset, inset)

    # the sides stop short of the corners, where the pieces' contact rows would clash
    sides = [
        (db.Box(band_out.left, band_out.bottom, band_out.right, band_in.bottom), True),
        (db.Box(band_out.left, band_in.top, band_out.right, band_out.top), True),
        (db.Box(band_out.left, band_in.bottom + CORNER_NM, band_in.left, band_in.top - CORNER_NM), False),
        (db.Box(band_in.right, band_in.bottom + CORNER_NM, band_out.right, band_in.top - CORNER_NM), False),
    ]
    pieces = [part for piece, horizontal in sides for part in split(piece, opening, inset, horizontal)]
    metal = []
    for piece in pieces:
        child = pcells.device(layout, tap, w=tech.um(piece.width()), l=tech.um(piece.height()))
        drawer.place(child, piece.left, piece.bottom)
        for left, bottom, right, top in layer_boxes(layout, child, "Metal1"):
            metal.append(min(left, bottom, piece.width() - right, piece.height() - top))

    # corner fillers
    for x0, x1 in ((band_out.left, band_in.left), (band_in.right, band_out.right)):
        for y0, y1 in ((band_in.bottom, band_in.bottom + CORNER_NM), (band_in.top - CORNER_NM, band_in.top)):
            drawer.box("Activ", x0, y0, x1, y1)
            if kind == "ptap":
                implant = tech.rule_nm("pSD_c1")
                drawer.box("pSD", x0 - implant, y0 - implant, x1 + implant, y1 + implant)

    cut = db.Region(opening.box) if opening else db.Region()
    if kind == "nwell":
        well = db.Region(outer) - db.Region(box) - cut
        drawer.cell.shapes(drawer.index("NWell")).insert(well)

    # one metal1 loop over the pieces' own metal
    margin = tech.GRID_NM * (min(metal) // tech.GRID_NM)
    metal_outer = band_out.enlarged(-margin, -margin)
    metal_inner = band_in.enlarged(margin, margin)
    loop = db.Region(metal_outer) - db.Region(metal_inner) - cut
    drawer.cell.shapes(drawer.index("Metal1")).insert(loop)

    # pin on the bottom left corner, which no gap reaches
    band = metal_inner.left - metal_outer.left
    drawer.pin("Metal1", net, db.Box(metal_outer.left, metal_outer.bottom,
                                      metal_outer.left + band, metal_outer.bottom + band))
    return Ring(kind=kind, net=net, outer=outer, inner=db.Box(box), width_nm=width_nm, gap=opening,
                metal_outer=metal_outer, metal_inner=metal_inner)


def inner_kind(inner):
    """The ring an inner cell takes, its sizes, drawing and schematic."""
    if inner.startswith("xpair_"):
        try:
            size = pairs.parse_pair_name(inner)
        except KeyError as error:
            raise ValueError(f"{inner!r}: unknown placement {error}") from None
        if size["kind"] not in pairs.KINDS:
            raise ValueError(f"{inner!r}: a pair is nmos or pmos, not {size['kind']!r}")
        pairs.check_size(size["finger_width"], size["fingers"], size["length"], size["placement"])
        if pairs.pair_name(**size) != inner:
            raise ValueError(f"{inner!r} is not written as {pairs.pair_name(**size)!r}")
        ring = "ptap" if size["kind"] == "nmos" else "nwell"
        return ring, size, pairs.cross_coupled_pair, netlists.cross_coupled_pair
    if inner.startswith(mirror.NAME_PREFIX):
        size = mirror.parse_name(inner)
        if mirror.cell_name(**size) != inner:
            raise ValueError(f"{inner!r} is not written as {mirror.cell_name(**size)!r}")
        return "nwell", size, mirror.draw, mirror.schematic
    raise ValueError(f"{inner!r} is neither a cross-coupled pair nor a tail mirror")


def cell_name(ring, inner, gap=None):
    check_pairing(ring, inner)
    letter = {kind: letter for letter, kind in LETTERS.items()}[ring]
    if gap is None:
        return f"{NAME_PREFIX}{letter}_{inner}"
    side, width_um = gap
    if side not in SIDES:
        raise ValueError(f"gap side must be one of {', '.join(SIDES)}, not {side!r}")
    return f"{NAME_PREFIX}{letter}_g{side}{on_grid_nm(width_um, 'gap')}_{inner}"


def check_pairing(ring, inner):
    if ring not in KINDS:
        raise ValueError(f"ring kind must be one of {', '.join(KINDS)}, not {ring!r}")
    wanted = inner_kind(inner)[0]
    if ring != wanted:
        raise ValueError(f"{inner} takes a {wanted} ring, not a {ring} ring")


def parse_name(name):
    match = re.fullmatch(NAME_PREFIX + r"([pn])_(?:(g[a-z]+\d+)_)?(.+)", name)
    if not match:
        raise ValueError(f"{name!r} is not a ringed cell name such as ringed_p_xpair_nmos_cc_w2000_f8_l130")
    letter, gap_field, inner = match.groups()
    gap = None
    if gap_field:
        found = GAP_FIELD.fullmatch(gap_field)
        if not found:
            raise ValueError(f"{name!r}: the gap field {gap_field!r} is not g<side><width in nm>")
        gap = (found.group(1), int(found.group(2)) / 1000)
        if gap[1] <= 0:
            raise ValueError(f"{name!r}: a gap must be wider than 0")
    size = dict(ring=LETTERS[letter], inner=inner, gap=gap)
    if cell_name(**size) != name:
        raise ValueError(f"{name!r} is not written as {cell_name(**size)!r}")
    return size


def inner_ring_metal(layout, cell):
    """Outer and hole boxes of the inner cell's own tap ring metal: its widest Metal1 shape with a hole."""
    index = pcells.layer_index(layout, "Metal1")
    loops = [shape.polygon for shape in cell.shapes(index).each() if shape.is_polygon() and shape.polygon.holes()]
    if not loops:
        raise RuntimeError(f"{cell.name} has no tap ring on Metal1 to strap the guard ring to")
    loop = max(loops, key=lambda polygon: polygon.bbox().area())
    return loop.bbox(), db.Polygon(list(loop.each_point_hole(0))).bbox()


def strap_bar(x0, x1, y):
    rule = tech.via_rules("Metal1")
    reach = rule["size"] // 2 + rule["upper"]
    return db.Box(x0 - reach, y - STRAP_NM // 2, x1 + reach, y + STRAP_NM // 2)


def strap_height(layout, cell, lanes, low, high):
    """The free height nearest the middle where every Metal2 strap clears the inner cell's Metal2."""
    space = tech.metal_rules("Metal2")["space"]
    taken = pcells.shapes_on(layout, cell, "Metal2")
    middle = tech.snap((low + high) / 2)
    for step in range(0, (high - low) // 2, 100):
        for y in (middle - step, middle + step):
            if y - STRAP_NM // 2 < low or y + STRAP_NM // 2 > high:
                continue
            bars = db.Region()
            for x0, x1 in lanes:
                bars.insert(strap_bar(x0, x1, y).enlarged(space, space))
            if bars.interacting(taken).is_empty():
                return y
    raise RuntimeError(f"no room for a Metal2 strap beside {cell.name}")


def strap(drawer, x0, x1, y):
    """A Metal2 bar from x0 to x1 with a column of Via1 cuts at each end."""
    rule = tech.via_rules("Metal1")
    pitch = rule["size"] + rule["space"]
    cuts = max(1, (STRAP_NM - 2 * rule["upper"] - rule["size"]) // pitch + 1)
    first = y - (cuts - 1) * pitch // 2
    for x in (x0, x1):
        for k in range(cuts):
            drawer.via("Metal1", x, first + k * pitch)
    bar = strap_bar(x0, x1, y)
    drawer.box("Metal2", bar.left, bar.bottom, bar.right, bar.top)


def copy_pins(layout, source, target):
    for metal in tech.METALS:
        number, _ = tech.layers()[metal]
        for datatype in (tech.PIN, tech.LABEL):
            index = layout.layer(number, datatype)
            for shape in source.shapes(index).each():
                target.shapes(index).insert(shape)


def draw(layout, ring, inner, gap=None, name=None):
    """The inner primitive inside a guard ring, strapped on Metal2 to the inner cell's own tap ring."""
    check_pairing(ring, inner)
    _, size, inner_draw, _ = inner_kind(inner)
    name = name or cell_name(ring, inner, gap)
    child, inner_record = inner_draw(layout, **size)
    cell = layout.create_cell(name)
    drawer = Drawer(layout, cell)
    drawer.place(child, 0, 0)

    # ring
    content = child.bbox()
    clearance = CLEARANCE_NM[ring]
    box = db.Box(tech.GRID_NM * ((content.left - clearance) // tech.GRID_NM),
                 tech.GRID_NM * ((content.bottom - clearance) // tech.GRID_NM),
                 tech.snap_up(content.right + clearance), tech.snap_up(content.top + clearance))
    record = guard_ring(drawer, box, ring, gap=gap)

    # straps on the sides the gap leaves whole
    own_outer, own_hole = inner_ring_metal(layout, child)
    lanes = []
    if record.gap is None or record.gap.side != "left":
        lanes.append(((record.metal_outer.left + record.metal_inner.left) // 2,
                      (own_outer.left + own_hole.left) // 2))
    if record.gap is None or record.gap.side != "right":
        lanes.append(((own_hole.right + own_outer.right) // 2,
                      (record.metal_inner.right + record.metal_outer.right) // 2))
    lanes = [(tech.snap(min(a, b)), tech.snap(max(a, b))) for a, b in lanes]
    y = strap_height(layout, child, lanes, own_hole.bottom, own_hole.top)
    for x0, x1 in lanes:
        strap(drawer, x0, x1, y)

    copy_pins(layout, child, cell)
    ringed = RingedRecord(cell=name, ports=list(inner_record.ports), devices=list(inner_record.devices),
                          groups=dict(inner_record.groups), rings=[record])
    return cell, ringed


def schematic(name):
    """The inner cell's devices under the ringed name; the ring sits on the inner cell's bulk port."""
    size = parse_name(name)
    inner = size["inner"]
    text = inner_kind(inner)[3](inner)
    header, _, body = text.partition("\n")
    prefix = f".subckt {inner} "
    if not header.startswith(prefix):
        raise RuntimeError(f"unexpected schematic header for {inner}: {header!r}")
    supply = KINDS[size["ring"]][1]
    if supply not in header.split()[2:]:
        raise RuntimeError(f"{inner} has no {supply} port for its {size['ring']} ring")
    return f".subckt {name} {header[len(prefix):]}\n{body}"


def ring_records(name):
    """The guard rings drawn for a ringed cell, for comparison with what a checker finds in its GDS."""
    layout = pcells.new_layout()
    _, record = draw(layout, **parse_name(name))
    return record.rings
