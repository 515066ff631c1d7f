import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from opaltank import netlists, pcells, tech
from opaltank.prims import mirror, pairs, rings

BOX = db.Box(0, 0, 10000, 6000)
RING_LAYERS = ("Activ", "pSD", "NWell", "Metal1")


def ring_in(layout, kind, box=BOX, **options):
    cell = layout.create_cell("ring")
    return cell, rings.guard_ring(cell, box, kind, **options)


def labels(layout, cell, layer):
    number, _ = tech.layers()[layer]
    index = layout.layer(number, tech.LABEL)
    return {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}


@pytest.mark.parametrize("kind, net", [("ptap", "VSS"), ("nwell", "VDD")])
def test_closed_ring_is_one_loop_on_metal1(layout, kind, net):
    cell, ring = ring_in(layout, kind)
    metal = pcells.shapes_on(layout, cell, "Metal1")
    assert metal.count() == 1
    assert next(metal.each()).holes() == 1
    assert ring.closed and ring.gap is None
    assert (ring.kind, ring.net, ring.width_nm) == (kind, net, rings.WIDTH_NM[kind])
    assert labels(layout, cell, "Metal1") == {net}


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_ring_keeps_to_its_band(layout, kind):
    cell, ring = ring_in(layout, kind)
    assert cell.bbox() == ring.outer
    assert ring.outer == ring.inner.enlarged(ring.width_nm, ring.width_nm)
    for layer in RING_LAYERS:
        assert (pcells.shapes_on(layout, cell, layer) & db.Region(ring.inner)).is_empty(), layer
    diffusion = pcells.shapes_on(layout, cell, "Activ")
    assert diffusion.count() == 1 and next(diffusion.each()).holes() == 1
    if kind == "nwell":
        well = pcells.shapes_on(layout, cell, "NWell")
        assert well.count() == 1 and next(well.each()).holes() == 1
        assert (diffusion - well).is_empty()


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
@pytest.mark.parametrize("side", rings.SIDES)
def test_gap_opens_the_ring_where_asked(layout, kind, side):
    cell, ring = ring_in(layout, kind, gap=(side, 2.0))
    assert not ring.closed
    assert (ring.gap.side, ring.gap.width_nm) == (side, 2000)
    metal = pcells.shapes_on(layout, cell, "Metal1")
    assert metal.count() == 1
    assert next(metal.each()).holes() == 0
    for layer in RING_LAYERS:
        assert (pcells.shapes_on(layout, cell, layer) & db.Region(ring.gap.box)).is_empty(), layer
    across = ring.gap.box.height() if side in ("top", "bottom") else ring.gap.box.width()
    assert across == ring.width_nm


@pytest.mark.parametrize("gap", [("middle", 1.0), ("TOP", 1.0), ("top",), "top", ("top", 1.0, 2.0)])
def test_gap_on_an_unknown_side_or_garbled_fails(layout, gap):
    with pytest.raises(ValueError):
        ring_in(layout, "ptap", gap=gap)


@pytest.mark.parametrize("side, limit", [("top", 7.6), ("left", 3.6)])
def test_gap_wider_than_its_side_allows_fails(layout, side, limit):
    ring_in(layout, "ptap", gap=(side, limit))
    for width in (limit + 0.01, 10.005, 20.0):
        with pytest.raises(ValueError, match="wider than"):
            ring_in(layout, "ptap", gap=(side, width))


@pytest.mark.parametrize("kind, least", [("ptap", 0.31), ("nwell", 1.18)])
def test_gap_under_the_notch_rules_fails(layout, kind, least):
    # pSD.b for the p-tap ring; NBL.b between the ntap1 pieces' buried layers for the n-well ring
    ring_in(layout, kind, gap=("bottom", least))
    for width in (least - 0.005, 0.0, -1.0):
        with pytest.raises(ValueError, match="at least"):
            ring_in(layout, kind, gap=("bottom", width))


@pytest.mark.parametrize("kind, least", [("ptap", 0.84), ("nwell", 1.8)])
def test_width_under_the_taps_minimum_fails(layout, kind, least):
    with pytest.raises(ValueError, match="at least"):
        ring_in(layout, kind, width=least - 0.005)
    _, ring = ring_in(layout, kind, width=least)
    assert ring.width_nm == tech.nm(least)


@pytest.mark.parametrize("options, box", [
    (dict(width=1.0025), BOX),
    (dict(gap=("top", 2.0025)), BOX),
    (dict(), db.Box(0, 0, 10002, 6000)),
    (dict(), db.Box(1, 0, 10000, 6000)),
])
def test_sizes_off_the_grid_fail(layout, options, box):
    with pytest.raises(ValueError, match="grid"):
        ring_in(layout, "ptap", box=box, **options)


def test_unknown_kind_and_a_box_too_low_fail(layout):
    with pytest.raises(ValueError, match="ring kind"):
        ring_in(layout, "ntap")
    # a side piece of the kit's 0.78 um, with the corners' 0.25 um and the implant's 0.03 um at each end
    with pytest.raises(ValueError, match="too low"):
        ring_in(layout, "ptap", box=db.Box(0, 0, 10000, 1215))
    ring_in(layout, "ptap", box=db.Box(0, 0, 10000, 1220))


@pytest.mark.parametrize("kind, least, height", [("ptap", 310, 1220), ("nwell", 1180, 1180)])
def test_hole_under_the_notch_rules_fails(layout, kind, least, height):
    ring_in(layout, kind, box=db.Box(0, 0, least, height))
    with pytest.raises(ValueError, match="narrower"):
        ring_in(layout, kind, box=db.Box(0, 0, least - 5, height))
    with pytest.raises(ValueError):
        ring_in(layout, kind, box=db.Box(0, 0, height, least - 5))


def test_missing_kit_fails(layout, monkeypatch):
    monkeypatch.setenv("OPALTANK_KIT", "nokit")
    with pytest.raises(tech.KitError, match="nokit"):
        ring_in(layout, "ptap")
    with pytest.raises(tech.KitError, match="nokit"):
        rings.draw(layout, **rings.parse_name(rings.SWEEP[0]))


def test_name_round_trip():
    name = rings.cell_name("ptap", "xpair_nmos_cc_w2000_f8_l130")
    assert name == "ringed_p_xpair_nmos_cc_w2000_f8_l130"
    assert rings.parse_name(name) == dict(ring="ptap", inner="xpair_nmos_cc_w2000_f8_l130", gap=None)
    gapped = rings.cell_name("nwell", "mirror_pmos_r16_w2000_l130", gap=("left", 3.0))
    assert gapped == "ringed_n_gleft3000_mirror_pmos_r16_w2000_l130"
    assert rings.parse_name(gapped)["gap"] == ("left", 3.0)
    for name in rings.SWEEP:
        assert rings.cell_name(**rings.parse_name(name)) == name


@pytest.mark.parametrize("name", [
    "ringed_n_xpair_nmos_cc_w2000_f8_l130", "ringed_p_xpair_pmos_cc_w2000_f8_l130",
    "ringed_p_mirror_pmos_r30_w6500_l300", "ringed_x_xpair_nmos_cc_w2000_f8_l130",
    "ringed_p_gmiddle2000_xpair_nmos_cc_w2000_f8_l130", "ringed_p_gtop0_xpair_nmos_cc_w2000_f8_l130",
    "ringed_p_gtop02000_xpair_nmos_cc_w2000_f8_l130", "ringed_p_gtop2002_xpair_nmos_cc_w2000_f8_l130",
    "ringed_p_xpair_qmos_cc_w2000_f8_l130", "ringed_p_xpair_nmos_xx_w2000_f8_l130",
    "ringed_p_xpair_nmos_id_w145_f2_l130", "ringed_p_xpair_nmos_id_w02000_f2_l130",
    "ringed_n_mirror_pmos_r9_w6500_l300", "ringed_n_mim_a1x1_s5100", "ringed_p_", "ringed_p",
    "xpair_nmos_cc_w2000_f8_l130",
])
def test_garbled_names_are_refused(name):
    with pytest.raises(ValueError):
        rings.parse_name(name)


def test_sweep_spans_the_kit_and_the_design():
    design = tomllib.loads((Path(__file__).parents[1] / "design" / "vco.toml").read_text())
    inner = [rings.parse_name(name)["inner"] for name in rings.SWEEP]
    pair_sizes = [pairs.parse_pair_name(n) for n in inner if n.startswith("xpair_")]
    mirror_sizes = [mirror.parse_name(n) for n in inner if n.startswith(mirror.NAME_PREFIX)]
    assert len(pair_sizes) >= 5 and len(mirror_sizes) >= 5
    for kind in ("nmos", "pmos"):
        core = design["core"][kind]
        own = [s for s in pair_sizes if s["kind"] == kind]
        assert dict(kind=kind, placement="common_centroid", finger_width=core["width"] / core["fingers"],
                    fingers=core["fingers"], length=core["length"]) in own
        assert min(s["finger_width"] for s in own) == 0.15
        assert any(s["finger_width"] == 10.0 and s["length"] == 10.0 for s in own)
    tail = design["tail"]
    assert dict(ratio=tail["units"], references=tail["reference_units"],
                finger_width=tail["unit_width"] / tail["fingers"], length=tail["length"]) in mirror_sizes
    assert {8, 32} <= {s["ratio"] for s in mirror_sizes}
    assert min(s["finger_width"] for s in mirror_sizes) == 0.15
    assert max(s["finger_width"] for s in mirror_sizes) == 10.0
    assert any(rings.parse_name(name)["gap"] for name in rings.SWEEP)


@pytest.mark.parametrize("name", [
    "ringed_p_xpair_nmos_id_w2000_f4_l130", "ringed_n_xpair_pmos_id_w2000_f4_l130",
    "ringed_n_mirror_pmos_r8_w2000_l130",
])
def test_ringed_cell_rings_its_part_with_clearance(name):
    size = rings.parse_name(name)
    layout = pcells.new_layout()
    cell, record = rings.draw(layout, **size)
    ring, = record.rings
    part = layout.cell(size["inner"]).bbox()
    clearance = rings.CLEARANCE_NM[size["ring"]]
    assert ring.inner.contains(part.enlarged(clearance, clearance).p1)
    assert ring.inner.contains(part.enlarged(clearance, clearance).p2)
    assert cell.bbox() == ring.outer

    # the ring's metal1 stays one loop beside the part's own metal
    metal = pcells.shapes_on(layout, cell, "Metal1")
    loops = [polygon for polygon in metal.each() if polygon.bbox() == ring.metal_outer]
    assert len(loops) == 1 and loops[0].holes() == 1

    ports = set(record.ports)
    found = set()
    for layer in ("Metal1", "Metal2", "Metal3"):
        found |= labels(layout, cell, layer)
    assert found == ports
    assert ring.net in ports


def test_straps_land_on_both_rings(layout):
    cell, record = rings.draw(layout, ring="nwell", inner="mirror_pmos_r8_w2000_l130")
    ring, = record.rings
    cuts = db.Region(cell.shapes(pcells.layer_index(layout, "Via1")))
    loop = db.Region(ring.metal_outer) - db.Region(ring.metal_inner)
    own_outer, own_hole = rings.inner_ring_metal(layout, layout.cell("mirror_pmos_r8_w2000_l130"))
    own = db.Region(own_outer) - db.Region(own_hole)
    assert cuts.count() == 8
    assert (cuts - loop - own).is_empty()
    assert (cuts & loop).count() == 4 and (cuts & own).count() == 4


def test_gapped_side_gets_no_strap(layout):
    cell, record = rings.draw(layout, ring="nwell", inner="mirror_pmos_r8_w2000_l130", gap=("left", 3.0))
    ring, = record.rings
    cuts = db.Region(cell.shapes(pcells.layer_index(layout, "Via1")))
    assert cuts.count() == 4
    assert all(box.left > ring.inner.center().x for box in (p.bbox() for p in cuts.each()))


def test_n_well_ring_clears_the_parts_well(layout):
    cell, record = rings.draw(layout, ring="nwell", inner="xpair_pmos_id_w2000_f4_l130")
    wells = pcells.shapes_on(layout, cell, "NWell")
    assert wells.count() == 2
    own = layout.cell("xpair_pmos_id_w2000_f4_l130").bbox_per_layer(pcells.layer_index(layout, "NWell"))
    assert wells.space_check(tech.rule_nm("NW_b1")).is_empty()
    assert record.rings[0].inner.left <= own.left - tech.rule_nm("NW_b1")


def test_record_keeps_the_parts_devices(layout):
    _, record = rings.draw(layout, ring="ptap", inner="xpair_nmos_cc_w2000_f8_l130")
    _, own = pairs.cross_coupled_pair(pcells.new_layout(), **pairs.parse_pair_name("xpair_nmos_cc_w2000_f8_l130"))
    assert record.ports == own.ports
    assert record.groups == own.groups
    assert [(d.name, d.x_nm, d.y_nm) for d in record.devices] == [(d.name, d.x_nm, d.y_nm) for d in own.devices]


def test_ring_records_match_the_drawing():
    name = "ringed_p_gtop2000_xpair_nmos_id_w2000_f4_l130"
    _, record = rings.draw(pcells.new_layout(), **rings.parse_name(name))
    assert rings.ring_records(name) == record.rings
    assert rings.ring_records(name)[0].gap.side == "top"
    with pytest.raises(ValueError):
        rings.ring_records("xpair_nmos_id_w2000_f4_l130")


@pytest.mark.parametrize("name, own", [
    ("ringed_p_xpair_nmos_cc_w2000_f8_l130", netlists.cross_coupled_pair("xpair_nmos_cc_w2000_f8_l130")),
    ("ringed_n_gleft3000_mirror_pmos_r16_w2000_l130", mirror.schematic("mirror_pmos_r16_w2000_l130")),
])
def test_schematic_is_the_parts_devices_under_the_ringed_name(name, own):
    text = rings.schematic(name)
    header, _, body = text.partition("\n")
    assert header.split()[:2] == [".subckt", name]
    assert header.split()[2:] == own.splitlines()[0].split()[2:]
    assert body == own.partition("\n")[2]
    assert " m=" not in text
    with pytest.raises(ValueError):
        rings.schematic("ringed_p_inverter")
