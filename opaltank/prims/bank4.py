import math
import re
import tomllib
from pathlib import Path

import klayout.db as db

from .. import pcells, route, tech
from . import switch
from .common import Device, Drawer, Record, check_finger, deck_header, layer_boxes, one_finger, tap_ring
from .switch import contact_pad

NAME_PREFIX = "bank4"
BENCH_NAME = "bank_codes"
DESIGN = Path(__file__).resolve().parents[2] / "design" / "vco.toml"
BITS = 4
PORTS = ["OUTP", "OUTN"] + [f"B{k}" for k in range(BITS)] + ["VDD", "VSS"]
FREQUENCY_HZ = 5e9

# tank seen by the bank's steps: the VCO's schematic at tt, code 0 and VTUNE 0.6 V oscillates at 5.839 GHz on
# benches/op.sp, which with the coil's 1.536 nH is 484 fF across OUTP-OUTN
COIL_H = 1.536e-9
TANK_CODE0_F = 484e-15

TANK_LAYER = "TopMetal1"
CONTROL_LAYER = "Metal3"
TAP_LAYER = "Metal2"
# the tank spines carry the core current the specification allows at tt, as the tank pair's routes do
TANK_CURRENT_MA = 4.0
# neighbouring rings stay apart, so that each stays one closed loop for the checker; their pSD keeps 0.31 um
RING_GAP_NM = 600
# the control buses, each bit's B and NB side by side, sit on every other Metal3 track from the first one clear
# of the switch cells' node stacks: a via stack's pad beside a bus on the next track is too close
CONTROL_FIRST_NM = 1230
CONTROL_STEP_NM = 820
PIN_REACH_NM = 1000

# inverter block: the nmos and pmos rows, the n-tap over the pmos row, all in one p-tap ring
RING_CLEARANCE_NM = 600
PTAP_WIDTH_NM = 780
NTAP_NM = 1000
NTAP_GAP_NM = 600
DRAIN_STRAP_NM = 210
# the output cut's Metal2, which stands alone, is drawn this tall to meet Metal2's least area
STUB_NM = 500

NAME = re.compile(r"^bank4$")
INVERTER_KEYS = {"pmos": "inverter_pmos_width", "nmos": "inverter_nmos_width", "length": "inverter_length"}


def cell_name():
    return NAME_PREFIX


def parse_name(name):
    if not isinstance(name, str) or not NAME.match(name):
        raise ValueError(f"{name!r} is not a bank name (bank4)")
    return {}


SWEEP = ["bank4"]


def _bank(path):
    return tomllib.loads(Path(path).read_text()).get("bank", {})


def unit_name(path=DESIGN):
    """The switch cell of the design's [bank], by its name."""
    bank = _bank(path)
    keys = ("unit_side", "switch_width", "switch_fingers", "switch_length", "bits")
    for key in keys:
        value = bank.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ValueError(f"{path}: [bank] {key} = {value!r} is not a positive number")
    if bank["bits"] != BITS:
        raise ValueError(f"{path}: [bank] bits = {bank['bits']!r}, but the bank4 layout has {BITS}")
    fingers = bank["switch_fingers"]
    if fingers != int(fingers):
        raise ValueError(f"{path}: [bank] switch_fingers = {fingers!r} is not a whole number")
    return switch.cell_name(bank["unit_side"], bank["switch_width"], int(fingers), bank["switch_length"])


def inverter_sizes(path=DESIGN):
    """Widths of the inverter's pmos and nmos and their length in um, from the design's [bank]."""
    bank = _bank(path)
    sizes = {}
    for role, key in INVERTER_KEYS.items():
        value = bank.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ValueError(f"{path}: [bank] {key} = {value!r} is not a positive size in um")
        sizes[role] = float(value)
    for role in ("pmos", "nmos"):
        check_finger(sizes[role], sizes["length"])
    return sizes


def row_bits(bits=BITS):
    """Bit of each row from the bottom: the ruler sequence, which puts every bit's centroid on the middle row."""
    rows = []
    for index in range(1, 2 ** bits):
        zeros = (index & -index).bit_length() - 1
        rows.append(bits - 1 - zeros)
    return rows


def control_x(kind, bit, bits=BITS):
    """Distance of a bit's B or NB bus from the axis; the most significant bit, with the most taps, is nearest."""
    if kind not in ("B", "NB"):
        raise ValueError(f"no control bus {kind!r}")
    track = 2 * (bits - 1 - bit) + (kind == "NB")
    return CONTROL_FIRST_NM + CONTROL_STEP_NM * track


def gate_contact(layout, unit, pin):
    """Centre of the switch's gate contact, the one on the B pin's metal nearest the pin."""
    centre = pin.box.center()
    cuts = [db.Box(*b) for b in layer_boxes(layout, unit, "Cont")]
    cuts = [b for b in cuts if pin.holds(b.center())]
    if not cuts:
        raise RuntimeError(f"{unit.name}: no gate contact under the B pin's metal")
    return min((b.center() for b in cuts), key=lambda p: p.distance(centre))


def gate_tap(draw, x, y):
    """Via1 on the switch's gate pad, the pad widened in x only: its bottom edge already keeps the least Metal1
    space from the switch's strips."""
    cut = tech.via_rules("Metal1")["size"] // 2
    pad = tech.rule_nm("Cnt_a") // 2 + tech.rule_nm("M1_c1")
    side = cut + tech.rule_nm("V1_c1")
    draw.box("Via1", x - cut, y - cut, x + cut, y + cut)
    draw.box("Metal1", x - side, y - pad, x + side, y + pad)
    draw.box("Metal2", x - side, y - side, x + side, y + side)


def cut_up(draw, x, y, height=None):
    """Via1 on Metal1 that already encloses it, and its Metal2 landing, taller where it stands alone."""
    rule = tech.via_rules("Metal1")
    half = rule["size"] // 2
    pad = half + rule["upper"]
    reach = max(pad, (height or 0) // 2)
    draw.box("Via1", x - half, y - half, x + half, y + half)
    draw.box("Metal2", x - pad, y - reach, x + pad, y + reach)


def inverters(layout, sizes):
    """The bits' inverters in a cell of their own, each between the left copies of its B bus (nearer the axis)
    and its NB bus, in one p-tap ring with the pmos row in an n-well over the nmos row.

    Returns the cell and, in its coordinates, each bit's input and output cut, the point for the VDD stack and
    the inverters' records.
    """
    cell = layout.create_cell("bank4_inverters")
    draw = Drawer(layout, cell)
    nmos = pcells.device(layout, "nmos", w=sizes["nmos"], l=sizes["length"], ng=1)
    pmos = pcells.device(layout, "pmos", w=sizes["pmos"], l=sizes["length"], ng=1)
    m1_space = tech.rule_nm("M1_b")
    end = tech.via_rules("Metal1")["size"] // 2 + tech.rule_nm("V1_c1")
    well = tech.rule_nm("NW_c")

    rows = {}
    for kind, device in (("nmos", nmos), ("pmos", pmos)):
        active, gate, strips = one_finger(layout, device, kind)
        rows[kind] = dict(device=device, active=active, gate=gate, strips=strips, x=-gate.center().x)

    # the gate pad between the rows keeps the least Metal1 space from both rows' strips, the n-well its own
    # space from the nmos
    n_row, p_row = rows["nmos"], rows["pmos"]
    pad_half = tech.rule_nm("Cnt_a") // 2 + tech.rule_nm("M1_c1")
    gate_y = n_row["active"].top + m1_space + end
    p_y = tech.snap_up(max(gate_y + end + m1_space, n_row["active"].top + tech.rule_nm("NW_d") + well)
                       - p_row["active"].bottom)
    rows["nmos"]["y"], rows["pmos"]["y"] = 0, p_y

    inputs, outputs, devices, sources = {}, {}, [], []
    for bit in range(BITS):
        x = -(control_x("B", bit) + control_x("NB", bit)) // 2
        for kind, row in rows.items():
            draw.place(row["device"], x + row["x"], row["y"])
            name = "MIN" if kind == "nmos" else "MIP"
            devices.append(Device(f"{name}{bit}", f"sg13_lv_{kind}", x, row["y"] + row["active"].center().y, 1,
                                  f"NB{bit}"))

        # gate: poly from row to row, its pad between them widened on the source side to Metal1's least area
        draw.box("GatPoly", x + n_row["gate"].left + n_row["x"], n_row["gate"].bottom,
                 x + n_row["gate"].right + n_row["x"], p_y + p_row["gate"].top)
        contact_pad(draw, x, gate_y)
        draw.box("Metal1", x - pad_half, gate_y - end, x + pad_half + m1_space, gate_y + end)
        inputs[bit] = (x, gate_y)

        # drains on the NB side, joined by a strap kept clear of the gate pad
        strap = x - pad_half - m1_space
        draw.box("Metal1", strap - DRAIN_STRAP_NM, n_row["active"].top - 10, strap,
                 p_y + p_row["strips"][0][1] + 10)
        for row in rows.values():
            drain = row["strips"][0]
            draw.box("Metal1", strap - DRAIN_STRAP_NM, row["y"] + drain[1], x + row["x"] + drain[2],
                     row["y"] + drain[3])
        outputs[bit] = (strap - DRAIN_STRAP_NM // 2, p_y + p_row["active"].center().y)
        sources.append([x + row["x"] + row["strips"][1][0] for row in rows.values()])

    # n-tap over the pmos row, reaching past the axis for the VDD stack
    left = min(x for x, _ in inputs.values()) - pad_half - m1_space - DRAIN_STRAP_NM
    right = NTAP_NM
    ntap_y = p_y + p_row["active"].top + NTAP_GAP_NM
    ntap = pcells.device(layout, "ntap1", w=tech.um(right - left), l=tech.um(NTAP_NM))
    draw.place(ntap, left, ntap_y)
    ntap_metal = db.Box(*layer_boxes(layout, ntap, "Metal1")[0]).moved(left, ntap_y)
    source_width = p_row["strips"][1][2] - p_row["strips"][1][0]
    for _, p_source in sources:
        draw.box("Metal1", p_source, p_y + p_row["strips"][1][3] - 10, p_source + source_width,
                 ntap_metal.bottom + 10)
    draw.box("NWell", left - well, p_y + p_row["active"].bottom - well, right + well, ntap_y + NTAP_NM + well)

    # p-tap ring round the block, the nmos sources dropped onto it
    content = cell.bbox()
    inner = db.Box(-tech.snap_up(-content.left + RING_CLEARANCE_NM), -tech.snap_up(-content.bottom + RING_CLEARANCE_NM),
                   tech.snap_up(content.right + RING_CLEARANCE_NM), tech.snap_up(content.top + RING_CLEARANCE_NM))
    _, _, hole = tap_ring(draw, inner, "ptap", PTAP_WIDTH_NM)
    n_strip = n_row["strips"][1]
    for n_source, _ in sources:
        draw.box("Metal1", n_source, hole.bottom - 10, n_source + n_strip[2] - n_strip[0], n_strip[3])

    return cell, inputs, outputs, (0, ntap_metal.center().y), devices


def draw(layout, name=None):
    """The 4-bit bank: 15 switch cells in one column on the tank's axis at x = 0, OUTP's plates on the left and
    OUTN's on the right, a TopMetal1 spine on each side, the bits' B and NB buses on Metal3, and above the column
    the inverters that make each NB from its B."""
    name = name or cell_name()
    parse_name(name)
    unit_cell = unit_name()
    sizes = inverter_sizes()
    cell = layout.create_cell(name)
    draw = Drawer(layout, cell)
    record = Record(cell=name, ports=list(PORTS))

    unit, unit_record = switch.draw(layout, **switch.parse_name(unit_cell))
    pins = {net: route.find_pin(unit, net) for net in switch.PORTS}
    activ = unit.bbox_per_layer(draw.index("Activ"))
    gate = gate_contact(layout, unit, pins["B"])
    inverse_y = pins["NB"].box.center().y
    plate = pins["OUTP"].box

    # rows, gate pads on Metal2 tracks
    track = route.pitch(TAP_LAYER)
    pitch = track * math.ceil((activ.height() + RING_GAP_NM) / track)
    shift = -gate.y % track
    bits = row_bits()
    offsets = [shift + row * pitch for row in range(len(bits))]
    units = {bit: 0 for bit in range(BITS)}
    for bit, y in zip(bits, offsets):
        draw.place(unit, 0, y)
        nets = {"X": f"X{bit}_{units[bit]}", "Y": f"Y{bit}_{units[bit]}", "B": f"B{bit}"}
        for device in unit_record.devices:
            record.devices.append(Device(f"{device.name}{bit}", device.model, device.x_nm, device.y_nm + y,
                                         device.fingers, nets.get(device.net, device.net)))
        units[bit] += 1

    # VSS rings joined across the gaps
    vss = pins["VSS"].shape.bbox()
    for lower, upper in zip(offsets, offsets[1:]):
        draw.box("Metal1", vss.left, lower + vss.top, vss.right, upper + vss.bottom)

    # mirrored tank spines
    reach = route.width_for(TANK_LAYER, TANK_CURRENT_MA) // 2
    spine_x = route.track(TANK_LAYER, plate.left + reach, plate.right - reach, plate.center().x)
    plate_y = plate.center().y
    path = [(TANK_LAYER, (spine_x, offsets[0] + plate_y)), (TANK_LAYER, (spine_x, offsets[-1] + plate_y))]
    record.routes = list(route.route_mirrored(cell, "OUTP", "OUTN", path, 0, TANK_CURRENT_MA))

    # inverters above the column, flattened into the bank so that its only instances stay its rows; their
    # ring joined to the top row's
    block, inputs, outputs, vdd, devices = inverters(layout, sizes)
    block_ring = block.bbox_per_layer(draw.index("Activ"))
    block_y = offsets[-1] + activ.top + RING_GAP_NM - block_ring.bottom
    children = list(block.each_child_cell())
    cell.insert(db.CellInstArray(block.cell_index(), db.Trans(0, block_y))).flatten()
    layout.delete_cell(block.cell_index())
    for child in children:
        if layout.cell(child).parent_cells() == 0:
            layout.delete_cell(child)
    record.devices += [Device(d.name, d.model, d.x_nm, d.y_nm + block_y, d.fingers, d.net) for d in devices]
    joint = pins["VSS"].box
    draw.box("Metal1", joint.left, offsets[-1] + vss.top, joint.right, block_y + block_ring.bottom + PTAP_WIDTH_NM // 2)
    top = block_y + block_ring.top + PIN_REACH_NM

    # gate and NB taps to the bit's buses
    lowest = {}
    for bit, y in zip(bits, offsets):
        gate_tap(draw, 0, y + gate.y)
        draw.via("Metal1", 0, y + inverse_y)
        for kind, tap in (("B", y + gate.y), ("NB", y + inverse_y)):
            x = control_x(kind, bit)
            path = [(CONTROL_LAYER, (-x, tap)), (TAP_LAYER, (-x, tap)), (TAP_LAYER, (x, tap)),
                    (CONTROL_LAYER, (x, tap))]
            record.routes.append(route.draw_route(cell, f"{kind}{bit}", path))
            lowest.setdefault((kind, bit), tap)

    # each bit's buses are drawn on both sides of the axis, though one would do, so that X and Y see the same
    # wiring; B runs on to its pin past its inverter's gate, NB ends at its inverter's drains
    pad = tech.via_rules("Metal1")["size"] // 2 + tech.via_rules("Metal1")["upper"]
    for (kind, bit), start in sorted(lowest.items()):
        x, y = inputs[bit] if kind == "B" else outputs[bit]
        y += block_y
        end = top if kind == "B" else y
        for sign in (-1, 1):
            record.routes.append(route.draw_route(cell, f"{kind}{bit}", route.straight(
                (sign * control_x(kind, bit), start), (sign * control_x(kind, bit), end), CONTROL_LAYER)))
        bus = -control_x(kind, bit)
        cut_up(draw, x, y, height=None if kind == "B" else STUB_NM)
        draw.box("Metal2", min(x, bus) - pad, y - pad, max(x, bus) + pad, y + pad)
        draw.via("Metal2", bus, y)
        draw.box(CONTROL_LAYER, -bus - pad, y - pad, -bus + pad, y + pad)

    # VDD from the n-tap up to its pin
    vdd = (vdd[0], vdd[1] + block_y)
    record.routes.append(route.draw_route(cell, "VDD", route.stack(vdd, "Metal1", CONTROL_LAYER)))
    record.routes.append(route.draw_route(cell, "VDD", route.straight(vdd, (0, top), CONTROL_LAYER)))

    # the switch cell's own labels give way to the bank's, so that a broken tap shows in LVS
    for metal in tech.METALS:
        number, _ = tech.layers()[metal]
        index = layout.find_layer(number, tech.LABEL)
        if index is not None:
            unit.shapes(index).clear()

    # pins
    half = tech.metal_rules(CONTROL_LAYER)["width"] // 2
    for bit in range(BITS):
        x = -control_x("B", bit)
        draw.pin(CONTROL_LAYER, f"B{bit}", db.Box(x - half, top - PIN_REACH_NM // 2, x + half, top + half))
    draw.pin(CONTROL_LAYER, "VDD", db.Box(-half, top - PIN_REACH_NM // 2, half, top + half))
    for net, box in (("OUTP", plate), ("OUTN", pins["OUTN"].box)):
        draw.pin(TANK_LAYER, net, box.moved(0, offsets[-1]))
    draw.pin("Metal1", "VSS", pins["VSS"].box.moved(0, offsets[0]))

    record.groups = {f"bit{bit}": [f"CP{bit}", f"CN{bit}"] for bit in range(BITS)}
    record.rows = bits
    return cell, record


def schematic(name):
    parse_name(name)
    unit = switch.schematic(unit_name()).splitlines()
    body = [line for line in unit[1:] if line and not line.startswith(".")]
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    units = {bit: 0 for bit in range(BITS)}
    for bit in row_bits():
        count = units[bit]
        nets = {"X": f"X{bit}_{count}", "Y": f"Y{bit}_{count}", "B": f"B{bit}", "NB": f"NB{bit}"}
        for line in body:
            words = line.split()
            instance = f"{words[0]}{bit}_{count}"
            model = next(i for i, word in enumerate(words) if "=" in word) - 1
            terminals = [nets.get(word, word) for word in words[1:model]]
            lines.append(" ".join([instance] + terminals + words[model:]))
        units[bit] += 1
    sizes = inverter_sizes()
    length = f"{sizes['length']:g}u"
    for bit in range(BITS):
        lines.append(f"XMIP{bit} NB{bit} B{bit} VDD VDD sg13_lv_pmos w={sizes['pmos']:g}u l={length} ng=1")
        lines.append(f"XMIN{bit} NB{bit} B{bit} VSS VSS sg13_lv_nmos w={sizes['nmos']:g}u l={length} ng=1")
    return "\n".join(lines + [".ends", ""])


def bench(cells):
    """ngspice deck: each bank's OUTP-OUTN capacitance at 5 GHz for every code, its steps as capacitance and as
    frequency with the coil and the VCO's code-0 tank, and OUTP and OUTN each alone at codes 0 and 15."""
    names = [c for c in cells if c.startswith(NAME_PREFIX)]
    if not names:
        raise ValueError("no bank among the cells")
    for name in names:
        parse_name(name)
    codes = 2 ** BITS
    count = range(1, len(names) + 1)
    omega = 2 * math.pi * FREQUENCY_HZ
    sweep = f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}"
    lines = [
        *deck_header(f"{BENCH_NAME} OUTP-OUTN capacitance of every bank at each code at 5 GHz"),
        ".param code = 0",
    ]
    lines += [f".param bit{k} = 'floor(code / {2 ** k}) - 2 * floor(code / {2 ** (k + 1)})'" for k in range(BITS)]
    lines += ["", "Vdd vdd 0 {supply}"]
    lines += [f"Vb{k} b{k} 0 '{{supply * bit{k}}}'" for k in range(BITS)]
    controls = " ".join(f"b{k}" for k in range(BITS))
    for i, name in enumerate(names, 1):
        lines += [
            f"X{i} p{i} n{i} {controls} vdd 0 {name}",
            f"Vp{i} p{i} 0 dc 0 ac 0.5",
            f"Vn{i} n{i} 0 dc 0 ac 0.5 180",
        ]
    lines += ["", ".control", "set noaskquit"]

    # antiphase drive, every code
    lines += [f"let caps{i} = vector({codes})" for i in count]
    lines += [
        "let code = 0",
        f"while code < {codes}",
        "  set codevalue = $&code",
        "  alterparam code = $codevalue",
        "  reset",
        f"  {sweep}",
    ]
    for i in count:
        lines += [
            f"  let c{i} = -1 / ({omega:.10e} * imag(2 / (i(vn{i}) - i(vp{i})))) * 1e15",
            f"  set value{i} = $&c{i}",
        ]
    lines.append("  setplot const")
    lines += [f"  let caps{i}[code] = $value{i}" for i in count]
    lines += ["  let code = code + 1", "end"]

    # each tank net alone, codes 0 and 15
    for end in (0, codes - 1):
        lines += [f"alterparam code = {end}", "reset"]
        for driven, quiet in (("p", "n"), ("n", "p")):
            lines += [f"alter @v{driven}{i}[acmag] = 1" for i in count]
            lines += [f"alter @v{quiet}{i}[acmag] = 0" for i in count]
            lines += [f"alter @v{driven}{i}[acphase] = 0" for i in count]
            lines.append(sweep)
            for i in count:
                lines += [
                    f"let c{driven}{end}_{i} = imag(-i(v{driven}{i})) / {omega:.10e} * 1e15",
                    f"set c{driven}{end}_{i} = $&c{driven}{end}_{i}",
                ]
    lines.append("setplot const")

    # figures, each bank after its name
    tank = TANK_CODE0_F * 1e15
    for i, name in enumerate(names, 1):
        caps = f"caps{i}"
        lines.append(f"echo \"cell {i} = {name}\"")
        for code in range(codes):
            lines += [f"let c_{i}_{code} = {caps}[{code}]", f"echo \"c_code_{code:02d}_ff = $&c_{i}_{code}\""]
        lines += [
            f"let steps{i} = vector({codes - 1})",
            f"let hz{i} = vector({codes})",
        ]
        for code in range(codes):
            lines.append(f"let hz{i}[{code}] = 1 / (2 * pi * sqrt({COIL_H:g} * ({tank:g} + {caps}[{code}] - {caps}[0]) "
                         "* 1e-15))")
        for code in range(codes - 1):
            lines.append(f"let steps{i}[{code}] = {caps}[{code + 1}] - {caps}[{code}]")
        lines += [
            f"let fsteps{i} = vector({codes - 1})",
        ]
        lines += [f"let fsteps{i}[{code}] = hz{i}[{code}] - hz{i}[{code + 1}]" for code in range(codes - 1)]
        lines += [
            f"let mean{i} = (hz{i}[0] - hz{i}[{codes - 1}]) / {codes - 1}",
            f"let least{i} = vecmin(steps{i})",
            f"let low{i} = vecmin(fsteps{i}) / mean{i}",
            f"let high{i} = vecmax(fsteps{i}) / mean{i}",
            f"let span{i} = (hz{i}[0] - hz{i}[{codes - 1}]) / 1e6",
            # a capacitance that is not positive at code 0 means a broken analysis, so no figure is printed
            f"if {caps}[0] > 0",
            f"  echo \"monotonic_min_step_ff = $&least{i}\"",
            f"  echo \"step_ratio_min = $&low{i}\"",
            f"  echo \"step_ratio_max = $&high{i}\"",
            f"  echo \"span_mhz = $&span{i}\"",
            "end",
        ]
        for end in (0, codes - 1):
            lines += [
                f"let cp = $cp{end}_{i}",
                f"let cn = $cn{end}_{i}",
                "if cp > 0 and cn > 0",
                "  let mismatch = 200 * abs(cp - cn) / (cp + cn)",
                f"  echo \"c_outp_code_{end:02d}_ff = $&cp\"",
                f"  echo \"c_outn_code_{end:02d}_ff = $&cn\"",
                "  echo \"tank_mismatch_pct = $&mismatch\"",
                "end",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


ROWS = [
    {
        "name": "bank_monotonic",
        "figure": f"{BENCH_NAME}.monotonic_min_step_ff",
        "min": 5.0,
        "unit": "fF",
        "about": "least rise of the extracted bank's OUTP-OUTN capacitance from one code to the next, at 5 GHz with "
                 "the B bits at VDD or 0: every step is one unit switched on (about 15 fF at tt), so 5 fF, a "
                 "third of it, leaves room for the bits' wiring to differ and still fails a missing unit",
    },
    {
        "name": "bank_step_low",
        "figure": f"{BENCH_NAME}.step_ratio_min",
        "min": 0.5,
        "unit": "",
        "about": "least frequency step f(k) - f(k+1) over the mean step, the extracted bank's capacitance added to "
                 "a 484 fF tank (the VCO's schematic at tt and code 0, 5.839 GHz) across the 1.536 nH coil",
    },
    {
        "name": "bank_step_high",
        "figure": f"{BENCH_NAME}.step_ratio_max",
        "max": 1.5,
        "unit": "",
        "about": "largest frequency step over the mean step, on the same tank",
    },
    {
        "name": "bank_balance",
        "figure": f"{BENCH_NAME}.tank_mismatch_pct",
        "max": 2.0,
        "unit": "%",
        "about": "difference of the extracted bank's OUTP and OUTN capacitances over their mean at codes 0 and 15, "
                 "each driven alone at 5 GHz with the other at AC ground: the mirrored halves must load the two "
                 "tank nets alike",
    },
]
