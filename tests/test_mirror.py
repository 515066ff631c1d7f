import pytest

from opaltank import pcells, spice, tech
from opaltank.prims import mirror

DESIGN = "mirror_pmos_r30_w6500_l300"


def netlist_of(folder, name):
    path = folder / f"{name}.spice"
    path.write_text(mirror.schematic(name))
    return path


def labels(layout, cell, layer):
    number, _ = tech.layers()[layer]
    index = layout.layer(number, tech.LABEL)
    return {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}


def test_name_round_trip():
    assert mirror.cell_name(ratio=30, finger_width=6.5, length=0.3) == DESIGN
    assert mirror.parse_name(DESIGN) == dict(ratio=30, finger_width=6.5, length=0.3)
    for name in mirror.SWEEP:
        assert mirror.cell_name(**mirror.parse_name(name)) == name


@pytest.mark.parametrize("name", [
    "mirror_pmos_r30_w6500", "mirror_nmos_r30_w6500_l300", "mirror_pmos_rx_w6500_l300",
    "mirror_pmos_w6500_r30_l300", "mirror_pmos_r30_w6500_l300_x", "xpair_pmos_cc_w2000_f8_l130",
])
def test_garbled_names_are_refused(name):
    with pytest.raises(ValueError):
        mirror.parse_name(name)


@pytest.mark.parametrize("ratio", [7, 33, 6, 34])
def test_ratios_past_the_range_are_refused(ratio):
    with pytest.raises(ValueError, match="outside 8 to 32"):
        mirror.check_size(ratio, 6.5, 0.3)


def test_odd_ratio_is_refused():
    with pytest.raises(ValueError, match="odd"):
        mirror.check_size(9, 6.5, 0.3)


@pytest.mark.parametrize("finger_width, length, message", [
    (0.145, 0.3, "finger width"), (10.005, 0.3, "finger width"), (6.5, 0.125, "length"), (6.5, 10.005, "length"),
    (6.502, 0.3, "5 nm grid"), (6.5, 0.302, "5 nm grid"), (6.5, 0.3001, "whole nanometres"),
    (0.295, 0.3, "multiple of 10 nm"),
])
def test_sizes_past_a_limit_or_off_grid_are_refused(finger_width, length, message):
    with pytest.raises(ValueError, match=message):
        mirror.check_size(30, finger_width, length)


@pytest.mark.parametrize("ratio, finger_width, length", [(8, 0.15, 0.13), (32, 10.0, 10.0), (30, 0.29, 0.135)])
def test_sizes_on_a_limit_are_taken(ratio, finger_width, length):
    mirror.check_size(ratio, finger_width, length)


def test_missing_kit_fails(layout, monkeypatch):
    monkeypatch.setenv("OPALTANK_KIT", "nokit")
    with pytest.raises(tech.KitError, match="nokit"):
        mirror.draw(layout, **mirror.parse_name(DESIGN))


def test_sweep_spans_the_kit_and_the_design():
    sizes = [mirror.parse_name(name) for name in mirror.SWEEP]
    assert len(sizes) >= 5
    assert dict(ratio=30, finger_width=6.5, length=0.3) in sizes
    assert {8, 16, 30, 32} <= {s["ratio"] for s in sizes}
    assert min(s["finger_width"] for s in sizes) == 0.15
    assert min(s["length"] for s in sizes) == 0.13
    assert any(s["finger_width"] == 10.0 and s["length"] >= 2.0 for s in sizes)


def test_reference_sits_between_the_output_halves():
    assert mirror.unit_row(8) == "TTTTRTTTT"
    assert mirror.unit_row(30).index("R") == 15


@pytest.mark.parametrize("name", mirror.SWEEP)
def test_centroids_coincide(name):
    layout = pcells.new_layout()
    _, record = mirror.draw(layout, **mirror.parse_name(name))
    reference, output = record.centroid("MR"), record.centroid("MT")
    assert abs(reference[0] - output[0]) <= tech.GRID_NM
    assert abs(reference[1] - output[1]) <= tech.GRID_NM


def test_record_counts_units_and_dummies(layout):
    _, record = mirror.draw(layout, ratio=16, finger_width=2.0, length=0.13)
    units = {name: sum(1 for d in record.devices if d.name == name) for name in ("MR", "MT", "MD")}
    assert units == {"MR": 1, "MT": 16, "MD": 2}
    dummies = [d for d in record.devices if d.dummy]
    assert {d.net for d in dummies} == {"VDD"}
    xs = sorted(d.x_nm for d in record.devices)
    assert {xs[0], xs[-1]} == {d.x_nm for d in dummies}


def test_every_port_is_labelled_on_metal(layout):
    cell, record = mirror.draw(layout, ratio=8, finger_width=1.0, length=0.3)
    assert labels(layout, cell, "Metal2") == {"IBIAS", "TAIL"}
    assert "VDD" in labels(layout, cell, "Metal1")
    assert record.ports == ["IBIAS", "TAIL", "VDD"]


def test_mirror_sits_in_one_well(layout):
    cell, _ = mirror.draw(layout, ratio=8, finger_width=1.0, length=0.3)
    well = pcells.shapes_on(layout, cell, "NWell")
    assert well.count() == 1
    assert (pcells.shapes_on(layout, cell, "Activ") - well).is_empty()


def test_schematic_has_one_instance_a_drawn_unit():
    text = mirror.schematic("mirror_pmos_r8_w2000_l130")
    lines = text.splitlines()
    assert lines[0] == ".subckt mirror_pmos_r8_w2000_l130 IBIAS TAIL VDD"
    assert "XMR IBIAS IBIAS VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2" in lines
    assert sum(line.startswith("XMT") for line in lines) == 8
    assert "XMT8 TAIL IBIAS VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2" in lines
    assert sum(line.startswith("XMD") and " VDD VDD VDD VDD " in line for line in lines) == 2
    assert " m=" not in text
    with pytest.raises(ValueError):
        mirror.schematic("inverter")


def test_reference_current_follows_width_over_length():
    assert mirror.reference_current_ua(finger_width=6.5, length=0.3) == pytest.approx(100.0)
    assert mirror.reference_current_ua(finger_width=3.25, length=0.3) == pytest.approx(50.0)
    assert mirror.reference_current_ua(finger_width=6.5, length=0.6) == pytest.approx(50.0)


def test_bench_needs_a_mirror():
    with pytest.raises(ValueError):
        mirror.bench(["xpair_nmos_id_w2000_f4_l130"])


def test_bench_title_and_generator_line():
    lines = mirror.bench([DESIGN]).splitlines()
    assert lines[0].startswith("mirror ")
    assert lines[1] == "* generated by python3 -m opaltank.decks; edit the generator, not this file"
    assert "Iref1 ibias1 0 100u" in lines


def test_ratio_is_the_width_ratio_at_equal_drain_voltages(tmp_path):
    # TAIL follows IBIAS, so both sides see the same VSD and only the width ratio is left
    deck = mirror.bench([DESIGN]).replace("Vtail1 tail1 0 {supply - 0.3}",
                                          "Vtail1 tail1 copy1 0\nEtail1 copy1 0 ibias1 0 1")
    assert "Etail1" in deck
    figures, _ = spice.run(deck, [netlist_of(tmp_path, DESIGN)], expect=["ratio_error_pct", "i_tail_ua"])
    assert figures["i_tail_ua"][0] == pytest.approx(30 * 100.0, rel=0.01)
    assert abs(figures["ratio_error_pct"][0]) < 1.0


def test_ratio_error_agrees_with_the_output_conductance(tmp_path):
    figures, _ = spice.run(mirror.bench([DESIGN]), [netlist_of(tmp_path, DESIGN)],
                           expect=["ratio_error_pct", "ratio_error_abs_pct", "v_sg_ref", "i_tail_ua"])
    simulated = figures["ratio_error_pct"][0]
    assert figures["ratio_error_abs_pct"][0] == pytest.approx(abs(simulated))
    vsg = figures["v_sg_ref"][0]

    # one unit's slope at the midpoint of the reference's and the output's drain voltages
    middle = (vsg + 0.3) / 2
    probe = "\n".join([
        "unit output conductance",
        "Vdd vdd 0 1.2",
        f"Vg g 0 {1.2 - vsg}",
        f"Va a 0 {1.2 - middle - 0.025}",
        f"Vb b 0 {1.2 - middle + 0.025}",
        "X1 a g vdd vdd sg13_lv_pmos w=13u l=0.3u ng=2",
        "X2 b g vdd vdd sg13_lv_pmos w=13u l=0.3u ng=2",
        ".control",
        "op",
        "let slope = (i(va) - i(vb)) / 0.05",
        "echo \"gds = $&slope\"",
        ".endc",
        ".end",
    ])
    conductance, _ = spice.run(probe, expect=["gds"])
    hand = -100 * conductance["gds"][0] * (vsg - 0.3) / 100e-6
    assert hand < 0 and simulated < 0
    assert abs(simulated - hand) / abs(hand) < 0.25, (simulated, hand)
    assert figures["i_tail_ua"][0] == pytest.approx(3000 * (1 + hand / 100), rel=0.02)


def test_long_units_mirror_within_three_percent(tmp_path):
    names = ["mirror_pmos_r8_w150_l1000", "mirror_pmos_r8_w10000_l2000"]
    figures, _ = spice.run(mirror.bench(names), [netlist_of(tmp_path, n) for n in names],
                           expect=["ratio_error_pct"])
    assert len(figures["ratio_error_pct"]) == 2
    assert all(-3.0 < error < 0 for error in figures["ratio_error_pct"])


def test_garbled_bench_fails(tmp_path):
    deck = mirror.bench([DESIGN]).replace("Iref1 ibias1 0 100u", "Iref1 ibias1 0 hundred")
    assert "hundred" in deck
    with pytest.raises(spice.SimulationError):
        spice.run(deck, [netlist_of(tmp_path, DESIGN)], expect=["ratio_error_pct"])


def test_bench_without_the_cell_fails():
    with pytest.raises(spice.SimulationError):
        spice.run(mirror.bench([DESIGN]), [], expect=["ratio_error_pct"])
