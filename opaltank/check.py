import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import tech
from .prims import bank4, bankhalf, mim, tunebias

GRID_NM = tech.GRID_NM
ACCUMULATION_PREFIX = "varacc_"
RINGED_PREFIX = "ringed_"

PASS = "PASS"
FAIL = "FAIL"
NOT_JUDGED = "NOT JUDGED"
EXCEPTION = "EXCEPTION"

STACK = ["Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
         "Metal5", "TopVia1", "TopMetal1", "Vmim"]
LABELLED = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
MIM_ROLES = {"C": "active", "CD": "dummy"}
TILE = "vco"
BANK_BITS = {f"bit{bit}": f"B{bit}" for bit in range(bank4.BITS)}


class Unreadable(RuntimeError):
    pass


@dataclass
class Finding:
    check: str
    status: str
    text: str


@dataclass
class Report:
    path: str
    cell: str = ""
    findings: list = field(default_factory=list)

    def add(self, check, status, text):
        self.findings.append(Finding(check, status, text))

    @property
    def failed(self):
        return any(f.status == FAIL for f in self.findings)

    @property
    def judged(self):
        return all(f.status != NOT_JUDGED for f in self.findings)

    def lines(self):
        name = self.cell or self.path
        return [f"{name} {f.check} {f.status} {f.text}" for f in self.findings]


def groups_of(name):
    """Common-centroid groups a cell of this name must hold, role by role; None where no rule is known.

    A MOS role is told by the net its fingers' diffusion reaches; the MIM group splits units into active ones
    and dummies.
    """
    if name.startswith("xpair_"):
        from .prims import pairs

        try:
            placement = pairs.parse_pair_name(name)["placement"]
        except (ValueError, KeyError):
            return None
        if placement == "common_centroid":
            return {"pair": {"MA": "OUTP", "MB": "OUTN"}}
        return {}
    if name.startswith("tankpair_"):
        # its two MIMs are mirror images about the pair's axis, not a common-centroid group
        return {"pair": {"MA": "OUTP", "MB": "OUTN"}}
    if name.startswith("mirror_"):
        return {"mirror": {"MR": "IBIAS", "MT": "TAIL"}}
    if name.startswith("mim_"):
        return {"array": MIM_ROLES}
    if name.startswith((bank4.NAME_PREFIX, bankhalf.NAME_PREFIX)):
        return {"bits": BANK_BITS}
    if name.startswith(("swcell_", "varpmos_", ACCUMULATION_PREFIX, tunebias.NAME_PREFIX)):
        return {}
    if name.startswith(RINGED_PREFIX):
        size = ringed_size(name)
        return groups_of(size["inner"]) if size else None
    return None


def ringed_size(name):
    """Ring kind, inner cell and asked gap of a guard-ringed cell, or None for a name that is not one."""
    from .prims import rings

    try:
        return rings.parse_name(name)
    except ValueError:
        return None


def asked_gap(name):
    """The side and width in nm of the one opening a cell's name asks for in its guard ring."""
    if not name.startswith(RINGED_PREFIX):
        return None
    size = ringed_size(name)
    if not size or not size["gap"]:
        return None
    side, width = size["gap"]
    return side, tech.nm(width)


def read_top(path):
    """The flattened top cell of a GDS: the only top cell, or the one named after the file."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"no such file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    tops = list(layout.top_cells())
    if not tops:
        raise Unreadable(f"{path} is empty: it holds no cell")
    named = [c for c in tops if c.name == path.stem]
    if len(tops) > 1 and not named:
        raise Unreadable(f"{path} has {len(tops)} top cells and none is named {path.stem}")
    top = named[0] if named else tops[0]
    if top.bbox().empty():
        raise Unreadable(f"{path} is empty: top cell {top.name} holds no shape")
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


class Extraction:
    """Layers and nets of one flattened cell."""

    def __init__(self, layout, top):
        table = tech.layers()
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.regions = {}
        for name in STACK + ["NWell", "pSD", "MIM"]:
            number, datatype = table[name]
            self.regions[name] = self.l2n.make_layer(layout.layer(number, datatype), name)

        region = self.regions
        self.gate = (region["Activ"] & region["GatPoly"]).merged()
        self.diffusion = region["Activ"] - region["GatPoly"]
        self.l2n.register(self.gate, "gate")
        self.l2n.register(self.diffusion, "diffusion")

        # connectivity
        conductors = [self.diffusion] + [region[n] for n in STACK[1:]]
        for layer in conductors:
            self.l2n.connect(layer)
        pairs = [("Cont", "GatPoly"), ("Cont", "Metal1"), ("Via1", "Metal1"), ("Via1", "Metal2"),
                 ("Via2", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal3"), ("Via3", "Metal4"),
                 ("Via4", "Metal4"), ("Via4", "Metal5"), ("TopVia1", "Metal5"), ("TopVia1", "TopMetal1"),
                 ("Vmim", "TopMetal1")]
        self.l2n.connect(self.diffusion, region["Cont"])
        for lower, upper in pairs:
            self.l2n.connect(region[lower], region[upper])
        for name in LABELLED:
            number, _ = table[name]
            texts = self.l2n.make_text_layer(layout.layer(number, tech.LABEL), f"{name}.label")
            self.l2n.connect(region[name], texts)
        self.l2n.extract_netlist()

    def net_names(self, layer, point):
        net = self.l2n.probe_net(layer, point)
        if net is None:
            return set()
        name = net.name or f"${net.cluster_id}"
        return set(name.split(","))

    def side_nets(self, gate):
        """Nets of the diffusion on either side of one finger."""
        # slivers two units wide, so that their centres fall inside the diffusion, not on the gate's edge
        slivers = (self.diffusion & db.Region(gate).sized(2)).merged()
        names = set()
        for sliver in slivers.each():
            names |= self.net_names(self.diffusion, sliver.bbox().center())
        return names


class Window:
    """An extraction seen through one block's box: only the gates and MIM units inside it, the nets of the whole."""

    def __init__(self, extraction, box):
        area = db.Region(box)
        self.whole = extraction
        self.l2n = extraction.l2n
        self.diffusion = extraction.diffusion
        self.gate = extraction.gate.inside(area)
        self.regions = dict(extraction.regions)
        self.regions["MIM"] = extraction.regions["MIM"].merged().inside(area)

    def net_names(self, layer, point):
        return self.whole.net_names(layer, point)

    def side_nets(self, gate):
        return self.whole.side_nets(gate)


def tail_net(window, reference="IBIAS", supply="VDD"):
    """The net the mirror's output fingers drive: the commonest one beside a finger that is neither the
    reference's nor the supply's, for a tile where that net carries no label."""
    counts = {}
    for gate in window.gate.each():
        nets = window.side_nets(gate)
        if reference in nets:
            continue
        for net in nets - {supply}:
            counts[net] = counts.get(net, 0) + 1
    if not counts:
        return None
    return max(sorted(counts), key=lambda net: counts[net])


def check_tile(report, extraction):
    """Each block's common-centroid groups, judged on the tile's own layout inside the block's box."""
    from . import tile

    try:
        blocks = tile.centroid_groups()
    except (ValueError, RuntimeError) as error:
        report.add("centroid", FAIL, f"the tile's blocks could not be placed: {error}")
        return
    for name, box, groups in blocks:
        window = Window(extraction, db.Box(*box))
        sub = Report(path=report.path, cell=f"{report.cell} {name}")
        for group, roles in groups.items():
            # run as a script, this module is not the one the tile imports, so its groups are compared by value
            if roles == BANK_BITS:
                roles = BANK_BITS
            elif roles.get("MT") == "TAIL":
                roles = dict(roles, MT=tail_net(window) or "TAIL")
            check_centroids(sub, window, {group: roles})
        for finding in sub.findings:
            report.add(finding.check, finding.status, f"{name}: {finding.text}")


def centroid(polygons):
    area = sum(p.area() for p in polygons)
    x = sum(p.bbox().center().x * p.area() for p in polygons) / area
    y = sum(p.bbox().center().y * p.area() for p in polygons) / area
    return x, y


def mos_roles(extraction, roles):
    """Fingers of each role, by the net their diffusion reaches."""
    found = {role: [] for role in roles}
    ambiguous = 0
    for gate in extraction.gate.each():
        nets = extraction.side_nets(gate)
        hits = [role for role, net in roles.items() if net in nets]
        if len(hits) > 1:
            ambiguous += 1
        elif hits:
            found[hits[0]].append(gate)
    return found, ambiguous


def mim_roles(extraction):
    """MIM units split into active ones and dummies, whose top plate reaches their own bottom plate."""
    found = {"C": [], "CD": []}
    floating = 0
    vmim = extraction.regions["Vmim"]
    for unit in extraction.regions["MIM"].merged().each():
        bottom = extraction.net_names(extraction.regions["Metal5"], unit.bbox().center())
        cuts = list((vmim & db.Region(unit)).each())
        top = extraction.net_names(vmim, cuts[0].bbox().center()) if cuts else set()
        if not top or not bottom:
            floating += 1
        elif top == bottom:
            found["CD"].append(unit)
        else:
            found["C"].append(unit)
    return found, floating


def check_centroids(report, extraction, groups, record=None):
    if groups is None:
        report.add("centroid", NOT_JUDGED, f"no common-centroid rule for cells named like {report.cell}")
        return
    if not groups:
        report.add("centroid", PASS, "no common-centroid group in this kind of cell")
        return
    for group, roles in groups.items():
        if roles is BANK_BITS:
            check_bits(report, extraction, group, roles, record)
            continue
        if roles is MIM_ROLES:
            found, stray = mim_roles(extraction)
            noun, stray_text = "units", f"{stray} MIM units with an unconnected plate"
        else:
            found, stray = mos_roles(extraction, roles)
            noun, stray_text = "fingers", f"{stray} fingers reach more than one of {', '.join(roles.values())}"
        if stray:
            report.add("centroid", FAIL, f"{group}: {stray_text}")
            continue
        missing = [role for role, polygons in found.items() if not polygons]
        if missing:
            report.add("centroid", FAIL, f"{group}: no {' or '.join(missing)} found in the layout")
            continue

        centres = {role: centroid(polygons) for role, polygons in found.items()}
        names = list(centres)
        pairs = [(first, second) for i, first in enumerate(names) for second in names[i + 1:]]

        def offset(pair):
            first, second = pair
            return centres[second][0] - centres[first][0], centres[second][1] - centres[first][1]

        first, second = max(pairs, key=lambda pair: max(abs(v) for v in offset(pair)))
        dx, dy = offset((first, second))
        worst = max(abs(dx), abs(dy))
        counts = ", ".join(f"{role} {len(found[role])} {noun}" for role in names)
        where = f"{group} ({counts}): {second} - {first} = {dx:+.1f} nm x, {dy:+.1f} nm y"
        if worst > GRID_NM:
            report.add("centroid", FAIL, f"{where}; centroids apart by {worst:.1f} nm, more than {GRID_NM} nm")
        else:
            report.add("centroid", PASS, f"{where}; within {GRID_NM} nm")
        if record is not None:
            compare_record(report, group, found, centres, record)


def bit_units(extraction, roles):
    """MIM units of each bit, by the B net on the gates of the switch under their bottom plate."""
    controls = {}
    poly = extraction.regions["GatPoly"]
    for gate in extraction.gate.each():
        gate_nets = extraction.net_names(poly, gate.bbox().center())
        for net in extraction.side_nets(gate):
            controls.setdefault(net, set()).update(gate_nets)

    found = {role: [] for role in roles}
    stray = 0
    for unit in extraction.regions["MIM"].merged().each():
        bottom = extraction.net_names(extraction.regions["Metal5"], unit.bbox().center())
        reached = set().union(*(controls.get(net, set()) for net in bottom))
        hits = [role for role, net in roles.items() if net in reached]
        if len(hits) == 1:
            found[hits[0]].append(unit)
        else:
            stray += 1
    return found, stray


def check_bits(report, extraction, group, roles, record=None):
    """Each bit's MIM units centred on the bank's column: on its axis and its middle row."""
    found, stray = bit_units(extraction, roles)
    if stray:
        report.add("centroid", FAIL, f"{group}: {stray} MIM units reach the switch of no one bit")
        return
    missing = [role for role, units in found.items() if not units]
    if missing:
        report.add("centroid", FAIL, f"{group}: no units of {' or '.join(missing)} found in the layout")
        return

    # the axis halves the column's width; the middle row has as many units above it as below
    points = [unit.bbox().center() for units in found.values() for unit in units]
    xs = [p.x for p in points]
    ys = sorted(p.y for p in points)
    half = len(ys) // 2
    middle = ys[half] if len(ys) % 2 else (ys[half - 1] + ys[half]) / 2
    axis = (min(xs) + max(xs)) / 2

    centres = {}
    for role, units in found.items():
        x, y = centroid(units)
        centres[role] = x, y
        dx, dy = x - axis, y - middle
        worst = max(abs(dx), abs(dy))
        where = (f"{role} ({len(units)} MIM units): {dx:+.1f} nm x, {dy:+.1f} nm y from the column centre at "
                 f"{axis:.1f}, {middle:.1f} nm")
        if worst > GRID_NM:
            report.add("centroid", FAIL, f"{where}; off the column centre by {worst:.1f} nm, more than {GRID_NM} nm")
        else:
            report.add("centroid", PASS, f"{where}; within {GRID_NM} nm")
    if record is not None:
        compare_record(report, group, found, centres, record)


def compare_record(report, group, found, centres, record):
    """The generator's own account of the same devices, set beside what the layout shows; it never decides.

    A role that names a group of the record stands for all of that group's devices.
    """
    notes = []
    for role, centre in centres.items():
        members = record.groups.get(role, [role])
        units = [d for d in record.devices if d.name in members]
        if not units:
            notes.append(f"{role} absent from the record")
            continue
        count = sum(d.fingers for d in units)
        x = sum(d.x_nm * d.fingers for d in units) / count
        y = sum(d.y_nm * d.fingers for d in units) / count
        shift = max(abs(x - centre[0]), abs(y - centre[1]))
        notes.append(f"{role} {shift:.1f} nm off, {count} in the record against {len(found[role])}")
    report.add("record", "NOTE", f"{group}: " + "; ".join(notes))


def hole_region(polygon, index):
    return db.Region(db.Polygon(list(polygon.each_point_hole(index))))


def opening(tap, metal):
    """Side and width in nm of the opening of a tap ring drawn open, measured between the Metal1 ends.

    None where the tap is not a ring with one opening on one side.
    """
    box = tap.bbox()
    notch = (db.Region(box) - db.Region(tap)).merged()
    if notch.count() != 1:
        return None
    inner = notch.bbox()
    reach = {"bottom": inner.bottom - box.bottom, "top": box.top - inner.top,
             "left": inner.left - box.left, "right": box.right - inner.right}
    open_sides = [side for side, distance in reach.items() if distance == 0]
    if len(open_sides) != 1:
        return None
    side = open_sides[0]
    opposite = {"bottom": "top", "top": "bottom", "left": "right", "right": "left"}[side]
    band = reach[opposite]
    strip = {
        "bottom": db.Box(box.left, box.bottom, box.right, box.bottom + band),
        "top": db.Box(box.left, box.top - band, box.right, box.top),
        "left": db.Box(box.left, box.bottom, box.left + band, box.top),
        "right": db.Box(box.right - band, box.bottom, box.right, box.top),
    }[side]
    ends = [p.bbox() for p in (metal & db.Region(strip)).merged().each()]
    if len(ends) != 2:
        return None
    if side in ("bottom", "top"):
        first, second = sorted(ends, key=lambda b: b.left)
        return side, second.left - first.right
    first, second = sorted(ends, key=lambda b: b.bottom)
    return side, second.bottom - first.top


def check_rings(report, extraction, gap=None):
    """Every MOS gate lies in the hole of a closed tap ring, whose Activ and Metal1 are each one loop.

    A ring may be open only where the cell's name asks for its one gap.
    """
    region = extraction.regions
    gates = extraction.gate
    taps = region["Activ"].merged().not_interacting(region["GatPoly"] & region["Activ"])
    closed = db.Region()
    faults = []
    summary = []
    openings = []
    for tap in taps.each():
        if db.Region(tap).interacting(region["pSD"]).is_empty():
            kind = "ntap" if db.Region(tap).inside(region["NWell"]).count() else "n+ tap (no NWell)"
        else:
            kind = "ptap"
        where = f"{kind} ring at {tech.um(tap.bbox().left):g},{tech.um(tap.bbox().bottom):g} um"
        holes = tap.holes()
        if holes == 0:
            # a tap with no hole that spans gates is a ring left open
            inside = gates.inside(db.Region(tap.bbox()))
            if inside.is_empty():
                continue
            found = opening(tap, region["Metal1"])
            if found is None:
                faults.append(f"{where} is open (no hole) around {inside.count()} gates")
                continue
            side, width = found
            openings.append(found)
            text = f"{where} open on its {side} side by {width} nm of Metal1 around {inside.count()} gates"
            if gap and side == gap[0] and abs(width - gap[1]) <= GRID_NM and len(openings) == 1:
                summary.append(f"{text}, as asked")
            else:
                asked = f"{gap[0]} {gap[1]} nm" if gap else "none"
                faults.append(f"{text}; gap asked: {asked}")
            continue
        if holes > 1:
            faults.append(f"{where} has {holes} holes, not one loop")
            continue
        metal = (region["Metal1"] & db.Region(tap)).merged()
        metal_holes = [p.holes() for p in metal.each()]
        if metal_holes != [1]:
            faults.append(f"{where}: its Metal1 is {len(metal_holes)} pieces with {sum(metal_holes)} holes, "
                          "not one closed loop")
            continue
        hole = hole_region(tap, 0)
        closed += hole
        summary.append(f"closed {kind} ring around {gates.inside(hole).count()} gates")

    if gap and not openings:
        faults.append(f"no ring is open, though the name asks for a gap of {gap[1]} nm on the {gap[0]} side")
    outside = gates.not_inside(closed.merged())
    if not outside.is_empty():
        faults.append(f"{outside.count()} of {gates.count()} gates lie outside every closed tap ring")
    if faults:
        report.add("ring", FAIL, "; ".join(faults))
    elif not summary and gates.is_empty():
        report.add("ring", PASS, "no MOS gate and no tap ring in the cell")
    else:
        report.add("ring", PASS, "; ".join(summary))


def check_wells(report, extraction):
    """No n-channel gate over NWell, no p-channel gate outside it."""
    region = extraction.regions
    gates = extraction.gate
    p_gates = gates.interacting(region["pSD"])
    n_gates = gates.not_interacting(region["pSD"])
    n_in_well = n_gates.interacting(region["NWell"])
    p_outside = p_gates.not_inside(region["NWell"])
    counts = f"{n_gates.count()} n-channel and {p_gates.count()} p-channel gates"
    faults = []
    if not p_outside.is_empty():
        faults.append(f"{p_outside.count()} p-channel gates outside NWell")
    if not n_in_well.is_empty():
        if report.cell.startswith(ACCUMULATION_PREFIX) and not faults:
            report.add("well", EXCEPTION, f"{counts}; {n_in_well.count()} n-channel gates over NWell, "
                                          "the accumulation varactor's own device")
            return
        faults.append(f"{n_in_well.count()} n-channel gates over NWell")
    if faults:
        report.add("well", FAIL, f"{counts}; " + "; ".join(faults))
    else:
        report.add("well", PASS, f"{counts}; none over the wrong well")


def generator_record(name):
    """The record the generator keeps for a cell of this name, or None where no generator draws it."""
    from . import build, prims

    try:
        prims.generator_of(name).parse(name)
    except (ValueError, KeyError):
        return None
    _, _, record = build.layout_of(name)
    return record


def check_file(path, records=True):
    report = Report(path=str(path))
    try:
        layout, top = read_top(path)
    except Unreadable as error:
        report.add("read", FAIL, str(error))
        return report
    report.cell = top.name
    extraction = Extraction(layout, top)
    if extraction.gate.is_empty() and extraction.regions["MIM"].is_empty():
        report.add("devices", FAIL, "no MOS gate and no MIM unit found")
        return report

    if top.name == TILE:
        check_tile(report, extraction)
    else:
        groups = groups_of(top.name)
        record = generator_record(top.name) if records and groups else None
        check_centroids(report, extraction, groups, record)
    check_rings(report, extraction, asked_gap(top.name))
    check_wells(report, extraction)
    return report


TANK_NETS = ("OUTP", "OUTN")
BALANCE_TOLERANCE = 0.02

MIM_DEVICES = ("cap_cmim", "cap_rfcmim")

# the element letters an extracted netlist may hold; anything else marks a garbled file
ELEMENTS = set("CRLVDQMX")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)


def fold(name):
    return name.upper()


def spice_number(text):
    """A SPICE value such as 0.41914f, 4.1914e-16 or 5.2u; None for an expression or a word."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


@dataclass
class Element:
    line: int
    name: str
    nodes: list
    value: float = None
    model: str = ""
    params: dict = field(default_factory=dict)


@dataclass
class Circuit:
    name: str
    ports: list
    elements: list


def spice_lines(text):
    """Logical lines with their first line number: comments dropped, continuations joined."""
    logical = []
    for number, raw in enumerate(text.splitlines(), 1):
        # ngspice's inline comments; a $ inside a name, as in KLayout's $12, is kept
        line = re.split(r"\s(?:\$(?:\s|$)|;)", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not logical:
                raise Unreadable(f"line {number}: a continuation with nothing before it")
            logical[-1][1] += " " + line[1:].strip()
            continue
        logical.append([number, line])
    return logical


def parse_element(number, line):
    words = line.replace("=", " = ").split()
    params = {}
    while len(words) >= 3 and words[-2] == "=":
        params[words[-3].lower()] = words[-1]
        del words[-3:]
    if "=" in words:
        raise Unreadable(f"line {number}: cannot read its parameters: {line}")
    name, rest = words[0], words[1:]
    kind = name[0].upper()
    if kind not in ELEMENTS:
        raise Unreadable(f"line {number}: {name!r} is no element of an extracted netlist")

    if kind == "X":
        if len(rest) < 2:
            raise Unreadable(f"line {number}: subcircuit call {name} has no nodes or no subcircuit")
        return Element(number, name, rest[:-1], model=rest[-1].lower(), params=params)
    if kind in "CRLV":
        if len(rest) < 2:
            raise Unreadable(f"line {number}: {name} has fewer than two nodes")
        value = spice_number(rest[2]) if len(rest) > 2 else None
        if kind == "V" and value is None and len(rest) > 3 and rest[2].lower() == "dc":
            value = spice_number(rest[3])
        if kind in "CR" and value is None and kind.lower() in params:
            value = spice_number(params[kind.lower()])
        if kind == "C" and value is None:
            raise Unreadable(f"line {number}: capacitor {name} has no value that can be read: {line}")
        return Element(number, name, rest[:2], value=value, params=params)
    if len(rest) < 2:
        raise Unreadable(f"line {number}: {name} has fewer than two nodes")
    return Element(number, name, rest, params=params)


def read_netlist(path):
    """Subcircuits of a SPICE netlist by folded name; elements outside any go under the empty name."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"no such file {path}")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise Unreadable(f"cannot read {path}: {error}") from None

    circuits = {"": Circuit("", [], [])}
    current = circuits[""]
    for number, line in spice_lines(text):
        words = line.split()
        card = words[0].lower()
        if card == ".subckt":
            if current.name:
                raise Unreadable(f"line {number}: .subckt inside {current.name}, whose .ends is missing")
            if len(words) < 2:
                raise Unreadable(f"line {number}: .subckt without a name")
            ports = [w for w in words[2:] if "=" not in w]
            current = circuits[fold(words[1])] = Circuit(words[1], ports, [])
        elif card == ".ends":
            if not current.name:
                raise Unreadable(f"line {number}: .ends without a .subckt")
            current = circuits[""]
        elif card.startswith("."):
            continue
        else:
            current.elements.append(parse_element(number, line))
    if current.name:
        raise Unreadable(f"{path} ends inside subcircuit {current.name}: its .ends is missing")
    if not any(c.elements for c in circuits.values()):
        raise Unreadable(f"{path} holds no element")
    return circuits


def top_circuit(circuits, path):
    """The one subcircuit of a flat extraction, or the one named after the file."""
    defined = {key: c for key, c in circuits.items() if key}
    loose = circuits[""].elements
    if not defined:
        top = circuits[""]
    elif len(defined) == 1 and not loose:
        top = next(iter(defined.values()))
    elif fold(Path(path).stem) in defined:
        top = defined[fold(Path(path).stem)]
    else:
        raise Unreadable(f"{path} has {len(defined)} subcircuits and none is named {Path(path).stem}")
    nested = sorted({e.model for e in top.elements if e.name[0].upper() == "X" and fold(e.model) in defined})
    if nested:
        raise Unreadable(f"{top.name or path} calls {', '.join(nested)} from the same file; the check needs a flat "
                         "extraction")
    return top


class Nodes:
    """Nodes joined by a short, each group known by all its names."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def names(self, node):
        root = self.find(node)
        return {n for n in self.parent if self.find(n) == root}


def is_short(element):
    """A zero-ohm resistor or any voltage source: how Magic keeps shorted ports apart when told to."""
    kind = element.name[0].upper()
    return (kind == "R" and element.value == 0) or kind == "V"


def mim_capacitance_ff(element):
    width, length = (spice_number(element.params.get(key, "")) for key in ("w", "l"))
    if not width or not length:
        raise Unreadable(f"line {element.line}: {element.name} ({element.model}) has no w and l to size it by")
    width, length = width * 1e6, length * 1e6
    return mim.AREA_FF_UM2 * width * length + mim.PERIMETER_FF_UM * 2 * (width + length)


def multiplier(element):
    value = spice_number(element.params.get("m", "1"))
    if value is None or value <= 0:
        raise Unreadable(f"line {element.line}: {element.name} has a multiplier that cannot be read")
    return value


@dataclass
class NetCapacitance:
    name: str
    wiring_ff: float = 0.0
    mim_ff: float = 0.0
    mims: int = 0
    uncounted: int = 0
    found: bool = False

    @property
    def total_ff(self):
        return self.wiring_ff + self.mim_ff

    def text(self):
        parts = f"{self.wiring_ff:.3f} fF in capacitors"
        if self.mims:
            parts += f" + {self.mim_ff:.3f} fF in {self.mims} MIM device{'s' if self.mims > 1 else ''}"
        if self.uncounted:
            parts += f"; {self.uncounted} other devices not counted"
        return f"{self.name} {self.total_ff:.3f} fF ({parts})"


def tank_capacitance(circuit, nets):
    """Capacitance on each net, or the reason none can be given.

    Wiring: every C element with one terminal on the net, whatever the other. Kit MIM devices with a plate on it
    are sized from their w and l and kept apart from the wiring. Transistors, resistors and other devices are
    only counted, since their capacitance lies in their models.
    """
    nodes = Nodes()
    for port in circuit.ports:
        nodes.find(fold(port))
    for element in circuit.elements:
        for node in element.nodes:
            nodes.find(fold(node))
        if is_short(element):
            nodes.join(fold(element.nodes[0]), fold(element.nodes[1]))

    # KLayout names a net that carries several labels by all of them, joined by commas (by | in its SPICE)
    owners = {}
    for node in list(nodes.parent):
        for alias in re.split(r"[,|]", node.replace("\\", "")):
            owners.setdefault(alias, set()).add(nodes.find(node))

    roots = {}
    for net in nets:
        found = owners.get(fold(net), set())
        if len(found) > 1:
            return None, f"{net} names {len(found)} separate nodes"
        roots[net] = next(iter(found)) if found else None
    missing = [net for net in nets if roots[net] is None]
    if missing:
        return None, f"no net {' or '.join(missing)} in the netlist"
    first, second = nets
    if roots[first] == roots[second]:
        joined = sorted(nodes.names(roots[first]))
        shorts = [e.name for e in circuit.elements if is_short(e)
                  and nodes.find(fold(e.nodes[0])) == roots[first]]
        how = f" through {', '.join(shorts)}" if shorts else f" as one node ({', '.join(joined)})"
        return None, f"{first} and {second} are merged{how}"

    totals = {net: NetCapacitance(net) for net in nets}
    for element in circuit.elements:
        ends = [nodes.find(fold(n)) for n in element.nodes]
        on = [net for net in nets if roots[net] in ends]
        for net in on:
            totals[net].found = True
        kind = element.name[0].upper()
        plates = kind == "X" and element.model in MIM_DEVICES
        if not on or ((kind == "C" or plates) and ends[0] == ends[1]):
            continue

        # a MIM's third terminal, where it has one, is the substrate under it, not a plate
        for net in on:
            if kind == "C":
                totals[net].wiring_ff += element.value * multiplier(element) * 1e15
            elif plates and roots[net] in ends[:2]:
                totals[net].mim_ff += mim_capacitance_ff(element) * multiplier(element)
                totals[net].mims += 1
            elif not plates:
                totals[net].uncounted += 1
    return totals, ""


def balance(path, nets=TANK_NETS, tolerance=BALANCE_TOLERANCE):
    """Equal wiring capacitance on the two tank nets of an extracted netlist, within a share of their mean.

    The totals with the MIM devices are printed beside the verdict but do not decide it.
    """
    report = Report(path=str(path))
    nets = tuple(nets)
    try:
        circuit = top_circuit(read_netlist(path), path)
        report.cell = circuit.name or str(path)
        totals, reason = tank_capacitance(circuit, nets)
    except Unreadable as error:
        report.add("read", FAIL, str(error))
        return report
    if totals is None:
        report.add("balance", FAIL, reason)
        return report
    port_names = {fold(p) for p in circuit.ports}
    bare = [t for t in totals.values() if t.wiring_ff <= 0]
    if bare:
        texts = []
        for net in bare:
            if not net.found and fold(net.name) in port_names:
                texts.append(f"{net.name} is a port that no element touches, as Magic leaves a port it merged "
                             "into another")
            else:
                texts.append(f"{net.name} has no capacitance in its wiring")
        report.add("balance", FAIL, "; ".join(texts))
        return report

    # judge the wiring alone, because the MIMs' share would hide a routing imbalance
    first, second = (totals[net] for net in nets)
    apart = spread(first.wiring_ff, second.wiring_ff)
    verdict = (f"wiring {first.name} {first.wiring_ff:.3f} fF, {second.name} {second.wiring_ff:.3f} fF, apart by "
               f"{100 * apart:.4f} % of their mean")
    devices = (f"with devices {first.text()}, {second.text()}, apart by "
               f"{100 * spread(first.total_ff, second.total_ff):.4f} % of their mean")
    if apart > tolerance:
        report.add("balance", FAIL, f"{verdict}, more than {100 * tolerance:g} %; {devices}")
    else:
        report.add("balance", PASS, f"{verdict}, within {100 * tolerance:g} %; {devices}")
    return report


def spread(first, second):
    return abs(first - second) / ((first + second) / 2)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m opaltank.check",
                                     description="centroid, ring and well checks of primitive layouts; "
                                                 "wiring capacitance balance of the tank nets in extracted netlists")
    parser.add_argument("gds", nargs="*")
    parser.add_argument("--no-record", action="store_true", help="leave out the comparison with the generator's record")
    parser.add_argument("--balance", nargs="+", default=[], metavar="NETLIST",
                        help="extracted SPICE netlists whose two tank nets must carry equal wiring capacitance")
    parser.add_argument("--nets", nargs=2, default=list(TANK_NETS), metavar=("FIRST", "SECOND"),
                        help="the two tank nets (default: %(default)s)")
    args = parser.parse_args(argv)
    if not args.gds and not args.balance:
        parser.error("give GDS files, or netlists after --balance")
    if fold(args.nets[0]) == fold(args.nets[1]):
        parser.error(f"--nets names {args.nets[0]} twice")

    reports = []
    if args.gds:
        # the layer table is cached, so a kit gone missing since would go unnoticed without this
        try:
            tech.kit_root()
        except tech.KitError as error:
            print(f"CHECK FAIL: {error}")
            return 1
        reports += [check_file(path, records=not args.no_record) for path in args.gds]
    reports += [balance(path, args.nets) for path in args.balance]
    for report in reports:
        print("\n".join(report.lines()))
    failed = [r for r in reports if r.failed]
    unjudged = [r for r in reports if not r.failed and not r.judged]
    if failed:
        print(f"CHECK FAIL: {len(failed)} of {len(reports)} inputs failed: "
              + ", ".join(r.cell or r.path for r in failed))
        return 1
    if unjudged:
        print(f"CHECK NOT JUDGED: {len(unjudged)} of {len(reports)} inputs not fully judged: "
              + ", ".join(r.cell for r in unjudged))
        return 2
    print(f"CHECK PASS: {len(reports)} inputs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
