import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from opaltank import check, pcells, tech
from opaltank.prims import tunebias

ROOT = Path(__file__).resolve().parents[1]
VARACTOR = tomllib.loads((ROOT / "design" / "vco.toml").read_text())["varactor"]


def pins(layout, cell):
    """Each label's text with its layer and the pin shape under it."""
    found = []
    for name in tech.METALS:
        number, _ = tech.layers()[name]
        labels = layout.find_layer(number, tech.LABEL)
        shapes = layout.find_layer(number, tech.PIN)
        if labels is None:
            continue
        boxes = [s.bbox() for s in cell.shapes(shapes).each()] if shapes is not None else []
        for text in cell.shapes(labels).each():
            point = db.Point(text.text_pos.x, text.text_pos.y)
            under = [box for box in boxes if box.contains(point)]
            found.append((text.text_string, name, under[0] if len(under) == 1 else None))
    return found


def write_design(tmp_path, **changes):
    varactor = dict(VARACTOR, **changes)
    body = "\n".join(f"{key} = {value!r}" for key, value in varactor.items())
    path = tmp_path / "vco.toml"
    path.write_text(f"[varactor]\n{body}\n")
    return path


def gds_bytes(path):
    layout = pcells.new_layout()
    tunebias.draw(layout)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path.read_bytes()


@pytest.fixture(scope="module")
def drawn():
    layout = pcells.new_layout()
    cell, record = tunebias.draw(layout)
    return layout, cell, record


def test_name_and_ports(drawn):
    _, _, record = drawn
    assert tunebias.cell_name() == "tunebias"
    assert tunebias.parse_name("tunebias") == {}
    assert record.ports == tunebias.PORTS == ["VDD", "VG", "VTUNE", "VSS"]
    lines = tunebias.schematic("tunebias").splitlines()
    assert lines[0] == ".subckt tunebias VDD VG VTUNE VSS"
    assert lines[-1] == ".ends"


@pytest.mark.parametrize("name", ["tunebias_", "Tunebias", " tunebias", "bankhalf", "", None])
def test_garbled_names_are_refused(name):
    with pytest.raises(ValueError):
        tunebias.parse_name(name)


def test_netlist_devices_follow_the_design(drawn):
    _, _, record = drawn
    width = f"{VARACTOR['divider_width']:g}u"
    gate, tune = (f"{VARACTOR[key]:g}u" for key in ("divider_cap_side", "tune_cap_side"))
    assert tunebias.schematic("tunebias").splitlines()[1:-1] == [
        f"XRG1 VDD VG VSS rhigh w={width} l={VARACTOR['divider_top_length']:g}u m=1 b=0",
        f"XRG2 VG VSS VSS rhigh w={width} l={VARACTOR['divider_bottom_length']:g}u m=1 b=0",
        f"XCG VG VSS cap_cmim w={gate} l={gate} m=1",
        f"XCT VTUNE VSS cap_cmim w={tune} l={tune} m=1",
    ]
    assert {d.name: d.model for d in record.devices} == {"RG1": "rhigh", "RG2": "rhigh", "CG": "cap_cmim",
                                                         "CT": "cap_cmim"}


def test_the_vco_netlist_writes_the_same_devices():
    vco = (ROOT / "cells" / "vco.spice").read_text().splitlines()
    own = tunebias.schematic("tunebias").splitlines()[1:-1]
    for line in own:
        assert line in vco


def test_drawn_devices_follow_the_design(drawn):
    layout, cell, _ = drawn
    mims = sorted(p.bbox().width() for p in pcells.shapes_on(layout, cell, "MIM").each())
    assert mims == sorted(tech.nm(VARACTOR[key]) for key in ("divider_cap_side", "tune_cap_side"))
    bodies = sorted((p.bbox().width(), p.bbox().height()) for p in pcells.shapes_on(layout, cell, "PolyRes").each())
    width = tech.nm(VARACTOR["divider_width"])
    assert bodies == sorted((width, tech.nm(VARACTOR[key])) for key in ("divider_top_length",
                                                                        "divider_bottom_length"))


def test_every_port_is_a_pin_on_the_right_edge(drawn):
    layout, cell, _ = drawn
    right = cell.bbox().right
    found = pins(layout, cell)
    metal3 = {text: box for text, layer, box in found if layer == "Metal3"}
    assert set(metal3) == set(tunebias.PORTS)
    for net, box in metal3.items():
        assert box is not None, net
        assert box.right == right, net
        assert box.width() >= 2000 and box.height() >= 2000, net
    assert [(text, layer) for text, layer, box in found if layer != "Metal3" and box] == [("VSS", "Metal1")]
    for child in cell.each_child_cell():
        assert not [text for text, _, _ in pins(layout, layout.cell(child))]


def test_the_cell_fits_the_tile_corner(drawn):
    _, cell, _ = drawn
    box = cell.bbox()
    assert box.width() <= tunebias.WIDTH_MAX_NM
    assert box.height() <= tunebias.HEIGHT_MAX_NM
    assert all(value % tech.GRID_NM == 0 for value in (box.left, box.bottom, box.right, box.top))


def test_a_design_too_large_for_the_corner_is_refused(tmp_path):
    with pytest.raises(ValueError, match="more than the tile's"):
        tunebias.draw(pcells.new_layout(), design=write_design(tmp_path, tune_cap_side=43.0))


@pytest.mark.parametrize("change, match", [
    (dict(divider_width=0.495), "0.5 um"),
    (dict(divider_bottom_length=0.955), "0.96 um"),
    (dict(divider_top_length=32.352), "grid"),
    (dict(divider_cap_side=1.14), "outside"),
    (dict(tune_cap_side="26"), "positive"),
])
def test_garbled_sizes_are_refused(tmp_path, change, match):
    with pytest.raises(ValueError, match=match):
        tunebias.sizes(write_design(tmp_path, **change))


def test_a_missing_design_or_section_fails(tmp_path):
    with pytest.raises(ValueError, match="no design file"):
        tunebias.sizes(tmp_path / "absent.toml")
    empty = tmp_path / "empty.toml"
    empty.write_text("[bank]\n")
    with pytest.raises(ValueError, match="divider_width"):
        tunebias.sizes(empty)


def test_the_checker_passes_the_cell(tmp_path, drawn):
    layout, _, _ = drawn
    path = tmp_path / "tunebias.gds"
    layout.write(str(path))
    report = check.check_file(path)
    assert not report.failed and report.judged, report.lines()


def test_made_up_kit_is_refused(monkeypatch):
    monkeypatch.setenv("OPALTANK_KIT", "nokit")
    with pytest.raises(tech.KitError, match="nokit"):
        tunebias.draw(pcells.new_layout())


def test_the_cell_is_the_same_when_built_twice(tmp_path):
    assert gds_bytes(tmp_path / "first.gds") == gds_bytes(tmp_path / "second.gds")


def test_the_generator_is_registered():
    from opaltank import prims

    assert prims.generator_of("tunebias").draw is tunebias.draw
    assert check.groups_of("tunebias") == {}
    config = tomllib.loads((ROOT / "signoff" / "prims.toml").read_text())
    assert "tunebias" in config["library"]["cells"]
