"""Lumped model of the kit's whole inductor2 cell, as an ngspice subcircuit.

Geometry is given as the PCell takes it (turns, and width, spacing and inner
diameter in um). Element values are in SI units. Every function raises
ValueError on a geometry that is missing, not finite or past the kit's limits.
The tile's leads from the cell's ports to the tank's taps may be added in
series with LA and LB (TileLeads).
"""

import argparse
import math
import numbers
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy.optimize import least_squares

from .. import pcells, sizing, spice, tech

UM = 1e-6
EPSILON_0 = 8.8541878128e-12
MU_0 = sizing.MU_0
FREQUENCY = 5e9
TNOM = 27.0

# SG13G2 Process Specification Rev. 1.2, section 2.13 (RSTM2 and RSTM1 in ohm/sq, TC1RSTM2
# and TC1RSTM1 in 1/K, RSBLK of 50 ohm cm in ohm m)
SHEET_RESISTANCE = {"bcs": 0.0075, "typical": 0.011, "wcs": 0.0145}
TM2_TC1 = 3.8e-3
TM1_SHEET_RESISTANCE = {"bcs": 0.015, "typical": 0.018, "wcs": 0.021}
TM1_TC1 = 3.7e-3
SUBSTRATE_RESISTIVITY = 0.50

# SG13G2 Process Specification Rev. 1.2, section 2.14 (RTV2 in ohm per cut). The vias get no
# temperature coefficient because the process specification gives none.
TV2_RESISTANCE = {"bcs": 0.5, "typical": 1.1, "wcs": 2.2}

# SG13G2 Process Specification Rev. 1.2, section 2.16: TTM2, TTM1, and under TopMetal2 TSTI,
# TILD0, TMET1, four ILD and metal pairs up to Metal5, TILDTM1, TTM1 and TILTM2
TM2_THICKNESS = 3.0e-6
TM1_THICKNESS = 2.0e-6
TM2_HEIGHT = 1e-9 * (400 + 640 + 420 + 4 * (540 + 490) + 850 + 2000 + 2800)
TM1_HEIGHT = 1e-9 * (400 + 640 + 420 + 4 * (540 + 490) + 850)

# SG13G2 Process Specification Rev. 1.2, section 1.1, fig. 1.1.1
OXIDE_PERMITTIVITY = 4.1
SILICON_PERMITTIVITY = 11.9

CORNERS = ("bcs", "typical", "wcs")
CORNER_PROCESS = {"bcs": "ff", "typical": "tt", "wcs": "ss"}

# pcell geometry
PCELL_GRID = 0.005
TURN_STEP = 0.01
LIMIT_TOLERANCE = 1e-6
OCTAGON = 8 * math.tan(math.pi / 8)

# more than half the 1.06 um gap between the PCell's TopVia2 cuts, so that sizing joins one array
VIA_ARRAY_MARGIN = 0.6

# filament mesh of one turn's cross-section
WIDTH_CELLS = 24
THICKNESS_CELLS = 10

FIT_FREQUENCIES = np.geomspace(0.5e9, 15e9, 16)


def _whole(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    if not math.isfinite(value) or not float(value).is_integer():
        raise ValueError(f"{name} must be a whole number, got {value}")
    if value < 1:
        raise ValueError(f"{name} must be at least 1, got {value}")
    return int(value)


def _length(name, value, minimum, limit="the inductor2 limit"):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a length in um, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    if value < minimum - LIMIT_TOLERANCE:
        raise ValueError(f"{name} of {value:g} um is below {limit} of {minimum:g} um")
    return value


def _grid_fix(value):
    return math.floor(value / PCELL_GRID + 1e-3) * PCELL_GRID


def pcell_min_diameter(turns, width, spacing):
    """Smallest inner diameter in um that the PCell draws as given, after inductor_minD of the kit's PCell code."""
    root2 = math.sqrt(2)
    if turns == 1:
        return _grid_fix((spacing + 2 * width) * (1 + root2) / 2 + 0.02) * 2
    cross = _grid_fix(width / root2 + spacing / 2) + _grid_fix(spacing * 0.4143)
    if turns == 2:
        return _grid_fix((cross + 0.02 + width) * 2 * (1 + root2) + 0.01)
    return _grid_fix((cross * 2 + 2 * spacing + 4 * width) * (1 + root2))


@dataclass(frozen=True)
class Geometry:
    """An inductor2 spiral: turns (nr_r), and width, spacing and inner diameter in um."""

    turns: int
    width: float
    spacing: float
    diameter: float

    def __post_init__(self):
        object.__setattr__(self, "turns", _whole("turns", self.turns))
        limits = (
            ("width", sizing.INDUCTOR2_MIN_WIDTH),
            ("spacing", sizing.INDUCTOR2_MIN_SPACING),
            ("diameter", sizing.INDUCTOR2_MIN_DIAMETER),
        )
        for name, minimum in limits:
            object.__setattr__(self, name, _length(name, getattr(self, name), round(minimum / UM, 6)))

        # the PCell enlarges a smaller diameter without a word, so the model would describe another spiral
        smallest = pcell_min_diameter(self.turns, self.width, self.spacing)
        if self.diameter < smallest - LIMIT_TOLERANCE:
            raise ValueError(
                f"diameter of {self.diameter:g} um is below {smallest:g} um, the least the PCell draws "
                f"for {self.turns} turns of {self.width:g} um at {self.spacing:g} um spacing"
            )

    @property
    def band(self):
        """Width of the winding in um, from the inner edge of the first turn to the outer edge of the last."""
        return self.turns * self.width + (self.turns - 1) * (self.spacing + TURN_STEP)

    @property
    def parameters(self):
        return f"w={self.width:g}u s={self.spacing:g}u d={self.diameter:g}u nr_r={self.turns}"

    def in_metres(self):
        return self.turns, self.width * UM, self.spacing * UM, self.diameter * UM


def path_length(turns, width, spacing, diameter):
    """Length in um of the centre line of the octagonal turns."""
    geometry = Geometry(turns, width, spacing, diameter)
    pitch = geometry.width + geometry.spacing + TURN_STEP
    flats = [geometry.diameter + geometry.width + 2 * k * pitch for k in range(geometry.turns)]
    return OCTAGON * sum(flats)


@dataclass(frozen=True)
class Metal:
    sheet_resistance: dict
    tc1: float
    thickness: float
    parameter: str
    height: float


METALS = {
    "TopMetal1": Metal(TM1_SHEET_RESISTANCE, TM1_TC1, TM1_THICKNESS, "tm1_rsheet_ohm", TM1_HEIGHT),
    "TopMetal2": Metal(SHEET_RESISTANCE, TM2_TC1, TM2_THICKNESS, "tm2_rsheet_ohm", TM2_HEIGHT),
}


@dataclass(frozen=True)
class Lead:
    """A strip in series with the turns, with its metal, its squares and the cuts of each TopVia2 array on it."""

    metal: str
    squares: float
    arrays: tuple

    @property
    def via_count(self):
        """Cuts of one array with the resistance of all the strip's arrays in series."""
        if not self.arrays:
            return math.inf
        return 1 / sum(1 / cuts for cuts in self.arrays)


@dataclass(frozen=True)
class Leads:
    """Port leads (LA, LB) and underpasses of an inductor2 cell, as the kit's PCell draws them."""

    ports: tuple
    underpasses: tuple

    @property
    def underpass_squares(self):
        return sum(lead.squares for lead in self.underpasses)

    @property
    def cuts(self):
        return sum(sum(lead.arrays) for lead in self.ports + self.underpasses)


def _polygons(region):
    return [db.Polygon(polygon) for polygon in region.each()]


def _lead(layout, polygon, metal, arrays, width):
    strip = db.Region(polygon)
    cuts = tuple(sorted(array.count() for array in arrays if strip.interacting(array).count()))

    # The current leaves a strip over the square that lands on a via array, or on the turn for a
    # TopMetal2 lead, so half a square is taken off for every landing.
    landings = 1 if metal == "TopMetal2" else len(cuts)
    area = polygon.area() * layout.dbu**2
    return Lead(metal, area / width**2 - landings / 2, cuts)


@lru_cache(maxsize=64)
def measure_leads(geometry):
    """Port leads and underpasses of the PCell drawn for a geometry, measured on its metal and TopVia2 cuts."""
    layout = pcells.new_layout()
    cell = pcells.device(layout, "inductor2", w=geometry.width, s=geometry.spacing, d=geometry.diameter,
                         nr_r=geometry.turns)
    name = f"inductor2 {geometry.parameters}"

    # via arrays
    cuts = pcells.shapes_on(layout, cell, "TopVia2")
    margin = round(VIA_ARRAY_MARGIN / layout.dbu)
    arrays = [cuts.inside(db.Region(outline)) for outline in _polygons(cuts.sized(margin).merged())]

    # port leads, LA at the left
    ports = []
    for metal in METALS:
        metal_region = pcells.shapes_on(layout, cell, metal)
        pins = _polygons(pcells.shapes_on(layout, cell, f"{metal}.pin"))
        for pin in sorted(pins, key=lambda polygon: polygon.bbox().center().x):
            box = pin.bbox()
            band = metal_region & db.Region(db.Box(box.left, box.bottom, box.right, cell.bbox().top))
            strip = _polygons(band.interacting(db.Region(pin)))
            if len(strip) != 1:
                raise tech.KitError(f"the {metal} pin at {box} of {name} has no single strip")
            ports.append(_lead(layout, strip[0], metal, arrays, geometry.width))
    if len(ports) != 2:
        raise tech.KitError(f"{name} has {len(ports)} pins instead of LA and LB")

    # underpasses
    pins = pcells.shapes_on(layout, cell, "TopMetal1.pin")
    underpasses = pcells.shapes_on(layout, cell, "TopMetal1").not_interacting(pins)
    result = Leads(
        tuple(ports),
        tuple(_lead(layout, polygon, "TopMetal1", arrays, geometry.width) for polygon in _polygons(underpasses)),
    )
    if result.cuts != cuts.count():
        raise tech.KitError(f"{cuts.count() - result.cuts} TopVia2 cuts of {name} land on no lead or underpass")
    return result


def strip_inductance(length, width, thickness):
    """Partial self-inductance in H of a straight rectangular bar, with its sizes in m."""
    # Grover and Ruehli: L = 2e-7 l (ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l)
    girth = width + thickness
    return 2e-7 * length * (math.log(2 * length / girth) + 0.5 + 0.2235 * girth / length)


def skin_depth(sheet_resistance, frequency):
    """Skin depth in m of TopMetal2, with the resistivity taken as sheet resistance times thickness."""
    resistivity = sheet_resistance * TM2_THICKNESS
    return math.sqrt(resistivity / (math.pi * frequency * MU_0))


def _graded(length, cells):
    edges = length / 2 * (1 - np.cos(np.pi * np.arange(cells + 1) / cells))
    return (edges[1:] + edges[:-1]) / 2, np.diff(edges)


@lru_cache(maxsize=512)
def _filaments(currents, width, pitch, thickness, resistivity, frequency):
    """AC over DC resistance of equal strips side by side at a pitch in m, each carrying its given current."""
    strips = len(currents)
    centre_x, size_x = _graded(width * UM, WIDTH_CELLS)
    centre_y, size_y = _graded(thickness, THICKNESS_CELLS)
    lower = slice(0, THICKNESS_CELLS // 2)
    x, y = (a.ravel() for a in np.meshgrid(centre_x, centre_y[lower], indexing="ij"))
    dx, dy = (a.ravel() for a in np.meshgrid(size_x, size_y[lower], indexing="ij"))
    x = np.concatenate([x + k * pitch for k in range(strips)])
    y, dx, dy = (np.tile(a, strips) for a in (y, dx, dy))
    owner = np.repeat(np.arange(strips), x.size // strips)

    # only the lower half of each strip is solved; the upper half carries the mirror image
    # of its current, so every filament also sees its mirror at thickness - y
    # self terms use the rectangle's geometric mean distance, 0.2235 (a + b)
    across = x[:, None] - x[None, :]
    distance = np.hypot(across, y[:, None] - y[None, :])
    np.fill_diagonal(distance, 0.2235 * (dx + dy))
    mirror = np.hypot(across, y[:, None] + y[None, :] - thickness)
    impedance = -1j * frequency * MU_0 * np.log(distance * mirror)
    impedance[np.diag_indices_from(impedance)] += resistivity / (dx * dy)

    incidence = np.zeros((x.size, strips))
    incidence[np.arange(x.size), owner] = 1.0
    admittance = 2 * incidence.T @ np.linalg.solve(impedance, incidence)
    current = np.array(currents, dtype=float)
    voltage = np.linalg.solve(admittance, current)
    return float((voltage * current).real.sum() / (strips * resistivity / (width * UM * thickness)))


def _crowding(turns, width, spacing, resistivity, frequency):
    """AC over DC resistance of `turns` TopMetal2 strips side by side, carrying one current in series."""
    pitch = (width + spacing + TURN_STEP) * UM
    return _filaments((1.0,) * turns, width, pitch, TM2_THICKNESS, resistivity, frequency)


def crowding_factors(turns, width, spacing, sheet_resistance, frequency):
    """Skin and proximity factors of the turns' resistance at a frequency.

    Both come from the 2-D filament solution of the winding's cross-section, in
    which the current is free to crowd to both faces and both edges of every
    turn. The skin factor is that of one turn alone, and the proximity factor is
    the ratio of all turns side by side to one turn alone.
    """
    # Skin and proximity effects are solved, not taken from closed forms, by the partial-inductance
    # filament method (Weeks et al., Resistive and inductive skin effect in rectangular conductors,
    # IBM Journal of Research and Development, 1979). At 5 GHz with 8 um turns the low-frequency
    # expansion of Kuhn and Ibrahim (Analysis of current crowding effects in multiturn spiral
    # inductors, IEEE Transactions on Microwave Theory and Techniques, 2001) gives more than
    # 6 times R_dc, and a one-dimensional slab formula misses the crowding at the strip's edges.
    resistivity = sheet_resistance * TM2_THICKNESS
    alone = _crowding(1, width, spacing, resistivity, frequency)
    together = _crowding(turns, width, spacing, resistivity, frequency)
    return alone, together / alone


def _rise(ratio):
    return ratio**2 / (1 + ratio**2)


@lru_cache(maxsize=64)
def _ladder_fit(turns, width, spacing):
    """(excess resistance over R_dc, corner frequency) of the ladder's two parallel R-L branches."""
    resistivity = SHEET_RESISTANCE["typical"] * TM2_THICKNESS
    target = np.array([_crowding(turns, width, spacing, resistivity, f) for f in FIT_FREQUENCIES])
    return _fit_branches(target, width)


def _fit_branches(target, width):
    def error(logs):
        first, first_pole, second, second_pole = np.exp(logs)
        model = 1 + first * _rise(FIT_FREQUENCIES / first_pole) + second * _rise(FIT_FREQUENCIES / second_pole)
        return model / target - 1

    # crowding sets in at a frequency that goes as 1 / w^2
    scale = (8.0 / width) ** 2
    start = np.log([0.3, 2.5e9 * scale, 1.8, 15e9 * scale])
    fit = least_squares(error, start, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    first, first_pole, second, second_pole = np.exp(fit.x)
    return (float(first), float(first_pole)), (float(second), float(second_pole))


def oxide_capacitance(turns, width, spacing, diameter):
    """Capacitance in F from the spiral to the substrate surface, counted once for the whole spiral."""
    geometry = Geometry(turns, width, spacing, diameter)
    area = path_length(turns, width, spacing, diameter) * geometry.width * UM**2

    # fringe as the sidewalls of the winding's inner and outer edges; the edges facing
    # a neighbouring turn across the gap are left out
    outline = OCTAGON * (2 * geometry.diameter + 2 * geometry.band) * UM
    return OXIDE_PERMITTIVITY * EPSILON_0 * (area + outline * TM2_THICKNESS) / TM2_HEIGHT


def substrate_branch(turns, width, spacing, diameter):
    """(Rsub in ohm, Csub in F) of the substrate under the whole spiral, to a distant ground."""
    geometry = Geometry(turns, width, spacing, diameter)

    # The winding is taken as a thin ring on a half space: the capacitance of a thin torus,
    # 4 pi^2 eps R / ln(8 R / a) (Smythe, Static and Dynamic Electricity), with a = W / 4 for a
    # flat band (Balanis, Antenna Theory), halved. Rsub follows from Rsub Csub = rho eps.
    # Rsub has no temperature coefficient because the process specification gives none.
    radius = OCTAGON * (geometry.diameter + geometry.band) / (2 * math.pi) * UM
    shape = math.log(32 * radius / (geometry.band * UM))
    c_sub = 2 * math.pi**2 * SILICON_PERMITTIVITY * EPSILON_0 * radius / shape
    r_sub = SUBSTRATE_RESISTIVITY * SILICON_PERMITTIVITY * EPSILON_0 / c_sub
    return r_sub, c_sub


@dataclass(frozen=True)
class Elements:
    """Element values at the typical sheet resistance and 27 C, in H, ohm and F.

    inductance, squares, r_dc, r_ac and the ladder belong to the TopMetal2 turns.
    The port leads, underpasses and via arrays are in leads, and the partial
    self-inductance of each port lead (LA, LB) in lead_inductances.
    """

    geometry: Geometry
    inductance: float
    wheeler: float
    current_sheet: float
    squares: float
    r_dc: float
    r_ac: float
    skin_factor: float
    proximity_factor: float
    series_inductance: float
    branches: tuple
    leads: Leads
    lead_inductances: tuple
    c_ox: float
    r_sub: float
    c_sub: float

    @property
    def lead_inductance(self):
        return sum(self.lead_inductances)

    @property
    def total_inductance(self):
        return self.inductance + self.lead_inductance

    @property
    def lead_r_dc(self):
        return lead_resistance(self)

    @property
    def total_r_dc(self):
        return self.r_dc + self.lead_r_dc


def element_values(turns, width, spacing, diameter):
    """Element values of the lumped model of one inductor2 geometry.

    L is the mean of the modified Wheeler and current-sheet formulas, taken as the
    inductance of the turns at 5 GHz. R_dc of the turns is the typical sheet
    resistance times the squares of the drawn path, and R_ac is R_dc times the
    skin and proximity factors at 5 GHz. The turns are R_dc and L1 in series with
    two parallel R-L branches, fitted to the filament solution from 0.5 to 15 GHz,
    so that they give exactly R_dc at DC, R_ac within 2 % at 5 GHz and exactly L at
    5 GHz. The port leads, underpasses and TopVia2 arrays are measured on the
    kit's PCell and add their DC resistance at every frequency, and the port leads
    add their own inductance.
    """
    geometry = Geometry(turns, width, spacing, diameter)
    n, w, s, d = geometry.turns, geometry.width, geometry.spacing, geometry.diameter
    wheeler = sizing.wheeler_inductance(*geometry.in_metres())
    current_sheet = sizing.current_sheet_inductance(*geometry.in_metres())
    inductance = (wheeler + current_sheet) / 2

    # The octagons run through both crossings of the winding, and one of them is the TopMetal1
    # underpass, so the underpass squares are taken off the turns.
    leads = measure_leads(geometry)
    rsheet = SHEET_RESISTANCE["typical"]
    squares = path_length(n, w, s, d) / w - leads.underpass_squares
    r_dc = squares * rsheet
    skin, proximity = crowding_factors(n, w, s, rsheet, FREQUENCY)

    omega = 2 * math.pi * FREQUENCY
    branches = []
    series_inductance = inductance
    for excess, pole in _ladder_fit(n, w, s):
        resistance = excess * r_dc
        branch_inductance = resistance / (2 * math.pi * pole)
        branches.append((resistance, branch_inductance))
        series_inductance -= branch_inductance / (1 + (omega * branch_inductance / resistance) ** 2)
    if series_inductance <= 0:
        raise ValueError(f"the ladder fit left no series inductance for {geometry}")

    lead_inductances = tuple(
        strip_inductance(lead.squares * w * UM, w * UM, METALS[lead.metal].thickness) for lead in leads.ports
    )
    r_sub, c_sub = substrate_branch(n, w, s, d)
    return Elements(
        geometry=geometry,
        inductance=inductance,
        wheeler=wheeler,
        current_sheet=current_sheet,
        squares=squares,
        r_dc=r_dc,
        r_ac=r_dc * skin * proximity,
        skin_factor=skin,
        proximity_factor=proximity,
        series_inductance=series_inductance,
        branches=tuple(branches),
        leads=leads,
        lead_inductances=lead_inductances,
        c_ox=oxide_capacitance(n, w, s, d),
        r_sub=r_sub,
        c_sub=c_sub,
    )


# the tile's leads

def mutual_inductance(length, distance):
    """Mutual inductance in H of two parallel bars of equal length side by side, with sizes in m."""
    # Grover: M = 2e-7 l (ln(l / d + sqrt(1 + l^2 / d^2)) - sqrt(1 + d^2 / l^2) + d / l)
    ratio = length / distance
    return 2e-7 * length * (math.log(ratio + math.sqrt(1 + ratio**2)) - math.sqrt(1 + 1 / ratio**2) + 1 / ratio)


def strip_distance(width, pitch):
    """Geometric mean distance in m of two equal thin strips side by side, width and centre pitch in m."""
    # Grover: ln g = ((p/w + 1)^2 ln(p + w) + (p/w - 1)^2 ln(p - w)) / 2 - (p/w)^2 ln p - 3/2
    ratio = pitch / width
    log_g = ((ratio + 1) ** 2 * math.log(pitch + width) + (ratio - 1) ** 2 * math.log(pitch - width)) / 2
    return math.exp(log_g - ratio**2 * math.log(pitch) - 1.5)


@dataclass(frozen=True)
class TileLeads:
    """The tile's leads: two parallel strips of one metal from LA and LB to the tank's taps, in um.

    length is each strip's length from the coil's port to the capacitance-weighted
    centre of the taps; 0 leaves the leads out of the model.
    """

    metal: str
    width: float
    spacing: float
    length: float

    def __post_init__(self):
        if not isinstance(self.metal, str) or self.metal not in METALS:
            raise ValueError(f"lead metal must be one of {', '.join(METALS)}, got {self.metal!r}")
        rules = tech.metal_rules(self.metal)
        widest = tech.rules()["Slt_c"]
        rule = {"TopMetal1": "TM1", "TopMetal2": "TM2"}[self.metal]
        object.__setattr__(self, "width", _length("lead width", self.width, rules["width"] / 1000, f"{rule}.a"))
        object.__setattr__(self, "spacing", _length("lead spacing", self.spacing, rules["space"] / 1000,
                                                    f"{rule}.b"))
        object.__setattr__(self, "length", _length("lead length", self.length, -math.inf))
        if self.length < 0:
            raise ValueError(f"lead length of {self.length:g} um must not be negative")
        if self.width > widest + LIMIT_TOLERANCE:
            raise ValueError(f"lead width of {self.width:g} um is over the {widest:g} um that Slt.c allows "
                             "without slits")

        # the bar and wire formulas below hold for strips longer than they are wide
        if 0 < self.length < self.width:
            raise ValueError(f"lead length of {self.length:g} um must be 0 or at least the width, "
                             f"{self.width:g} um")

    @property
    def present(self):
        return self.length > 0

    def arguments(self):
        return (f"--lead-metal {self.metal} --lead-width {self.width:g} --lead-spacing {self.spacing:g} "
                f"--lead-length {self.length:g}")


@dataclass(frozen=True)
class TileLeadElements:
    """Element values of one lead at the typical sheet resistance and 27 C, in H, ohm and F.

    The two leads carry opposite currents, so each has its self-inductance less
    the mutual inductance. The resistance is R_dc in series with two parallel R-L
    branches fitted to the filament solution of the pair, as the turns' ladder is.
    """

    leads: TileLeads
    squares: float
    self_inductance: float
    mutual_inductance: float
    series_inductance: float
    r_dc: float
    r_ac: float
    crowding: float
    branches: tuple
    c_ox: float
    r_sub: float
    c_sub: float

    @property
    def inductance(self):
        return self.self_inductance - self.mutual_inductance


@lru_cache(maxsize=64)
def _lead_ladder_fit(metal, width, spacing):
    metal = METALS[metal]
    resistivity = metal.sheet_resistance["typical"] * metal.thickness
    pitch = (width + spacing) * UM
    target = np.array([_filaments((1.0, -1.0), width, pitch, metal.thickness, resistivity, f)
                       for f in FIT_FREQUENCIES])
    return _fit_branches(target, width)


def tile_lead_elements(leads):
    """Element values of each of the tile's two leads, or None when their length is 0."""
    if not leads.present:
        return None
    metal = METALS[leads.metal]
    length, width, pitch = leads.length * UM, leads.width * UM, (leads.width + leads.spacing) * UM
    self_inductance = strip_inductance(length, width, metal.thickness)
    mutual = mutual_inductance(length, strip_distance(width, pitch))

    sheet = metal.sheet_resistance["typical"]
    squares = leads.length / leads.width
    r_dc = squares * sheet
    crowding = _filaments((1.0, -1.0), leads.width, pitch, metal.thickness, sheet * metal.thickness, FREQUENCY)

    omega = 2 * math.pi * FREQUENCY
    branches = []
    series_inductance = self_inductance - mutual
    for excess, pole in _lead_ladder_fit(leads.metal, leads.width, leads.spacing):
        resistance = excess * r_dc
        branch_inductance = resistance / (2 * math.pi * pole)
        branches.append((resistance, branch_inductance))
        series_inductance -= branch_inductance / (1 + (omega * branch_inductance / resistance) ** 2)
    if series_inductance <= 0:
        raise ValueError(f"the ladder fit left no series inductance for {leads}")

    # oxide under the strip and its outer sidewall; the inner sidewall faces the other lead
    c_ox = OXIDE_PERMITTIVITY * EPSILON_0 * (length * width + length * metal.thickness) / metal.height

    # The strip is taken as a thin wire on a half space: 2 pi eps l / (ln(2 l / a) - 1), with
    # a = W / 4 for a flat band, halved, as substrate_branch takes the winding.
    c_sub = math.pi * SILICON_PERMITTIVITY * EPSILON_0 * length / (math.log(8 * length / width) - 1)
    r_sub = SUBSTRATE_RESISTIVITY * SILICON_PERMITTIVITY * EPSILON_0 / c_sub
    return TileLeadElements(
        leads=leads,
        squares=squares,
        self_inductance=self_inductance,
        mutual_inductance=mutual,
        series_inductance=series_inductance,
        r_dc=r_dc,
        r_ac=r_dc * crowding,
        crowding=crowding,
        branches=tuple(branches),
        c_ox=c_ox,
        r_sub=r_sub,
        c_sub=c_sub,
    )


# corners and temperature

def corner_position(sheet_resistance):
    """Place of a TopMetal2 sheet resistance among the corners, -1 at bcs, 0 at typical and 1 at wcs."""
    typical = SHEET_RESISTANCE["typical"]
    if sheet_resistance < typical:
        return (sheet_resistance - typical) / (typical - SHEET_RESISTANCE["bcs"])
    return (sheet_resistance - typical) / (SHEET_RESISTANCE["wcs"] - typical)


def at_corner(table, position):
    """Value of a bcs, typical and wcs table at a corner position, linear on each side of typical."""
    typical = table["typical"]
    if position < 0:
        return typical + (typical - table["bcs"]) * position
    return typical + (table["wcs"] - typical) * position


def _metal_scale(sheet_resistance, temperature):
    # Every metal resistance, the ladder's too, scales with the sheet resistance and tc1 while the
    # inductors stay fixed. Crowding depends on frequency over resistivity alone, so the ladder's
    # skin and proximity factors follow the corner and the temperature as the filament solution does.
    return sheet_resistance / SHEET_RESISTANCE["typical"] * (1 + TM2_TC1 * (temperature - TNOM))


def strip_resistance(lead, sheet_resistance=SHEET_RESISTANCE["typical"], temperature=TNOM):
    """Resistance in ohm of one lead or underpass with its via arrays, as the netlist scales it."""
    position = corner_position(sheet_resistance)
    metal = METALS[lead.metal]
    resistance = lead.squares * at_corner(metal.sheet_resistance, position) * (1 + metal.tc1 * (temperature - TNOM))
    if lead.arrays:
        resistance += at_corner(TV2_RESISTANCE, position) / lead.via_count
    return resistance


def lead_resistance(elements, sheet_resistance=SHEET_RESISTANCE["typical"], temperature=TNOM):
    """Resistance in ohm of the port leads, underpasses and via arrays together."""
    strips = elements.leads.ports + elements.leads.underpasses
    return sum(strip_resistance(lead, sheet_resistance, temperature) for lead in strips)


def turn_impedance(elements, frequency, sheet_resistance=SHEET_RESISTANCE["typical"], temperature=TNOM):
    """Impedance in ohm of the turns' ladder alone, as the netlist scales it."""
    scale = _metal_scale(sheet_resistance, temperature)
    omega = 2 * math.pi * frequency
    impedance = elements.r_dc * scale + 1j * omega * elements.series_inductance
    for resistance, inductance in elements.branches:
        resistance *= scale
        impedance += resistance * 1j * omega * inductance / (resistance + 1j * omega * inductance)
    return impedance


def series_impedance(elements, frequency, sheet_resistance=SHEET_RESISTANCE["typical"], temperature=TNOM):
    """Impedance in ohm of the model's whole series path, from LA to LB, as the netlist scales it."""
    leads = lead_resistance(elements, sheet_resistance, temperature)
    leads += 2j * math.pi * frequency * elements.lead_inductance
    return turn_impedance(elements, frequency, sheet_resistance, temperature) + leads


def tile_lead_impedance(elements, frequency, sheet_resistance=SHEET_RESISTANCE["typical"], temperature=TNOM):
    """Impedance in ohm of one of the tile's leads, net of the other's coupling, as the netlist scales it."""
    metal = METALS[elements.leads.metal]
    typical = metal.sheet_resistance["typical"]
    sheet = at_corner(metal.sheet_resistance, corner_position(sheet_resistance))
    scale = sheet / typical * (1 + metal.tc1 * (temperature - TNOM))
    omega = 2 * math.pi * frequency
    impedance = elements.r_dc * scale + 1j * omega * elements.series_inductance
    for resistance, inductance in elements.branches:
        resistance *= scale
        impedance += resistance * 1j * omega * inductance / (resistance + 1j * omega * inductance)
    return impedance


# library file

def command(geometry, out, leads=None):
    text = (f"python3 -m opaltank.models.inductor --turns {geometry.turns} --width {geometry.width:g} "
            f"--spacing {geometry.spacing:g} --diameter {geometry.diameter:g}")
    if leads is not None and leads.present:
        text += f" {leads.arguments()}"
    return f"{text} --out {out}"


def _interpolation(table, position="corner_position"):
    typical = table["typical"]
    below, above = typical - table["bcs"], table["wcs"] - typical
    if math.isclose(below, above):
        return f"{{{typical:g}+{above:g}*{position}}}"
    return f"{{{position}<0 ? {typical:g}+{below:g}*{position} : {typical:g}+{above:g}*{position}}}"


def _position_expression():
    typical = SHEET_RESISTANCE["typical"]
    below, above = typical - SHEET_RESISTANCE["bcs"], SHEET_RESISTANCE["wcs"] - typical
    if math.isclose(below, above):
        return f"{{(tm2_rsheet_ohm-{typical:g})/{above:g}}}"
    return (f"{{tm2_rsheet_ohm<{typical:g} ? (tm2_rsheet_ohm-{typical:g})/{below:g} "
            f": (tm2_rsheet_ohm-{typical:g})/{above:g}}}")


def _strip(lead, names, start, via_node, end):
    """Netlist lines of one lead or underpass and its via arrays, from node start to node end."""
    metal = METALS[lead.metal]
    name, via_name = names
    if not lead.arrays:
        via_node = end
    lines = [f"R{name} {start} {via_node} {{{lead.squares:.6g}*{metal.parameter}}} tc1={metal.tc1:g}"]
    if lead.arrays:
        lines.append(f"R{via_name} {via_node} {end} {{tv2_ohm/{lead.via_count:.6g}}}")
    return lines


def _tile_lead(tile, side, start, end):
    """Netlist lines of one of the tile's leads, from node start (LA or LB) to node end at the coil's port."""
    metal = METALS[tile.leads.metal]
    (r2, l2), (r3, l3) = tile.branches
    typical = metal.sheet_resistance["typical"]
    nodes = [f"l{side}1", f"l{side}2", f"l{side}3"]
    scaled = f"*{metal.parameter}}} tc1={metal.tc1:g}"
    upper = side.upper()
    return [
        f"Rtile{upper} {start} {nodes[0]} {{{tile.squares:.6g}{scaled}",
        f"Rtile{upper}2 {nodes[0]} {nodes[1]} {{{r2 / typical:.6g}{scaled}",
        f"Ltile{upper}2 {nodes[0]} {nodes[1]} {l2:.6g}",
        f"Rtile{upper}3 {nodes[1]} {nodes[2]} {{{r3 / typical:.6g}{scaled}",
        f"Ltile{upper}3 {nodes[1]} {nodes[2]} {l3:.6g}",
        f"Ltile{upper} {nodes[2]} {end} {tile.series_inductance:.6g}",
        f"CoxT{upper}1 {start} st{side}1 {tile.c_ox / 2:.6g}",
        f"RsubT{upper}1 st{side}1 SUB {2 * tile.r_sub:.6g}",
        f"CsubT{upper}1 st{side}1 SUB {tile.c_sub / 2:.6g}",
        f"CoxT{upper}2 {end} st{side}2 {tile.c_ox / 2:.6g}",
        f"RsubT{upper}2 st{side}2 SUB {2 * tile.r_sub:.6g}",
        f"CsubT{upper}2 st{side}2 SUB {tile.c_sub / 2:.6g}",
    ]


def _subcircuit(geometry, values, tile=None):
    rsheet = SHEET_RESISTANCE["typical"]
    (r2, l2), (r3, l3) = values.branches
    (lead_a, lead_b), underpasses = values.leads.ports, values.leads.underpasses
    port_a, port_b = ("pa", "pb") if tile is not None else ("LA", "LB")
    check = (f"abs(w-{geometry.width:g}u)<1n && abs(s-{geometry.spacing:g}u)<1n "
             f"&& abs(d-{geometry.diameter:g}u)<1n && nr_r=={geometry.turns} && m==1")

    lines = [
        f".subckt inductor2 LA LB SUB {geometry.parameters} m=1",
        f".param geometry_ok={{{check}}}",
        "",
        "* TopMetal1 and TopVia2 follow the TopMetal2 corner, linear on each side of typical",
        f".param corner_position={_position_expression()}",
        f".param tm1_rsheet_ohm={_interpolation(TM1_SHEET_RESISTANCE)}",
        f".param tv2_ohm={_interpolation(TV2_RESISTANCE)}",
        "",
    ]
    if tile is not None:
        lines += [
            "* the tile's leads from LA and LB to the cell's ports, each net of the other's coupling,",
            "* with their oxide and substrate, half at each end",
            *_tile_lead(tile, "a", "LA", port_a),
            *_tile_lead(tile, "b", "LB", port_b),
            "",
        ]
    lines += [
        "* port leads",
        *_strip(lead_a, ("leadA", "viaA"), port_a, "a1", "a2"),
        f"LleadA a2 ta {values.lead_inductances[0]:.6g}",
        *_strip(lead_b, ("leadB", "viaB"), port_b, "b1", "b2"),
        f"LleadB b2 tb {values.lead_inductances[1]:.6g}",
        "",
        "* turns",
        f"R1 ta n1 {{{values.squares:.6g}*tm2_rsheet_ohm}} tc1={TM2_TC1:g}",
    ]
    node = "n1"
    for index, lead in enumerate(underpasses, start=1):
        lines += _strip(lead, (f"under{index}", f"viaU{index}"), node, f"vu{index}", f"u{index}")
        node = f"u{index}"
    lines += [
        f"L1 {node} n2 {values.series_inductance:.6g}",
        f"R2 n2 n3 {{{r2 / rsheet:.6g}*tm2_rsheet_ohm}} tc1={TM2_TC1:g}",
        f"L2 n2 n3 {l2:.6g}",
        f"R3 n3 tb {{{r3 / rsheet:.6g}*tm2_rsheet_ohm}} tc1={TM2_TC1:g}",
        f"L3 n3 tb {l3:.6g}",
        "",
        "* oxide and substrate, half at each end of the turns",
        f"CoxA ta sa {values.c_ox / 2:.6g}",
        f"RsubA sa SUB {2 * values.r_sub:.6g}",
        f"CsubA sa SUB {values.c_sub / 2:.6g}",
        f"CoxB tb sb {values.c_ox / 2:.6g}",
        f"RsubB sb SUB {2 * values.r_sub:.6g}",
        f"CsubB sb SUB {values.c_sub / 2:.6g}",
        "",
        "* An instance of another geometry, or with m other than 1, makes this resistor infinite, so",
        "* ngspice stops instead of simulating a spiral this file was not written for. m is declared",
        "* on the .subckt line because ngspice otherwise multiplies every element inside by it.",
        "Rgeometry check SUB {1e12/geometry_ok}",
        ".ends inductor2",
    ]
    return lines


def _values(geometry):
    return element_values(geometry.turns, geometry.width, geometry.spacing, geometry.diameter)


def _tile(leads):
    return None if leads is None else tile_lead_elements(leads)


def lib_text(geometry, out, leads=None):
    """Text of the ngspice library file of one geometry, whose header names out as the command's target.

    With leads of a length above 0, the tile's leads are in series with LA and LB.
    """
    values = _values(geometry)
    tile = _tile(leads)
    r_ac = series_impedance(values, FREQUENCY).real
    header = [
        "* inductor2 lumped model generated by opaltank.models.inductor. Edit the generator, not this file.",
        f"* command: {command(geometry, out, leads)}",
        f"* geometry: {geometry.turns} turns, width {geometry.width:g} um, spacing {geometry.spacing:g} um, "
        f"inner diameter {geometry.diameter:g} um",
        f"* L {values.total_inductance * 1e9:.4g} nH (turns {values.inductance * 1e9:.4g} nH, leads "
        f"{values.lead_inductance * 1e12:.3g} pH), R_dc {values.total_r_dc:.4g} ohm, R_ac {r_ac:.4g} ohm at 5 GHz "
        f"and C_ox {values.c_ox * 1e15:.4g} fF, at tm2_rsheet_ohm 0.011 and 27 C",
        "* The model stands for the whole cell, leads and TopVia2 arrays included.",
    ]
    if tile is not None:
        lead_ac = tile_lead_impedance(tile, FREQUENCY).real
        header += [
            f"* In series with LA and LB, the tile's leads: {leads.metal}, {leads.width:g} um wide, "
            f"{leads.spacing:g} um apart, {leads.length:g} um each,",
            f"* each L {tile.inductance * 1e12:.3g} pH net of coupling (self {tile.self_inductance * 1e12:.3g} pH, "
            f"mutual {tile.mutual_inductance * 1e12:.3g} pH), R_dc {tile.r_dc:.4g} ohm, R_ac {lead_ac:.4g} ohm "
            f"at 5 GHz and C_ox {tile.c_ox * 1e15:.3g} fF.",
        ]
    header += [
        "* The deck that includes this file must set tm2_rsheet_ohm with .param.",
        "* The metal and via resistances follow it, and the metal ones scale with tc1.",
        "",
    ]
    return "\n".join(header + _subcircuit(geometry, values, tile)) + "\n"


def write_lib(geometry, path, leads=None):
    """Write the ngspice library file of one geometry, and of the tile's leads if given, to path."""
    Path(path).write_text(lib_text(geometry, str(path), leads))


# simulation

def _deck(geometry, frequency, corner, library, multiplier, leads=None):
    lines = [
        "inductor2 differential impedance across LA and LB with SUB grounded",
        f".param tm2_rsheet_ohm={SHEET_RESISTANCE[corner]}",
    ]
    if library is None:
        lines += _subcircuit(geometry, _values(geometry), _tile(leads))
    lines += [
        "Va la 0 dc 0 ac 0.5",
        "Vb lb 0 dc 0 ac 0.5 180",
        f"Xl la lb 0 inductor2 {geometry.parameters} m={multiplier}",
        ".control",
        f"ac lin 1 {frequency:g} {frequency:g}",
        "let y = -i(va)",
        "let z = 1 / y",
        "let r_ohm = real(z)",
        "let x_ohm = imag(z)",
        "let rp_ohm = 1 / real(y)",
        'echo "r_ohm = $&r_ohm"',
        'echo "x_ohm = $&x_ohm"',
        'echo "rp_ohm = $&rp_ohm"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def simulate(geometry, frequency=FREQUENCY, corner="typical", temperature=TNOM, library=None, multiplier=1,
             leads=None):
    """Differential figures of the model from an ngspice .ac, with LA and LB driven in antiphase.

    Returns resistance, reactance and parallel loss resistance in ohm across LA
    and LB, the inductance in H and Q = Im(Z) / Re(Z). library names a generated
    file to include; without it the subcircuit is written into the deck, with the
    tile's leads if given. The instance is written as the kit's xschem symbol
    writes it, with m=multiplier.
    """
    if corner not in SHEET_RESISTANCE:
        raise ValueError(f"corner must be one of {', '.join(CORNERS)}, got {corner!r}")
    netlists = [library] if library is not None else []
    figures, _ = spice.run(_deck(geometry, frequency, corner, library, multiplier, leads), netlists=netlists,
                           process=CORNER_PROCESS[corner], temp=temperature, expect=["r_ohm", "x_ohm", "rp_ohm"])
    resistance, reactance = figures["r_ohm"][0], figures["x_ohm"][0]
    return {
        "resistance": resistance,
        "reactance": reactance,
        "rp": figures["rp_ohm"][0],
        "inductance": reactance / (2 * math.pi * frequency),
        "q": reactance / resistance,
    }


def parallel_resistance(geometry, frequency=FREQUENCY, corner="typical", temperature=TNOM, leads=None):
    """Parallel loss resistance in ohm across LA and LB at a frequency, with the tile's leads if given.

    Half of it is the Rp of the half circuit, from one tank net to the common
    mode, which sizing.startup_margin takes.
    """
    return simulate(geometry, frequency, corner, temperature, leads=leads)["rp"]


def _lead_report(geometry, leads):
    tile = tile_lead_elements(leads)
    lines = [
        "",
        f"Tile leads: {leads.metal}, {leads.width:g} um wide and {leads.spacing:g} um apart, {leads.length:g} um "
        f"each ({tile.squares:.2f} squares), in series with LA and LB.",
        "",
        "| part | L (pH) | R_dc at typical, 27 C (ohm) | R_ac at 5 GHz (ohm) |",
        "|---|---|---|---|",
        f"| each lead alone | {tile.self_inductance * 1e12:.2f} | {tile.r_dc:.4f} | |",
        f"| mutual inductance | {tile.mutual_inductance * 1e12:.2f} | | |",
        f"| each lead, net of coupling | {tile.inductance * 1e12:.2f} | {tile.r_dc:.4f} | "
        f"{tile_lead_impedance(tile, FREQUENCY).real:.4f} |",
        f"| both leads | {2 * tile.inductance * 1e12:.2f} | {2 * tile.r_dc:.4f} | "
        f"{2 * tile_lead_impedance(tile, FREQUENCY).real:.4f} |",
        "",
        f"R_ac over R_dc of the pair at 5 GHz, typical: {tile.crowding:.3f}.",
        f"Each lead: C_ox {tile.c_ox * 1e15:.2f} fF, Rsub {tile.r_sub:.0f} ohm, Csub {tile.c_sub * 1e15:.2f} fF.",
        "",
        "The coil with the tile's leads, from their far ends, as the VCO sees it:",
        "",
        "| corner | temperature (C) | leads R_dc (ohm) | leads R_ac (ohm) | Q | Rp / 2 (ohm) |",
        "|---|---|---|---|---|---|",
    ]
    return lines + _corner_rows(geometry, lambda *args: 2 * tile_lead_impedance(tile, *args).real, leads)


def _corner_rows(geometry, resistance, leads=None):
    """A table row a corner and temperature: the series R at DC and at 5 GHz from resistance(frequency, sheet
    resistance, temperature), and the simulated Q and Rp / 2."""
    rows = []
    for corner in CORNERS:
        rsheet = SHEET_RESISTANCE[corner]
        for temperature in (-40, 27, 125):
            r_dc = resistance(0.0, rsheet, temperature)
            r_ac = resistance(FREQUENCY, rsheet, temperature)
            figures = simulate(geometry, corner=corner, temperature=temperature, leads=leads)
            rows.append(f"| {corner} | {temperature} | {r_dc:.3f} | {r_ac:.3f} | {figures['q']:.2f} | "
                        f"{figures['rp'] / 2:.0f} |")
    return rows


def report(geometry, tile_leads=None):
    values = _values(geometry)
    leads = values.leads
    port_cuts = " and ".join(str(sum(lead.arrays)) for lead in leads.ports if lead.arrays) or "no"
    under_cuts = " and ".join(str(cuts) for lead in leads.underpasses for cuts in lead.arrays) or "no"
    lines = [
        f"inductor2, {geometry.turns} turns, width {geometry.width:g} um, spacing {geometry.spacing:g} um, "
        f"inner diameter {geometry.diameter:g} um",
        "",
        "| part | L (nH) | R_dc at typical, 27 C (ohm) |",
        "|---|---|---|",
        f"| turns | {values.inductance * 1e9:.4f} | {values.r_dc:.4f} |",
        f"| port leads and their vias | {values.lead_inductance * 1e9:.4f} | "
        f"{sum(strip_resistance(lead) for lead in leads.ports):.4f} |",
        f"| underpasses and their vias | in the turns | "
        f"{sum(strip_resistance(lead) for lead in leads.underpasses):.4f} |",
        f"| cell | {values.total_inductance * 1e9:.4f} | {values.total_r_dc:.4f} |",
        "",
        f"Turns: modified Wheeler {values.wheeler * 1e9:.4g} nH, current sheet {values.current_sheet * 1e9:.4g} nH, "
        f"{values.squares:.2f} squares of TopMetal2.",
        f"Port leads: {' and '.join(f'{lead.squares:.2f}' for lead in leads.ports)} squares of "
        f"{leads.ports[0].metal} ({leads.ports[0].squares * geometry.width:.1f} um), {port_cuts} TopVia2 cuts.",
        f"Underpasses: {leads.underpass_squares:.2f} squares of TopMetal1, TopVia2 arrays of {under_cuts} cuts.",
        f"Skin factor {values.skin_factor:.3f} and proximity factor {values.proximity_factor:.3f} of the turns "
        "at 5 GHz, typical.",
        f"C_ox {values.c_ox * 1e15:.1f} fF, Rsub {values.r_sub:.0f} ohm, Csub {values.c_sub * 1e15:.1f} fF.",
        "",
        "R_dc and R_ac are the series path of the model alone, from LA to LB. Q is Im(Z) / Re(Z) and Rp the",
        "parallel loss resistance across LA and LB, driven differentially with SUB grounded, at 5 GHz.",
        "Rp / 2 is the Rp of the half circuit.",
        "",
        "| corner | temperature (C) | R_dc (ohm) | R_ac (ohm) | Q | Rp / 2 (ohm) |",
        "|---|---|---|---|---|---|",
    ]
    lines += _corner_rows(geometry, lambda *args: series_impedance(values, *args).real)
    if tile_leads is not None and tile_leads.present:
        lines += _lead_report(geometry, tile_leads)
    return "\n".join(lines)


def parser():
    result = argparse.ArgumentParser(prog="python3 -m opaltank.models.inductor",
                                     description="Write or report the lumped model of an inductor2 spiral.")
    result.add_argument("--turns", type=int, required=True)
    result.add_argument("--width", type=float, required=True, help="um")
    result.add_argument("--spacing", type=float, required=True, help="um")
    result.add_argument("--diameter", type=float, required=True, help="inner diameter, um")
    result.add_argument("--out", help="library file to write")
    result.add_argument("--report", action="store_true", help="print L, R, Q and Rp at the passive corners")
    result.add_argument("--lead-metal", choices=sorted(METALS), help="metal of the tile's leads")
    result.add_argument("--lead-width", type=float, help="width of each of the tile's leads, um")
    result.add_argument("--lead-spacing", type=float, help="gap between the tile's leads, um")
    result.add_argument("--lead-length", type=float, help="length of each of the tile's leads, um")
    return result


LEAD_ARGUMENTS = ("lead_metal", "lead_width", "lead_spacing", "lead_length")


def main(argv=None):
    arguments_parser = parser()
    arguments = arguments_parser.parse_args(argv)
    if arguments.out is None and not arguments.report:
        arguments_parser.error("give --out, --report or both")
    given = [getattr(arguments, name) is not None for name in LEAD_ARGUMENTS]
    if any(given) and not all(given):
        arguments_parser.error("give all four of --lead-metal, --lead-width, --lead-spacing and --lead-length, "
                               "or none")
    try:
        geometry = Geometry(arguments.turns, arguments.width, arguments.spacing, arguments.diameter)
        leads = None
        if all(given):
            leads = TileLeads(arguments.lead_metal, arguments.lead_width, arguments.lead_spacing,
                              arguments.lead_length)
    except ValueError as error:
        arguments_parser.error(str(error))
    if arguments.out is not None:
        write_lib(geometry, arguments.out, leads)
    if arguments.report:
        print(report(geometry, leads))
    return 0


if __name__ == "__main__":
    sys.exit(main())
