import math
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from opaltank import check, pcells, spice, tech
from opaltank.prims import varactor

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "varpmos_w2900_f20_l250_c16500"
ACCUMULATION = "varacc_w2500_f10_l500"
OMEGA = 2 * math.pi * varactor.FREQUENCY_HZ

# sg13g2_lv_pmos_psp at tt (the kit's sg13g2_moslv_parm.lib) and the cmim's area capacitance (cap_typ)
EPSILON_OX = 3.9 * 8.854e-12
PMOS_TOXO = 1.9704e-9
CMIM_F_PER_M2 = 1.5e-3
# the poly gate's depletion and the inversion charge's depth add about 0.8 nm to the oxide in strong inversion
INVERSION_DEPTH = 0.8e-9
# rhigh at b=0, as the kit's xschem symbol gives it: 1.6e-4 / w + 1360 l / (w - 0.04 um)
BIAS_OHM = 1.6e-4 / 0.5e-6 + 1360 * 20e-6 / (0.5e-6 - 0.04e-6)


def netlists(folder, names, writer=varactor.schematic):
    paths = []
    for name in names:
        path = folder / f"{name}.spice"
        path.write_text(writer(name))
        paths.append(path)
    return paths


def tank_figures(folder, names):
    figures, _ = spice.run(varactor.bench(names), netlists(folder, names), expect=["c_rise_pct", "q_06"])
    return figures


def labels(layout, cell):
    found = set()
    for layer in ("Metal1", "Metal2", "TopMetal1"):
        number, _ = tech.layers()[layer]
        index = layout.layer(number, tech.LABEL)
        found |= {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}
    return found


def series(a, b):
    return a * b / (a + b)


def test_design_size_is_the_sweeps_centre():
    design = tomllib.loads((ROOT / "design" / "vco.toml").read_text())["varactor"]
    name = varactor.cell_name(design["width"] / design["fingers"], design["fingers"], design["length"],
                              design["coupling_side"])
    assert name == DESIGN
    assert varactor.SWEEP[len(varactor.SWEEP) // 2] == DESIGN
    assert (design["bias_width"], design["bias_length"]) == (varactor.BIAS_WIDTH, varactor.BIAS_LENGTH)


def test_sweeps_reach_the_kits_extremes():
    for sweep, parse in ((varactor.SWEEP, varactor.parse_name),
                         (varactor.ACCUMULATION_SWEEP, varactor.parse_accumulation_name)):
        sizes = [parse(name) for name in sweep]
        assert len(sizes) >= 5
        assert min(s["finger_width"] for s in sizes) == 0.15
        assert max(s["finger_width"] for s in sizes) == 10.0
        assert min(s["length"] for s in sizes) == 0.13
        assert max(s["length"] for s in sizes) == 10.0
    assert varactor.ACCUMULATION_SWEEP[len(varactor.ACCUMULATION_SWEEP) // 2] == ACCUMULATION


def test_name_round_trip():
    assert varactor.parse_name(DESIGN) == dict(finger_width=2.9, fingers=20, length=0.25, coupling=16.5)
    assert varactor.parse_accumulation_name(ACCUMULATION) == dict(finger_width=2.5, fingers=10, length=0.5)
    for name in varactor.SWEEP:
        assert varactor.cell_name(**varactor.parse_name(name)) == name
    for name in varactor.ACCUMULATION_SWEEP:
        assert varactor.accumulation_cell_name(**varactor.parse_accumulation_name(name)) == name


@pytest.mark.parametrize("name", [
    "varpmos_w2500_f10_l500", "varpmos_w2500_f10_l500_c15000_x1", "varpmos_w2500_f10_l500_k15000",
    "varpmos_w02500_f10_l500_c15000", "varpmos_wx_f10_l500_c15000", "varacc_w2500_f10_l500",
    "xpair_pmos_cc_w2000_f8_l130",
])
def test_garbled_tank_names_are_refused(name):
    with pytest.raises(ValueError):
        varactor.parse_name(name)


@pytest.mark.parametrize("name", [
    "varacc_w2500_f10", "varacc_w2500_f10_l500_c15000", "varacc_f10_w2500_l500", DESIGN,
])
def test_garbled_accumulation_names_are_refused(name):
    with pytest.raises(ValueError):
        varactor.parse_accumulation_name(name)


@pytest.mark.parametrize("finger_width, fingers, length", [
    (0.145, 10, 0.5), (10.005, 10, 0.5), (2.5, 10, 0.125), (2.5, 10, 10.005), (0.285, 10, 0.5),
    (0.295, 10, 0.5), (2.5, 0, 0.5), (2.5, 101, 0.5), (2.5, 10, 0.1325), (2.5, 2.0, 0.5),
])
def test_sizes_past_a_limit_are_refused(finger_width, fingers, length):
    with pytest.raises(ValueError):
        varactor.check_size(finger_width, fingers, length)


@pytest.mark.parametrize("coupling", [1.135, 75.005, 15.0025])
def test_coupling_past_a_limit_is_refused(coupling):
    with pytest.raises(ValueError):
        varactor.cell_name(2.5, 10, 0.5, coupling)


@pytest.mark.parametrize("finger_width, fingers, length, coupling", [
    (0.15, 1, 0.13, 1.14), (10.0, 100, 10.0, 75.0), (0.29, 3, 0.135, 15.005),
])
def test_sizes_on_a_limit_are_taken(finger_width, fingers, length, coupling):
    varactor.cell_name(finger_width, fingers, length, coupling)


def test_missing_kit_fails(layout, monkeypatch):
    monkeypatch.setenv("OPALTANK_KIT", "nokit")
    with pytest.raises(tech.KitError, match="nokit"):
        varactor.draw(layout, **varactor.parse_name(DESIGN))
    with pytest.raises(tech.KitError, match="nokit"):
        varactor.draw_accumulation(layout, **varactor.parse_accumulation_name(ACCUMULATION))


def test_every_port_is_labelled_on_metal(layout):
    cell, record = varactor.draw(layout, **varactor.parse_name(DESIGN))
    assert labels(layout, cell) == set(record.ports) == set(varactor.PORTS)
    cell, record = varactor.draw_accumulation(layout, **varactor.parse_accumulation_name(ACCUMULATION))
    assert labels(layout, cell) == set(record.ports) == set(varactor.ACCUMULATION_PORTS)


def test_well_ring_is_on_vtune(layout, tmp_path):
    cell, _ = varactor.draw(layout, **varactor.parse_name(DESIGN))
    path = tmp_path / f"{DESIGN}.gds"
    layout.write(str(path), db.SaveLayoutOptions())
    flat, top = check.read_top(path)
    extraction = check.Extraction(flat, top)
    well = pcells.shapes_on(flat, top, "NWell")
    taps = pcells.shapes_on(flat, top, "Activ") & well
    taps = taps.not_interacting(pcells.shapes_on(flat, top, "GatPoly"))
    assert not taps.is_empty()
    for tap in taps.each():
        assert extraction.net_names(extraction.diffusion, tap.bbox().p1 + db.Vector(50, 50)) == {"VTUNE"}


def test_pmos_sits_in_its_well_and_the_resistor_outside(layout):
    cell, record = varactor.draw(layout, **varactor.parse_name(DESIGN))
    well = pcells.shapes_on(layout, cell, "NWell")
    assert well.count() == 1
    resistor = pcells.shapes_on(layout, cell, "PolyRes")
    assert not resistor.is_empty() and (resistor & well).is_empty()
    gates = pcells.shapes_on(layout, cell, "GatPoly") & pcells.shapes_on(layout, cell, "Activ")
    assert not gates.is_empty() and (gates - well).is_empty()
    assert [d.model for d in record.devices] == ["sg13_lv_pmos", "cap_cmim", "rhigh"]


def test_accumulation_gate_lies_in_the_well(layout):
    cell, _ = varactor.draw_accumulation(layout, **varactor.parse_accumulation_name(ACCUMULATION))
    gates = pcells.shapes_on(layout, cell, "GatPoly") & pcells.shapes_on(layout, cell, "Activ")
    assert not gates.is_empty()
    assert (gates - pcells.shapes_on(layout, cell, "NWell")).is_empty()
    assert pcells.shapes_on(layout, cell, "pSD").is_empty()


def test_schematics_hold_kit_devices_only():
    lines = varactor.schematic(DESIGN).splitlines()
    assert lines[0] == f".subckt {DESIGN} TANK VTUNE VG VSS"
    assert lines[1:4] == [
        "XC1 TANK GV cap_cmim w=16.5u l=16.5u m=1",
        "XM1 VTUNE GV VTUNE VTUNE sg13_lv_pmos w=58u l=0.25u ng=20 m=1",
        "XR1 GV VG VSS rhigh w=0.5u l=20u m=1 b=0",
    ]
    lines = varactor.accumulation_schematic(ACCUMULATION).splitlines()
    assert lines[:2] == [f".subckt {ACCUMULATION} G W", "XM1 W G W W sg13_lv_nmos w=25u l=0.5u ng=10 m=1"]
    with pytest.raises(ValueError):
        varactor.schematic(ACCUMULATION)


def test_capacitance_rises_with_vtune(tmp_path):
    figures = tank_figures(tmp_path, varactor.SWEEP)
    for index, name in enumerate(varactor.SWEEP):
        low, mid, high = (figures[key][index] for key in ("c_03_ff", "c_06_ff", "c_09_ff"))
        assert low < mid < high, name
        assert figures["c_rise_pct"][index] == pytest.approx(100 * (high - low) / mid, rel=1e-4)
        assert figures["c_rise_pct"][index] >= 10, name


def test_capacitance_agrees_with_cox_w_l_behind_the_coupling_cap(tmp_path):
    figures = tank_figures(tmp_path, [DESIGN])
    size = varactor.parse_name(DESIGN)
    width = size["finger_width"] * size["fingers"] * 1e-6
    gate = EPSILON_OX / (PMOS_TOXO + INVERSION_DEPTH) * width * size["length"] * 1e-6
    coupling = CMIM_F_PER_M2 * (size["coupling"] * 1e-6) ** 2
    hand = series(gate, coupling) * 1e15

    # 0.9 V on VTUNE puts the gate, held at 0.12 VDD by the rhigh, in strong inversion
    simulated = figures["c_09_ff"][0]
    assert abs(simulated / hand - 1) < 0.15, (simulated, hand)


def test_q_agrees_with_the_bias_resistor(tmp_path):
    figures = tank_figures(tmp_path, [DESIGN])
    size = varactor.parse_name(DESIGN)
    coupling = CMIM_F_PER_M2 * (size["coupling"] * 1e-6) ** 2
    gate = 1 / (1 / (figures["c_06_ff"][0] * 1e-15) - 1 / coupling)

    # the rhigh across the gate is the quasi-static model's only loss: Q = w R Cg (1 + Cg / Cc)
    hand = OMEGA * BIAS_OHM * gate * (1 + gate / coupling)
    simulated = figures["q_06"][0]
    assert abs(simulated / hand - 1) < 0.25, (simulated, hand)


@pytest.mark.xfail(strict=True, reason="on the design's 0.25 um channel the kit's RF model gives Q 6.14 at VTUNE "
                                       "0.6 V against 14.2 from the channel alone, 57 % apart")
def test_rf_model_q_follows_the_channel_resistance(tmp_path):
    rf = tmp_path / "rf.spice"
    rf.write_text(varactor.schematic(DESIGN).replace("ng=20 m=1", "ng=20 m=1 rfmode=1"))
    figures, _ = spice.run(varactor.bench([DESIGN]), [rf], expect=["q_06"])
    size = varactor.parse_name(DESIGN)
    width = size["finger_width"] * size["fingers"]
    deck = "\n".join([
        "channel conductance of the design's varactor at VTUNE 0.6 V, gate at VSS",
        f"XM1 v 0 v v sg13_lv_pmos w={width:g}u l={size['length']:g}u ng={size['fingers']}",
        "Vv v 0 0.6",
        ".control",
        "op",
        "let g = @n.xm1.nsg13_lv_pmos[gds]",
        "echo \"gds = $&g\"",
        ".endc",
        ".end",
    ])
    conductance = spice.run(deck, expect=["gds"])[0]["gds"][0]
    coupling = CMIM_F_PER_M2 * (size["coupling"] * 1e-6) ** 2
    gate = 1 / (1 / (figures["c_06_ff"][0] * 1e-15) - 1 / coupling)

    # a channel fed from both ends acts as a twelfth of its end-to-end resistance in series with the gate
    hand = 12 * conductance / (OMEGA * gate) * (1 + gate / coupling)
    simulated = figures["q_06"][0]
    assert abs(simulated / hand - 1) < 0.35, (simulated, hand)


@pytest.mark.xfail(strict=True, reason="the kit's RF (non-quasi-static) PMOS model holds the design's Q near 6.1 "
                                       "at 0.6 V; the quasi-static model has no such loss")
def test_rf_model_q_meets_the_row(tmp_path):
    rf = tmp_path / "rf.spice"
    rf.write_text(varactor.schematic(DESIGN).replace("ng=20 m=1", "ng=20 m=1 rfmode=1"))
    figures, _ = spice.run(varactor.bench([DESIGN]), [rf], expect=["q_06"])
    assert figures["q_06"][0] >= varactor.RF_Q_TARGET


def test_accumulation_capacitance_falls_with_vtune_on_its_schematic(tmp_path):
    paths = netlists(tmp_path, [ACCUMULATION], varactor.accumulation_schematic)
    figures, _ = spice.run(varactor.accumulation_bench([ACCUMULATION]), paths, expect=["c_rise_pct"])
    assert figures["c_03_ff"][0] > figures["c_09_ff"][0]
    assert figures["c_rise_pct"][0] < 0


@pytest.mark.parametrize("device", [
    "XM1 W G W W sg13_lv_nmos w=25u l=0.5u ng=10",
    "XM1 W G W B sg13_lv_pmos w=25u l=0.5u ng=10\nVB B 0 1.2",
])
def test_largest_capacitance_is_taken_in_either_order(tmp_path, device):
    path = tmp_path / "stand_in.spice"
    path.write_text(f".subckt {ACCUMULATION} G W\n{device}\n.ends\n")
    figures, _ = spice.run(varactor.accumulation_bench([ACCUMULATION]), [path], expect=["c_gate_pct"])
    values = [figures[key][0] for key in ("c_03_ff", "c_06_ff", "c_09_ff")]
    hand = varactor.gate_capacitance_ff(**varactor.parse_accumulation_name(ACCUMULATION))
    assert figures["c_gate_pct"][0] == pytest.approx(100 * max(values) / hand, rel=1e-4)


def test_gate_capacitance_is_cox_w_l():
    # 15.4 fF/um2 over 25 um by 0.5 um
    assert varactor.gate_capacitance_ff(2.5, 10, 0.5) == pytest.approx(192.7, rel=0.01)


def test_benches_need_a_varactor():
    with pytest.raises(ValueError):
        varactor.bench(["xpair_nmos_id_w2000_f4_l130"])
    with pytest.raises(ValueError):
        varactor.accumulation_bench([DESIGN])


def test_garbled_deck_fails(tmp_path):
    deck = varactor.bench([DESIGN]).replace("ac lin 1", "ac lin one", 1)
    with pytest.raises(spice.SimulationError):
        spice.run(deck, netlists(tmp_path, [DESIGN]), expect=["c_03_ff"])


def test_a_capacitance_that_is_not_positive_prints_no_figure(tmp_path):
    deck = varactor.bench([DESIGN]).replace("let y = -i(vt1)", "let y = i(vt1)", 1)
    with pytest.raises(spice.SimulationError, match="c_03_ff"):
        spice.run(deck, netlists(tmp_path, [DESIGN]), expect=["c_03_ff"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.run(varactor.bench([DESIGN]), [tmp_path / "absent.spice"])
