import math
import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from opaltank import pcells, spice, tech
from opaltank.prims import bank4, mim, switch

ROOT = Path(__file__).resolve().parents[1]
BANK = tomllib.loads((ROOT / "design" / "vco.toml").read_text())["bank"]
UNIT = "swcell_s5300_w12000_f4_l130"
CODES = 16
SYMMETRIC = ("Metal3", "Metal4", "Metal5", "TopMetal1", "MIM")


def flat(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(pcells.layer_index(layout, layer))).merged()


def labels(layout, cell):
    found = {}
    for name in tech.METALS:
        number, _ = tech.layers()[name]
        index = layout.find_layer(number, tech.LABEL)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = name
    return found


def hand_unit_on_ff():
    """One unit with its switch on: the two MIMs in series, each 1.5 fF/um2 of area plus its perimeter term."""
    return mim.nominal_ff(BANK["unit_side"]) / 2


def hand_frequency_steps(capacitances_ff):
    """Each code's step f(k) - f(k+1) over the mean step, the bank's rise added to the stated code-0 tank."""
    hz = [1 / (2 * math.pi * math.sqrt(bank4.COIL_H * (bank4.TANK_CODE0_F + (c - capacitances_ff[0]) * 1e-15)))
          for c in capacitances_ff]
    steps = [a - b for a, b in zip(hz, hz[1:])]
    mean = (hz[0] - hz[-1]) / (len(hz) - 1)
    return [s / mean for s in steps]


def write_design(tmp_path, **changes):
    bank = dict(BANK, **changes)
    body = "\n".join(f"{key} = {value!r}".replace("True", "true").replace("False", "false")
                     for key, value in bank.items() if value is not None)
    path = tmp_path / "vco.toml"
    path.write_text(f"[bank]\n{body}\n")
    return path


def netlist(tmp_path, text=None, name="bank4.spice"):
    path = tmp_path / name
    path.write_text(text or bank4.schematic("bank4"))
    return path


def codes_of(figures):
    return [figures[f"c_code_{code:02d}_ff"][0] for code in range(CODES)]


@pytest.fixture(scope="module")
def drawn():
    layout = pcells.new_layout()
    cell, record = bank4.draw(layout)
    return layout, cell, record


def test_name_round_trip():
    assert bank4.cell_name() == "bank4"
    assert bank4.parse_name("bank4") == {}
    assert bank4.SWEEP == ["bank4"]


@pytest.mark.parametrize("name", ["bank3", "bank4_", "bank4_s1145", "Bank4", " bank4", "", None])
def test_garbled_names_are_refused(name):
    with pytest.raises(ValueError):
        bank4.parse_name(name)


def test_unit_follows_the_design():
    assert bank4.unit_name() == UNIT
    assert switch.parse_name(UNIT)["side"] == BANK["unit_side"]


@pytest.mark.parametrize("bits", [3, 5])
def test_a_bank_of_other_width_is_refused(tmp_path, bits):
    with pytest.raises(ValueError, match="bits"):
        bank4.unit_name(write_design(tmp_path, bits=bits))


@pytest.mark.parametrize("changes", [dict(unit_side=None), dict(switch_fingers=4.5), dict(switch_width=True),
                                     dict(switch_length=-0.13), dict(unit_side="5.2")])
def test_garbled_design_is_refused(tmp_path, changes):
    with pytest.raises(ValueError):
        bank4.unit_name(write_design(tmp_path, **changes))


def test_missing_design_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bank4.unit_name(tmp_path / "absent.toml")
    with pytest.raises(FileNotFoundError):
        bank4.inverter_sizes(tmp_path / "absent.toml")


def test_inverter_sizes_come_from_the_design():
    assert bank4.inverter_sizes() == dict(pmos=BANK["inverter_pmos_width"], nmos=BANK["inverter_nmos_width"],
                                          length=BANK["inverter_length"])


@pytest.mark.parametrize("changes, key", [(dict(inverter_pmos_width=None), "inverter_pmos_width"),
                                          (dict(inverter_nmos_width="0.5"), "inverter_nmos_width"),
                                          (dict(inverter_length=-0.13), "inverter_length"),
                                          (dict(inverter_length=0.125), "0.13 to 10"),
                                          (dict(inverter_nmos_width=0.145), "0.15 to 10")])
def test_garbled_inverter_sizes_are_refused(tmp_path, changes, key):
    with pytest.raises(ValueError, match=key):
        bank4.inverter_sizes(write_design(tmp_path, **changes))


def test_inverter_sizes_on_the_limits_are_taken(tmp_path):
    design = write_design(tmp_path, inverter_nmos_width=0.15, inverter_length=0.13)
    assert bank4.inverter_sizes(design)["nmos"] == 0.15


@pytest.mark.parametrize("kind, bit, x", [("B", 3, 1230), ("NB", 3, 2050), ("B", 0, 6150), ("NB", 0, 6970)])
def test_buses_pair_each_bit_with_its_inverse(kind, bit, x):
    assert bank4.control_x(kind, bit) == x


def test_a_bus_of_no_kind_is_refused():
    with pytest.raises(ValueError):
        bank4.control_x("VDD", 0)


def test_rows_hold_each_bit_its_units_about_the_middle():
    rows = bank4.row_bits()
    assert rows == [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]
    middle = (len(rows) - 1) / 2
    for bit in range(bank4.BITS):
        places = [row for row, value in enumerate(rows) if value == bit]
        assert len(places) == 2 ** bit
        assert sum(places) / len(places) == middle


def test_made_up_kit_is_refused(monkeypatch):
    monkeypatch.setenv("OPALTANK_KIT", "nokit")
    with pytest.raises(tech.KitError, match="nokit"):
        bank4.draw(pcells.new_layout())


def test_bank_is_its_own_mirror_image(drawn):
    layout, cell, _ = drawn
    for layer in SYMMETRIC:
        shapes = flat(layout, cell, layer)
        assert not shapes.is_empty(), layer
        assert (shapes ^ shapes.transformed(db.Trans(db.Trans.M90, 0, 0))).is_empty(), layer


def test_only_the_bank_names_the_nets(drawn):
    layout, cell, record = drawn
    found = labels(layout, cell)
    assert found == {"OUTP": "TopMetal1", "OUTN": "TopMetal1", "B0": "Metal3", "B1": "Metal3", "B2": "Metal3",
                     "B3": "Metal3", "VDD": "Metal3", "VSS": "Metal1"}
    assert record.ports == bank4.PORTS
    for child in cell.each_child_cell():
        assert labels(layout, layout.cell(child)) == {}


def test_each_bit_holds_its_units_on_the_axis(drawn):
    _, _, record = drawn
    middles = set()
    for bit in range(bank4.BITS):
        plus = [d for d in record.devices if d.name == f"CP{bit}"]
        minus = [d for d in record.devices if d.name == f"CN{bit}"]
        assert len(plus) == len(minus) == 2 ** bit
        assert {d.net for d in plus} == {"OUTP"}
        px, py = record.centroid(f"CP{bit}")
        nx, ny = record.centroid(f"CN{bit}")
        assert px == -nx < 0
        assert py == ny
        middles.add(py)
    assert len(middles) == 1


def test_tank_spines_are_mirror_images(drawn):
    _, _, record = drawn
    outp, outn = record.routes[:2]
    assert (outp.net, outn.net) == ("OUTP", "OUTN")
    assert outp.length_nm == outn.length_nm > 0
    assert outp.layers == outn.layers == ("TopMetal1",)
    assert outp.neighbours == outn.neighbours
    assert outp.widths == {"TopMetal1": tech.metal_rules("TopMetal1")["width"]}


def test_every_row_is_tapped_once(drawn):
    _, _, record = drawn
    for kind in ("B", "NB"):
        taps = [r for r in record.routes if r.net.rstrip("0123") == kind and r.vias]
        assert [r.net for r in taps] == [f"{kind}{bit}" for bit in bank4.row_bits()]
    stacks = [r for r in record.routes if r.net == "VDD" and r.vias]
    assert len(stacks) == 1


def test_inverters_sit_above_the_column_and_the_rows_stay_its_only_instances(drawn):
    layout, cell, record = drawn
    rows = [instance.trans.disp.y for instance in cell.each_inst()]
    assert len(rows) == len(bank4.row_bits())
    assert [c.name for c in layout.top_cells()] == ["bank4"]
    for bit in range(bank4.BITS):
        inverter = [d for d in record.devices if d.name in (f"MIP{bit}", f"MIN{bit}")]
        assert [d.model for d in inverter] == ["sg13_lv_nmos", "sg13_lv_pmos"]
        assert all(d.y_nm > max(rows) for d in inverter)
        assert {d.net for d in inverter} == {f"NB{bit}"}


def test_schematic_lists_every_drawn_device():
    text = bank4.schematic("bank4")
    lines = text.splitlines()
    assert lines[0] == ".subckt bank4 OUTP OUTN B0 B1 B2 B3 VDD VSS"
    assert lines[-1] == ".ends"
    assert "m=" not in text
    for bit in range(bank4.BITS):
        for unit in range(2 ** bit):
            assert f"XCP{bit}_{unit} OUTP X{bit}_{unit} cap_cmim w=5.3u l=5.3u" in lines
            assert f"XCN{bit}_{unit} OUTN Y{bit}_{unit} cap_cmim w=5.3u l=5.3u" in lines
            assert f"XMS{bit}_{unit} X{bit}_{unit} B{bit} Y{bit}_{unit} VSS sg13_lv_nmos w=12u l=0.13u ng=4" \
                in lines
            for node in ("X", "Y"):
                assert f"XMD{node}{bit}_{unit} {node}{bit}_{unit} B{bit} VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1" \
                    in lines
                assert f"XRT{node}{bit}_{unit} NB{bit} {node}{bit}_{unit} VSS rhigh w=0.5u l=20.5u b=0" in lines
                assert f"XRB{node}{bit}_{unit} {node}{bit}_{unit} VSS VSS rhigh w=0.5u l=30.75u b=0" in lines
        assert f"XMIP{bit} NB{bit} B{bit} VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1" in lines
        assert f"XMIN{bit} NB{bit} B{bit} VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1" in lines
    assert len(lines) == 2 + 9 * (CODES - 1) + 2 * bank4.BITS
    with pytest.raises(ValueError):
        bank4.schematic("bank5")


def test_bench_needs_a_bank():
    with pytest.raises(ValueError):
        bank4.bench([UNIT])


def test_rows_name_figures_the_bench_prints():
    deck = bank4.bench(bank4.SWEEP)
    assert deck.splitlines()[1] == "* generated by python3 -m opaltank.decks; edit the generator, not this file"
    for row in bank4.ROWS:
        bench, figure = row["figure"].split(".")
        assert bench == bank4.BENCH_NAME
        assert f'echo "{figure} = ' in deck
        assert row["about"]
    limits = {row["name"]: row for row in bank4.ROWS}
    assert limits["bank_step_low"]["min"] == 0.5
    assert limits["bank_step_high"]["max"] == 1.5
    assert limits["bank_monotonic"]["min"] > 0


def test_stated_tank_matches_the_vco_at_code_zero():
    # 5.839 GHz is what benches/op.sp gives at tt and code 0 on the VCO's schematic
    f0 = 1 / (2 * math.pi * math.sqrt(bank4.COIL_H * bank4.TANK_CODE0_F))
    assert f0 == pytest.approx(5.839e9, rel=2e-3)


@pytest.fixture(scope="module")
def schematic_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bank4")
    figures, _ = spice.run(bank4.bench(["bank4"]), [netlist(folder)],
                           expect=["c_code_15_ff", "monotonic_min_step_ff", "step_ratio_min", "step_ratio_max"])
    return figures


def test_schematic_code_15_agrees_with_the_hand_sum(schematic_figures):
    assert schematic_figures["c_code_15_ff"][0] == pytest.approx(15 * hand_unit_on_ff(), rel=0.10)


def test_schematic_step_agrees_with_the_hand_unit(schematic_figures):
    # the hand step leaves out the off state (about 4.1 fF a unit on the schematic), hence 25 %
    assert schematic_figures["monotonic_min_step_ff"][0] == pytest.approx(hand_unit_on_ff(), rel=0.25)


def test_schematic_step_ratios_agree_with_equal_hand_steps(schematic_figures):
    hand = hand_frequency_steps([code * hand_unit_on_ff() for code in range(CODES)])
    assert schematic_figures["step_ratio_min"][0] == pytest.approx(min(hand), rel=0.10)
    assert schematic_figures["step_ratio_max"][0] == pytest.approx(max(hand), rel=0.10)


@pytest.mark.parametrize("bit, side, least_at", [(0, 4.0, 0), (3, 5.0, 7)])
def test_least_and_greatest_step_follow_the_codes(tmp_path, bit, side, least_at):
    # the least bit's unit made smaller puts the least step at 0 -> 1; the most significant bit's units made
    # smaller, at 7 -> 8
    text = bank4.schematic("bank4")
    lines = []
    for line in text.splitlines():
        if line.startswith((f"XCP{bit}_", f"XCN{bit}_")):
            line = line.replace("w=5.3u l=5.3u", f"w={side}u l={side}u")
        lines.append(line)
    figures, _ = spice.run(bank4.bench(["bank4"]), [netlist(tmp_path, "\n".join(lines))],
                           expect=["monotonic_min_step_ff", "step_ratio_min", "step_ratio_max"])
    caps = codes_of(figures)
    steps = [b - a for a, b in zip(caps, caps[1:])]
    assert steps.index(min(steps)) == least_at
    assert figures["monotonic_min_step_ff"][0] == pytest.approx(min(steps), rel=1e-4)
    ratios = hand_frequency_steps(caps)
    assert figures["step_ratio_min"][0] == pytest.approx(min(ratios), rel=1e-3)
    assert figures["step_ratio_max"][0] == pytest.approx(max(ratios), rel=1e-3)


def test_garbled_bench_fails(tmp_path):
    deck = bank4.bench(["bank4"]).replace("ac lin 1", "ac lin one", 1)
    with pytest.raises(spice.SimulationError):
        spice.run(deck, [netlist(tmp_path)], expect=["c_code_00_ff"])


def test_reversed_current_prints_no_step(tmp_path):
    deck = bank4.bench(["bank4"]).replace("imag(2 / (i(vn1) - i(vp1)))", "imag(2 / (i(vp1) - i(vn1)))")
    with pytest.raises(spice.SimulationError, match="monotonic_min_step_ff"):
        spice.run(deck, [netlist(tmp_path)], expect=["monotonic_min_step_ff"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.run(bank4.bench(["bank4"]), [tmp_path / "absent.spice"])


def test_extracted_bank_agrees_with_the_hand_sum(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so the layout can't be extracted")
    layout = pcells.new_layout()
    bank4.draw(layout)
    for folder in ("gds", "schematic", "signoff"):
        (tmp_path / folder).mkdir()
    layout.write(str(tmp_path / "gds" / "bank4.gds"))
    netlist(tmp_path / "schematic")
    shutil.copy(ROOT / "signoff" / "prims.limits.toml", tmp_path / "signoff")
    (tmp_path / "signoff" / "extract.toml").write_text("\n".join([
        'include = "signoff/prims.limits.toml"',
        "[library]",
        'cells = ["bank4"]',
        'layout = "gds/{cell}.gds"',
        'schematic = "schematic/{cell}.spice"',
        "",
    ]))
    done = subprocess.run(["signoff", "extract", "signoff/extract.toml", "bank4"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    extracted = tmp_path / "build" / "extracted" / "bank4.spice"
    assert done.returncode == 0 and extracted.is_file(), done.stdout + done.stderr

    figures, _ = spice.run(bank4.bench(["bank4"]), [extracted],
                           expect=["c_code_15_ff", "c_outp_code_00_ff", "c_outn_code_00_ff"])
    # the spines, buses, taps and the switch cells' own wiring add about 6 % to the hand sum
    assert figures["c_code_15_ff"][0] == pytest.approx(15 * hand_unit_on_ff(), rel=0.10)
    caps = codes_of(figures)
    assert all(b > a for a, b in zip(caps, caps[1:]))
    assert figures["tank_mismatch_pct"][0] < 2.0
