import re

import klayout.db as db

from .. import route, tech
from . import mim, pairs
from .common import Device, Drawer, Record, deck_header

NAME_PREFIX = "tankpair_"
BENCH_NAME = "tankpair"
MODEL = "sg13_lv_nmos"
PORTS = ["OUTP", "OUTN", "S", "VSS", "BP", "BN"]
FREQUENCY_HZ = 5e9

# the tank routes carry the core current the specification allows at tt (vco current_typ, at most 4 mA),
# which one drain takes whole at the top of the swing
TANK_CURRENT_MA = 4.0
# Metal5 of each MIM keeps this far from the pair's ring, which also keeps the stacks' Via4 and TopVia1
# well clear of the MIM and its Vmim
MIM_FROM_PAIR_NM = 2000
TRACK_LAYER = "TopMetal1"

NAME = re.compile(r"^tankpair_w(\d+)_f(\d+)_l(\d+)_s(\d+)$")

SWEEP = [
    "tankpair_w150_f4_l130_s1145",
    "tankpair_w2000_f8_l130_s5100",
    "tankpair_w4375_f24_l130_s5300",
    "tankpair_w4375_f24_l130_s15500",
    "tankpair_w10000_f4_l10000_s75000",
]


def check_size(finger_width, fingers, length, side):
    pairs.check_size(finger_width, fingers, length, "common_centroid")
    mim.check_side(side)


def cell_name(finger_width, fingers, length, side):
    check_size(finger_width, fingers, length, side)
    return f"tankpair_w{tech.nm(finger_width)}_f{fingers}_l{tech.nm(length)}_s{tech.nm(side)}"


def parse_name(name):
    match = NAME.match(name)
    if not match:
        raise ValueError(f"{name!r} is not a tank pair name (tankpair_wFINGER_fFINGERS_lLENGTH_sSIDE)")
    size = dict(finger_width=int(match.group(1)) / 1000, fingers=int(match.group(2)),
                length=int(match.group(3)) / 1000, side=int(match.group(4)) / 1000)
    check_size(**size)
    return size


def draw(layout, finger_width=4.375, fingers=24, length=0.13, side=5.3, name=None):
    """A common-centroid nmos pair between two MIMs, OUTP's on the right and OUTN's on the left, each drain's
    strap reached by a route that is the other's mirror image about the pair's axis at x = 0."""
    check_size(finger_width, fingers, length, side)
    name = name or cell_name(finger_width, fingers, length, side)
    cell = layout.create_cell(name)
    draw = Drawer(layout, cell)
    record = Record(cell=name, ports=list(PORTS))

    # pair, its axis on x = 0
    pair, pair_record = pairs.cross_coupled_pair(layout, "nmos", finger_width, fingers, length,
                                                 "common_centroid", name=f"{name}_pair")
    straps = {net: route.find_pin(pair, net, "Metal3") for net in ("OUTP", "OUTN")}
    twice = straps["OUTP"].box.center().x + straps["OUTN"].box.center().x
    if twice % (2 * tech.GRID_NM):
        raise RuntimeError(f"{name}: the pair's axis falls between grid points")
    shift = -twice // 2
    draw.place(pair, shift, 0)
    for device in pair_record.devices:
        record.devices.append(Device(device.name, device.model, device.x_nm + shift, device.y_nm, device.fingers,
                                     device.net, device.dummy))
    strap = straps["OUTP"].shape.bbox().moved(shift, 0)
    strap_x = strap.center().x

    # track of the tank routes: the one nearest the strap's middle whose via stack stays on the strap
    trial = route.plan(cell, "OUTP", route.stack((strap_x, 0), "Metal3", TRACK_LAYER), TANK_CURRENT_MA, across=1)
    reach = trial.shapes["Metal3"].bbox().height() // 2
    track = route.track(TRACK_LAYER, strap.bottom + reach, strap.top - reach, strap.center().y)
    if track is None:
        raise RuntimeError(f"{name}: the pair's straps are too short for a via stack of {TANK_CURRENT_MA} mA")

    # MIMs, OUTP's on the right and its mirror image on the left
    s = tech.nm(side)
    unit, plate = mim.unit(layout, side)
    enclosure = tech.rule_nm("Mim_c")
    mim_left = tech.snap_up(pair.bbox().moved(shift, 0).right + MIM_FROM_PAIR_NM + enclosure)
    mim_bottom = track - plate.center().y
    draw.place(unit, mim_left, mim_bottom)
    draw.place(unit, -mim_left, mim_bottom, mirror=True)
    plates = {"OUTP": plate.moved(mim_left, mim_bottom)}
    plates["OUTN"] = db.Box(-plates["OUTP"].right, plates["OUTP"].bottom, -plates["OUTP"].left, plates["OUTP"].top)
    for net, box in plates.items():
        draw.box("TopMetal1", box.left, box.bottom, box.right, box.top)
        draw.pin("TopMetal1", net, box)
    record.devices.append(Device(name="CP", model=mim.MODEL, x_nm=mim_left + s // 2, y_nm=mim_bottom + s // 2,
                                 fingers=1, net="OUTP"))
    record.devices.append(Device(name="CN", model=mim.MODEL, x_nm=-mim_left - s // 2, y_nm=mim_bottom + s // 2,
                                 fingers=1, net="OUTN"))

    # tank routes
    path = [("Metal3", "OUTP"), (TRACK_LAYER, (strap_x, track)), (TRACK_LAYER, "OUTP")]
    record.routes = route.route_mirrored(cell, "OUTP", "OUTN", path, 0, TANK_CURRENT_MA, across=1)

    # the pair's own labels give way to the top cell's, so that an open tank route shows in LVS
    kept = [route.find_pin(pair, net, layer) for net, layer in (("S", "Metal3"), ("VSS", "Metal1"))]
    for metal in tech.METALS:
        number, _ = tech.layers()[metal]
        index = layout.find_layer(number, tech.LABEL)
        if index is not None:
            pair.shapes(index).clear()

    # pins, the bottom plates' on the Metal5 margin outside each MIM
    for pin in kept:
        draw.pin(pin.layer, pin.label, pin.box.moved(shift, 0))
    corner = db.Box(mim_left + s, mim_bottom - enclosure, mim_left + s + enclosure, mim_bottom)
    draw.pin("Metal5", "BP", corner)
    draw.pin("Metal5", "BN", db.Box(-corner.right, corner.bottom, -corner.left, corner.top))

    record.groups = {"pair": ["MA", "MB"], "plates": ["CP", "CN"]}
    return cell, record


def schematic(name):
    size = parse_name(name)
    width = f"{round(size['finger_width'] * size['fingers'], 4):g}u"
    length = f"{size['length']:g}u"
    side = f"{size['side']:g}u"
    fingers = size["fingers"]
    return "\n".join([
        f".subckt {name} {' '.join(PORTS)}",
        f"XCP OUTP BP {mim.MODEL} w={side} l={side}",
        f"XCN OUTN BN {mim.MODEL} w={side} l={side}",
        f"XMA OUTP OUTN S VSS {MODEL} w={width} l={length} ng={fingers}",
        f"XMB OUTN OUTP S VSS {MODEL} w={width} l={length} ng={fingers}",
        ".ends",
        "",
    ])


def bench(cells):
    """ngspice deck: each tank pair's OUTP and OUTN capacitance at 5 GHz, both drains at VDD/2, S, VSS and the
    bottom plates at ground; each net driven alone, the other at AC ground."""
    names = [c for c in cells if c.startswith(NAME_PREFIX)]
    if not names:
        raise ValueError("no tank pair among the cells")
    for name in names:
        parse_name(name)
    count = range(1, len(names) + 1)
    omega = f"{2 * 3.141592653589793 * FREQUENCY_HZ:.10e}"
    sweep = f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}"
    lines = [
        *deck_header(f"{BENCH_NAME} tank-net capacitance of every pair with its MIMs at 5 GHz", vmid=True),
        "",
    ]
    for i, name in enumerate(names, 1):
        lines += [
            f"X{i} p{i} n{i} 0 0 0 0 {name}",
            f"Vp{i} p{i} 0 dc {{vmid}} ac 0",
            f"Vn{i} n{i} 0 dc {{vmid}} ac 0",
        ]
    lines += ["", ".control", "set noaskquit"]

    # OUTP driven, then OUTN
    lines += [f"alter @vp{i}[acmag] = 1" for i in count]
    lines.append(sweep)
    lines += [f"let cp{i} = imag(-i(vp{i})) / {omega} * 1e15" for i in count]
    lines += [f"alter @vp{i}[acmag] = 0" for i in count]
    lines += [f"alter @vn{i}[acmag] = 1" for i in count]
    lines.append(sweep)
    for i, name in enumerate(names, 1):
        lines += [
            f"echo \"cell {i} = {name}\"",
            f"let cn{i} = imag(-i(vn{i})) / {omega} * 1e15",
            f"let cp{i} = ac1.cp{i}",
            # a capacitance that is not positive means a broken analysis, so no figure is printed
            f"if cp{i} > 0 and cn{i} > 0",
            f"  let mismatch{i} = 200 * abs(cp{i} - cn{i}) / (cp{i} + cn{i})",
            f"  echo \"c_outp_ff = $&cp{i}\"",
            f"  echo \"c_outn_ff = $&cn{i}\"",
            f"  echo \"tank_mismatch_pct = $&mismatch{i}\"",
            "end",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


ROWS = [
    {
        "name": "tankpair_balance",
        "figure": f"{BENCH_NAME}.tank_mismatch_pct",
        "max": 2.0,
        "unit": "%",
        "about": "difference of the extracted OUTP and OUTN capacitances of each pair with its two MIMs over their "
                 "mean, at 5 GHz with both drains at VDD/2 (each driven alone, the other at AC ground): the mirrored "
                 "tank routes must leave the two tank nets equal",
    },
]
