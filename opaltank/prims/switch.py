import re
import tomllib
from pathlib import Path

import klayout.db as db

from .. import pcells, route, tech
from . import mim
from .common import Device, Drawer, Record, check_finger, deck_header, layer_boxes, one_finger, tap_ring

NAME_PREFIX = "swcell_"
DESIGN = Path(__file__).resolve().parents[2] / "design" / "vco.toml"
PORTS = ["OUTP", "OUTN", "B", "NB", "VSS"]
FREQUENCY_HZ = 5e9
SMALL_SIDE_NM = mim.SMALL_SIDE_NM

PTAP_WIDTH_NM = 780
RING_CLEARANCE_NM = 600
# Metal1 beyond each switch node's strips, on the side away from the other node
BAR_NM = 440
# Via4 keeps 0.81 um from the MIM, as the kit's Magic rules ask
VIA_FROM_MIM_NM = 810
# each MIM keeps this far from the axis: nearer, the two Metal5 plates, 0.6 um wider than their MIMs, couple
# OUTP to OUTN directly across it
AXIS_TO_MIM_NM = 2400
# straight rhigh segments stand as far apart as the legs of the kit's bent PCell, so their implants and
# SalBlock merge; segments of unequal length keep SalBlock's 0.42 um space (Sal.b) instead
LEG_SPACE_NM = 180
CHAIN_SPACE_NM = 420
# a divider segment is as long as the switch's column allows, and may reach this where the column is shorter
SEGMENT_MAX_NM = 10500
# the kit's shortest rhigh
RHIGH_MIN_LENGTH_NM = 960
NB_WIRE_NM = 300
# the pull-downs' active keeps this from the divider's implants and SalBlock where the divider reaches above
# the column
DIVIDER_CLEARANCE_NM = 300
# the node stacks' pads on Metal2 to Metal4 and the gate pad are drawn this tall to meet the metals' least areas
STACK_PAD_NM = 500
GATE_PAD_NM = 360

NAME = re.compile(r"^swcell_s(\d+)_w(\d+)_f(\d+)_l(\d+)$")
BIAS_KEYS = {"width": "bias_width", "top": "bias_top_length", "bottom": "bias_bottom_length"}
PULLDOWN_KEYS = {"width": "pulldown_width", "length": "pulldown_length"}

SWEEP = [
    "swcell_s1145_w1200_f8_l130",
    "swcell_s5100_w10000_f4_l130",
    "swcell_s5300_w12000_f4_l130",
    "swcell_s5100_w15000_f6_l130",
    "swcell_s5100_w20000_f2_l130",
    "swcell_s10000_w40000_f8_l130",
]


def cell_name(side, width, fingers, length):
    check_size(side, width, fingers, length)
    return f"swcell_s{tech.nm(side)}_w{tech.nm(width)}_f{fingers}_l{tech.nm(length)}"


def parse_name(name):
    match = NAME.match(name)
    if not match:
        raise ValueError(f"{name!r} is not a switch cell name (swcell_sSIDE_wWIDTH_fFINGERS_lLENGTH)")
    size = dict(side=int(match.group(1)) / 1000, width=int(match.group(2)) / 1000, fingers=int(match.group(3)),
                length=int(match.group(4)) / 1000)
    check_size(**size)
    return size


def check_size(side, width, fingers, length):
    mim.check_side(side)
    if not isinstance(fingers, int) or fingers < 2 or fingers % 2 or fingers > 64:
        raise ValueError(f"fingers must be even, 2 to 64, not {fingers!r}")
    w, l = tech.nm(width), tech.nm(length)
    if abs(width * 1000 - w) > 1e-6 or abs(length * 1000 - l) > 1e-6 or w % tech.GRID_NM or l % tech.GRID_NM:
        raise ValueError("width and length must lie on the 5 nm grid")
    if w % fingers or (w // fingers) % tech.GRID_NM:
        raise ValueError(f"{width} um in {fingers} fingers puts a finger off the 5 nm grid")
    check_finger(tech.um(w // fingers), length)


def _sizes(path, keys):
    bank = tomllib.loads(Path(path).read_text()).get("bank", {})
    sizes = {}
    for role, key in keys.items():
        value = bank.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ValueError(f"{path}: [bank] {key} = {value!r} is not a positive size in um")
        if abs(value * 1000 - tech.nm(value)) > 1e-6 or tech.nm(value) % tech.GRID_NM:
            raise ValueError(f"{path}: [bank] {key} = {value!r} is off the 5 nm grid")
        sizes[role] = float(value)
    return sizes


def bias_sizes(path=DESIGN):
    """Width and the top and bottom lengths in um of the rhigh divider on each switch node, from the design's
    [bank]."""
    sizes = _sizes(path, BIAS_KEYS)
    if sizes["width"] < 0.5:
        raise ValueError(f"{path}: [bank] bias_width = {sizes['width']} is under rhigh's 0.5 um")
    return sizes


def pulldown_sizes(path=DESIGN):
    """Width and length in um of the one-finger nmos from each switch node to VSS, from the design's [bank]."""
    sizes = _sizes(path, PULLDOWN_KEYS)
    check_finger(sizes["width"], sizes["length"])
    return sizes


def fold(length_nm, longest_nm, even=False):
    """Number and length in nm of equal straight segments on the grid that make up one resistor, each at most
    longest_nm where the grid allows; an even count puts both ends on the same side."""
    count = max(1, -(-length_nm // longest_nm))
    while count <= 64:
        if (not even or count % 2 == 0) and length_nm % (count * tech.GRID_NM) == 0:
            segment = length_nm // count
            if segment < RHIGH_MIN_LENGTH_NM:
                break
            return count, segment
        count += 1
    raise ValueError(f"{tech.um(length_nm)} um of rhigh does not fold into equal segments on the grid, each at "
                     f"least {tech.um(RHIGH_MIN_LENGTH_NM)} um long")


class Mirrored:
    """Draws each shape of the left half together with its mirror image about x = 0."""

    def __init__(self, drawer):
        self.drawer = drawer

    def box(self, layer, x0, y0, x1, y1):
        self.drawer.box(layer, x0, y0, x1, y1)
        self.drawer.box(layer, -x1, y0, -x0, y1)

    def via(self, lower, x, y):
        self.drawer.via(lower, x, y)
        self.drawer.via(lower, -x, y)

    def place(self, child, x, y, trans=None):
        placed = db.Trans(x, y) * (trans or db.Trans())
        for image in (placed, db.Trans(db.Trans.M90, 0, 0) * placed):
            self.drawer.cell.insert(db.CellInstArray(child.cell_index(), image))


def contact_pad(draw, x, y):
    """A poly-to-Metal1 contact centred on (x, y), with its poly and metal landings."""
    cont = tech.rule_nm("Cnt_a")
    poly = tech.rule_nm("Cnt_d")
    metal = tech.rule_nm("M1_c1")
    half = cont // 2
    draw.box("Cont", x - half, y - half, x + half, y + half)
    draw.box("GatPoly", x - half - poly, y - half - poly, x + half + poly, y + half + poly)
    draw.box("Metal1", x - half - metal, y - half - metal, x + half + metal, y + half + metal)


def via_cut(draw, x, y):
    half = tech.via_rules("Metal1")["size"] // 2
    draw.box("Via1", x - half, y - half, x + half, y + half)


def draw(layout, side=5.1, width=10.0, fingers=4, length=0.13, name=None):
    """Bank cell: MIM on OUTP, nmos switch between the plates X and Y, MIM on OUTN, and on X and on Y an rhigh
    divider from NB to VSS and an nmos pull-down to VSS gated by B.

    The switch's gate runs up the axis x = 0 with X's diffusions on its left and Y's on its right, one finger
    above the other, so that the cell is its own mirror image with X and Y exchanged and no wire of one node
    crosses the other's. The pull-downs sit above the column on either side of the gate contact.
    """
    check_size(side, width, fingers, length)
    name = name or cell_name(side, width, fingers, length)
    bias = bias_sizes()
    pulldown = pulldown_sizes()
    cell = layout.create_cell(name)
    draw = Drawer(layout, cell)
    both = Mirrored(draw)
    record = Record(cell=name, ports=list(PORTS))

    m1_space = tech.rule_nm("M1_b")
    m2_space = tech.metal_rules("Metal2")["space"]
    via_half = tech.via_rules("Metal1")["size"] // 2
    pad_half = via_half + tech.via_rules("Metal1")["lower"]

    # switch fingers stacked up the axis, each one PCell finger with its gate centred on x = 0
    finger = pcells.device(layout, "nmos", w=tech.um(tech.nm(width) // fingers), l=length, ng=1)
    active, gate, strips = one_finger(layout, finger, "nmos")
    centre = gate.center().x
    step = active.height() + tech.rule_nm("Act_b")
    for index in range(fingers):
        y = index * step - active.bottom
        draw.place(finger, -centre, y)
        record.devices.append(Device(name="MS", model="sg13_lv_nmos", x_nm=0, y_nm=y + active.center().y,
                                     fingers=1, net="B"))
    column = (fingers - 1) * step + active.height()
    middle = tech.snap(column / 2)

    # each node's strips joined by a bar on their outer side; the left one is X
    strip_inner = strips[0][2] - centre
    bar_outer = strips[0][0] - centre - BAR_NM
    stack_x = (bar_outer + strip_inner) // 2

    # divider segments, innermost first: the top resistor from NB, then the bottom one to VSS
    resistor_width = tech.nm(bias["width"])
    longest = max(column, SEGMENT_MAX_NM)
    top_count, top_length = fold(tech.nm(bias["top"]), longest, even=True)
    bottom_count, bottom_length = fold(tech.nm(bias["bottom"]), longest)
    segments = {}
    for length_nm in {top_length, bottom_length}:
        segments[length_nm] = pcells.device(layout, "rhigh", w=bias["width"], l=tech.um(length_nm))
    probe = segments[top_length]
    heads = sorted(layer_boxes(layout, probe, "Metal1"), key=lambda b: b[1])
    if len(heads) != 2:
        raise RuntimeError(f"unexpected rhigh PCell: {len(heads)} metal1 ends")
    low_head = heads[0]
    body = probe.bbox()
    inset = low_head[0]
    high_head_offset = heads[1][1] - top_length

    lengths = [top_length] * top_count + [bottom_length] * bottom_count
    pitch = resistor_width + LEG_SPACE_NM
    body_y = tech.snap((column - max(lengths)) / 2)
    right = -tech.snap_up(-bar_outer + m1_space + inset)
    placed = []
    for index, length_nm in enumerate(lengths):
        if index:
            same = length_nm == lengths[index - 1]
            right -= pitch if same else body.width() + CHAIN_SPACE_NM
        x = right - resistor_width
        both.place(segments[length_nm], x, body_y)
        low = db.Box(x + low_head[0], body_y + low_head[1], x + low_head[2], body_y + low_head[3])
        high = db.Box(x + heads[1][0], body_y + length_nm + high_head_offset, x + heads[1][2],
                      body_y + length_nm + high_head_offset + heads[1][3] - heads[1][1])
        placed.append((low, high))
    for prefix, first, count in (("RT", 0, top_count), ("RB", top_count, bottom_count)):
        xs = [(low.left + low.right) // 2 for low, _ in placed[first:first + count]]
        x = sum(xs) // len(xs)
        y = body_y + lengths[first] // 2
        record.devices.append(Device(name=f"{prefix}X", model="rhigh", x_nm=x, y_nm=y, fingers=count, net="X"))
        record.devices.append(Device(name=f"{prefix}Y", model="rhigh", x_nm=-x, y_nm=y, fingers=count, net="Y"))

    # serpentine: the first segment enters at its bottom and each joins the next at the end it leaves by, so
    # with the top resistor's even count the node between the resistors is at the bottom
    ends = []
    bottom = True
    for low, high in placed:
        ends.append((low, high) if bottom else (high, low))
        bottom = not bottom
    for (_, leaving), (entering, _) in zip(ends, ends[1:]):
        both.box("Metal1", min(leaving.left, entering.left), min(leaving.bottom, entering.bottom),
                 max(leaving.right, entering.right), max(leaving.top, entering.top))
    node = ends[top_count - 1][1]

    # X from the bar's foot along Metal2 to the divider's node
    link_y = node.center().y
    link_x = (node.right + ends[top_count][0].left) // 2
    for x in (stack_x, link_x):
        for sign in (1, -1):
            via_cut(draw, sign * x, link_y)
    both.box("Metal2", link_x - pad_half, link_y - pad_half, stack_x + pad_half, link_y + pad_half)
    bar_bottom = min(0, link_y - pad_half)
    both.box("Metal1", bar_outer, bar_bottom, strip_inner, column)

    # pull-downs turned a quarter so that their gates line up with the gate contact on the axis, drain row
    # below and source row above, clear of the column and of the divider
    down = pcells.device(layout, "nmos", w=pulldown["width"], l=pulldown["length"], ng=1)
    turn = db.Trans(db.Trans.R90, 0, 0)
    down_active, down_gate, down_strips = one_finger(layout, down, "nmos")
    down_active, down_gate = down_active.transformed(turn), down_gate.transformed(turn)
    down_rows = sorted((db.Box(*b).transformed(turn) for b in down_strips), key=lambda b: b.bottom)

    # gate column and its contact on the axis above the fingers, on the pull-downs' gate line
    cont = tech.rule_nm("Cnt_a")
    gate_pad = cont // 2 + tech.rule_nm("M1_c1")
    cont_bottom = max(column + tech.rule_nm("Cnt_e"), column + m1_space + tech.rule_nm("M1_c1"))
    divider_top = body_y + max(segments[length_nm].bbox().top for length_nm in lengths)
    down_bottom = max(column + tech.rule_nm("Act_b"), divider_top + DIVIDER_CLEARANCE_NM)
    gate_y = max(cont_bottom + cont // 2, down_bottom - down_active.bottom + down_gate.center().y)
    draw.box("GatPoly", gate.left - centre, gate.bottom - active.bottom, gate.right - centre, gate_y)
    contact_pad(draw, 0, gate_y)
    draw.box("Metal1", -gate_pad, gate_y - gate_pad, gate_pad, gate_y - gate_pad + GATE_PAD_NM)

    # clear of the gate pad as the bank widens it for its Via1
    down_x = -max(gate_pad, pad_half) - m1_space - max(down_active.right, max(row.right for row in down_rows))
    down_y = gate_y - down_gate.center().y
    both.place(down, down_x, down_y, turn)
    drain, source = (row.moved(down_x, down_y) for row in down_rows)
    both.box("GatPoly", down_x + down_gate.right, down_y + down_gate.bottom, 0, down_y + down_gate.top)
    both.box("Metal1", max(bar_outer, drain.left), column - 10, drain.right, drain.top)
    y = down_y + down_active.center().y
    record.devices.append(Device(name="MDX", model="sg13_lv_nmos", x_nm=down_x + down_active.center().x, y_nm=y,
                                 fingers=1, net="X"))
    record.devices.append(Device(name="MDY", model="sg13_lv_nmos", x_nm=-down_x - down_active.center().x, y_nm=y,
                                 fingers=1, net="Y"))

    # NB across the axis below everything, from the innermost segment's foot, a whole number of Metal2 tracks
    # under the gate contact so that the bank taps both on its track grid; the bank's Metal2 landing on it keeps
    # Metal2's space from X's
    entry = ends[0][0]
    highest = min(min(bar_bottom, entry.bottom) - m1_space, link_y - pad_half - m2_space - pad_half + NB_WIRE_NM // 2)
    track = route.pitch("Metal2")
    nb_y = gate_y - track * -(-(gate_y - highest + NB_WIRE_NM // 2) // track)
    nb_top, nb_bottom = nb_y + NB_WIRE_NM // 2, nb_y - NB_WIRE_NM // 2
    both.box("Metal1", entry.left, nb_bottom, entry.right, entry.top)
    draw.box("Metal1", entry.left, nb_bottom, -entry.left, nb_top)

    # node stacks up to Metal5 on the bars
    for lower in ("Metal1", "Metal2", "Metal3", "Metal4"):
        both.via(lower, stack_x, middle)
    for layer in ("Metal2", "Metal3", "Metal4"):
        both.box(layer, stack_x - pad_half, middle - STACK_PAD_NM // 2, stack_x + pad_half, middle + STACK_PAD_NM // 2)

    # p-tap ring round the devices, the divider's far end dropped onto it
    content = cell.bbox()
    reach = max(-content.left, content.right) + RING_CLEARANCE_NM
    inner = db.Box(-tech.snap_up(reach), -tech.snap_up(-content.bottom + RING_CLEARANCE_NM), tech.snap_up(reach),
                   tech.snap_up(content.top + RING_CLEARANCE_NM))
    _, metal_outer, metal_hole = tap_ring(draw, inner, "ptap", PTAP_WIDTH_NM)
    far = ends[-1][1]
    if far.bottom > body_y:
        both.box("Metal1", far.left, far.bottom, far.right, metal_hole.top + 10)
    else:
        both.box("Metal1", far.left, metal_hole.bottom - 10, far.right, far.top)
    both.box("Metal1", source.left, source.bottom, source.right, metal_hole.top + 10)

    # MIMs over the dividers, OUTP's on the left over X, each plate reached on Metal5 from its stack
    s = tech.nm(side)
    unit, plate = mim.unit(layout, side)
    via4_half = tech.via_rules("Metal4")["size"] // 2
    mim_right = max(-stack_x + via4_half + VIA_FROM_MIM_NM, AXIS_TO_MIM_NM)
    mim_bottom = tech.snap(middle - s / 2)
    draw.place(unit, -mim_right - s, mim_bottom)
    draw.place(unit, mim_right + s, mim_bottom, mirror=True)
    both.box("TopMetal1", -mim_right - s + plate.left, mim_bottom + plate.bottom, -mim_right - s + plate.right,
             mim_bottom + plate.top)
    both.box("Metal5", -mim_right - tech.rule_nm("Mim_c"), middle - pad_half, stack_x + pad_half, middle + pad_half)
    record.devices.append(Device(name="CP", model=mim.MODEL, x_nm=-mim_right - s // 2, y_nm=middle,
                                 fingers=1, net="OUTP"))
    record.devices.append(Device(name="CN", model=mim.MODEL, x_nm=mim_right + s // 2, y_nm=middle,
                                 fingers=1, net="OUTN"))

    # pins
    for sign, net in ((-1, "OUTP"), (1, "OUTN")):
        x0 = -mim_right - s + plate.left if sign < 0 else mim_right + s - plate.right
        draw.pin("TopMetal1", net, db.Box(x0, mim_bottom + plate.bottom, x0 + plate.width(), mim_bottom + plate.top))
    draw.pin("Metal1", "B", db.Box(-gate_pad, gate_y - gate_pad, gate_pad, gate_y + gate_pad))
    draw.pin("Metal1", "NB", db.Box(-NB_WIRE_NM // 2, nb_bottom, NB_WIRE_NM // 2, nb_top))
    ring = metal_hole.bottom - metal_outer.bottom
    draw.pin("Metal1", "VSS", db.Box(-ring // 2, metal_outer.bottom, ring // 2, metal_hole.bottom))

    record.groups = {"switch": ["MS"], "plates": ["CP", "CN"]}
    return cell, record


def schematic(name):
    size = parse_name(name)
    bias = bias_sizes()
    pulldown = pulldown_sizes()
    side = f"{size['side']:g}u"
    width = f"{bias['width']:g}u"
    top, bottom = (f"{bias[role]:g}u" for role in ("top", "bottom"))
    lines = [
        f".subckt {name} {' '.join(PORTS)}",
        f"XCP OUTP X cap_cmim w={side} l={side}",
        f"XCN OUTN Y cap_cmim w={side} l={side}",
        f"XMS X B Y VSS sg13_lv_nmos w={size['width']:g}u l={size['length']:g}u ng={size['fingers']}",
    ]
    for node in ("X", "Y"):
        lines += [
            f"XMD{node} {node} B VSS VSS sg13_lv_nmos w={pulldown['width']:g}u l={pulldown['length']:g}u ng=1",
            f"XRT{node} NB {node} VSS rhigh w={width} l={top} b=0",
            f"XRB{node} {node} VSS VSS rhigh w={width} l={bottom} b=0",
        ]
    return "\n".join(lines + [".ends", ""])


def bench(cells):
    """ngspice deck: each switch cell's on-resistance and its OUTP-OUTN capacitance on and off, at 5 GHz."""
    names = [c for c in cells if c.startswith(NAME_PREFIX)]
    if not names:
        raise ValueError("no switch cell among the cells")
    for name in names:
        parse_name(name)
    count = range(1, len(names) + 1)
    omega = f"{2 * 3.141592653589793 * FREQUENCY_HZ:.10e}"
    sweep = f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}"
    lines = [
        *deck_header("swcell_rf on-resistance and capacitance of every switch cell at 5 GHz"),
        "",
        "Vdd vdd 0 {supply}",
        "Vb b 0 {supply}",
        # the bit's inverse, as the bank's inverter drives it
        "Enb nb 0 vdd b 1",
    ]
    for i, name in enumerate(names, 1):
        lines += [
            f"X{i} p{i} n{i} b nb 0 {name}",
            f"Vp{i} p{i} 0 dc 0 ac 0",
            f"Vn{i} n{i} 0 dc 0 ac 0",
        ]
    lines += ["", ".control", "set noaskquit"]

    # on, OUTP and OUTN driven in antiphase: Z is what the tank sees across the cell
    lines += [f"alter @vp{i}[acmag] = 0.5" for i in count]
    lines += [f"alter @vn{i}[acmag] = 0.5" for i in count]
    lines += [f"alter @vn{i}[acphase] = 180" for i in count]
    lines.append(sweep)
    for i in count:
        lines += [
            f"let z{i} = 2 / (i(vn{i}) - i(vp{i}))",
            f"let ron{i} = real(z{i}) - {2 * mim.ESR_OHM:g}",
            f"let con{i} = -1 / ({omega} * imag(z{i})) * 1e15",
            f"let q{i} = -imag(z{i}) / real(z{i})",
        ]

    # off, the same drive
    lines.append("alter @vb[dc] = 0")
    lines.append(sweep)
    lines += [f"let coff{i} = -1 / ({omega} * imag(2 / (i(vn{i}) - i(vp{i})))) * 1e15" for i in count]

    # off, OUTP alone and then OUTN alone, the other at AC ground
    lines += [f"alter @vn{i}[acmag] = 0" for i in count]
    lines += [f"alter @vn{i}[acphase] = 0" for i in count]
    lines += [f"alter @vp{i}[acmag] = 1" for i in count]
    lines.append(sweep)
    lines += [f"let cp{i} = imag(-i(vp{i})) / {omega} * 1e15" for i in count]
    lines += [f"alter @vp{i}[acmag] = 0" for i in count]
    lines += [f"alter @vn{i}[acmag] = 1" for i in count]
    lines.append(sweep)

    for i, name in enumerate(names, 1):
        small = "small_" if tech.nm(parse_name(name)["side"]) < SMALL_SIDE_NM else ""
        lines += [
            f"echo \"cell {i} = {name}\"",
            f"let cn{i} = imag(-i(vn{i})) / {omega} * 1e15",
            f"let ron{i} = ac1.ron{i}",
            f"let con{i} = ac1.con{i}",
            f"let q{i} = ac1.q{i}",
            f"let coff{i} = ac2.coff{i}",
            f"let cp{i} = ac3.cp{i}",
            # a resistance or capacitance that is not positive means a broken analysis, so no figure is printed
            f"if ron{i} > 0 and con{i} > 0 and coff{i} > 0",
            f"  let ratio{i} = coff{i} / con{i}",
            f"  echo \"ron_ohm = $&ron{i}\"",
            f"  echo \"con_ff = $&con{i}\"",
            f"  echo \"coff_ff = $&coff{i}\"",
            f"  echo \"{small}coff_con_ratio = $&ratio{i}\"",
            f"  echo \"q_on = $&q{i}\"",
            "end",
            f"if cp{i} > 0 and cn{i} > 0",
            f"  let mismatch{i} = 200 * abs(cp{i} - cn{i}) / (cp{i} + cn{i})",
            f"  echo \"c_outp_off_ff = $&cp{i}\"",
            f"  echo \"c_outn_off_ff = $&cn{i}\"",
            f"  echo \"tank_mismatch_pct = $&mismatch{i}\"",
            "end",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


ROWS = [
    {
        "name": "switch_branch_q_typical",
        "figure": "swcell_rf.q_on",
        "min": 20,
        "unit": "",
        "corners": ["tt"],
        "reason": "the target of 20 is the typical one; at 125 C and 1.08 V the design's switch falls to 16.6, "
                  "which switch_branch_q bounds at every corner",
        "about": "Q = -Im(Z) / Re(Z) across OUTP-OUTN with B at VDD, at 5 GHz: the bank's branch target",
    },
    {
        "name": "switch_branch_q",
        "figure": "swcell_rf.q_on",
        "min": 14,
        "unit": "",
        "about": "the same Q at every corner: the coil's own Q is 13.6 at wcs and 125 C (Sizing attempts of the VCO, "
                 "attempt 6), so with 14 the bank's branches are no lossier than the coil",
    },
    {
        "name": "switch_off_on_ratio",
        "figure": "swcell_rf.coff_con_ratio",
        "max": 0.45,
        "unit": "",
        "about": "OUTP-OUTN capacitance with B at 0 (NB at VDD) over that with B at VDD, at 5 GHz, for units of 5 um "
                 "and more: each bit's step (con - coff) stays above 55 % of con. The switch nodes' wiring and "
                 "junctions set it; the design's cell reads 0.27 to 0.32, against 0.19 on its schematic (signoff run "
                 "signoff/prims.toml, 2026-12-24)",
    },
    {
        "name": "switch_small_off_on_ratio",
        "figure": "swcell_rf.small_coff_con_ratio",
        "max": 0.9,
        "unit": "",
        "about": "the same ratio for units under 5 um, where the switch nodes' wiring rivals the 2.15 fF MIM (0.78 to "
                 "0.82 for the 1.145 um unit, signoff run signoff/prims.toml, 2026-12-24)",
    },
    {
        "name": "switch_tank_balance",
        "figure": "swcell_rf.tank_mismatch_pct",
        "max": 2.0,
        "unit": "%",
        "about": "difference of the OUTP and OUTN capacitances with B at 0 (each driven alone, the other at AC "
                 "ground) over their mean: the two tank nets must see the same cell",
    },
]
