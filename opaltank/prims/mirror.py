import klayout.db as db

from .. import pcells, tech
from .common import Device, Drawer, Record, check_finger, deck_header, layer_boxes, tap_ring, unit_geometry

NAME_PREFIX = "mirror_pmos_"
MODEL = "sg13_lv_pmos"
PORTS = ["IBIAS", "TAIL", "VDD"]
FINGERS = 2
RATIOS = (8, 32)
REFERENCES = (1, 4)

BUS_SPACE_NM = 300
GATE_BUS_NM = 500
POWER_BUS_NM = 1000
RING_CLEARANCE_NM = 1000
TAP_WIDTH_NM = 1000
WELL_MARGIN_NM = 400
PIN_LENGTH_NM = 1000

SWEEP = [
    "mirror_pmos_r8_w150_l1000",
    "mirror_pmos_r10_w290_l135",
    "mirror_pmos_r16_w2000_l130",
    "mirror_pmos_r30_w6500_l300",
    "mirror_pmos_r32_w6500_l300",
    "mirror_pmos_r8_w10000_l2000",
    "mirror_pmos_r60_k4_w4875_l300",
    "mirror_pmos_r16_k2_w2000_l130",
]

# bench bias
DESIGN = dict(ratio=60, references=4, finger_width=4.875, length=0.3)
REFERENCE_UA = 100.0
HEADROOM_V = 0.3

# the minimum-length cells set the bound: at slow_cold_low their diodes sit at 0.66 to 0.72 V against 0.3 V on
# TAIL, which costs 26 % of the ratio; the design's tail, 60 over 4 units of 0.3 um, loses 2.8 to 8.4 %
# (signoff run signoff/prims.toml, 2026-12-24)
ROWS = [
    dict(name="mirror_ratio_error", figure="mirror.ratio_error_abs_pct", max=30.0, unit="%",
         about="|K I(TAIL) / (N I(IBIAS)) - 1| of each tail mirror of N output units over K reference units, "
               "TAIL held 0.3 V under VDD, IBIAS fed 25 uA a reference unit scaled by the unit's W/L against "
               "the design's 9.75 um / 0.3 um unit"),
]


def cell_name(ratio, finger_width, length, references=1):
    check_size(ratio, finger_width, length, references)
    count = f"_k{references}" if references > 1 else ""
    return f"{NAME_PREFIX}r{ratio}{count}_w{tech.nm(finger_width)}_l{tech.nm(length)}"


def parse_name(name):
    parts = name.split("_")
    if len(parts) not in (5, 6) or not name.startswith(NAME_PREFIX):
        raise ValueError(f"{name!r} is not a mirror name such as mirror_pmos_r30_w6500_l300 or "
                         "mirror_pmos_r60_k4_w4875_l300")
    fields = (("r", "ratio"), ("k", "references"), ("w", "finger_width"), ("l", "length"))
    if len(parts) == 5:
        fields = tuple(f for f in fields if f[0] != "k")
    values = {"references": 1}
    for part, (letter, key) in zip(parts[2:], fields):
        if part[:1] != letter or not part[1:].isdigit():
            raise ValueError(f"{name!r}: expected {letter}<integer>, found {part!r}")
        values[key] = int(part[1:])
    if len(parts) == 6 and values["references"] == 1:
        raise ValueError(f"{name!r}: one reference unit is written without _k1")
    size = dict(ratio=values["ratio"], references=values["references"], finger_width=values["finger_width"] / 1000,
                length=values["length"] / 1000)
    check_size(**size)
    return size


def check_size(ratio, finger_width, length, references=1):
    if not isinstance(references, int) or not REFERENCES[0] <= references <= REFERENCES[1]:
        raise ValueError(f"{references!r} reference units are outside {REFERENCES[0]} to {REFERENCES[1]}")
    if references == 1:
        if not isinstance(ratio, int) or not RATIOS[0] <= ratio <= RATIOS[1]:
            raise ValueError(f"ratio {ratio!r} is outside {RATIOS[0]} to {RATIOS[1]}")
        # one reference unit sits on the centre, so the output units only balance about it in pairs; the dummy
        # units that unit_row gives an odd K with an odd ratio are kept from K = 1, whose names draw as they did
        if ratio % 2:
            raise ValueError(f"ratio {ratio} is odd; a common-centroid row needs the output units in pairs")
    else:
        if not isinstance(ratio, int) or ratio % references:
            raise ValueError(f"{ratio!r} output units do not divide among {references} reference units; "
                             "N must be a multiple of K")
        if not RATIOS[0] <= ratio // references <= RATIOS[1]:
            raise ValueError(f"{ratio} output units over {references} reference units is a ratio of "
                             f"{ratio // references}, outside {RATIOS[0]} to {RATIOS[1]}")
    check_finger(finger_width, length)


def unit_row(ratio, references=1):
    """Units left to right: R the references, T the outputs, D dummy units, with R and T on one centroid.

    The references sit at the middles of K equal stretches of the row, mirrored about its centre. Where K and
    the ratio are both odd, both groups would need the centre unit, so the row takes two dummy units in its
    right half, placed so that the outputs' centroid still falls on the centre reference.
    """
    per_reference = ratio // references
    if references % 2 and per_reference % 2:
        centre = (ratio + references) // 2
        row = ["T"] * (ratio + references + 2)
        for step in range(-(references // 2), references // 2 + 1):
            row[centre + step * (per_reference + 1)] = "R"

        # the right half is one unit longer, so the two dummies' offsets add up to centre + 1
        near, far = (centre + 1) // 2, centre + 1 - (centre + 1) // 2
        while near == far or "R" in (row[centre + near], row[centre + far]):
            near, far = near - 1, far + 1
        row[centre + near] = row[centre + far] = "D"
        return "".join(row)

    slots = ratio + references
    row = ["T"] * slots
    for index in range(references):
        twice = 2 * index * (per_reference + 1) + per_reference
        # a middle that falls between two units rounds towards the row's centre, on both sides alike
        if twice % 2:
            twice += 1 if twice < slots - 1 else -1
        row[twice // 2] = "R"
    return "".join(row)


def draw(layout, ratio, finger_width, length, references=1, name=None):
    """A K:N pmos mirror from VDD: diode-connected references on IBIAS, outputs on TAIL."""
    check_size(ratio, finger_width, length, references)
    name = name or cell_name(ratio, finger_width, length, references)
    cell = layout.create_cell(name)
    drawer = Drawer(layout, cell)
    record = Record(cell=name, ports=list(PORTS))

    unit = pcells.device(layout, "pmos", w=FINGERS * finger_width, l=length, ng=FINGERS)
    dummy = pcells.device(layout, "pmos", w=finger_width, l=length, ng=1)
    (strips, polys, active, centres, pitch, half, strip_half, poly_top, poly_left,
     poly_right) = unit_geometry(drawer, unit, "pmos")

    cont = tech.rule_nm("Cnt_a")
    poly_over_cont = tech.rule_nm("Cnt_d")
    m1_space = tech.rule_nm("M1_b")
    via = tech.via_rules("Metal1")
    landing = via["size"] + 2 * via["lower"]
    landing_half = landing // 2

    # vertical plan, TAIL then VDD under the row and IBIAS over it
    strap_bottom = max(poly_top - 60, active.top + tech.rule_nm("Gat_d"))
    cont_bottom = max(strap_bottom + poly_over_cont, active.top + tech.rule_nm("Cnt_e"),
                      active.top + m1_space + 50)
    cont_top = cont_bottom + cont
    strap_top = cont_top + poly_over_cont
    pad_bottom, pad_top = cont_bottom - 50, cont_top + 50
    tail_track = active.bottom - BUS_SPACE_NM - POWER_BUS_NM
    vdd_track = tail_track - BUS_SPACE_NM - POWER_BUS_NM
    gate_track = pad_top + BUS_SPACE_NM
    tracks = {"TAIL": tail_track, "VDD": vdd_track}
    row_y = (active.top + active.bottom) // 2

    pattern = unit_row(ratio, references)
    first_strip = half
    left_outer = first_strip - half
    right_outer = first_strip + len(pattern) * pitch + half

    # devices
    nets = {"R": "IBIAS", "T": "TAIL", "D": "VDD"}
    for i, letter in enumerate(pattern):
        x = first_strip + i * pitch
        drawer.place(unit, x - centres[0], 0)
        record.devices.append(Device(name="M" + letter, model=MODEL, x_nm=x + half, y_nm=row_y,
                                     fingers=FINGERS, net=nets[letter], dummy=letter == "D"))
    dummy_strips = layer_boxes(layout, dummy, "Metal1")
    d_left = min(s[0] for s in dummy_strips)
    d_right = max(s[2] for s in dummy_strips)
    d_poly = layer_boxes(layout, dummy, "GatPoly")[0]
    dummy_origins = {"left": left_outer - strip_half - d_left, "right": right_outer + strip_half - d_right}
    for side, origin in dummy_origins.items():
        drawer.place(dummy, origin, 0)
        record.devices.append(Device(name="MD", model=MODEL, x_nm=origin + (d_left + d_right) // 2, y_nm=row_y,
                                     fingers=1, net="VDD", dummy=True))

    # sources and output drains down to their buses
    strip_x = [left_outer] + [first_strip + k * half for k in range(2 * len(pattern) + 1)] + [right_outer]
    for k, x in enumerate(strip_x):
        inner = k - 1
        if inner < 0 or inner > 2 * len(pattern) or inner % 2 == 0:
            net = "VDD"
        elif pattern[inner // 2] == "R":
            continue
        else:
            net = nets[pattern[inner // 2]]
        drawer.box("Metal1", x - landing_half, tracks[net], x + landing_half, active.bottom + 20)
        drawer.box("Metal1", x - strip_half, active.bottom, x + strip_half, active.bottom + 20)
        drawer.via("Metal1", x, tracks[net] + POWER_BUS_NM // 2)

    # gate straps, contacts and pads up to the IBIAS bus
    for i, letter in enumerate(pattern):
        x = first_strip + i * pitch + half
        drawer.box("GatPoly", x - half + poly_left, strap_bottom, x - half + poly_right, strap_top)
        drawer.box("Cont", x - cont // 2, cont_bottom, x + cont // 2, cont_top)
        if letter == "D":
            drawer.box("Metal1", x - landing_half, pad_bottom, x + landing_half, pad_top)
        else:
            drawer.box("Metal1", x - landing_half, pad_bottom, x + landing_half, gate_track + GATE_BUS_NM)
            drawer.via("Metal1", x, gate_track + GATE_BUS_NM // 2)
        if letter in "RD":
            # the drain runs straight up over its gate strap into the pad, a diode on IBIAS or on VDD
            drawer.box("Metal1", x - strip_half, active.bottom, x + strip_half, pad_bottom)

    # dummy gates tied to their outer strips, so every dummy terminal is on VDD
    for side, outer in (("left", left_outer), ("right", right_outer)):
        # a gate length such as 0.135 um puts the finger's centre between grid points
        x = tech.snap(dummy_origins[side] + (d_poly[0] + d_poly[2]) / 2)
        pad_half = max(cont // 2 + poly_over_cont, (d_poly[2] - d_poly[0]) // 2)
        drawer.box("GatPoly", x - pad_half, strap_bottom, x + pad_half, strap_top)
        drawer.box("Cont", x - cont // 2, cont_bottom, x + cont // 2, cont_top)
        drawer.box("Metal1", x - landing_half, pad_bottom, x + landing_half, pad_top)
        drawer.box("Metal1", min(x, outer) - landing_half, pad_bottom, max(x, outer) + landing_half, pad_top)
        drawer.box("Metal1", outer - landing_half, active.bottom, outer + landing_half, pad_top)

    # buses
    bus_left = left_outer - landing_half
    bus_right = right_outer + landing_half
    gate_bus = drawer.box("Metal2", first_strip + half - landing_half, gate_track,
                          right_outer - half + landing_half, gate_track + GATE_BUS_NM)
    tail_bus = drawer.box("Metal2", first_strip + half - landing_half, tail_track,
                          right_outer - half + landing_half, tail_track + POWER_BUS_NM)

    # bulk ring in one well
    content = cell.bbox()
    inner = db.Box(tech.snap(content.left - RING_CLEARANCE_NM), tech.snap(content.bottom - RING_CLEARANCE_NM),
                   tech.snap(content.right + RING_CLEARANCE_NM), tech.snap(content.top + RING_CLEARANCE_NM))
    outer, metal_outer, metal_hole = tap_ring(drawer, inner, "ntap", TAP_WIDTH_NM)
    drawer.box("NWell", outer.left - WELL_MARGIN_NM, outer.bottom - WELL_MARGIN_NM,
               outer.right + WELL_MARGIN_NM, outer.top + WELL_MARGIN_NM)

    # sources onto the ring at both sides
    ring_left = (metal_outer.left + metal_hole.left) // 2
    ring_right = (metal_outer.right + metal_hole.right) // 2
    drawer.box("Metal2", min(bus_left, ring_left - landing_half), vdd_track,
               max(bus_right, ring_right + landing_half), vdd_track + POWER_BUS_NM)
    for x in (ring_left, ring_right):
        drawer.via("Metal1", x, vdd_track + POWER_BUS_NM // 2)

    # pins
    drawer.pin("Metal2", "IBIAS", db.Box(gate_bus.left, gate_bus.bottom, gate_bus.left + PIN_LENGTH_NM, gate_bus.top))
    drawer.pin("Metal2", "TAIL", db.Box(tail_bus.left, tail_bus.bottom, tail_bus.left + PIN_LENGTH_NM, tail_bus.top))
    m1_width = metal_hole.left - metal_outer.left
    drawer.pin("Metal1", "VDD", db.Box(metal_outer.left, metal_outer.bottom + m1_width,
                                       metal_hole.left, metal_outer.bottom + 2 * m1_width))

    record.groups = {"mirror": ["MR", "MT"]}
    return cell, record


def _um(value_um):
    return f"{round(value_um, 4):g}u"


def schematic(name):
    """The mirror's .subckt from its name, one instance for each drawn unit and dummy."""
    size = parse_name(name)
    width = _um(FINGERS * size["finger_width"])
    finger = _um(size["finger_width"])
    length = _um(size["length"])
    unit = f"{MODEL} w={width} l={length} ng={FINGERS}"
    references = size["references"]
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    if references == 1:
        lines.append(f"XMR IBIAS IBIAS VDD VDD {unit}")
    else:
        lines += [f"XMR{i} IBIAS IBIAS VDD VDD {unit}" for i in range(1, references + 1)]
    lines += [f"XMT{i} TAIL IBIAS VDD VDD {unit}" for i in range(1, size["ratio"] + 1)]
    lines += [f"XMD{i} VDD VDD VDD VDD {MODEL} w={finger} l={length} ng=1" for i in (1, 2)]
    dummies = unit_row(size["ratio"], references).count("D")
    lines += [f"XMD{i} VDD VDD VDD VDD {unit}" for i in range(3, 3 + dummies)]
    return "\n".join(lines + [".ends", ""])


def reference_current_ua(finger_width, length, references=1, **_):
    """The design's 100 uA over its reference units, scaled by the unit's W/L and the cell's reference units, so
    every size runs at the design's overdrive."""
    design = DESIGN["finger_width"] / DESIGN["length"]
    return REFERENCE_UA / DESIGN["references"] * references * (finger_width / length) / design


def bench(cells):
    """ngspice deck printing each mirror's ratio error and output current."""
    names = [c for c in cells if c.startswith(NAME_PREFIX)]
    if not names:
        raise ValueError("no mirror among the cells")
    lines = [
        *deck_header("mirror ratio error of every tail current mirror"),
        "",
    ]
    sizes = [parse_name(n) for n in names]
    for i, (name, size) in enumerate(zip(names, sizes), 1):
        lines += [
            f"X{i} ibias{i} tail{i} vdd{i} {name}",
            f"Vdd{i} vdd{i} 0 {{supply}}",
            f"Iref{i} ibias{i} 0 {reference_current_ua(**size):.6g}u",
            f"Vtail{i} tail{i} 0 {{supply - {HEADROOM_V}}}",
        ]
    lines += ["", ".control", "set noaskquit", "op"]
    for i, (name, size) in enumerate(zip(names, sizes), 1):
        reference = reference_current_ua(**size) * 1e-6
        gain = size["ratio"] if size["references"] == 1 else f"{size['ratio']} / {size['references']}"
        lines += [
            f"echo \"cell {i} = {name}\"",
            f"let itail = i(vtail{i})",
            f"let error = 100 * (itail / ({gain} * {reference:.6g}) - 1)",
            "let error_abs = abs(error)",
            "let itail_ua = itail * 1e6",
            f"let vgs = v(vdd{i}) - v(ibias{i})",
            "echo \"ratio_error_pct = $&error\"",
            "echo \"ratio_error_abs_pct = $&error_abs\"",
            "echo \"i_tail_ua = $&itail_ua\"",
            "echo \"v_sg_ref = $&vgs\"",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)
