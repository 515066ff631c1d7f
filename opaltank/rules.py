import argparse
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import tech

LATCHUP_REACH_UM = 20.0
CIRCLE_SIDES = 256
DEFAULT_LIMIT = 20


class InputError(RuntimeError):
    pass


@dataclass(frozen=True)
class Spacing:
    rule: str
    layer: str
    space: float
    wider_than: float
    run_above: float
    inductor_exempt: bool = False

    def describe(self):
        return (f"space below {self.space:g} um beside a {self.layer} line wider than {self.wider_than:g} um "
                f"over a parallel run above {self.run_above:g} um")


# layout rules 5.16, 5.17 and 5.25
SPACINGS = (
    Spacing("M1.e", "Metal1", 0.22, 0.3, 1.0),
    Spacing("M1.f", "Metal1", 0.60, 10.0, 10.0),
    *(Spacing(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)),
    *(Spacing(f"M{n}.f", f"Metal{n}", 0.60, 10.0, 10.0) for n in range(2, 6)),
    Spacing("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, inductor_exempt=True),
)

EXEMPTION = ("TM2.bR is not applied to TopMetal2 inside the IND marker (the inductor's own turns), "
             "as in the kit's deck; every other rule here applies inside IND")


@dataclass(frozen=True)
class Marker:
    rule: str
    cell: str
    x: float
    y: float
    text: str

    def __str__(self):
        return f"{self.rule} in {self.cell} at ({self.x:.3f}, {self.y:.3f}) um: {self.text}"


@dataclass
class CellResult:
    path: str
    cell: str
    markers: list = field(default_factory=list)
    exempt: list = field(default_factory=list)
    n_plus: int = 0
    ties: int = 0

    @property
    def passed(self):
        return not self.markers


def load(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable ({str(error).splitlines()[0]})") from None
    tops = [cell for cell in layout.top_cells() if not cell.bbox().empty()]
    if not tops:
        raise InputError(f"{path}: empty, no cell holds a shape")
    return layout


def region(layout, cell, name):
    number, datatype = tech.layers()[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _markers(rule, cell, layout, pieces, text):
    found = []
    for polygon in pieces.merged().each():
        centre = polygon.bbox().center()
        found.append(Marker(rule, cell.name, centre.x * layout.dbu, centre.y * layout.dbu, text))
    return sorted(found, key=lambda m: (m.x, m.y))


def _disk(radius):
    # corners on the circle, so the polygon lies inside it and never grants reach the rule does not
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                       for k in range(CIRCLE_SIDES)])


def latchup_regions(layout, cell):
    """N+ active outside a well and the substrate ties (p+ active outside a well), as the kit's deck derives them."""
    # implants and wells
    active = region(layout, cell, "Activ")
    p_implant = region(layout, cell, "pSD")
    n_block = region(layout, cell, "nSD.block")
    outside_wells = db.Region(cell.bbox()) - region(layout, cell, "NWell") - region(layout, cell, "PWell.block")

    # diffusions outside wells
    n_plus = (active - (p_implant + n_block)) & outside_wells
    ties = (active & p_implant) & outside_wells
    return n_plus.merged(), ties.merged()


def beyond_reach(n_plus, ties, reach):
    """The parts of the N+ region farther than reach (dbu) from every tie."""
    if n_plus.is_empty():
        return db.Region()

    # chamfered sizing stays inside the true reach, so what it covers needs no closer look
    doubt = n_plus - ties.sized(reach, 0)
    if doubt.is_empty():
        return doubt

    # exact reach near doubtful parts
    near = ties.interacting(doubt.sized(reach + 1))
    return doubt - near.minkowski_sum(_disk(reach))


def latchup(layout, cell, reach_um=LATCHUP_REACH_UM):
    """LU.b markers: N+ active outside a well farther than the reach from every substrate tie."""
    n_plus, ties = latchup_regions(layout, cell)
    far = beyond_reach(n_plus, ties, int(round(reach_um / layout.dbu)))
    text = f"N+ active outside a well farther than {reach_um:g} um from a substrate tie (p+ active outside a well)"
    return _markers("LU.b", cell, layout, far, text)


def _wide_pairs(metal, wide_from, rule, dbu):
    half = int(round(rule.wider_than / 2 / dbu))
    wide = wide_from.sized(-half).sized(half)
    edges = metal.edges()

    # grow the wide part by 2 dbu so that its rounded off-axis sides still take the metal's own edges
    wide_edges = edges.inside_part(wide.sized(2))

    # edges, not polygons: a polygon check of the metal against its own wide part is shielded by the metal
    # itself and reports nothing, so the wide sides are checked against every metal edge they face
    pairs = wide_edges.separation_check(edges, int(round(rule.space / dbu)),
                                        min_projection=int(round(rule.run_above / dbu)) + 1)
    # one marker for each pair of facing edges
    found = {}
    for pair in pairs.each():
        box = pair.bbox()
        found[(box.left, box.bottom, box.right, box.top)] = pair
    return found


def _pair_markers(rule, cell, layout, pairs, text):
    found = []
    for pair in pairs.values():
        centre = pair.bbox().center()
        found.append(Marker(rule, cell.name, centre.x * layout.dbu, centre.y * layout.dbu,
                            f"{text}; measured {pair.distance() * layout.dbu:.3f} um"))
    return sorted(found, key=lambda m: (m.x, m.y))


def wide_spacing(layout, cell, rule):
    """One wide-line spacing rule; returns the violations and the markers exempt inside IND."""
    metal = region(layout, cell, rule.layer).merged()
    if metal.is_empty():
        return [], []

    inductor = region(layout, cell, "IND") if rule.inductor_exempt else db.Region()
    if inductor.is_empty():
        found = _wide_pairs(metal, metal, rule, layout.dbu)
        return _pair_markers(rule.rule, cell, layout, found, rule.describe()), []

    # with and without the inductor's turns
    found = _wide_pairs(metal, metal - inductor, rule, layout.dbu)
    unexempt = _wide_pairs(metal, metal, rule, layout.dbu)
    exempt = {key: pair for key, pair in unexempt.items() if key not in found}
    return (_pair_markers(rule.rule, cell, layout, found, rule.describe()),
            _pair_markers(rule.rule, cell, layout, exempt, "between the inductor's turns inside IND"))


def check_cell(layout, cell, path=""):
    n_plus, ties = latchup_regions(layout, cell)
    result = CellResult(path=str(path), cell=cell.name, n_plus=n_plus.count(), ties=ties.count())
    result.markers += latchup(layout, cell)
    for rule in SPACINGS:
        found, exempt = wide_spacing(layout, cell, rule)
        result.markers += found
        result.exempt += exempt
    return result


def check_file(path):
    layout = load(path)
    return [check_cell(layout, cell, path) for cell in layout.top_cells() if not cell.bbox().empty()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m opaltank.rules",
                                     description="LU.b and the wide-line spacings of the kit, on GDS files")
    parser.add_argument("gds", nargs="+", help="GDS files; every top cell is checked")
    parser.add_argument("--limit", type=int, default=DEFAULT_LIMIT, help="markers printed per cell")
    args = parser.parse_args(argv)

    # kit layers first
    started = time.monotonic()
    try:
        tech.layers()
    except tech.KitError as error:
        print(f"ERROR {error}")
        return 2
    print(f"rules: {EXEMPTION}")
    cells = failed = unreadable = 0
    for path in args.gds:
        # each file's top cells
        try:
            results = check_file(path)
        except InputError as error:
            print(f"ERROR {error}")
            unreadable += 1
            continue

        # verdict and markers per cell
        for result in results:
            cells += 1
            verdict = "PASS" if result.passed else "FAIL"
            print(f"{verdict} {result.cell} ({path}): {len(result.markers)} markers, "
                  f"{result.n_plus} N+ areas outside wells, {result.ties} substrate ties")
            for marker in result.markers[:args.limit]:
                print(f"  {marker}")
            if len(result.markers) > args.limit:
                print(f"  ... {len(result.markers) - args.limit} more")
            for marker in result.exempt:
                print(f"  exempt {marker}")
            failed += not result.passed

    elapsed = time.monotonic() - started
    print(f"rules: {cells} cells, {failed} failed, {unreadable} files unreadable, {elapsed:.2f} s")
    if unreadable:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
