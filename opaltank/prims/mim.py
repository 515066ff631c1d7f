import re

import klayout.db as db

from .. import pcells, tech
from .common import Device, Drawer, Record, deck_header, layer_boxes

NAME_PREFIX = "mim_"
MODEL = "cap_cmim"

# MIM.a and MIM.f: a square unit needs 1.3 um2, so 1.14 um is just short of it
SIDE_MIN_NM = 1145
# MIM.g: at most 5625 um2 a device
SIDE_MAX_NM = 75000
UNITS_MAX = 16

AREA_FF_UM2 = 1.5
PERIMETER_FF_UM = 0.04
ESR_OHM = 0.055
FREQUENCY_HZ = 5e9
# units under this side get their own rows: their top plate's fringe to the bottom plate is a large share
SMALL_SIDE_NM = 5000

TOP_METAL_WIDTH_NM = 1640
TOP_METAL_SPACE_NM = 1640
MIM_SPACE_NM = 600
# TopVia1 keeps 1.17 um from the nearest Vmim, as the kit's Magic rules ask (MIM.c + MIM.d + M5.b)
VIA_FROM_MIM_NM = 810
TOP_VIA_NM = 420
TOP_VIA_ENCLOSURE_NM = 420

NAME = re.compile(r"^mim_a(\d+)x(\d+)_s(\d+)$")

SWEEP = [
    "mim_a1x1_s1145",
    "mim_a2x2_s1145",
    "mim_a1x1_s5100",
    "mim_a2x1_s5100",
    "mim_a2x2_s5100",
    "mim_a4x2_s5100",
    "mim_a1x1_s75000",
    "mim_a4x2_s5300",
]


def cell_name(columns, rows, side):
    check_size(columns, rows, side)
    return f"mim_a{columns}x{rows}_s{tech.nm(side)}"


def parse_name(name):
    match = NAME.match(name)
    if not match:
        raise ValueError(f"{name!r} is not a cmim array name (mim_aNxM_sSIDE)")
    size = dict(columns=int(match.group(1)), rows=int(match.group(2)), side=int(match.group(3)) / 1000)
    check_size(**size)
    return size


def check_size(columns, rows, side):
    for label, count in (("columns", columns), ("rows", rows)):
        if not isinstance(count, int) or not 1 <= count <= UNITS_MAX:
            raise ValueError(f"{label} must be a whole number from 1 to {UNITS_MAX}, not {count!r}")
    check_side(side)


def check_side(side):
    s = tech.nm(side)
    if abs(side * 1000 - s) > 1e-6 or s % tech.GRID_NM:
        raise ValueError(f"unit side {side} um is off the {tech.GRID_NM} nm grid")
    if not SIDE_MIN_NM <= s <= SIDE_MAX_NM:
        raise ValueError(f"unit side {side} um is outside {tech.um(SIDE_MIN_NM):g} to {tech.um(SIDE_MAX_NM):g} um "
                         "(MIM.f area at least 1.3 um2, MIM.g at most 5625 um2)")


def nominal_ff(side):
    """The kit model's capacitance of one square unit: area term plus perimeter term."""
    return AREA_FF_UM2 * side * side + PERIMETER_FF_UM * 4 * side


def unit(layout, side):
    """The kit's cmim PCell for one square unit and its top plate, widened to TopMetal1's minimum width.

    The PCell draws a 1.26 um top plate over a unit with one Vmim a side, which TM1.a refuses.
    """
    check_side(side)
    cell = pcells.device(layout, "cmim", w=side, l=side)
    plates = layer_boxes(layout, cell, "TopMetal1")
    if len(plates) != 1:
        raise RuntimeError(f"unexpected cmim PCell: {len(plates)} TopMetal1 shapes")
    left, bottom, right, top = plates[0]
    s = tech.nm(side)
    if right - left < TOP_METAL_WIDTH_NM:
        left = bottom = tech.snap((s - TOP_METAL_WIDTH_NM) / 2)
        right = top = left + TOP_METAL_WIDTH_NM
    return cell, db.Box(left, bottom, right, top)


def unit_gap_nm(plate, side_nm):
    """Space between neighbouring MIMs: MIM.b, and TM1.b between top plates on different nets."""
    inset = min(plate.left, plate.bottom, side_nm - plate.right, side_nm - plate.top)
    return tech.snap_up(max(MIM_SPACE_NM, TOP_METAL_SPACE_NM - 2 * inset))


def tie_to_bottom(draw, x0, y0, side_nm, plate, direction):
    """A TopMetal1 tab from a unit's top plate out past its MIM, down to Metal5 through one TopVia1."""
    half = TOP_METAL_WIDTH_NM // 2
    centre = tech.snap(side_nm / 2)
    reach = VIA_FROM_MIM_NM + TOP_VIA_NM + TOP_VIA_ENCLOSURE_NM
    via_centre = VIA_FROM_MIM_NM + TOP_VIA_NM // 2
    if direction == "down":
        draw.box("TopMetal1", x0 + centre - half, y0 - reach, x0 + centre + half, y0 + plate.bottom + 10)
        draw.via("Metal5", x0 + centre, y0 - via_centre)
    elif direction == "up":
        draw.box("TopMetal1", x0 + centre - half, y0 + plate.top - 10, x0 + centre + half, y0 + side_nm + reach)
        draw.via("Metal5", x0 + centre, y0 + side_nm + via_centre)
    elif direction == "left":
        draw.box("TopMetal1", x0 - reach, y0 + centre - half, x0 + plate.left + 10, y0 + centre + half)
        draw.via("Metal5", x0 - via_centre, y0 + centre)
    else:
        draw.box("TopMetal1", x0 + plate.right - 10, y0 + centre - half, x0 + side_nm + reach, y0 + centre + half)
        draw.via("Metal5", x0 + side_nm + via_centre, y0 + centre)


def draw(layout, columns=1, rows=1, side=5.1, name=None):
    """An array of columns x rows cmim units with their top plates on TOP, in a ring of dummies on BOT."""
    check_size(columns, rows, side)
    name = name or cell_name(columns, rows, side)
    cell = layout.create_cell(name)
    draw = Drawer(layout, cell)
    record = Record(cell=name, ports=["TOP", "BOT"])

    s = tech.nm(side)
    device, plate = unit(layout, side)
    gap = unit_gap_nm(plate, s)
    pitch = s + gap
    across, up = columns + 2, rows + 2
    reach = VIA_FROM_MIM_NM + TOP_VIA_NM + TOP_VIA_ENCLOSURE_NM

    def active(i, j):
        return 1 <= i <= columns and 1 <= j <= rows

    # units, with every dummy's top plate tied down to the bottom plate
    for j in range(up):
        for i in range(across):
            x, y = i * pitch, j * pitch
            draw.place(device, x, y)
            draw.box("TopMetal1", x + plate.left, y + plate.bottom, x + plate.right, y + plate.top)
            is_active = active(i, j)
            record.devices.append(Device(name="C" if is_active else "CD", model=MODEL, x_nm=x + s // 2,
                                         y_nm=y + s // 2, fingers=1, net="TOP" if is_active else "BOT",
                                         dummy=not is_active))
            if is_active:
                continue
            direction = "down" if j == 0 else "up" if j == up - 1 else "left" if i == 0 else "right"
            tie_to_bottom(draw, x, y, s, plate, direction)

    # top plate straps between neighbouring active units
    strap = min(plate.width(), max(TOP_METAL_WIDTH_NM, tech.snap(plate.width() // 2)))
    low = tech.snap((s - strap) / 2)
    high = low + strap
    for j in range(1, rows + 1):
        for i in range(1, columns + 1):
            x, y = i * pitch, j * pitch
            if active(i + 1, j):
                draw.box("TopMetal1", x + plate.right - 10, y + low, x + pitch + plate.left + 10, y + high)
            if active(i, j + 1):
                draw.box("TopMetal1", x + low, y + plate.top - 10, x + high, y + pitch + plate.bottom + 10)

    # one bottom plate under every unit
    width, height = across * pitch - gap, up * pitch - gap
    sheet = draw.box("Metal5", -reach, -reach, width + reach, height + reach)

    # pins
    x, y = pitch, pitch
    draw.pin("TopMetal1", "TOP", db.Box(x + plate.left, y + plate.bottom, x + plate.right, y + plate.top))
    draw.pin("Metal5", "BOT", db.Box(sheet.left, sheet.bottom, sheet.left + reach, sheet.bottom + reach))

    record.groups = {"array": ["C"]}
    return cell, record


def schematic(name):
    size = parse_name(name)
    columns, rows = size["columns"], size["rows"]
    value = f"{size['side']:g}u"
    dummies = (columns + 2) * (rows + 2) - columns * rows
    lines = [
        f".subckt {name} TOP BOT",
        "* the ring of dummy units has both plates on BOT",
    ]
    lines += [f"XC{k} TOP BOT {MODEL} w={value} l={value}" for k in range(1, columns * rows + 1)]
    lines += [f"XD{k} BOT BOT {MODEL} w={value} l={value}" for k in range(1, dummies + 1)]
    return "\n".join(lines + [".ends", ""])


def bench(cells):
    """ngspice deck: each array's TOP-BOT capacitance a unit, and its bottom plate's capacitance to the rest."""
    names = [c for c in cells if c.startswith(NAME_PREFIX)]
    if not names:
        raise ValueError("no cmim array among the cells")
    sizes = [parse_name(c) for c in names]
    omega = f"{2 * 3.141592653589793 * FREQUENCY_HZ:.10e}"
    lines = [
        *deck_header("mim_cap capacitance of every cmim array at 5 GHz", vmid=True),
        "",
    ]
    for i, name in enumerate(names, 1):
        lines += [
            f"X{i} t{i} b{i} {name}",
            f"Vt{i} t{i} 0 dc {{vmid}} ac 0",
            f"Vb{i} b{i} 0 dc 0 ac 0",
        ]
    lines += ["", ".control", "set noaskquit"]

    # top plate driven, bottom plate at ground: what reaches BOT is the array's own capacitance
    lines += [f"alter @vt{i}[acmag] = 1" for i in range(1, len(names) + 1)]
    lines.append(f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}")
    for i, (name, size) in enumerate(zip(names, sizes), 1):
        units = size["columns"] * size["rows"]
        lines += [
            f"let array{i} = imag(i(vb{i})) / {omega} * 1e15",
            f"let unit{i} = array{i} / {units}",
            f"let ratio{i} = unit{i} / {AREA_FF_UM2 * size['side'] ** 2:.6g}",
        ]

    # bottom plate driven, top plate at ground: what leaves BOT other than through TOP is its parasitic
    lines += [f"alter @vt{i}[acmag] = 0" for i in range(1, len(names) + 1)]
    lines += [f"alter @vb{i}[acmag] = 1" for i in range(1, len(names) + 1)]
    lines.append(f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}")
    for i, (name, size) in enumerate(zip(names, sizes), 1):
        small = "small_" if tech.nm(size["side"]) < SMALL_SIDE_NM else ""
        lines += [
            f"echo \"cell {i} = {name}\"",
            f"let bottom{i} = imag(-i(vb{i}) - i(vt{i})) / {omega} * 1e15",
            f"let array{i} = ac1.array{i}",
            f"let unit{i} = ac1.unit{i}",
            f"let ratio{i} = ac1.ratio{i}",
            # a capacitance that is not positive means a broken analysis, so no figure is printed
            f"if array{i} > 0",
            f"  echo \"c_unit_ff = $&unit{i}\"",
            f"  echo \"c_{small}unit_ratio = $&ratio{i}\"",
            "end",
            f"if array{i} > 0 and bottom{i} > 0",
            f"  let share{i} = bottom{i} / array{i}",
            f"  echo \"c_bottom_ff = $&bottom{i}\"",
            f"  echo \"c_{small}bottom_ratio = $&share{i}\"",
            "end",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


ROWS = [
    {
        "name": "mim_unit_capacitance",
        "figure": "mim_cap.c_unit_ratio",
        "min": 0.85,
        "max": 1.25,
        "unit": "",
        "about": "TOP-BOT capacitance of each array a unit, over side squared x 1.5 fF/um2, for units of 5 um and "
                 "more; TOP driven at 5 GHz, BOT at AC ground. The kit's cap corners move the area term by -/+10 %, "
                 "its perimeter term adds 2 % at 5.1 um and Magic's TopMetal1-to-Metal5 wiring 4 to 6 %",
    },
    {
        "name": "mim_small_unit_capacitance",
        "figure": "mim_cap.c_small_unit_ratio",
        "min": 0.85,
        "max": 1.8,
        "unit": "",
        "about": "the same ratio for units under 5 um: the 1.145 um unit's top plate is widened to TopMetal1's "
                 "1.64 um, and Magic adds about 0.86 fF of TOP-BOT wiring to its 2.15 fF",
    },
    {
        "name": "mim_bottom_parasitic",
        "figure": "mim_cap.c_bottom_ratio",
        "max": 0.25,
        "unit": "",
        "about": "capacitance from BOT to everything but TOP over the array's TOP-BOT capacitance, for units of 5 um "
                 "and more; BOT driven at 5 GHz, TOP at AC ground. The dummy ring is on BOT, so a 1x1 array "
                 "carries nine units of Metal5 (0.19 at tt) and a 4x2 array 24 (0.05)",
    },
    {
        "name": "mim_small_bottom_parasitic",
        "figure": "mim_cap.c_small_bottom_ratio",
        "max": 1.25,
        "unit": "",
        "about": "the same ratio for units under 5 um, where the dummy ring's Metal5 and its TopVia1 tabs outweigh "
                 "the active unit (about 1.0 for one 1.145 um unit)",
    },
]
