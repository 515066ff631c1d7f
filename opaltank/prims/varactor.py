import math

import klayout.db as db

from .. import pcells, tech
from .common import Device, Drawer, Record, check_finger, deck_header, layer_boxes, tap_ring

NAME_PREFIX = "varpmos_"
ACCUMULATION_PREFIX = "varacc_"
PORTS = ["TANK", "VTUNE", "VG", "VSS"]
ACCUMULATION_PORTS = ["G", "W"]

# bias resistor of design/vco.toml [varactor], the same in every cell
BIAS_WIDTH = 0.5
BIAS_LENGTH = 20.0

# the tile's divider sets VG to this fraction of VDD (design/vco.toml [varactor] divider lengths)
GATE_BIAS_FRACTION = 0.12

MAX_FINGERS = 100
COUPLING_NM = (1140, 75000)

RING_CLEARANCE_NM = 1000
TAP_WIDTH_NM = {"ptap": 780, "ntap": 1000}
WELL_MARGIN_NM = 400
BAR_NM = 700
BAR_SPACE_NM = 300
VIA_PITCH_NM = 600
CONTACT_PITCH_NM = 500
STACK_NM = 1200
RAIL_NM = 600
BLOCK_SPACE_NM = 2000

FREQUENCY_HZ = 5e9
TUNES = (0.3, 0.6, 0.9)

SWEEP = [
    "varpmos_w2500_f10_l130_c15000",
    "varpmos_w150_f60_l500_c15000",
    "varpmos_w2500_f10_l500_c10000",
    "varpmos_w2900_f20_l250_c16500",
    "varpmos_w2500_f10_l500_c20000",
    "varpmos_w10000_f4_l500_c15000",
    "varpmos_w2000_f2_l10000_c15000",
]

ACCUMULATION_SWEEP = [
    "varacc_w2500_f10_l130",
    "varacc_w150_f60_l500",
    "varacc_w2500_f10_l500",
    "varacc_w10000_f4_l500",
    "varacc_w2000_f2_l10000",
]

ROWS = [
    dict(name="varactor_sense", figure="varactor.c_rise_pct", min=10.0, unit="%",
         about="(C at VTUNE 0.9 V - C at 0.3 V) / C at 0.6 V of each tank varactor, seen from TANK at 5 GHz; "
               "C must rise with VTUNE so that the VCO's frequency falls"),
]

# a tank side holds about 1.26 pF at 5 GHz and the varactor about 0.1 pF of it, so a varactor Q of 30 costs the
# tank under a tenth of its Q at the coil's best, 31. The extracted netlist carries the quasi-static model, whose
# channel has no loss, so Q is held to this target on the schematic with the kit's RF model (rfmode=1) in the
# tests, not by a row.
RF_Q_TARGET = 30.0

ACCUMULATION_ROWS = [
    dict(name="varactor_acc_sense", figure="varactor_acc.c_rise_pct", min=10.0, unit="%",
         about="(C at VTUNE 0.9 V - C at 0.3 V) / C at 0.6 V of each accumulation varactor, seen from G at "
               "5 GHz with the well on VTUNE; C must rise with VTUNE"),
    dict(name="varactor_acc_gate", figure="varactor_acc.c_gate_pct", min=40.0, unit="%",
         about="largest of the three C of each accumulation varactor over its Cox W L (the kit's TOXO): the "
               "gate's own capacitance is there, not only wiring"),
]

# sg13g2_lv_nmos_psp at tt (the kit's sg13g2_moslv_parm.lib)
NMOS_TOXO_M = 2.2404e-9
EPSILON_OX = 3.9 * 8.854e-12


def check_size(finger_width, fingers, length):
    if not isinstance(fingers, int) or not 1 <= fingers <= MAX_FINGERS:
        raise ValueError(f"fingers must be a whole number from 1 to {MAX_FINGERS}, not {fingers!r}")
    check_finger(finger_width, length)


def check_coupling(coupling):
    side = tech.nm(coupling)
    low, high = COUPLING_NM
    if abs(coupling * 1000 - side) > 1e-6 or side % tech.GRID_NM:
        raise ValueError(f"coupling side {coupling} um must lie on the 5 nm grid")
    # the kit's cmim runs from 1.14 um a side up to 5625 um2 (Mim.g)
    if not low <= side <= high:
        raise ValueError(f"coupling side {coupling} um is outside the kit's cmim, {low / 1000} to {high / 1000} um")


def cell_name(finger_width, fingers, length, coupling):
    check_size(finger_width, fingers, length)
    check_coupling(coupling)
    return f"{NAME_PREFIX}w{tech.nm(finger_width)}_f{fingers}_l{tech.nm(length)}_c{tech.nm(coupling)}"


def accumulation_cell_name(finger_width, fingers, length):
    check_size(finger_width, fingers, length)
    return f"{ACCUMULATION_PREFIX}w{tech.nm(finger_width)}_f{fingers}_l{tech.nm(length)}"


def _fields(name, prefix, letters, example):
    parts = name.split("_")
    if not name.startswith(prefix) or len(parts) != len(letters) + 1:
        raise ValueError(f"{name!r} is not a name such as {example}")
    values = []
    for part, letter in zip(parts[1:], letters):
        if part[:1] != letter or not part[1:].isdigit():
            raise ValueError(f"{name!r}: expected {letter}<integer>, found {part!r}")
        values.append(int(part[1:]))
    return values


def parse_name(name):
    width, fingers, length, coupling = _fields(name, NAME_PREFIX, "wflc", "varpmos_w2500_f10_l500_c15000")
    size = dict(finger_width=width / 1000, fingers=fingers, length=length / 1000, coupling=coupling / 1000)
    if cell_name(**size) != name:
        raise ValueError(f"{name!r} is not written the way cell_name writes it")
    return size


def parse_accumulation_name(name):
    width, fingers, length = _fields(name, ACCUMULATION_PREFIX, "wfl", "varacc_w2500_f10_l500")
    size = dict(finger_width=width / 1000, fingers=fingers, length=length / 1000)
    if accumulation_cell_name(**size) != name:
        raise ValueError(f"{name!r} is not written the way accumulation_cell_name writes it")
    return size


def _size(value_um):
    return f"{round(value_um, 4):g}u"


def schematic(name):
    """Tank varactor: coupling cap from TANK to GV, PMOS with gate on GV and drain, source and well on VTUNE,
    rhigh from GV to the gate bias VG, its body on VSS."""
    size = parse_name(name)
    side = _size(size["coupling"])
    width = _size(size["finger_width"] * size["fingers"])
    return "\n".join([
        f".subckt {name} {' '.join(PORTS)}",
        f"XC1 TANK GV cap_cmim w={side} l={side} m=1",
        f"XM1 VTUNE GV VTUNE VTUNE sg13_lv_pmos w={width} l={_size(size['length'])} ng={size['fingers']} m=1",
        f"XR1 GV VG VSS rhigh w={_size(BIAS_WIDTH)} l={_size(BIAS_LENGTH)} m=1 b=0",
        ".ends",
        "",
    ])


def accumulation_schematic(name):
    """Accumulation varactor: an nmos in an n-well, drain, source and bulk on the well W."""
    size = parse_accumulation_name(name)
    width = _size(size["finger_width"] * size["fingers"])
    return "\n".join([
        f".subckt {name} {' '.join(ACCUMULATION_PORTS)}",
        f"XM1 W G W W sg13_lv_nmos w={width} l={_size(size['length'])} ng={size['fingers']} m=1",
        ".ends",
        "",
    ])


def _via_row(draw, lower, x0, x1, y):
    """Cuts from lower to the next metal along y, spread over x0..x1 at VIA_PITCH_NM."""
    rule = tech.via_rules(lower)
    reach = rule["size"] // 2 + max(rule["lower"], rule["upper"])
    span = x1 - x0 - 2 * reach
    count = max(1, span // VIA_PITCH_NM + 1)
    start = (x0 + x1) // 2 - (count - 1) * VIA_PITCH_NM // 2
    for i in range(count):
        draw.via(lower, tech.snap(start + i * VIA_PITCH_NM), y)


def _stack(draw, x, y, lower, upper):
    """Pads of STACK_NM on every metal from lower to upper at (x, y), with a 2 x 2 array of cuts between each."""
    half = STACK_NM // 2
    metals = tech.METALS[tech.METALS.index(lower): tech.METALS.index(upper) + 1]
    for metal in metals:
        draw.box(metal, x - half, y - half, x + half, y + half)
    for metal in metals[:-1]:
        rule = tech.via_rules(metal)
        # arrays take the wider spacing of the kit's via rules
        offset = (rule["size"] + max(rule["space"], 290)) // 2 + 5
        for dx in (-offset, offset):
            for dy in (-offset, offset):
                draw.via(metal, x + dx, y + dy)


def _core(draw, kind, finger_width, fingers, length):
    """One multi-finger mos at the origin, its gates strapped to a metal1 bar above, every strip to a bar below."""
    layout = draw.layout
    device = pcells.device(layout, kind, w=finger_width * fingers, l=length, ng=fingers)
    strips = layer_boxes(layout, device, "Metal1")
    polys = layer_boxes(layout, device, "GatPoly")
    if len(strips) != fingers + 1 or len(polys) != fingers:
        raise RuntimeError(f"unexpected {kind} PCell: {len(strips)} strips and {len(polys)} fingers for {fingers}")
    active = device.bbox_per_layer(draw.index("Activ"))
    draw.place(device, 0, 0)

    cont = tech.rule_nm("Cnt_a")
    poly_over_cont = tech.rule_nm("Cnt_d")
    strip_top = max(s[3] for s in strips)
    poly_top = max(p[3] for p in polys)
    poly_bottom = min(p[1] for p in polys)

    # gate strap
    strap_bottom = max(poly_top - 60, active.top + tech.rule_nm("Gat_d"))
    cont_bottom = max(strap_bottom + poly_over_cont, active.top + tech.rule_nm("Cnt_e"),
                      strip_top + tech.rule_nm("M1_b") + 50)
    cont_top = cont_bottom + cont
    strap_top = cont_top + poly_over_cont
    strap_left = min(min(p[0] for p in polys), (polys[0][0] + polys[0][2]) // 2 - cont // 2 - poly_over_cont)
    strap_right = max(max(p[2] for p in polys), (polys[-1][0] + polys[-1][2]) // 2 + cont // 2 + poly_over_cont)
    draw.box("GatPoly", strap_left, strap_bottom, strap_right, strap_top)
    span = strap_right - strap_left - 2 * poly_over_cont - cont
    count = span // CONTACT_PITCH_NM + 1
    first = (strap_left + strap_right) // 2 - (count - 1) * CONTACT_PITCH_NM // 2
    for i in range(count):
        x = tech.snap(first + i * CONTACT_PITCH_NM)
        draw.box("Cont", x - cont // 2, cont_bottom, x + cont // 2, cont_top)
    gate = draw.box("Metal1", strap_left, cont_bottom - 50, strap_right, cont_bottom - 50 + BAR_NM)

    # strips down to one bar
    bar_top = min(poly_bottom, active.bottom, min(s[1] for s in strips)) - BAR_SPACE_NM
    for s in strips:
        draw.box("Metal1", s[0], bar_top - 10, s[2], s[1] + 10)
    left = min(strips[0][0], strap_left)
    right = max(strips[-1][2], strap_right)
    bar = draw.box("Metal1", left, bar_top - BAR_NM, right, bar_top)
    return dict(device=device, active=active, gate=gate, bar=bar)


def _metal2_over(draw, box):
    draw.box("Metal2", box.left, box.bottom, box.right, box.top)
    _via_row(draw, "Metal1", box.left, box.right, box.center().y)


def _ring(draw, kind):
    content = draw.cell.bbox()
    clearance = RING_CLEARANCE_NM
    inner = db.Box(tech.snap(content.left - clearance), tech.snap(content.bottom - clearance),
                   tech.snap(content.right + clearance), tech.snap(content.top + clearance))
    return tap_ring(draw, inner, kind, TAP_WIDTH_NM[kind])


def _supply_pin(draw, name, metal_outer, metal_hole):
    width = metal_hole.left - metal_outer.left
    draw.pin("Metal1", name, db.Box(metal_outer.left, metal_outer.bottom + width,
                                    metal_hole.left, metal_outer.bottom + 2 * width))


def draw(layout, finger_width=2.5, fingers=10, length=0.5, coupling=15.0, name=None):
    """Tank varactor: cap_cmim from TANK to GV, PMOS in an n-well whose ring is on VTUNE with its drains and
    sources, rhigh from GV to VG in a p-tap ring on VSS."""
    name = name or cell_name(finger_width, fingers, length, coupling)
    check_size(finger_width, fingers, length)
    check_coupling(coupling)
    cell = layout.create_cell(name)
    pen = Drawer(layout, cell)
    record = Record(cell=name, ports=list(PORTS))

    # varactor
    core = _core(pen, "pmos", finger_width, fingers, length)
    _metal2_over(pen, core["bar"])
    _metal2_over(pen, core["gate"])
    active = core["active"]
    record.devices.append(Device(name="MV", model="sg13_lv_pmos", x_nm=active.center().x, y_nm=active.center().y,
                                 fingers=fingers, net="GV"))
    outer, _, metal_hole = _ring(pen, "ntap")
    well = pen.box("NWell", outer.left - WELL_MARGIN_NM, outer.bottom - WELL_MARGIN_NM,
                   outer.right + WELL_MARGIN_NM, outer.top + WELL_MARGIN_NM)

    # the strips' bar carried out to both sides of the ring puts the well on VTUNE: on VDD, the gate's
    # swing below VSS put more than the oxide's 1.65 V from gate to well at the high supply
    bar = core["bar"]
    pen.box("Metal1", metal_hole.left - 100, bar.bottom, metal_hole.right + 100, bar.top)

    # coupling cap above the ring, its bottom plate taken down to metal2 on the GV rail
    side = tech.nm(coupling)
    rail_y = well.top + BLOCK_SPACE_NM
    cap = pcells.device(layout, "cmim", w=coupling, l=coupling)
    plate = cap.bbox_per_layer(pen.index("Metal5"))
    cap_x = outer.left - plate.left
    cap_y = rail_y + STACK_NM // 2 + BLOCK_SPACE_NM - plate.bottom
    pen.place(cap, cap_x, cap_y)
    record.devices.append(Device(name="CC", model="cap_cmim", x_nm=cap_x + side // 2, y_nm=cap_y + side // 2,
                                 fingers=1, net="TANK"))
    stack_x = tech.snap(cap_x + side // 2)
    _stack(pen, stack_x, rail_y, "Metal2", "Metal5")
    pen.box("Metal5", stack_x - STACK_NM // 2, rail_y, stack_x + STACK_NM // 2, cap_y + plate.bottom + STACK_NM)

    # gate trunk from the gate bar up to the rail
    gate = core["gate"]
    trunk_x = gate.left + RAIL_NM // 2
    pen.box("Metal2", trunk_x - RAIL_NM // 2, gate.bottom, trunk_x + RAIL_NM // 2, rail_y + RAIL_NM // 2)

    # bias resistor right of the block, its top end on the rail
    resistor = pcells.device(layout, "rhigh", w=BIAS_WIDTH, l=BIAS_LENGTH)
    ends = sorted(layer_boxes(layout, resistor, "Metal1"), key=lambda b: b[1])
    if len(ends) != 2:
        raise RuntimeError(f"unexpected rhigh PCell: {len(ends)} metal1 ends")
    low, high = ends
    body = resistor.bbox()
    ptap_clearance = RING_CLEARANCE_NM + TAP_WIDTH_NM["ptap"]
    resistor_x = tech.snap(max(well.right, cap_x + plate.right) + BLOCK_SPACE_NM + ptap_clearance - body.left)
    resistor_y = tech.snap(rail_y - high[3] - 2 * RAIL_NM)
    pen.place(resistor, resistor_x, resistor_y)
    record.devices.append(Device(name="RB", model="rhigh", x_nm=resistor_x + (body.left + body.right) // 2,
                                 y_nm=resistor_y + (body.bottom + body.top) // 2, fingers=1, net="GV"))
    pen.box("Metal1", resistor_x + high[0], resistor_y + high[1], resistor_x + high[2], rail_y + RAIL_NM // 2)
    pen.via("Metal1", resistor_x + (high[0] + high[2]) // 2, rail_y)
    resistor_centre = resistor_x + (high[0] + high[2]) // 2
    pen.box("Metal2", min(trunk_x, stack_x) - RAIL_NM // 2, rail_y - RAIL_NM // 2,
            max(resistor_centre, stack_x) + RAIL_NM // 2, rail_y + RAIL_NM // 2)

    # p-tap ring of the resistor
    inner = db.Box(resistor_x + body.left - RING_CLEARANCE_NM, resistor_y + body.bottom - RING_CLEARANCE_NM,
                   resistor_x + body.right + RING_CLEARANCE_NM, rail_y + RAIL_NM // 2 + RING_CLEARANCE_NM)
    inner = db.Box(tech.snap(inner.left), tech.snap(inner.bottom), tech.snap(inner.right), tech.snap(inner.top))
    _, ptap_outer, ptap_hole = tap_ring(pen, inner, "ptap", TAP_WIDTH_NM["ptap"])
    gate_bias = db.Box(resistor_x + low[0], resistor_y + low[1], resistor_x + low[2], resistor_y + low[3])

    # pins
    top = cap.bbox_per_layer(pen.index("TopMetal1"))
    pen.pin("TopMetal1", "TANK", top.moved(cap_x, cap_y))
    pen.pin("Metal2", "VTUNE", db.Box(bar.left, bar.bottom, bar.left + BAR_NM, bar.top))
    pen.pin("Metal1", "VG", gate_bias)
    _supply_pin(pen, "VSS", ptap_outer, ptap_hole)
    return cell, record


def draw_accumulation(layout, finger_width=2.5, fingers=10, length=0.5, name=None):
    """Accumulation varactor: an nmos inside an n-well ring, drain and source tied to the ring W, gate on G."""
    name = name or accumulation_cell_name(finger_width, fingers, length)
    check_size(finger_width, fingers, length)
    cell = layout.create_cell(name)
    pen = Drawer(layout, cell)
    record = Record(cell=name, ports=list(ACCUMULATION_PORTS))

    core = _core(pen, "nmos", finger_width, fingers, length)
    _metal2_over(pen, core["gate"])
    active = core["active"]
    record.devices.append(Device(name="MV", model="sg13_lv_nmos", x_nm=active.center().x, y_nm=active.center().y,
                                 fingers=fingers, net="G"))
    outer, metal_outer, metal_hole = _ring(pen, "ntap")
    pen.box("NWell", outer.left - WELL_MARGIN_NM, outer.bottom - WELL_MARGIN_NM,
            outer.right + WELL_MARGIN_NM, outer.top + WELL_MARGIN_NM)

    # strips' bar out to both sides of the ring
    bar = core["bar"]
    pen.box("Metal1", metal_hole.left - 100, bar.bottom, metal_hole.right + 100, bar.top)

    gate = core["gate"]
    pen.pin("Metal2", "G", db.Box(gate.left, gate.bottom, gate.left + BAR_NM, gate.top))
    _supply_pin(pen, "W", metal_outer, metal_hole)
    return cell, record


def gate_capacitance_ff(finger_width, fingers, length, toxo=NMOS_TOXO_M):
    return EPSILON_OX / toxo * finger_width * fingers * length * 1e3


def _bench(title, names, instance, hand=None, extra=()):
    """Capacitance and Q of each cell at FREQUENCY_HZ from its driven port, at every tuning voltage."""
    lines = [
        *deck_header(title, vmid=True),
        *extra,
        "",
    ]
    for i, name in enumerate(names, 1):
        lines += instance(i, name)
        lines += [
            f"Vt{i} t{i} 0 dc {{vmid}} ac 0",
            f"Vv{i} v{i} 0 dc {TUNES[0]}",
        ]
    omega = f"{2 * math.pi * FREQUENCY_HZ:.10e}"
    frequency = f"{FREQUENCY_HZ:g}"
    lines += ["", ".control", "set noaskquit"]
    for i, name in enumerate(names, 1):
        plots = [f"ac{3 * (i - 1) + k}" for k in (1, 2, 3)]
        lines += [f"echo \"cell {i} = {name}\"", f"alter @vt{i}[acmag] = 1"]
        for tune, label in zip(TUNES, ("c03", "c06", "c09")):
            lines += [
                f"alter vv{i} dc = {tune}",
                f"ac lin 1 {frequency} {frequency}",
                f"let y = -i(vt{i})",
                f"let {label} = imag(y) / {omega} * 1e15",
            ]
            if label == "c06":
                lines.append("let q06 = imag(y) / real(y)")
        lines += [
            f"alter @vt{i}[acmag] = 0",
            f"alter vv{i} dc = {TUNES[0]}",
            f"let c03 = {plots[0]}.c03",
            f"let c06 = {plots[1]}.c06",
            f"let q06 = {plots[1]}.q06",
            # a capacitance or Q that is not positive means a broken analysis, so no figure is printed
            "if c03 > 0 and c06 > 0 and c09 > 0 and q06 > 0",
            "  let rise = 100 * (c09 - c03) / c06",
            "  echo \"c_03_ff = $&c03\"",
            "  echo \"c_06_ff = $&c06\"",
            "  echo \"c_09_ff = $&c09\"",
            "  echo \"q_06 = $&q06\"",
            "  echo \"c_rise_pct = $&rise\"",
        ]
        if hand:
            lines += [
                "  let largest = c03",
                "  if c06 > largest",
                "    let largest = c06",
                "  end",
                "  if c09 > largest",
                "    let largest = c09",
                "  end",
                f"  let gate = 100 * largest / {hand(name):.6g}",
                "  echo \"c_gate_pct = $&gate\"",
            ]
        lines.append("end")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def bench(cells):
    """ngspice deck: C of each tank varactor from TANK at 0.3, 0.6 and 0.9 V on VTUNE, and Q at 0.6 V."""
    names = [c for c in cells if c.startswith(NAME_PREFIX)]
    if not names:
        raise ValueError("no tank varactor among the cells")
    for name in names:
        parse_name(name)
    return _bench("varactor C(VTUNE) and Q of every tank varactor at 5 GHz", names,
                  lambda i, name: [f"X{i} t{i} v{i} vg 0 {name}"],
                  extra=[f".param vgate = 'supply * {GATE_BIAS_FRACTION}'", "Vg vg 0 dc {vgate}"])


def accumulation_bench(cells):
    """ngspice deck: C of each accumulation varactor from G, its well on VTUNE, and Q at 0.6 V."""
    names = [c for c in cells if c.startswith(ACCUMULATION_PREFIX)]
    if not names:
        raise ValueError("no accumulation varactor among the cells")
    for name in names:
        parse_accumulation_name(name)
    return _bench("varactor_acc C(VTUNE) and Q of every accumulation varactor at 5 GHz", names,
                  lambda i, name: [f"X{i} t{i} v{i} {name}"],
                  hand=lambda name: gate_capacitance_ff(**parse_accumulation_name(name)))
