import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from opaltank import pcells, spice
from opaltank.models import inductor

REVIEW = inductor.Geometry(turns=2, width=8, spacing=2.1, diameter=115)
LIBRARY = Path(inductor.__file__).with_name("inductor2.lib")
COIL_ONLY = Path(__file__).parent / "cases" / "inductor2_coil_only.lib"
KIT_LIMITS = dict(turns=1, width=2, spacing=2.1, diameter=15.48)

# SG13G2 Process Specification Rev. 1.2, sections 2.13, 2.14 and 2.16
RSTM2 = {"bcs": 0.0075, "typical": 0.011, "wcs": 0.0145}
RSTM1 = {"bcs": 0.015, "typical": 0.018, "wcs": 0.021}
RTV2 = {"bcs": 0.5, "typical": 1.1, "wcs": 2.2}
TC1RSTM2 = 3.8e-3
TC1RSTM1 = 3.7e-3
TTM1 = 2e-6
MU_0 = 4e-7 * math.pi


def library_header():
    """Geometry, tile leads and output path named by the command in the committed library's header."""
    text = LIBRARY.read_text()
    command = re.search(r"^\* command: python3 -m opaltank\.models\.inductor (.*)$", text, re.MULTILINE).group(1)
    arguments = inductor.parser().parse_args(command.split())
    geometry = inductor.Geometry(arguments.turns, arguments.width, arguments.spacing, arguments.diameter)
    leads = inductor.TileLeads(arguments.lead_metal, arguments.lead_width, arguments.lead_spacing,
                               arguments.lead_length)
    return geometry, leads, arguments.out


@pytest.fixture(scope="module")
def review():
    return inductor.element_values(2, 8, 2.1, 115)


@pytest.fixture(scope="module")
def design():
    geometry, _, _ = library_header()
    return inductor.element_values(geometry.turns, geometry.width, geometry.spacing, geometry.diameter)


@pytest.fixture(scope="module")
def leads():
    return library_header()[1]


# inductance and capacitance

def test_inductance_within_3_pct_of_both_review_figures(review):
    # modified Wheeler and current sheet for the review's geometry
    assert review.inductance == pytest.approx(1.015e-9, rel=0.03)
    assert review.inductance == pytest.approx(1.012e-9, rel=0.03)


def test_lead_inductance_is_the_strip_formula_and_in_the_library(design):
    width = design.geometry.width * inductor.UM
    for lead, inductance in zip(design.leads.ports, design.lead_inductances):
        length = lead.squares * width
        girth = width + TTM1
        formula = 2e-7 * length * (math.log(2 * length / girth) + 0.5 + 0.2235 * girth / length)
        assert inductance == pytest.approx(formula, rel=1e-9)

    values = re.findall(r"^Llead\w+ \S+ \S+ (\S+)$", LIBRARY.read_text(), re.MULTILINE)
    assert len(values) == 2
    assert sum(float(v) for v in values) == pytest.approx(design.lead_inductance, rel=1e-4)

    series = inductor.series_impedance(design, 5e9).imag / (2 * math.pi * 5e9)
    assert series == pytest.approx(design.inductance + design.lead_inductance, rel=1e-9)


def test_oxide_capacitance_near_magic(review):
    # Magic extracted 27.5 fF from the review's spiral to substrate
    assert review.c_ox == pytest.approx(27.5e-15, rel=0.3)


def test_oxide_capacitance_counted_once_in_the_library(design, leads):
    coil = re.findall(r"^Cox[AB] \S+ \S+ (\S+)$", LIBRARY.read_text(), re.MULTILINE)
    assert sum(float(v) for v in coil) == pytest.approx(design.c_ox, rel=1e-4)
    tile = re.findall(r"^CoxT[AB]\d \S+ \S+ (\S+)$", LIBRARY.read_text(), re.MULTILINE)
    assert len(tile) == 4
    assert sum(float(v) for v in tile) == pytest.approx(2 * inductor.tile_lead_elements(leads).c_ox, rel=1e-4)


# resistance

def test_path_length_matches_the_pcell_metal(layout):
    cell = pcells.device(layout, "inductor2", w=8, s=2.1, d=115, nr_r=2)
    area = pcells.shapes_on(layout, cell, "TopMetal2").area() * layout.dbu**2
    assert inductor.path_length(2, 8, 2.1, 115) == pytest.approx(area / 8, rel=0.05)


def test_leads_match_the_pcell_metal(layout, design):
    geometry = design.geometry
    cell = pcells.device(layout, "inductor2", w=geometry.width, s=geometry.spacing, d=geometry.diameter,
                         nr_r=geometry.turns)
    leads = design.leads
    strips = leads.ports + leads.underpasses
    assert [lead.metal for lead in strips] == ["TopMetal1"] * len(strips)
    assert len(leads.ports) == 2 and len(leads.underpasses) == geometry.turns - 1

    cuts = pcells.shapes_on(layout, cell, "TopVia2")
    assert leads.cuts == cuts.count()
    assert [len(lead.arrays) for lead in strips] == [1, 1] + [2] * len(leads.underpasses)

    # every strip is its squares plus half a square for each via landing
    metal = pcells.shapes_on(layout, cell, "TopMetal1").area() * layout.dbu**2
    drawn = sum(lead.squares + len(lead.arrays) / 2 for lead in strips) * geometry.width**2
    assert drawn == pytest.approx(metal, rel=1e-6)

    # a port lead runs from the bottom of its pin to the middle of its via array
    pins = sorted((pin.bbox() for pin in pcells.shapes_on(layout, cell, "TopMetal1.pin").each()),
                  key=lambda box: box.center().x)
    for box, lead in zip(pins, leads.ports):
        strip = pcells.shapes_on(layout, cell, "TopMetal1").interacting(db.Region(box))
        length = (cuts.inside(strip).bbox().center().y - box.bottom) * layout.dbu
        assert lead.squares * geometry.width == pytest.approx(length, rel=1e-3)


def _dc_sum(design, corner, temperature, tile=None):
    heat = temperature - 27
    leads = design.leads
    strips = leads.ports + leads.underpasses
    squares = sum(lead.squares for lead in strips)
    if tile is not None:
        squares += 2 * tile.length / tile.width
    metal = squares * RSTM1[corner] * (1 + TC1RSTM1 * heat)
    vias = sum(RTV2[corner] / cuts for lead in strips for cuts in lead.arrays)
    turns = design.squares * RSTM2[corner] * (1 + TC1RSTM2 * heat)
    return turns + metal + vias


@pytest.mark.parametrize("corner, temperature", [("typical", 27), ("bcs", -40), ("wcs", 125)])
def test_dc_resistance_from_ngspice(design, leads, corner, temperature):
    figures = inductor.simulate(design.geometry, frequency=1e3, corner=corner, temperature=temperature,
                                library=LIBRARY)
    assert figures["resistance"] == pytest.approx(_dc_sum(design, corner, temperature, leads), rel=0.05)


def test_turns_alone_are_sheet_resistance_times_the_drawn_squares(layout, design):
    geometry = design.geometry
    coefficient = re.search(r"^R1 \S+ \S+ \{(\S+)\*tm2_rsheet_ohm\}", LIBRARY.read_text(), re.MULTILINE).group(1)
    cell = pcells.device(layout, "inductor2", w=geometry.width, s=geometry.spacing, d=geometry.diameter,
                         nr_r=geometry.turns)
    squares = pcells.shapes_on(layout, cell, "TopMetal2").area() * layout.dbu**2 / geometry.width**2
    sheet = RSTM2["typical"]
    assert float(coefficient) * sheet == pytest.approx(sheet * squares, rel=0.05)


def test_one_turn_has_topmetal2_leads_and_no_vias():
    geometry = inductor.Geometry(turns=1, width=8, spacing=2.1, diameter=60)
    values = inductor.element_values(1, 8, 2.1, 60)
    assert [lead.metal for lead in values.leads.ports] == ["TopMetal2", "TopMetal2"]
    assert values.leads.cuts == 0 and values.leads.underpasses == ()

    figures = inductor.simulate(geometry, frequency=1e3)
    squares = values.squares + sum(lead.squares for lead in values.leads.ports)
    assert figures["resistance"] == pytest.approx(RSTM2["typical"] * squares, rel=0.05)


def test_ladder_gives_r_dc_and_r_ac(review):
    assert inductor.turn_impedance(review, 0.0).real == pytest.approx(review.r_dc, rel=1e-9)
    assert inductor.turn_impedance(review, 5e9).real == pytest.approx(review.r_ac, rel=0.02)
    assert review.r_ac > 1.2 * review.r_dc


def test_ladder_follows_resistivity_at_the_corners(review):
    for corner, temperature in (("bcs", -40), ("wcs", 125)):
        sheet = inductor.SHEET_RESISTANCE[corner]
        effective = sheet * (1 + inductor.TM2_TC1 * (temperature - 27))
        skin, proximity = inductor.crowding_factors(2, 8, 2.1, effective, 5e9)
        expected = review.squares * effective * skin * proximity
        ladder = inductor.turn_impedance(review, 5e9, sheet, temperature).real
        assert ladder == pytest.approx(expected, rel=0.02)


# q at 5 GHz

def test_q_falls_when_hot_and_at_wcs(design):
    geometry = design.geometry
    typical = inductor.simulate(geometry, library=LIBRARY)["q"]
    hot = inductor.simulate(geometry, temperature=125, library=LIBRARY)["q"]
    bcs = inductor.simulate(geometry, corner="bcs", library=LIBRARY)["q"]
    wcs = inductor.simulate(geometry, corner="wcs", library=LIBRARY)["q"]
    assert hot < typical
    assert 5 < wcs < typical < bcs < 40


def test_parallel_resistance_agrees_with_the_impedance(design, leads):
    figures = inductor.simulate(design.geometry, library=LIBRARY)
    resistance, reactance = figures["resistance"], figures["reactance"]
    rp = inductor.parallel_resistance(design.geometry, leads=leads)
    assert rp == pytest.approx((resistance**2 + reactance**2) / resistance, rel=1e-3)


def test_instance_of_another_geometry_stops_ngspice(design):
    geometry = design.geometry
    other = inductor.Geometry(geometry.turns, geometry.width + 2, geometry.spacing, geometry.diameter)
    with pytest.raises(spice.SimulationError, match="rgeometry"):
        inductor.simulate(other, library=LIBRARY)


def test_multiplier_other_than_one_stops_ngspice(design):
    with pytest.raises(spice.SimulationError, match="rgeometry"):
        inductor.simulate(design.geometry, library=LIBRARY, multiplier=2)


# limits and inputs

def test_kit_limits_are_accepted():
    inductor.Geometry(**KIT_LIMITS)


@pytest.mark.parametrize("change", [dict(width=1.995), dict(spacing=2.095), dict(diameter=15.475), dict(turns=0)])
def test_just_past_a_kit_limit_raises(change):
    with pytest.raises(ValueError):
        inductor.element_values(**{**KIT_LIMITS, **change})


def test_diameter_the_pcell_would_enlarge_raises():
    with pytest.raises(ValueError, match="least the PCell draws"):
        inductor.Geometry(turns=3, width=8, spacing=2.1, diameter=115)


@pytest.mark.parametrize("name", ["turns", "width", "spacing", "diameter"])
@pytest.mark.parametrize("value", [None, math.nan, -8, "8"])
def test_missing_or_garbled_input_raises(name, value):
    with pytest.raises(ValueError):
        inductor.element_values(**{**KIT_LIMITS, name: value})


def test_fractional_turns_raise():
    with pytest.raises(ValueError):
        inductor.Geometry(turns=1.5, width=8, spacing=2.1, diameter=115)


# generated file

def test_committed_library_is_what_its_header_command_writes():
    geometry, leads, out = library_header()
    assert LIBRARY.read_text() == inductor.lib_text(geometry, out, leads)


def test_write_lib_writes_the_generator_text(tmp_path):
    path = tmp_path / "inductor2.lib"
    inductor.write_lib(REVIEW, path)
    assert path.read_text() == inductor.lib_text(REVIEW, str(path))


def test_parallel_resistance_falls_with_the_metal_when_hot(design, leads):
    # second review, case 3: at 125 C the metal's loss rises with tc1, and Rp = X^2 / R falls with it, less the
    # part of Rp that the substrate and oxide branches set
    geometry = design.geometry
    typical = inductor.simulate(geometry, library=LIBRARY)
    hot = inductor.simulate(geometry, temperature=125, library=LIBRARY)
    rp_typical = inductor.parallel_resistance(geometry, leads=leads)
    rp_hot = inductor.parallel_resistance(geometry, temperature=125, leads=leads)
    assert rp_hot < 0.9 * rp_typical
    assert rp_hot / rp_typical == pytest.approx(typical["resistance"] / hot["resistance"], rel=0.05)


# the tile's leads

def test_leads_of_zero_length_give_the_coil_alone_exactly(leads):
    geometry = inductor.Geometry(turns=2, width=12, spacing=2.1, diameter=168)
    out = "opaltank/models/inductor2.lib"
    absent = inductor.TileLeads(leads.metal, leads.width, leads.spacing, 0)
    assert inductor.lib_text(geometry, out, absent) == COIL_ONLY.read_text()
    assert inductor.lib_text(geometry, out) == COIL_ONLY.read_text()
    assert inductor.tile_lead_elements(absent) is None


def test_committed_library_holds_the_designs_leads(leads):
    from opaltank import vco

    section = vco.load()["leads"]
    assert (leads.metal, leads.width, leads.spacing, leads.length) == (
        section["metal"], section["width"], section["spacing"], section["length"])
    names = re.findall(r"^(?:Rtile|Ltile|CoxT|RsubT|CsubT)\w* ", LIBRARY.read_text(), re.MULTILINE)
    assert len(names) == 24


def _hand_lead(leads):
    """L and R at 5 GHz of one lead, net of the other's coupling: Grover's bar and filament formulas at the
    centre pitch, and the sheet resistance times the squares times the skin factor of a slab lit from both
    faces."""
    length, width, pitch = leads.length * 1e-6, leads.width * 1e-6, (leads.width + leads.spacing) * 1e-6
    self_l = 2e-7 * length * (math.log(2 * length / (width + TTM1)) + 0.5)
    ratio = length / pitch
    mutual = 2e-7 * length * (math.log(ratio + math.sqrt(1 + ratio**2)) - math.sqrt(1 + 1 / ratio**2) + 1 / ratio)
    depth = math.sqrt(RSTM1["typical"] * TTM1 / (math.pi * 5e9 * MU_0))
    half = TTM1 / 2 / depth
    skin = half / (1 - math.exp(-half))
    return self_l - mutual, RSTM1["typical"] * leads.length / leads.width * skin


def test_lead_hand_calculation_at_5_ghz(leads):
    hand_l, hand_r = _hand_lead(leads)
    tile = inductor.tile_lead_elements(leads)
    model = inductor.tile_lead_impedance(tile, 5e9)
    assert model.imag / (2 * math.pi * 5e9) == pytest.approx(hand_l, rel=0.1)
    assert model.real == pytest.approx(hand_r, rel=0.25)


def test_lead_hand_calculation_in_the_netlist(design, leads, tmp_path):
    # Both leads in series: the library's impedance across LA and LB less the coil's own. The leads' shunt
    # branches come out first, because their capacitance lifts the coil's impedance by about 0.3 %, which
    # would pass for 5 pH of lead.
    series = tmp_path / "inductor2.lib"
    series.write_text(re.sub(r"^(CoxT|RsubT|CsubT)\w* .*\n", "", LIBRARY.read_text(), flags=re.MULTILINE))
    geometry = design.geometry
    hand_l, hand_r = _hand_lead(leads)
    whole = inductor.simulate(geometry, library=series)
    coil = inductor.simulate(geometry)
    assert (whole["reactance"] - coil["reactance"]) / (2 * math.pi * 5e9) == pytest.approx(2 * hand_l, rel=0.1)
    assert whole["resistance"] - coil["resistance"] == pytest.approx(2 * hand_r, rel=0.25)


def test_coupling_lowers_each_lead_and_fades_with_the_gap():
    near = inductor.tile_lead_elements(inductor.TileLeads("TopMetal1", 20, 2, 60))
    far = inductor.tile_lead_elements(inductor.TileLeads("TopMetal1", 20, 200, 60))
    assert near.inductance < far.inductance < far.self_inductance
    assert near.self_inductance == pytest.approx(far.self_inductance, rel=1e-12)

    # the proximity of the opposite current crowds the nearer edges
    assert near.crowding > far.crowding > 1


def test_strip_distance_tends_to_the_pitch():
    assert inductor.strip_distance(1e-6, 100e-6) == pytest.approx(100e-6, rel=1e-3)
    assert inductor.strip_distance(20e-6, 22e-6) < 22e-6


@pytest.mark.parametrize("change, message", [
    (dict(width=1.635), "below"),
    (dict(spacing=1.635), "below"),
    (dict(width=30.005), "Slt.c"),
    (dict(width=20, length=19.995), "at least the width"),
    (dict(length=-0.005), "negative"),
    (dict(metal="Metal5"), "must be one of"),
])
def test_leads_just_past_a_limit_raise(change, message):
    sizes = dict(metal="TopMetal1", width=1.64, spacing=1.64, length=0)
    with pytest.raises(ValueError, match=message):
        inductor.TileLeads(**{**sizes, **change})


def test_leads_at_their_limits_are_accepted():
    inductor.TileLeads("TopMetal1", 1.64, 1.64, 0)
    inductor.TileLeads("TopMetal1", 30, 1.64, 30)
    inductor.TileLeads("TopMetal2", 2, 2, 2)


@pytest.mark.parametrize("name", ["width", "spacing", "length"])
@pytest.mark.parametrize("value", [None, math.nan, "20"])
def test_garbled_leads_raise(name, value):
    with pytest.raises(ValueError):
        inductor.TileLeads(**{**dict(metal="TopMetal1", width=20, spacing=10, length=60), name: value})


def test_report_prints_the_coil_and_the_leads_apart(capsys, leads):
    arguments = ["--turns", "2", "--width", "8", "--spacing", "2.1", "--diameter", "115", "--report",
                 "--lead-metal", leads.metal, "--lead-width", f"{leads.width:g}", "--lead-spacing",
                 f"{leads.spacing:g}", "--lead-length", f"{leads.length:g}"]
    assert inductor.main(arguments) == 0
    text = capsys.readouterr().out
    coil, _, tile = text.partition("Tile leads:")
    values = inductor.element_values(2, 8, 2.1, 115)
    assert f"| turns | {values.inductance * 1e9:.4f} |" in coil
    assert f"| cell | {values.total_inductance * 1e9:.4f} |" in coil
    each = inductor.tile_lead_elements(leads)
    assert f"| each lead, net of coupling | {each.inductance * 1e12:.2f} |" in tile
    assert len(re.findall(r"^\| (bcs|typical|wcs) \|", coil, re.MULTILINE)) == 9
    assert len(re.findall(r"^\| (bcs|typical|wcs) \|", tile, re.MULTILINE)) == 9


@pytest.mark.parametrize("given", [["--lead-width", "20"], ["--lead-metal", "TopMetal1", "--lead-width", "20",
                                                              "--lead-spacing", "10"]])
def test_some_lead_arguments_alone_are_refused(given, tmp_path, capsys):
    arguments = ["--turns", "2", "--width", "8", "--spacing", "2.1", "--diameter", "115", "--out",
                 str(tmp_path / "x.lib"), *given]
    with pytest.raises(SystemExit) as stop:
        inductor.main(arguments)
    assert stop.value.code == 2
    assert "all four" in capsys.readouterr().err
    assert not (tmp_path / "x.lib").exists()
