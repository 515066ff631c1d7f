import dataclasses
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from opaltank import check, floorplan, pcells, picture, tech, tile, vco

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def design():
    return vco.load(ROOT / "design" / "vco.toml")


@pytest.fixture(scope="module")
def built(tmp_path_factory, design):
    layout = pcells.new_layout()
    cell, record = tile.draw(layout, design)
    path = tmp_path_factory.mktemp("tile") / "vco.gds"
    layout.write(str(path))
    return path, record


@pytest.fixture(scope="module")
def plan(design):
    return floorplan.place(floorplan.measure(design), floorplan.leads_of(design))


def top_of(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(tile.NAME)


def texts(layout, cell, flat=True):
    found = []
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != tech.LABEL:
            continue
        shapes = cell.begin_shapes_rec(index) if flat else None
        if shapes is None:
            found += [(s.text_string, s.text_pos) for s in cell.shapes(index).each() if s.is_text()]
            continue
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                found.append((shape.text_string, shapes.trans() * shape.text_pos, layout.cell(shapes.cell_index()).name))
            shapes.next()
    return found


# what the tile holds

def test_every_port_is_one_pin_on_the_bottom_edge(built, plan):
    layout, top = top_of(built[0])
    own = [(name, point) for name, point in texts(layout, top, flat=False)]
    assert sorted(name for name, _ in own) == sorted(vco.PORTS)
    bottom = tech.nm(plan.tile[1])
    for name, point in own:
        assert bottom <= point.y <= bottom + tech.nm(floorplan.PIN_SIZE), name


def test_only_the_coil_keeps_labels_below_the_top(built):
    layout, top = top_of(built[0])
    below = {cell for _, _, cell in texts(layout, top) if cell != tile.NAME}
    assert below <= {"inductor2"}


def test_boundary_grows_by_the_fill_margin_away_from_the_pins(built, plan):
    layout, top = top_of(built[0])
    boxes = [shape.bbox() for shape in top.shapes(layout.layer(*tile.BOUNDARY)).each()]
    assert len(boxes) == 1
    margin = tech.nm(tile.FILL_MARGIN_UM)
    left, bottom, right, upper = (tech.nm(v) for v in plan.tile)
    assert boxes[0] == db.Box(left - margin, bottom, right + margin, upper + margin)


def test_every_block_placed_once_as_planned(built, plan):
    _, record = built
    assert [name for name, _, _ in record.blocks] == [block.name for block in plan.blocks]
    for (name, cell, box), block in zip(record.blocks, plan.blocks):
        assert cell == block.cell
        assert box == pytest.approx(tuple(tech.nm(v) for v in block.box), abs=tech.GRID_NM)


def test_tank_stacks_are_mirror_images(built):
    _, record = built
    stacks = [r for r in record.routes if r.net in ("OUTP", "OUTN") and "TopMetal1" in r.layers]
    outp = sorted(r.start[1] for r in stacks if r.net == "OUTP")
    outn = sorted(r.start[1] for r in stacks if r.net == "OUTN")
    assert len(outp) == 2 * tile.TANK_STACKS
    assert [(-x, y) for x, y in outp] == sorted((x, y) for x, y in outn) or \
        sorted((-x, y) for x, y in outp) == sorted(outn)


def test_crossovers_are_point_images_about_the_bank_middle(built, plan, design):
    layout, top = top_of(built[0])
    # with the bank half's own bridge, which the left crossover continues
    region = db.Region(top.begin_shapes_rec(pcells.layer_index(layout, "TopMetal2"))).merged()
    below_coil = [polygon.bbox() for polygon in region.each() if polygon.bbox().top < 0]
    crossing = sorted((box for box in below_coil if box.left < 0 < box.right), key=lambda box: box.bottom)
    assert len(crossing) == 2
    low, high = crossing
    middle = (low.center().y + high.center().y) / 2
    assert (-low.right, 2 * middle - low.top, -low.left, 2 * middle - low.bottom) == pytest.approx(
        (high.left, high.bottom, high.right, high.top), abs=tech.GRID_NM)


def test_the_checker_passes_the_tile(built):
    report = check.check_file(built[0])
    assert not report.failed, report.lines()
    centroids = [f for f in report.findings if f.check == "centroid"]
    assert {f.text.split(":")[0] for f in centroids} >= {"PMOS pair", "NMOS pair", "tail mirror",
                                                          "bank, left half", "bank, right half"}


# the drawn leads

def test_drawn_leads_within_a_tenth_of_the_model(built, design):
    taps = tile.drawn_taps(built[0], design)
    length, _ = tile.drawn_length(taps, floorplan.capacitances(design))
    assert abs(length - design["leads"]["length"]) <= 0.1 * design["leads"]["length"]
    paths = {tap.block: path for tap, path in taps}
    assert paths["PMOS pair"] < paths["NMOS pair"] < paths["bank, right half, column 1"]


def test_drawn_pair_path_is_the_hand_sum(built, design):
    # the PMOS pair's stacks sit on its OUTP strap at x = -11.64 um; LA's centre is at (-7.05, 0)
    taps = dict((tap.block, (tap, path)) for tap, path in tile.drawn_taps(built[0], design))
    tap, path = taps["PMOS pair"]
    assert tap.x == pytest.approx(-11.64, abs=0.01)
    assert path == pytest.approx(abs(tap.x + 7.05) + abs(tap.y), abs=0.01)


def test_drawn_length_takes_the_longer_state_in_either_order():
    near = floorplan.Tap("near", "a", 0, 0, 1.0)
    far = floorplan.Tap("far", "b", 0, 0, 1.0)
    taps = [(near, 10.0), (far, 30.0)]
    first = {(0, 0): {"a": 1.0, "b": 1.0}, (15, 2): {"a": 1.0, "b": 3.0}}
    second = dict(reversed(list(first.items())))
    for states in (first, second):
        length, state = tile.drawn_length(taps, states)
        assert (length, state) == (25.0, (15, 2))


def test_a_missing_or_garbled_or_foreign_gds_fails(tmp_path, design):
    with pytest.raises(tile.TileError):
        tile.drawn_taps(tmp_path / "none.gds", design)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(tile.TileError):
        tile.drawn_taps(garbled, design)
    layout = db.Layout()
    layout.create_cell("other")
    foreign = tmp_path / "other.gds"
    layout.write(str(foreign))
    with pytest.raises(tile.TileError, match="no cell vco"):
        tile.drawn_taps(foreign, design)


def test_a_tile_without_its_crossover_fails_the_measurement(built, tmp_path, design):
    layout, top = top_of(built[0])
    cuts = top.shapes(pcells.layer_index(layout, "TopVia2"))
    for shape in list(cuts.each()):
        if shape.bbox().center().x < 0 and -tech.nm(25) <= shape.bbox().center().x <= -tech.nm(5):
            cuts.erase(shape)
    broken = tmp_path / "vco.gds"
    layout.write(str(broken))
    with pytest.raises(tile.TileError, match="crossover"):
        tile.drawn_taps(broken, design)


def test_leads_command_prints_the_comparison(built):
    done = subprocess.run([sys.executable, "-m", "opaltank.tile", "--leads", str(built[0])], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert "drawn lead" in done.stdout and "the model's 65 um" in done.stdout


def test_leads_command_refuses_a_missing_file_in_one_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "opaltank.tile", "--leads", str(tmp_path / "none.gds")], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert done.stderr.count("\n") == 1 and done.stderr.startswith("error:")


def test_made_up_kit_is_refused(monkeypatch, design):
    monkeypatch.setenv("OPALTANK_KIT", "nokit")
    with pytest.raises(tech.KitError):
        tile.draw(db.Layout(), design)


# the picture

def test_picture_of_a_small_cell(tmp_path):
    layout = pcells.new_layout()
    cell = layout.create_cell("small")
    cell.shapes(pcells.layer_index(layout, "Metal1")).insert(db.Box(0, 0, 4000, 2000))
    gds = tmp_path / "small.gds"
    layout.write(str(gds))
    png = picture.render(gds, tmp_path / "small.png", width=200)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_picture_of_a_missing_garbled_or_ambiguous_layout_fails(tmp_path):
    with pytest.raises(picture.PictureError):
        picture.render(tmp_path / "none.gds", tmp_path / "none.png")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(picture.PictureError):
        picture.render(garbled, tmp_path / "garbled.png")
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 10, 10))
    two = tmp_path / "two.gds"
    layout.write(str(two))
    with pytest.raises(picture.PictureError, match="2 top cells"):
        picture.render(two, tmp_path / "two.png")
