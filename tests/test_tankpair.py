import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from opaltank import pcells, spice, tech
from opaltank.prims import mim, tankpair

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_pair_cap import hand_drain_capacitance  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DESIGN = tomllib.loads((ROOT / "design" / "vco.toml").read_text())
CORE = DESIGN["core"]["nmos"]
CELL = tankpair.cell_name(CORE["width"] / CORE["fingers"], int(CORE["fingers"]), CORE["length"],
                          DESIGN["bank"]["unit_side"])
SYMMETRIC = ("Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "MIM", "Vmim")


def flat(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(pcells.layer_index(layout, layer))).merged()


def top_labels(layout, cell):
    found = {}
    for name in tech.METALS:
        number, _ = tech.layers()[name]
        for shape in cell.shapes(layout.layer(number, tech.LABEL)).each():
            if shape.is_text():
                found[shape.text_string] = name
    return found


def hand_tank_capacitance(size, routes=0.0):
    """C(OUTP): the MIM's area and perimeter terms, A's drain and B's gate (test_pair_cap), and the route."""
    width = size["finger_width"] * size["fingers"] * 1e-6
    pair = hand_drain_capacitance(width, size["fingers"], size["length"] * 1e-6, 0.6) * 1e15
    return mim.nominal_ff(size["side"]) + pair + routes


def test_name_round_trip():
    name = tankpair.cell_name(4.375, 24, 0.13, 5.3)
    assert name == "tankpair_w4375_f24_l130_s5300"
    assert tankpair.parse_name(name) == dict(finger_width=4.375, fingers=24, length=0.13, side=5.3)
    assert CELL == name


@pytest.mark.parametrize("name", ["tankpair_w4375_f24_l130", "tankpair_w4375_f24_l130_s5200_x",
                                  "xpair_nmos_cc_w2000_f8_l130", "tankpair_w4375_fx_l130_s5200",
                                  "tankpair_w4375_f24_l130_s", "tankpair_w4375_f6_l130_s5200", ""])
def test_garbled_names_are_refused(name):
    with pytest.raises(ValueError):
        tankpair.parse_name(name)


@pytest.mark.parametrize("finger_width, fingers, length, side", [
    (0.145, 4, 0.13, 5.2), (10.005, 4, 0.13, 5.2), (2.0, 6, 0.13, 5.2), (2.0, 2, 0.13, 5.2),
    (2.0, 4, 0.125, 5.2), (2.0, 4, 10.005, 5.2), (2.0, 4, 0.13, 1.14), (2.0, 4, 0.13, 75.005), (2.0, 4, 0.13, 5.202),
])
def test_sizes_past_a_limit_are_refused(finger_width, fingers, length, side):
    with pytest.raises(ValueError):
        tankpair.check_size(finger_width, fingers, length, side)


@pytest.mark.parametrize("finger_width, fingers, length, side", [
    (0.15, 4, 0.13, 1.145), (10.0, 4, 10.0, 75.0), (4.375, 24, 0.13, 5.2),
])
def test_sizes_on_a_limit_are_taken(finger_width, fingers, length, side):
    tankpair.check_size(finger_width, fingers, length, side)


def test_sweep_holds_the_extremes_with_the_design_at_its_centre():
    sizes = [tankpair.parse_name(name) for name in tankpair.SWEEP]
    assert len(sizes) >= 5
    assert tankpair.SWEEP[len(tankpair.SWEEP) // 2] == CELL
    assert {0.15, 10.0} <= {s["finger_width"] for s in sizes}
    assert {0.13, 10.0} <= {s["length"] for s in sizes}
    assert {1.145, 75.0} <= {s["side"] for s in sizes}


def test_made_up_kit_is_refused(monkeypatch):
    monkeypatch.setenv("OPALTANK_KIT", "nokit")
    with pytest.raises(tech.KitError, match="nokit"):
        tankpair.draw(pcells.new_layout(), 2.0, 8, 0.13, 5.1)


@pytest.mark.parametrize("name", [tankpair.SWEEP[0], CELL])
def test_tank_routes_are_mirror_images(layout, name):
    cell, record = tankpair.draw(layout, **tankpair.parse_name(name))
    outp, outn = record.routes
    assert (outp.net, outn.net) == ("OUTP", "OUTN")
    assert outp.length_nm == outn.length_nm > 0
    assert outp.vias == outn.vias
    assert outp.layers == outn.layers
    assert outp.neighbours == outn.neighbours
    assert outp.cuts == outn.cuts > 0
    for layer in SYMMETRIC:
        drawn = flat(layout, cell, layer)
        assert not drawn.is_empty(), layer
        assert (drawn ^ drawn.transformed(db.Trans(db.Trans.M90, 0, 0))).is_empty(), layer


def test_routes_are_sized_for_the_tank_current(layout):
    _, record = tankpair.draw(layout, 2.0, 8, 0.13, 5.1)
    outp = record.routes[0]
    assert outp.vias == {"Via3": 10, "Via4": 10, "TopVia1": 3}
    assert outp.widths == {"TopMetal1": tech.metal_rules("TopMetal1")["width"]}


def test_only_the_top_cell_names_the_nets(layout):
    cell, record = tankpair.draw(layout, 2.0, 8, 0.13, 5.1)
    assert top_labels(layout, cell) == {"OUTP": "TopMetal1", "OUTN": "TopMetal1", "S": "Metal3", "VSS": "Metal1",
                                        "BP": "Metal5", "BN": "Metal5"}
    assert set(record.ports) == set(top_labels(layout, cell))
    for child in cell.each_child_cell():
        assert top_labels(layout, layout.cell(child)) == {}


def test_plates_sit_on_either_side_of_the_axis(layout):
    _, record = tankpair.draw(layout, 2.0, 8, 0.13, 5.1)
    plates = {d.net: d for d in record.devices if d.model == mim.MODEL}
    assert plates["OUTP"].x_nm == -plates["OUTN"].x_nm > 0
    assert plates["OUTP"].y_nm == plates["OUTN"].y_nm
    pair = [d for d in record.devices if d.name in ("MA", "MB")]
    assert sum(d.x_nm for d in pair if d.name == "MA") == -sum(d.x_nm for d in pair if d.name == "MB")


def test_schematic_ports_follow_the_layout():
    text = tankpair.schematic(CELL)
    lines = text.splitlines()
    assert lines[0] == f".subckt {CELL} OUTP OUTN S VSS BP BN"
    assert "XCP OUTP BP cap_cmim w=5.3u l=5.3u" in lines
    assert "XCN OUTN BN cap_cmim w=5.3u l=5.3u" in lines
    assert "XMA OUTP OUTN S VSS sg13_lv_nmos w=105u l=0.13u ng=24" in lines
    assert "XMB OUTN OUTP S VSS sg13_lv_nmos w=105u l=0.13u ng=24" in lines
    assert "m=" not in text
    with pytest.raises(ValueError):
        tankpair.schematic("tankpair_w4375_f6_l130_s5200")


def test_bench_needs_a_tank_pair():
    with pytest.raises(ValueError):
        tankpair.bench(["xpair_nmos_cc_w2000_f8_l130"])


def test_rows_name_figures_the_bench_prints():
    deck = tankpair.bench(tankpair.SWEEP)
    for row in tankpair.ROWS:
        bench, figure = row["figure"].split(".")
        assert bench == tankpair.BENCH_NAME
        assert f'echo "{figure} = ' in deck
        assert row["about"]
    assert deck.splitlines()[1] == "* generated by python3 -m opaltank.decks; edit the generator, not this file"


def netlist(tmp_path, name):
    path = tmp_path / f"{name}.spice"
    path.write_text(tankpair.schematic(name))
    return path


def test_schematic_capacitance_agrees_with_the_hand_sum(tmp_path):
    figures, _ = spice.run(tankpair.bench([CELL]), [netlist(tmp_path, CELL)],
                           expect=["c_outp_ff", "c_outn_ff", "tank_mismatch_pct"])
    hand = hand_tank_capacitance(tankpair.parse_name(CELL))
    # one ng=24 device gets the model's own diffusion areas, which fall short of the hand sum's by 17 %
    assert figures["c_outp_ff"][0] == pytest.approx(hand, rel=0.25)
    assert figures["c_outn_ff"][0] == pytest.approx(figures["c_outp_ff"][0], rel=1e-6)
    assert figures["tank_mismatch_pct"][0] < 1e-3


def test_figures_follow_their_cells_in_either_order(tmp_path):
    small, large = tankpair.SWEEP[0], CELL
    paths = [netlist(tmp_path, small), netlist(tmp_path, large)]
    for cells in ([small, large], [large, small]):
        figures, _ = spice.run(tankpair.bench(cells), paths, expect=["c_outp_ff"])
        assert figures["c_outp_ff"] == sorted(figures["c_outp_ff"], reverse=cells[0] == large)


def test_garbled_bench_fails(tmp_path):
    deck = tankpair.bench([CELL]).replace("ac lin 1", "ac lin one", 1)
    with pytest.raises(spice.SimulationError):
        spice.run(deck, [netlist(tmp_path, CELL)], expect=["c_outp_ff"])


def test_reversed_current_prints_no_capacitance(tmp_path):
    deck = tankpair.bench([CELL]).replace("imag(-i(vp1))", "imag(i(vp1))")
    with pytest.raises(spice.SimulationError, match="c_outp_ff"):
        spice.run(deck, [netlist(tmp_path, CELL)], expect=["c_outp_ff"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.run(tankpair.bench([CELL]), [tmp_path / "absent.spice"])


def test_extracted_capacitance_agrees_with_the_hand_sum(tmp_path):
    # Magic adds the pair's bus and strap wiring, about 6 % of the design cell's C(OUTP), which the hand sum leaves out
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so the layout can't be extracted")
    layout = pcells.new_layout()
    cell, record = tankpair.draw(layout, **tankpair.parse_name(CELL))
    for folder in ("gds", "schematic", "signoff"):
        (tmp_path / folder).mkdir()
    layout.write(str(tmp_path / "gds" / f"{CELL}.gds"))
    netlist(tmp_path / "schematic", CELL)
    shutil.copy(ROOT / "signoff" / "prims.limits.toml", tmp_path / "signoff")
    (tmp_path / "signoff" / "extract.toml").write_text("\n".join([
        'include = "signoff/prims.limits.toml"',
        "[library]",
        f'cells = ["{CELL}"]',
        'layout = "gds/{cell}.gds"',
        'schematic = "schematic/{cell}.spice"',
        "",
    ]))
    done = subprocess.run(["signoff", "extract", "signoff/extract.toml", CELL], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    extracted = tmp_path / "build" / "extracted" / f"{CELL}.spice"
    assert done.returncode == 0 and extracted.is_file(), done.stdout + done.stderr

    figures, _ = spice.run(tankpair.bench([CELL]), [extracted], expect=["c_outp_ff", "c_outn_ff"])
    wire = record.routes[0].wire_capacitance_ff()
    hand = hand_tank_capacitance(tankpair.parse_name(CELL), wire)
    assert 0 < wire < 2
    assert figures["c_outp_ff"][0] == pytest.approx(hand, rel=0.15)
    assert figures["tank_mismatch_pct"][0] < 2.0
