import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from opaltank import check, pcells, tech
from opaltank.prims import bank4, bankhalf

ROOT = Path(__file__).resolve().parents[1]
BANK = tomllib.loads((ROOT / "design" / "vco.toml").read_text())["bank"]
HALF_UNIT = "swcell_s3845_w6000_f2_l130"
QUARTER_UNIT = "swcell_s2805_w3000_f2_l130"
SIDES = {3: "5.3u", 2: "5.3u", 1: "3.845u", 0: "2.805u"}
SWITCH_PARTS = ("CP", "CN", "MDX", "MDY", "RTX", "RTY", "RBX", "RBY")


def labels(layout, cell):
    found = {}
    for name in tech.METALS + ["TopMetal2"]:
        number, _ = tech.layers()[name]
        index = layout.find_layer(number, tech.LABEL)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = name
    return found


def write_design(tmp_path, drop=(), **changes):
    bank = {key: value for key, value in dict(BANK, **changes).items() if key not in drop}
    body = "\n".join(f"{key} = {value!r}" for key, value in bank.items())
    path = tmp_path / "vco.toml"
    path.write_text(f"[bank]\n{body}\n")
    return path


def gds_bytes(path):
    layout = pcells.new_layout()
    bankhalf.draw(layout)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path.read_bytes()


@pytest.fixture(scope="module")
def drawn():
    layout = pcells.new_layout()
    cell, record = bankhalf.draw(layout)
    return layout, cell, record


@pytest.fixture(scope="module")
def judged(tmp_path_factory, drawn):
    layout, _, _ = drawn
    path = tmp_path_factory.mktemp("bankhalf") / "bankhalf.gds"
    layout.write(str(path))
    report = check.check_file(path, records=False)
    return {re.match(r"bit\d", f.text).group(0): f for f in report.findings if f.check == "centroid"}


def test_name_and_ports(drawn):
    layout, cell, record = drawn
    assert bankhalf.cell_name() == "bankhalf"
    assert bankhalf.parse_name("bankhalf") == {}
    assert record.ports == bankhalf.PORTS == ["OUTP", "OUTN", "B0", "B1", "B2", "B3", "VDD", "VSS"]
    assert labels(layout, cell) == {"OUTP": "TopMetal1", "OUTN": "TopMetal2", "B0": "Metal3", "B1": "Metal3",
                                    "B2": "Metal3", "B3": "Metal3", "VDD": "Metal3", "VSS": "Metal1"}
    for child in cell.each_child_cell():
        assert labels(layout, layout.cell(child)) == {}


@pytest.mark.parametrize("name", ["bank4", "bankhalf_", "Bankhalf", " bankhalf", "", None])
def test_garbled_names_are_refused(name):
    with pytest.raises(ValueError):
        bankhalf.parse_name(name)


def test_smaller_units_follow_the_design(tmp_path):
    assert bankhalf.half_unit_name() == HALF_UNIT
    assert bankhalf.quarter_unit_name() == QUARTER_UNIT
    assert bankhalf.unit_names() == {"full": bank4.unit_name(), "half": HALF_UNIT, "quarter": QUARTER_UNIT}
    # 6 fingers halve to 3, which the switch cell refuses
    with pytest.raises(ValueError, match="fingers"):
        bankhalf.half_unit_name(write_design(tmp_path, switch_fingers=6, switch_width=12.0))
    assert bankhalf.quarter_unit_name(write_design(tmp_path, switch_fingers=8, switch_width=12.0)) == QUARTER_UNIT


def test_smaller_sides_default_to_their_share_of_the_area(tmp_path):
    path = write_design(tmp_path, drop=("half_side", "quarter_side"))
    assert bankhalf.half_unit_name(path) == "swcell_s3745_w6000_f2_l130"
    assert bankhalf.quarter_unit_name(path) == "swcell_s2650_w3000_f2_l130"


@pytest.mark.parametrize("key, value, match", [
    ("half_side", 5.3, "under the unit"), ("half_side", 5.295, None), ("quarter_side", 0, "positive"),
    ("quarter_side", 2.8025, "grid"), ("half_side", "3.8", "positive"),
])
def test_smaller_sides_at_or_past_their_limits(tmp_path, key, value, match):
    path = write_design(tmp_path, **{key: value})
    name = bankhalf.half_unit_name if key == "half_side" else bankhalf.quarter_unit_name
    if match is None:
        assert name(path).startswith(f"swcell_s{tech.nm(value)}_")
    else:
        with pytest.raises(ValueError, match=match):
            name(path)


@pytest.mark.parametrize("width, match", [(12.01, "does not quarter"), (12.02, "grid")])
def test_a_switch_that_does_not_quarter_is_refused(tmp_path, width, match):
    with pytest.raises(ValueError, match=match):
        bankhalf.quarter_unit_name(write_design(tmp_path, switch_fingers=2, switch_width=width))


def test_each_bit_holds_its_share_of_the_bank():
    assert bankhalf.units_per_bit() == {0: 2, 1: 2, 2: 2, 3: 4}
    assert bankhalf.shares_per_bit() == {0: 0.5, 1: 1.0, 2: 2.0, 3: 4.0}
    assert len(bankhalf.PLACEMENT) == 5
    assert all(len(row) == 2 for row in bankhalf.PLACEMENT)


def test_every_bit_is_point_symmetric_about_the_middle_row():
    rows = bankhalf.PLACEMENT
    assert rows[len(rows) // 2] == (0, 0)
    for row, bits in enumerate(rows):
        for column, bit in enumerate(bits):
            assert rows[-1 - row][1 - column] == bit


def test_netlist_holds_the_drawn_devices(drawn):
    _, _, record = drawn
    lines = bankhalf.schematic("bankhalf").splitlines()
    assert lines[0] == ".subckt bankhalf OUTP OUTN B0 B1 B2 B3 VDD VSS"
    assert lines[-1] == ".ends"
    assert not any(" m=" in line for line in lines)
    drawn_models = {d.name: d.model for d in record.devices}
    for bit in range(bankhalf.BITS):
        for part in SWITCH_PARTS:
            units = [d for d in record.devices if d.name == f"{part}{bit}"]
            written = [line for line in lines if line.startswith(f"X{part}{bit}_")]
            assert len(units) == len(written) == bankhalf.units_per_bit()[bit], (part, bit)
            assert all(drawn_models[f"{part}{bit}"] in line.split() for line in written)
        fingers = sum(d.fingers for d in record.devices if d.name == f"MS{bit}")
        written = [line for line in lines if line.startswith(f"XMS{bit}_")]
        assert fingers == sum(int(line.split("ng=")[1]) for line in written)
        side = SIDES[bit]
        assert all(f"w={side} l={side}" in line for line in lines if line.startswith(f"XCP{bit}_"))
        for name in (f"MIP{bit}", f"MIN{bit}"):
            assert sum(line.startswith(f"X{name} ") for line in lines) == 1
            assert drawn_models[name] in next(line for line in lines if line.startswith(f"X{name} "))
    # every drawn device but the switch's fingers has a line of its own
    fingers = sum(1 for d in record.devices if d.name.startswith("MS"))
    switches = sum(1 for line in lines if line.startswith("XMS"))
    assert len(lines) - 2 == len(record.devices) - fingers + switches
    with pytest.raises(ValueError):
        bankhalf.schematic("bank4")


@pytest.mark.parametrize("bit", [3, 2, 1, 0])
def test_each_bit_is_centred_on_the_half(judged, bit):
    finding = judged[f"bit{bit}"]
    assert finding.status == check.PASS, finding.text


@pytest.mark.parametrize("bit", [3, 2, 1, 0])
def test_each_bit_is_centred_on_the_record(drawn, bit):
    _, _, record = drawn
    xs = [d.x_nm for d in record.devices if d.name.startswith(("CP", "CN"))]
    rows = sorted({d.y_nm for d in record.devices if d.name.startswith(("CP3", "CN3"))})
    units = [d for d in record.devices if d.name in (f"CP{bit}", f"CN{bit}")]
    # the record puts a smaller unit's MIM at its switch's middle, which rounds to the grid
    assert abs(sum(d.x_nm for d in units) / len(units) - (min(xs) + max(xs)) / 2) <= tech.GRID_NM
    assert abs(sum(d.y_nm for d in units) / len(units) - (rows[0] + rows[-1]) / 2) <= tech.GRID_NM


def test_made_up_kit_is_refused(monkeypatch):
    monkeypatch.setenv("OPALTANK_KIT", "nokit")
    with pytest.raises(tech.KitError, match="nokit"):
        bankhalf.draw(pcells.new_layout())


def test_the_cell_is_the_same_when_built_twice(tmp_path):
    assert gds_bytes(tmp_path / "first.gds") == gds_bytes(tmp_path / "second.gds")


def test_the_generator_is_registered():
    from opaltank import prims

    assert prims.generator_of("bankhalf").draw is bankhalf.draw
    assert check.groups_of("bankhalf") == check.groups_of("bank4")
    assert bankhalf.PORTS == bank4.PORTS
