from pathlib import Path

import klayout.db as db
import pytest

from opaltank import build, check, pcells, spice, tech
from opaltank.prims import mirror

CASES = Path(__file__).parent / "cases"
DESIGN = "mirror_pmos_r30_w6500_l300"
TAIL = "mirror_pmos_r60_k4_w4875_l300"
# the bench's reference into DESIGN, 33.3 uA: the design tail's 25 uA a unit scaled by W/L
REFERENCE_UA = 25.0 * 6.5 / 4.875


def netlist_of(folder, name):
    path = folder / f"{name}.spice"
    path.write_text(mirror.schematic(name))
    return path


def labels(layout, cell, layer):
    number, _ = tech.layers()[layer]
    index = layout.layer(number, tech.LABEL)
    return {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}


def shapes_of(layout, cell):
    """Every layer's merged shapes and labels of a flattened copy of the cell."""
    top = layout.cell(cell.cell_index())
    layout.flatten(top.cell_index(), -1, True)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        texts = sorted((s.text.string, s.text.x, s.text.y) for s in top.shapes(index).each() if s.is_text())
        region = db.Region(top.shapes(index)).merged()
        if texts or not region.is_empty():
            found[(info.layer, info.datatype)] = (region, texts)
    return found


def test_name_round_trip():
    assert mirror.cell_name(ratio=30, finger_width=6.5, length=0.3) == DESIGN
    assert mirror.parse_name(DESIGN) == dict(ratio=30, references=1, finger_width=6.5, length=0.3)
    assert mirror.cell_name(60, 4.875, 0.3, references=4) == TAIL
    assert mirror.parse_name(TAIL) == dict(ratio=60, references=4, finger_width=4.875, length=0.3)
    for name in mirror.SWEEP:
        assert mirror.cell_name(**mirror.parse_name(name)) == name


@pytest.mark.parametrize("name", [
    "mirror_pmos_r30_w6500", "mirror_nmos_r30_w6500_l300", "mirror_pmos_rx_w6500_l300",
    "mirror_pmos_w6500_r30_l300", "mirror_pmos_r30_w6500_l300_x", "xpair_pmos_cc_w2000_f8_l130",
    "mirror_pmos_r45_kx_w6500_l300", "mirror_pmos_r45_w6500_k3_l300", "mirror_pmos_r60_k4_w4875_l300_x",
    "mirror_pmos_r30_k1_w6500_l300", "mirror_pmos_r45_k_w6500_l300",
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


@pytest.mark.parametrize("ratio, references, message", [
    (44, 3, "multiple of K"), (45, 2, "multiple of K"), (14, 2, "ratio of 7, outside 8 to 32"),
    (66, 2, "ratio of 33, outside 8 to 32"), (21, 3, "ratio of 7, outside"), (99, 3, "ratio of 33, outside"),
    (40, 5, "outside 1 to 4"), (30, 0, "outside 1 to 4"),
])
def test_pairs_past_a_limit_are_refused(ratio, references, message):
    with pytest.raises(ValueError, match=message):
        mirror.check_size(ratio, 6.5, 0.3, references)
    with pytest.raises(ValueError, match=message):
        mirror.parse_name(f"mirror_pmos_r{ratio}_k{references}_w6500_l300")


@pytest.mark.parametrize("ratio, references", [(16, 2), (64, 2), (24, 3), (45, 3), (96, 3), (32, 4), (128, 4)])
def test_pairs_on_a_limit_are_taken(ratio, references):
    mirror.check_size(ratio, 6.5, 0.3, references)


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
    assert dict(ratio=60, references=4, finger_width=4.875, length=0.3) in sizes
    assert mirror.DESIGN in sizes
    assert {8, 16, 30, 32} <= {s["ratio"] for s in sizes}
    assert {1, 2, 4} <= {s["references"] for s in sizes}
    assert min(s["finger_width"] for s in sizes) == 0.15
    assert min(s["length"] for s in sizes) == 0.13
    assert any(s["finger_width"] == 10.0 and s["length"] >= 2.0 for s in sizes)


def test_reference_sits_between_the_output_halves():
    assert mirror.unit_row(8) == "TTTTRTTTT"
    assert mirror.unit_row(30).index("R") == 15


def mean_place(row, letter):
    places = [i for i, unit in enumerate(row) if unit == letter]
    return sum(places) / len(places)


@pytest.mark.parametrize("ratio, references", [(16, 2), (18, 2), (24, 3), (45, 3), (27, 3), (32, 4), (36, 4)])
def test_references_spread_about_one_centroid(ratio, references):
    row = mirror.unit_row(ratio, references)
    assert (row.count("R"), row.count("T")) == (references, ratio)
    assert mean_place(row, "R") == mean_place(row, "T")
    places = [i for i, unit in enumerate(row) if unit == "R"]
    centre = mean_place(row, "R")
    assert sorted(2 * centre - p for p in places) == places
    # every reference has output units on both sides
    assert places[0] > 0 and places[-1] < len(row) - 1
    assert "RR" not in row


def test_dummies_only_where_both_counts_are_odd():
    assert mirror.unit_row(45, 3) == "T" * 8 + "R" + "T" * 15 + "R" + "T" * 11 + "DD" + "TT" + "R" + "T" * 9
    for ratio, references in ((16, 2), (18, 2), (24, 3), (32, 4)):
        assert "D" not in mirror.unit_row(ratio, references)
        assert mirror.unit_row(ratio, references) == mirror.unit_row(ratio, references)[::-1]


@pytest.mark.parametrize("name", mirror.SWEEP)
def test_centroids_coincide(name):
    layout = pcells.new_layout()
    _, record = mirror.draw(layout, **mirror.parse_name(name))
    reference, output = record.centroid("MR"), record.centroid("MT")
    assert abs(reference[0] - output[0]) <= tech.GRID_NM
    assert abs(reference[1] - output[1]) <= tech.GRID_NM


@pytest.mark.parametrize("name", [TAIL, "mirror_pmos_r16_k2_w2000_l130", "mirror_pmos_r24_k3_w1000_l135",
                                  "mirror_pmos_r27_k3_w150_l130", "mirror_pmos_r36_k4_w290_l130",
                                  "ringed_n_mirror_pmos_r60_k4_w4875_l300"])
def test_drawn_groups_share_a_centroid(tmp_path, name):
    layout, _, _ = build.layout_of(name)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    report = check.check_file(path)
    assert not report.failed and report.judged, report.lines()
    centroid = next(f.text for f in report.findings if f.check == "centroid")
    size = mirror.parse_name(name.removeprefix("ringed_n_"))
    assert f"MR {2 * size['references']} fingers, MT {2 * size['ratio']} fingers" in centroid
    note = next(f.text for f in report.findings if f.check == "record")
    assert note.count(" 0.0 nm off") + note.count(" 0.5 nm off") == 2, note


def read_shapes(path):
    """The merged shapes and labels of a .shapes file, as shapes_of gives them."""
    polygons, found = {}, {}
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        layer, kind, rest = line.split(" ", 2)
        key = tuple(int(part) for part in layer.split("/"))
        if kind == "polygon":
            polygons.setdefault(key, db.Region()).insert(db.Polygon.from_s(rest))
        elif kind == "label":
            text, x, y = rest.split()
            found.setdefault(key, (None, []))[1].append((text, int(x), int(y)))
        else:
            raise ValueError(f"{path}: unknown line {line!r}")
    for key in set(polygons) | set(found):
        found[key] = (polygons.get(key, db.Region()).merged(), sorted(found.get(key, (None, []))[1]))
    return found


@pytest.mark.parametrize("name", ["mirror_pmos_r10_w290_l135", "mirror_pmos_r8_w150_l1000"])
def test_old_names_draw_as_before(name):
    old = read_shapes(CASES / f"{name}.shapes")
    layout, cell, _ = build.layout_of(name)
    new = shapes_of(layout, cell)
    assert set(old) == set(new)
    for key, (region, texts) in old.items():
        assert (region ^ new[key][0]).is_empty(), key
        assert texts == new[key][1], key


def test_record_counts_units_and_dummies(layout):
    _, record = mirror.draw(layout, ratio=16, finger_width=2.0, length=0.13)
    units = {name: sum(1 for d in record.devices if d.name == name) for name in ("MR", "MT", "MD")}
    assert units == {"MR": 1, "MT": 16, "MD": 2}
    dummies = [d for d in record.devices if d.dummy]
    assert {d.net for d in dummies} == {"VDD"}
    xs = sorted(d.x_nm for d in record.devices)
    assert {xs[0], xs[-1]} == {d.x_nm for d in dummies}


def test_record_of_the_design_tail(layout):
    _, record = mirror.draw(layout, **mirror.parse_name(TAIL))
    units = {name: [d for d in record.devices if d.name == name] for name in ("MR", "MT", "MD")}
    assert {name: len(found) for name, found in units.items()} == {"MR": 4, "MT": 60, "MD": 2}
    assert sorted(d.fingers for d in units["MD"]) == [1, 1]
    assert all(d.dummy and d.net == "VDD" for d in units["MD"])
    assert record.centroid("MR") == record.centroid("MT")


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


def test_schematic_of_several_references():
    lines = mirror.schematic(TAIL).splitlines()
    assert lines[0] == f".subckt {TAIL} IBIAS TAIL VDD"
    references = [line for line in lines if line.startswith("XMR")]
    assert references == [f"XMR{i} IBIAS IBIAS VDD VDD sg13_lv_pmos w=9.75u l=0.3u ng=2" for i in (1, 2, 3, 4)]
    assert sum(line.startswith("XMT") for line in lines) == 60
    dummies = [line for line in lines if line.startswith("XMD")]
    assert [line.split()[-3:] for line in dummies] == [["w=4.875u", "l=0.3u", "ng=1"]] * 2
    odd = mirror.schematic("mirror_pmos_r45_k3_w6500_l300").splitlines()
    assert [line.split()[-3:] for line in odd if line.startswith("XMD")] == [["w=6.5u", "l=0.3u", "ng=1"]] * 2 + \
        [["w=13u", "l=0.3u", "ng=2"]] * 2
    even = mirror.schematic("mirror_pmos_r16_k2_w2000_l130").splitlines()
    assert sum(line.startswith("XMD") for line in even) == 2


def test_reference_current_follows_width_over_length():
    assert mirror.reference_current_ua(finger_width=4.875, length=0.3, references=4) == pytest.approx(100.0)
    assert mirror.reference_current_ua(finger_width=2.4375, length=0.3, references=4) == pytest.approx(50.0)
    assert mirror.reference_current_ua(finger_width=4.875, length=0.6, references=4) == pytest.approx(50.0)
    assert mirror.reference_current_ua(finger_width=4.875, length=0.3, references=1) == pytest.approx(25.0)


def test_bench_needs_a_mirror():
    with pytest.raises(ValueError):
        mirror.bench(["xpair_nmos_id_w2000_f4_l130"])


def test_bench_title_and_generator_line():
    lines = mirror.bench([DESIGN]).splitlines()
    assert lines[0].startswith("mirror ")
    assert lines[1] == "* generated by python3 -m opaltank.decks; edit the generator, not this file"
    assert "Iref1 ibias1 0 33.3333u" in lines


def test_bench_expects_n_over_k():
    lines = mirror.bench([DESIGN, TAIL]).splitlines()
    assert "Iref2 ibias2 0 100u" in lines
    assert "let error = 100 * (itail / (30 * 3.33333e-05) - 1)" in lines
    assert "let error = 100 * (itail / (60 / 4 * 0.0001) - 1)" in lines


def test_ratio_of_several_references_at_equal_drain_voltages(tmp_path):
    deck = mirror.bench([TAIL]).replace("Vtail1 tail1 0 {supply - 0.3}",
                                        "Vtail1 tail1 copy1 0\nEtail1 copy1 0 ibias1 0 1")
    assert "Etail1" in deck
    figures, _ = spice.run(deck, [netlist_of(tmp_path, TAIL)], expect=["ratio_error_pct", "i_tail_ua"])
    assert figures["i_tail_ua"][0] == pytest.approx(15 * 100.0, rel=0.01)
    assert abs(figures["ratio_error_pct"][0]) < 1.0


def test_ratio_is_the_width_ratio_at_equal_drain_voltages(tmp_path):
    # TAIL follows IBIAS, so both sides see the same VSD and only the width ratio is left
    deck = mirror.bench([DESIGN]).replace("Vtail1 tail1 0 {supply - 0.3}",
                                          "Vtail1 tail1 copy1 0\nEtail1 copy1 0 ibias1 0 1")
    assert "Etail1" in deck
    figures, _ = spice.run(deck, [netlist_of(tmp_path, DESIGN)], expect=["ratio_error_pct", "i_tail_ua"])
    assert figures["i_tail_ua"][0] == pytest.approx(30 * REFERENCE_UA, rel=0.01)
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
    hand = -100 * conductance["gds"][0] * (vsg - 0.3) / (REFERENCE_UA * 1e-6)
    assert hand < 0 and simulated < 0
    assert abs(simulated - hand) / abs(hand) < 0.25, (simulated, hand)
    assert figures["i_tail_ua"][0] == pytest.approx(30 * REFERENCE_UA * (1 + hand / 100), rel=0.02)


def test_long_units_mirror_within_three_percent(tmp_path):
    names = ["mirror_pmos_r8_w150_l1000", "mirror_pmos_r8_w10000_l2000"]
    figures, _ = spice.run(mirror.bench(names), [netlist_of(tmp_path, n) for n in names],
                           expect=["ratio_error_pct"])
    assert len(figures["ratio_error_pct"]) == 2
    assert all(-3.0 < error < 0 for error in figures["ratio_error_pct"])


def test_garbled_bench_fails(tmp_path):
    deck = mirror.bench([DESIGN]).replace("Iref1 ibias1 0 33.3333u", "Iref1 ibias1 0 hundred")
    assert "hundred" in deck
    with pytest.raises(spice.SimulationError):
        spice.run(deck, [netlist_of(tmp_path, DESIGN)], expect=["ratio_error_pct"])


def test_bench_without_the_cell_fails():
    with pytest.raises(spice.SimulationError):
        spice.run(mirror.bench([DESIGN]), [], expect=["ratio_error_pct"])
