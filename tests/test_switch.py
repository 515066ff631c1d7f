import math
import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from opaltank import pcells, spice, tech
from opaltank.prims import mim, switch

ROOT = Path(__file__).resolve().parents[1]
BANK = tomllib.loads((ROOT / "design" / "vco.toml").read_text())["bank"]
CELL = switch.cell_name(BANK["unit_side"], BANK["switch_width"], int(BANK["switch_fingers"]), BANK["switch_length"])
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")

# sg13g2_lv_nmos PSP parameters at tt (the kit's sg13g2_moslv_parm.lib)
UO = 0.045582
EPS_OX = 3.9 * 8.854e-12
TOXO = 2.2404e-9
# series resistance of source and drain each, for a width of WEN
RSW1 = 130.0
WEN = 1e-6
# the threshold ngspice reports for this device from the kit's model at tt (@n...[vth])
VT = 0.45


def hand_on_resistance(width, length, vgs):
    """Deep triode channel resistance plus the source and drain series resistance, no mobility reduction."""
    channel = 1 / (UO * EPS_OX / TOXO * width / length * (vgs - VT))
    return channel + 2 * RSW1 * WEN / width


def netlist(tmp_path, name, text=None):
    path = tmp_path / f"{name}.spice"
    path.write_text(text or switch.schematic(name))
    return path


def labels(layout, cell):
    found = {}
    for name in METALS:
        number, _ = tech.layers()[name]
        index = layout.layer(number, tech.LABEL)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = name
    return found


def test_name_round_trip():
    name = switch.cell_name(5.1, 10.0, 4, 0.13)
    assert name == "swcell_s5100_w10000_f4_l130"
    assert switch.parse_name(name) == dict(side=5.1, width=10.0, fingers=4, length=0.13)
    assert switch.parse_name(CELL) == dict(side=BANK["unit_side"], width=BANK["switch_width"],
                                           fingers=int(BANK["switch_fingers"]), length=BANK["switch_length"])


@pytest.mark.parametrize("name", ["swcell_s5100_w10000_f4", "swcell_s5100_w10000_f4_l130_x", "mim_a1x1_s5100",
                                  "swcell_s5100_wide_f4_l130", "swcell_s5100_w10000_fx_l130"])
def test_garbled_names_are_refused(name):
    with pytest.raises(ValueError):
        switch.parse_name(name)


@pytest.mark.parametrize("side, width, fingers, length", [
    (1.14, 1.2, 8, 0.13), (75.005, 10.0, 4, 0.13), (5.1, 0.58, 4, 0.13), (5.1, 40.02, 4, 0.13),
    (5.1, 10.0, 3, 0.13), (5.1, 10.0, 0, 0.13), (5.1, 10.0, 66, 0.13), (5.1, 10.0, 4, 0.125),
    (5.1, 10.0, 4, 10.005), (5.1, 1.14, 4, 0.13), (5.1, 10.002, 4, 0.13), (5.1, 10.0, 4, 0.1325),
])
def test_sizes_past_a_limit_are_refused(side, width, fingers, length):
    with pytest.raises(ValueError):
        switch.check_size(side, width, fingers, length)


@pytest.mark.parametrize("side, width, fingers, length", [
    (1.145, 0.3, 2, 0.13), (75.0, 20.0, 2, 10.0), (5.1, 1.16, 4, 0.13), (5.1, 19.2, 64, 0.13),
])
def test_sizes_on_a_limit_are_taken(side, width, fingers, length):
    switch.check_size(side, width, fingers, length)


def test_sweep_holds_the_design_and_the_extremes():
    bank = tomllib.loads((ROOT / "design" / "vco.toml").read_text())["bank"]
    design = switch.cell_name(bank["unit_side"], bank["switch_width"], bank["switch_fingers"], bank["switch_length"])
    sizes = [switch.parse_name(name) for name in switch.SWEEP]
    assert len(switch.SWEEP) >= 5 and design in switch.SWEEP
    assert min(s["width"] / s["fingers"] for s in sizes) == 0.15
    assert max(s["width"] / s["fingers"] for s in sizes) == 10.0
    assert min(s["length"] for s in sizes) == 0.13
    assert min(s["side"] for s in sizes) == 1.145


def test_bias_sizes_come_from_the_design():
    assert switch.bias_sizes() == dict(width=BANK["bias_width"], top=BANK["bias_top_length"],
                                       bottom=BANK["bias_bottom_length"])


@pytest.mark.parametrize("text, key", [
    ("bias_width = 0.5\nbias_top_length = 20.5\n", "bias_bottom_length"),
    ("bias_width = 0.5\nbias_top_length = 'long'\nbias_bottom_length = 30.75\n", "bias_top_length"),
    ("bias_width = true\nbias_top_length = 20.5\nbias_bottom_length = 30.75\n", "bias_width"),
    ("bias_width = 0.5\nbias_top_length = 20.5\nbias_bottom_length = -30.75\n", "bias_bottom_length"),
    ("bias_width = 0.5\nbias_top_length = 20.502\nbias_bottom_length = 30.75\n", "off the 5 nm grid"),
    ("bias_width = 0.495\nbias_top_length = 20.5\nbias_bottom_length = 30.75\n", "under rhigh's 0.5 um"),
])
def test_garbled_bias_sizes_are_refused(tmp_path, text, key):
    design = tmp_path / "vco.toml"
    design.write_text("[bank]\n" + text)
    with pytest.raises(ValueError, match=key):
        switch.bias_sizes(design)


def test_pulldown_sizes_come_from_the_design():
    assert switch.pulldown_sizes() == dict(width=BANK["pulldown_width"], length=BANK["pulldown_length"])


@pytest.mark.parametrize("text, key", [
    ("pulldown_width = 0.5\n", "pulldown_length"),
    ("pulldown_width = '0.5'\npulldown_length = 0.13\n", "pulldown_width"),
    ("pulldown_width = 0.5\npulldown_length = 0.132\n", "off the 5 nm grid"),
    ("pulldown_width = 0.145\npulldown_length = 0.13\n", "0.15 to 10"),
    ("pulldown_width = 0.5\npulldown_length = 0.125\n", "0.13 to 10"),
])
def test_garbled_pulldown_sizes_are_refused(tmp_path, text, key):
    design = tmp_path / "vco.toml"
    design.write_text("[bank]\n" + text)
    with pytest.raises(ValueError, match=key):
        switch.pulldown_sizes(design)


def test_pulldown_sizes_on_the_limits_are_taken(tmp_path):
    design = tmp_path / "vco.toml"
    design.write_text("[bank]\npulldown_width = 0.15\npulldown_length = 0.13\n")
    assert switch.pulldown_sizes(design) == dict(width=0.15, length=0.13)


def test_bias_width_on_the_limit_is_taken(tmp_path):
    design = tmp_path / "vco.toml"
    design.write_text("[bank]\nbias_width = 0.5\nbias_top_length = 20.5\nbias_bottom_length = 30.75\n")
    assert switch.bias_sizes(design)["width"] == 0.5


@pytest.mark.parametrize("length, longest, even, folded", [
    (20500, 11130, True, (2, 10250)), (30750, 11130, False, (3, 10250)), (30750, 41470, False, (1, 30750)),
    (20500, 41470, True, (2, 10250)), (36800, 11130, False, (4, 9200)), (24500, 11130, True, (4, 6125)),
])
def test_fold_gives_equal_segments_on_the_grid(length, longest, even, folded):
    count, segment = switch.fold(length, longest, even)
    assert (count, segment) == folded
    assert count * segment == length and segment % tech.GRID_NM == 0 and segment <= max(longest, length)


@pytest.mark.parametrize("length, longest", [(963, 11130), (1910, 1000), (10005, 1000)])
def test_fold_refuses_what_no_equal_segments_make(length, longest):
    with pytest.raises(ValueError, match="does not fold"):
        switch.fold(length, longest)


def divider_deck(top, bottom, width):
    return "\n".join([
        "divider off node at the design's rhigh sizes",
        "Vnb nb 0 {vdd}",
        f"XRT nb x 0 rhigh w={width}u l={top}u b=0",
        f"XRB x 0 0 rhigh w={width}u l={bottom}u b=0",
        "Vnb2 nb2 0 {vdd}",
        f"XRT2 nb2 x2 0 rhigh w={width}u l={top}u b=0",
        f"XRB2 x2 0 0 rhigh w={width}u l={bottom}u b=0",
        "Iprobe 0 x2 1u",
        ".control",
        "op",
        "let share = v(x) / v(nb)",
        "let thevenin = (v(x2) - v(x)) / 1e-6",
        'echo "share = $&share"',
        'echo "thevenin_ohm = $&thevenin"',
        ".endc",
        ".end",
        "",
    ])


def test_divider_holds_the_off_node_near_0_6_vdd():
    # NB high and B low: the node sits on the divider alone, through its Thevenin resistance
    bias = switch.bias_sizes()
    figures, _ = spice.run(divider_deck(bias["top"], bias["bottom"], bias["width"]),
                           expect=["share", "thevenin_ohm"])
    assert 0.57 <= figures["share"][0] <= 0.63
    assert 35e3 <= figures["thevenin_ohm"][0] <= 45e3


def node_deck(lines):
    return "\n".join([
        "switch node X of the design's cell",
        "Vdd vdd 0 {vdd}",
        "Enb nb 0 vdd b 1",
        f"X1 p n b nb 0 {CELL}",
        "Vp p 0 0",
        "Vn n 0 0",
        *lines,
        ".end",
        "",
    ])


def without_pull_downs(tmp_path):
    text = "\n".join(line for line in switch.schematic(CELL).splitlines() if not line.startswith("XMD"))
    return netlist(tmp_path, CELL, text + "\n")


# a tenth of the off level, 0.6 VDD
SETTLED_V = 0.072


def fall_deck():
    return node_deck([
        "Vb b 0 pulse(0 {vdd} 1n 20p 20p 20n 40n)",
        ".control",
        "tran 2p 12n",
        f"meas tran settled when v(x1.x) = {SETTLED_V} fall = 1",
        "let fall = settled - 1e-9",
        'echo "fall_s = $&fall"',
        ".endc",
    ])


def test_pull_down_takes_the_node_low_at_once(tmp_path):
    # on the divider alone X falls through its 40 kOhm Thevenin resistance onto its MIM and half the channel of
    # the switch, now on; the junctions, left out, add a few fF more
    fast, _ = spice.run(fall_deck(), [netlist(tmp_path, CELL)], expect=["fall_s"])
    slow, _ = spice.run(fall_deck(), [without_pull_downs(tmp_path)], expect=["fall_s"])
    size = switch.parse_name(CELL)
    node_ff = mim.nominal_ff(size["side"]) + EPS_OX / TOXO * size["width"] * size["length"] * 1e3 / 2
    hand = math.log(10) * 40e3 * node_ff * 1e-15
    assert slow["fall_s"][0] == pytest.approx(hand, rel=0.2)

    # the pull-down starts in saturation, so it is slower than its triode kOhm alone would make it (0.34 ns at tt)
    assert fast["fall_s"][0] < 0.5e-9
    assert slow["fall_s"][0] > 10 * fast["fall_s"][0]


@pytest.mark.parametrize("corner", [dict(), dict(process="ff", temp=125, vdd=1.08)])
def test_off_pull_down_leaves_the_divider_alone(tmp_path, corner):
    deck = node_deck(["Vb b 0 0", ".control", "op", "let share = v(x1.x) / v(vdd)", 'echo "share = $&share"',
                      ".endc"])
    with_pull_downs, _ = spice.run(deck, [netlist(tmp_path, CELL)], expect=["share"], **corner)
    alone, _ = spice.run(deck, [without_pull_downs(tmp_path)], expect=["share"], **corner)
    assert 0.57 <= with_pull_downs["share"][0] <= 0.63
    assert with_pull_downs["share"][0] == pytest.approx(alone["share"][0], abs=1e-3)


def test_divider_of_the_schematic_study_is_over_45_kohm():
    # 24.5 and 36.8 um hold the node at 0.6 VDD, but through 47.8 kOhm at tt on the kit's rhigh
    figures, _ = spice.run(divider_deck(24.5, 36.8, 0.5), expect=["share", "thevenin_ohm"])
    assert figures["share"][0] == pytest.approx(0.6, abs=0.005)
    assert figures["thevenin_ohm"][0] > 45e3


def test_made_up_kit_is_refused(monkeypatch):
    monkeypatch.setenv("OPALTANK_KIT", "nokit")
    with pytest.raises(tech.KitError, match="nokit"):
        switch.draw(pcells.new_layout(), **switch.parse_name(CELL))


def test_schematic_is_the_vcos_first_full_unit():
    lines = (ROOT / "cells" / "vco.spice").read_text().splitlines()
    names = [f"X{name}3_0_L" for name in ("CP", "CN", "MS", "MDX", "RTX", "RBX", "MDY", "RTY", "RBY")]
    nets = {"X3_0_L": "X", "Y3_0_L": "Y", "NB3_L": "NB", "B3": "B"}
    renamed = []
    for line in lines:
        words = line.replace(" m=1", "").split()
        if words and words[0] in names:
            renamed.append(" ".join([words[0][:-len("3_0_L")]] + [nets.get(word, word) for word in words[1:]]))
    text = switch.schematic(CELL)
    assert text.splitlines()[0] == f".subckt {CELL} OUTP OUTN B NB VSS"
    assert [line for line in text.splitlines() if line.startswith("X")] == renamed
    with pytest.raises(ValueError):
        switch.schematic("swcell_s5100_w10000_f3_l130")


@pytest.mark.parametrize("name", [CELL, "swcell_s1145_w1200_f8_l130"])
def test_metal_is_a_mirror_image_about_the_axis(layout, name):
    cell, _ = switch.draw(layout, **switch.parse_name(name))
    mirror = db.Trans(db.Trans.M90, 0, 0)
    for layer in METALS + ("Activ", "GatPoly", "PolyRes", "MIM", "Via1", "Via2", "Via3", "Via4"):
        shapes = pcells.shapes_on(layout, cell, layer)
        assert not shapes.is_empty(), layer
        assert (shapes ^ shapes.transformed(mirror)).is_empty(), layer


def test_tank_ports_sit_on_mirrored_plates(layout):
    cell, record = switch.draw(layout, **switch.parse_name(CELL))
    found = labels(layout, cell)
    assert set(found) == set(record.ports) == {"OUTP", "OUTN", "B", "NB", "VSS"}
    assert found["OUTP"] == found["OUTN"] == "TopMetal1"
    plates = {d.name: d for d in record.devices if d.model == mim.MODEL}
    assert plates["CP"].x_nm == -plates["CN"].x_nm < 0 and plates["CP"].y_nm == plates["CN"].y_nm


def test_each_switch_node_has_its_own_divider_and_pull_down(layout):
    _, record = switch.draw(layout, **switch.parse_name(CELL))
    for net in ("X", "Y"):
        assert sorted(d.name for d in record.devices if d.net == net) == sorted(["RT" + net, "RB" + net, "MD" + net])
    left = {d.name[:2]: d for d in record.devices if d.net == "X"}
    right = {d.name[:2]: d for d in record.devices if d.net == "Y"}
    for name in ("RT", "RB", "MD"):
        assert left[name].x_nm == -right[name].x_nm < 0 and left[name].y_nm == right[name].y_nm
    fingers = [d for d in record.devices if d.name == "MS"]
    assert len(fingers) == switch.parse_name(CELL)["fingers"] and {d.x_nm for d in fingers} == {0}
    assert left["MD"].model == "sg13_lv_nmos" and left["MD"].y_nm > max(d.y_nm for d in fingers)


@pytest.mark.parametrize("name", [CELL, "swcell_s1145_w1200_f8_l130", "swcell_s5100_w10000_f4_l130"])
def test_pull_downs_sit_inside_the_ring_clear_of_the_column(layout, name):
    cell, _ = switch.draw(layout, **switch.parse_name(name))
    gates = (pcells.shapes_on(layout, cell, "GatPoly") & pcells.shapes_on(layout, cell, "Activ")).merged()
    size = switch.parse_name(name)
    assert gates.count() == size["fingers"] + 2
    column = max(g.bbox().top for g in gates.each() if g.bbox().center().x == 0)
    pull_downs = [g.bbox() for g in gates.each() if g.bbox().center().x != 0]
    pulldown = switch.pulldown_sizes()
    assert {(b.width(), b.height()) for b in pull_downs} == {(tech.nm(pulldown["width"]), tech.nm(pulldown["length"]))}
    assert pull_downs[0].center().x == -pull_downs[1].center().x
    assert all(b.bottom > column for b in pull_downs)
    ring = [p for p in pcells.shapes_on(layout, cell, "Metal1").merged().each() if p.holes()]
    assert len(ring) == 1
    hole = db.Region(db.Polygon(list(ring[0].each_point_hole(0))))
    assert (gates - hole).is_empty()


@pytest.mark.parametrize("name", [CELL, "swcell_s10000_w40000_f8_l130", "swcell_s1145_w1200_f8_l130"])
def test_divider_segments_add_up_to_the_design_lengths(layout, name):
    cell, _ = switch.draw(layout, **switch.parse_name(name))
    bodies = list(pcells.shapes_on(layout, cell, "PolyRes").each())
    left = [b.bbox() for b in bodies if b.bbox().right < 0]
    assert len(left) * 2 == len(bodies)
    bias = switch.bias_sizes()
    assert {b.width() for b in left} == {tech.nm(bias["width"])}
    assert sum(b.height() for b in left) == tech.nm(bias["top"]) + tech.nm(bias["bottom"])


def test_no_well_and_no_supply_in_the_cell(layout):
    cell, _ = switch.draw(layout, **switch.parse_name(CELL))
    assert pcells.shapes_on(layout, cell, "NWell").is_empty()
    assert "VDD" not in labels(layout, cell)


@pytest.mark.parametrize("name", [CELL, "swcell_s10000_w40000_f8_l130"])
def test_every_cut_lands_on_both_metals(layout, name):
    cell, _ = switch.draw(layout, **switch.parse_name(name))
    for cut, lower, upper in (("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3"),
                              ("Via3", "Metal3", "Metal4"), ("Via4", "Metal4", "Metal5")):
        cuts = pcells.shapes_on(layout, cell, cut)
        assert not cuts.is_empty(), cut
        assert (cuts - pcells.shapes_on(layout, cell, lower)).is_empty(), cut
        assert (cuts - pcells.shapes_on(layout, cell, upper)).is_empty(), cut


def test_on_resistance_and_capacitance_agree_with_the_hand_numbers(tmp_path):
    figures, _ = spice.run(switch.bench([CELL]), [netlist(tmp_path, CELL)], expect=["ron_ohm", "con_ff", "q_on"])
    size = switch.parse_name(CELL)
    hand = hand_on_resistance(size["width"] * 1e-6, size["length"] * 1e-6, 1.2)
    simulated = figures["ron_ohm"][0]
    # the hand number leaves out mobility reduction at 1.2 V of gate drive, about a fifth here
    assert 0.65 < hand / simulated < 1.35, (hand, simulated)
    series = mim.nominal_ff(size["side"]) / 2
    assert figures["con_ff"][0] == pytest.approx(series, rel=0.02)
    omega = 2 * 3.141592653589793 * 5e9
    assert figures["q_on"][0] == pytest.approx(1 / (omega * (simulated + 0.11) * figures["con_ff"][0] * 1e-15),
                                               rel=0.01)


def test_hand_resistance_halves_with_twice_the_width():
    assert hand_on_resistance(20e-6, 0.13e-6, 1.2) == pytest.approx(hand_on_resistance(10e-6, 0.13e-6, 1.2) / 2)


def test_drawn_fingers_balance_the_switch_nodes(tmp_path, layout):
    # the schematic's one ng=4 device gives its source more diffusion than its drain; the drawn cell's fingers
    # each have a diffusion of their own on X and on Y
    _, record = switch.draw(layout, **switch.parse_name(CELL))
    size = switch.parse_name(CELL)
    finger = size["width"] / size["fingers"]
    fingers = [f"XMS{index} X B Y VSS sg13_lv_nmos w={finger:g}u l=0.13u ng=1"
               for index, d in enumerate(d for d in record.devices if d.name == "MS")]
    assert len(fingers) == size["fingers"]
    kept = [line for line in switch.schematic(CELL).splitlines() if line and not line.startswith(("XMS ", ".ends"))]
    drawn = "\n".join(kept + fingers + [".ends", ""])
    figures, _ = spice.run(switch.bench([CELL]), [netlist(tmp_path, CELL, drawn)], expect=["tank_mismatch_pct"])
    assert figures["tank_mismatch_pct"][0] < 2.0


@pytest.mark.xfail(reason="the kit's sg13_lv_nmos with an even ng gives its source the outer diffusions (as > ad), "
                          "so the schematic's Y carries more junction than X; the drawn cell is balanced")
def test_schematic_balances_the_tank_nets(tmp_path):
    figures, _ = spice.run(switch.bench([CELL]), [netlist(tmp_path, CELL)], expect=["tank_mismatch_pct"])
    assert figures["tank_mismatch_pct"][0] < 2.0


def test_small_units_report_their_ratio_under_their_own_name(tmp_path):
    names = ["swcell_s5100_w10000_f4_l130", "swcell_s1145_w1200_f8_l130"]
    files = [netlist(tmp_path, name) for name in names]
    for cells in (names, names[::-1]):
        figures, _ = spice.run(switch.bench(cells), files, expect=["coff_con_ratio", "small_coff_con_ratio"])
        assert len(figures["coff_con_ratio"]) == len(figures["small_coff_con_ratio"]) == 1
        assert figures["small_coff_con_ratio"][0] > figures["coff_con_ratio"][0]


def test_bench_drives_nb_as_the_inverse_of_b():
    deck = switch.bench([CELL])
    assert "Enb nb 0 vdd b 1" in deck
    assert f"X1 p1 n1 b nb 0 {CELL}" in deck
    assert "alter @vb[dc] = 0" in deck


def test_bench_needs_a_switch_cell():
    with pytest.raises(ValueError):
        switch.bench(["mim_a1x1_s5100"])


def test_garbled_bench_fails(tmp_path):
    deck = switch.bench([CELL]).replace("ac lin 1", "ac lin one", 1)
    with pytest.raises(spice.SimulationError):
        spice.run(deck, [netlist(tmp_path, CELL)], expect=["ron_ohm"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.run(switch.bench([CELL]), [tmp_path / "absent.spice"])


def test_reversed_current_prints_no_resistance(tmp_path):
    deck = switch.bench([CELL]).replace("2 / (i(vn1) - i(vp1))", "2 / (i(vp1) - i(vn1))", 1)
    with pytest.raises(spice.SimulationError, match="ron_ohm"):
        spice.run(deck, [netlist(tmp_path, CELL)], expect=["ron_ohm"])


def test_rows_name_figures_the_bench_prints():
    deck = switch.bench(switch.SWEEP)
    for row in switch.ROWS:
        bench, figure = row["figure"].split(".")
        assert bench == "swcell_rf"
        assert f'echo "{figure} = ' in deck
        assert row["about"]
