import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import pytest

from opaltank import floorplan, vco

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "floorplan.rst"
CHARACTERISED = ROOT / "design" / "characterised.toml"


@pytest.fixture(scope="module")
def design():
    return vco.load(ROOT / "design" / "vco.toml")


@pytest.fixture(scope="module")
def sizes(design):
    return floorplan.measure(design)


@pytest.fixture(scope="module")
def plan(sizes, design):
    return floorplan.check(floorplan.place(sizes, floorplan.leads_of(design)))


@pytest.fixture(scope="module")
def states(design):
    return floorplan.capacitances(design, CHARACTERISED)


def moved(plan, name, dx=0.0, dy=0.0):
    """The plan with one block and its mirror partner moved, the partner the other way in x."""
    blocks = []
    for block in plan.blocks:
        left, bottom, right, top = block.box
        if block.name == name:
            block = dataclasses.replace(block, box=(left + dx, bottom + dy, right + dx, top + dy))
        elif block.box == floorplan._mirror(next(b.box for b in plan.blocks if b.name == name)):
            block = dataclasses.replace(block, box=(left - dx, bottom + dy, right - dx, top + dy))
        blocks.append(block)
    return dataclasses.replace(plan, blocks=tuple(blocks))


def problems(plan):
    try:
        floorplan.check(plan)
    except floorplan.FloorplanError as error:
        return str(error)
    return ""


# the design's plan

def test_every_block_comes_from_its_generator(plan, sizes):
    cells = {block.name: block.cell for block in plan.blocks}
    assert cells["PMOS pair"] == "ringed_n_xpair_pmos_cc_w3950_f40_l130"
    assert cells["NMOS pair"] == "ringed_p_xpair_nmos_cc_w4375_f24_l130"
    assert cells["tail mirror"] == "ringed_n_mirror_pmos_r60_k4_w4875_l300"
    assert cells["varactor, OUTP"] == cells["varactor, OUTN"] == "varpmos_w2900_f20_l250_c16500"
    assert cells["bank, left half"] == cells["bank, right half"] == "bankhalf"
    assert cells["varactor bias"] == "tunebias"
    left, bottom, right, top = sizes["bank"]["box"]
    assert (round(right - left, 3), round(top - bottom, 3)) == (36.28, 103.395)


def test_bank_halves_are_the_drawn_cell_on_the_track_pitch(plan, sizes):
    left, bottom, right, top = sizes["bank"]["box"]
    for name in ("bank, left half", "bank, right half"):
        half = next(block for block in plan.blocks if block.name == name)
        assert half.box[2] - half.box[0] == pytest.approx(right - left)
        assert half.box[3] - half.box[1] == pytest.approx(top - bottom)
        for value in half.origin:
            assert value / floorplan.TRACK == pytest.approx(round(value / floorplan.TRACK))


def test_bias_apart_from_the_ring_and_inside_the_tile(plan):
    bias = next(block for block in plan.blocks if block.name == "varactor bias")
    ring = plan.ring[0]
    assert bias.box[2] <= ring[0] - floorplan.BIAS_ROOM + 1e-6
    gap = ring[0] - bias.box[2]
    assert "varactor bias overlaps the tile's ring" in problems(moved(plan, "varactor bias", dx=gap + 0.005))
    assert "overlaps the tile's ring" not in problems(moved(plan, "varactor bias", dx=gap - 0.005))
    reach = bias.box[0] - plan.tile[0] - floorplan.EDGE
    assert "varactor bias is not 1 um inside the tile" in problems(moved(plan, "varactor bias", dx=-reach - 0.005))


def test_leads_reach_the_weighted_centre(plan, states, design):
    length, _ = floorplan.effective_length(plan, states)
    assert length <= design["leads"]["length"] < length + 2


def test_document_holds_the_plans_tables(plan, states):
    text = DOC.read_text()
    for table in floorplan.tables(plan, states):
        assert table in text


def test_capacitances_by_state(states, design):
    figures = floorplan._read_characterised(CHARACTERISED)
    assert states[(15, 0)]["bank"] == pytest.approx(2 * 15 * figures["con_ff"])
    assert states[(0, 0)]["bank"] == pytest.approx(2 * 15 * figures["coff_ff"])
    nmos, pmos = design["core"]["nmos"]["width"], design["core"]["pmos"]["width"]
    assert states[(0, 0)]["pmos"] / states[(0, 0)]["nmos"] == pytest.approx(pmos / nmos)
    assert 0 < states[(0, 0)]["nmos"] < states[(0, 0)]["pmos"]


# the checker's limits

def test_block_just_inside_the_coils_clearance_fails(plan):
    top = plan.blocks[0].box[3]
    assert "PMOS pair lies within" in problems(moved(plan, "PMOS pair", dy=-floorplan.IND_CLEARANCE - top + 0.005))
    assert "PMOS pair lies within" not in problems(moved(plan, "PMOS pair", dy=-floorplan.IND_CLEARANCE - top))


def test_blocks_just_closer_than_the_gap_fail(plan):
    half = next(block for block in plan.blocks if block.name == "bank, right half")
    pmos = next(block for block in plan.blocks if block.name == "PMOS pair")
    gap = half.box[0] - pmos.box[2]
    closer = moved(plan, "bank, right half", dx=floorplan.BLOCK_GAP - gap - 0.005)
    assert "PMOS pair and bank, left half are closer" in problems(closer)
    assert "are closer" not in problems(moved(plan, "bank, right half", dx=floorplan.BLOCK_GAP - gap))


def test_block_without_a_mirror_image_fails(plan):
    blocks = tuple(block for block in plan.blocks if block.name != "varactor, OUTN")
    assert "varactor, OUTP has no mirror image" in problems(dataclasses.replace(plan, blocks=blocks))
    off_axis = moved(plan, "tail mirror", dx=0.005)
    assert "tail mirror has no mirror image" in problems(off_axis)


def test_pin_off_the_edge_or_missing_fails(plan):
    first = plan.pins[0]
    left, bottom, right, top = first.box
    lifted = dataclasses.replace(first, box=(left, bottom + 0.005, right, top + 0.005))
    assert f"pin {first.name} is not on the tile's bottom edge" in problems(
        dataclasses.replace(plan, pins=(lifted,) + plan.pins[1:]))
    assert "not the VCO's ports" in problems(dataclasses.replace(plan, pins=plan.pins[1:]))


def test_pins_just_closer_than_their_size_fail(plan):
    first, second = plan.pins[:2]
    left = second.box[0] - 2 * floorplan.PIN_SIZE + 0.005
    closer = dataclasses.replace(first, box=(left, first.box[1], left + floorplan.PIN_SIZE, first.box[3]))
    assert f"pins {first.name} and {second.name} are closer" in problems(
        dataclasses.replace(plan, pins=(closer,) + plan.pins[1:]))
    left -= 0.005
    spaced = dataclasses.replace(first, box=(left, first.box[1], left + floorplan.PIN_SIZE, first.box[3]))
    assert "are closer" not in problems(dataclasses.replace(plan, pins=(spaced,) + plan.pins[1:]))


def test_ring_just_inside_the_coils_clearance_fails(plan):
    outer, inner = plan.ring
    raised = (outer[0], outer[1], outer[2], -floorplan.IND_CLEARANCE + 0.005)
    assert "ring lies within" in problems(dataclasses.replace(plan, ring=(raised, inner)))
    level = (outer[0], outer[1], outer[2], -floorplan.IND_CLEARANCE)
    assert "ring lies within" not in problems(dataclasses.replace(plan, ring=(level, inner)))


def test_tile_just_short_of_the_ring_fails(plan):
    left, bottom, right, top = plan.tile
    ring = plan.ring[0]
    edge = ring[1] - floorplan.EDGE
    assert "ring is not" in problems(dataclasses.replace(plan, tile=(left, edge + 0.005, right, top)))
    assert "ring is not" not in problems(dataclasses.replace(plan, tile=(left, edge, right, top)))


def test_effective_length_takes_the_longer_centre_in_either_order(plan, states):
    light, heavy = states[(0, 0)], states[(15, 2)]
    assert floorplan.centre(plan, light) != floorplan.centre(plan, heavy)
    first = floorplan.effective_length(plan, {(0, 0): light, (15, 2): heavy})
    second = floorplan.effective_length(plan, {(15, 2): heavy, (0, 0): light})
    longer = max(floorplan.centre(plan, light), floorplan.centre(plan, heavy))
    assert first == second and first[0] == longer


def test_no_states_or_no_capacitance_fails(plan):
    with pytest.raises(floorplan.FloorplanError, match="no tank states"):
        floorplan.effective_length(plan, {})
    with pytest.raises(floorplan.FloorplanError, match="no capacitance"):
        floorplan.centre(plan, dict(pmos=0, nmos=0, bank=0, varactor=0))


# inputs

def test_missing_or_garbled_characterised_figures_fail(tmp_path, design):
    with pytest.raises(floorplan.FloorplanError, match="no characterised figures"):
        floorplan.capacitances(design, tmp_path / "none.toml")
    garbled = tmp_path / "characterised.toml"
    garbled.write_text(CHARACTERISED.read_text().replace("coff_ff", "c_off_ff", 1))
    with pytest.raises(floorplan.FloorplanError, match="coff_ff"):
        floorplan.capacitances(design, garbled)
    short = tmp_path / "short.toml"
    text = CHARACTERISED.read_text()
    start = text.index("c_ff = [")
    short.write_text(text[:start] + "c_ff = [44.69, 102.7]" + text[text.index("]", start) + 1:])
    with pytest.raises(floorplan.FloorplanError, match="3 capacitances"):
        floorplan.capacitances(design, short)


def test_design_without_leads_fails(design):
    without = {key: value for key, value in design.items() if key != "leads"}
    with pytest.raises(floorplan.FloorplanError, match=r"no \[leads\]"):
        floorplan.leads_of(without)
    short = dict(without, leads={key: value for key, value in design["leads"].items() if key != "spacing"})
    with pytest.raises(floorplan.FloorplanError, match=r"\[leads\] has no spacing"):
        floorplan.leads_of(short)


def test_command_refuses_a_missing_file_in_one_line(tmp_path):
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))
    done = subprocess.run([sys.executable, "-m", "opaltank.floorplan", "--characterised", str(tmp_path / "x.toml")],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    assert done.returncode == 1
    assert "Traceback" not in done.stderr
    lines = (done.stdout + done.stderr).splitlines()
    assert lines == [f"error: no characterised figures {tmp_path / 'x.toml'}"]
