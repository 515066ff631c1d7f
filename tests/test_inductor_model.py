import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from opaltank import pcells, spice
from opaltank.models import inductor

REVIEW = inductor.Geometry(turns=2, width=8, spacing=2.1, diameter=115)
LIBRARY = Path(inductor.__file__).with_name("inductor2.lib")
KIT_LIMITS = dict(turns=1, width=2, spacing=2.1, diameter=15.48)

# SG13G2 Process Specification Rev. 1.2, sections 2.13, 2.14 and 2.16
RSTM2 = {"bcs": 0.0075, "typical": 0.011, "wcs": 0.0145}
RSTM1 = {"bcs": 0.015, "typical": 0.018, "wcs": 0.021}
RTV2 = {"bcs": 0.5, "typical": 1.1, "wcs": 2.2}
TC1RSTM2 = 3.8e-3
TC1RSTM1 = 3.7e-3
TTM1 = 2e-6


def library_header():
    """Geometry and output path named by the command in the committed library's header."""
    text = LIBRARY.read_text()
    command = re.search(r"^\* command: python3 -m opaltank\.models\.inductor (.*)$", text, re.MULTILINE).group(1)
    arguments = inductor.parser().parse_args(command.split())
    geometry = inductor.Geometry(arguments.turns, arguments.width, arguments.spacing, arguments.diameter)
    return geometry, arguments.out


@pytest.fixture(scope="module")
def review():
    return inductor.element_values(2, 8, 2.1, 115)


@pytest.fixture(scope="module")
def design():
    geometry, _ = library_header()
    return inductor.element_values(geometry.turns, geometry.width, geometry.spacing, geometry.diameter)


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


def test_oxide_capacitance_counted_once_in_the_library(design):
    values = re.findall(r"^Cox\w+ \S+ \S+ (\S+)$", LIBRARY.read_text(), re.MULTILINE)
    assert sum(float(v) for v in values) == pytest.approx(design.c_ox, rel=1e-4)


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


def _dc_sum(design, corner, temperature):
    heat = temperature - 27
    leads = design.leads
    strips = leads.ports + leads.underpasses
    metal = sum(lead.squares for lead in strips) * RSTM1[corner] * (1 + TC1RSTM1 * heat)
    vias = sum(RTV2[corner] / cuts for lead in strips for cuts in lead.arrays)
    turns = design.squares * RSTM2[corner] * (1 + TC1RSTM2 * heat)
    return turns + metal + vias


@pytest.mark.parametrize("corner, temperature", [("typical", 27), ("bcs", -40), ("wcs", 125)])
def test_dc_resistance_from_ngspice(design, corner, temperature):
    figures = inductor.simulate(design.geometry, frequency=1e3, corner=corner, temperature=temperature,
                                library=LIBRARY)
    assert figures["resistance"] == pytest.approx(_dc_sum(design, corner, temperature), rel=0.05)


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


def test_parallel_resistance_agrees_with_the_impedance(design):
    figures = inductor.simulate(design.geometry, library=LIBRARY)
    resistance, reactance = figures["resistance"], figures["reactance"]
    rp = inductor.parallel_resistance(design.geometry)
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
    geometry, out = library_header()
    assert LIBRARY.read_text() == inductor.lib_text(geometry, out)


def test_write_lib_writes_the_generator_text(tmp_path):
    path = tmp_path / "inductor2.lib"
    inductor.write_lib(REVIEW, path)
    assert path.read_text() == inductor.lib_text(REVIEW, str(path))


def test_parallel_resistance_falls_with_the_metal_when_hot(design):
    # second review, case 3: at 125 C the metal's loss rises with tc1, and Rp = X^2 / R falls with it, less the
    # part of Rp that the substrate and oxide branches set
    geometry = design.geometry
    typical = inductor.simulate(geometry, library=LIBRARY)
    hot = inductor.simulate(geometry, temperature=125, library=LIBRARY)
    rp_typical = inductor.parallel_resistance(geometry)
    rp_hot = inductor.parallel_resistance(geometry, temperature=125)
    assert rp_hot < 0.9 * rp_typical
    assert rp_hot / rp_typical == pytest.approx(typical["resistance"] / hot["resistance"], rel=0.05)
