import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from opaltank import fill, tech

ROOT = Path(__file__).resolve().parent.parent

FILL_LAYERS = [(number, 22) for number in fill.FILLED]
METAL = db.Box(2000, 2000, 12000, 12000)
COIL = db.Box(30000, 30000, 55000, 55000)


def small_cell(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("small")
    top.shapes(layout.layer(8, 0)).insert(METAL)
    top.shapes(layout.layer(27, 0)).insert(COIL)
    top.shapes(layout.layer(189, 0)).insert(db.Box(0, 0, 60000, 60000))
    layout.write(str(path))
    return path


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def fake_kit(root, script_text=None):
    scripts = root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "scripts"
    scripts.mkdir(parents=True)
    if script_text is not None:
        (scripts / "filler.py").write_text(script_text)
    return root


@pytest.fixture(scope="module")
def filled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fill")
    source = small_cell(folder / "small.gds")
    result = fill.fill(source, folder / "filled.gds")
    layout = db.Layout()
    layout.read(str(folder / "filled.gds"))
    return result, layout, layout.cell("small")


def test_fill_adds_shapes_on_every_fill_layer(filled):
    result, layout, cell = filled
    assert cell is not None
    for pair in FILL_LAYERS:
        assert not region(layout, cell, pair).is_empty(), pair
        assert result["fill"][f"{pair[0]}/22"] > 0


def test_no_fill_inside_ind(filled):
    _, layout, cell = filled
    coil = db.Region(COIL)
    for pair in FILL_LAYERS:
        assert (region(layout, cell, pair) & coil).is_empty(), pair


def test_metal1_fill_keeps_its_space(filled):
    _, layout, cell = filled
    keep_out = db.Region(METAL).sized(420)
    assert (region(layout, cell, (8, 22)) & keep_out).is_empty()


def test_frame_is_gone_and_drawn_metal_unchanged(filled):
    _, layout, cell = filled
    assert [c.name for c in layout.top_cells()] == ["small"]
    assert layout.cell(fill.FRAME) is None
    assert region(layout, cell, fill.EDGE_SEAL).is_empty()
    for number in fill.FILLED:
        assert region(layout, cell, (number, 23)).is_empty()
    assert (region(layout, cell, (8, 0)) ^ db.Region(METAL)).is_empty()


def test_missing_input_fails(tmp_path):
    with pytest.raises(fill.FillError, match="no layout"):
        fill.fill(tmp_path / "absent.gds", tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()


def test_garbled_input_fails(tmp_path):
    source = tmp_path / "garbled.gds"
    source.write_bytes(b"\x00\x06\x00\x02garbled stream")
    with pytest.raises(fill.FillError, match="can't be read"):
        fill.fill(source, tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()


def test_ambiguous_or_placed_top_cell_fails(tmp_path):
    layout = db.Layout()
    first, second = layout.create_cell("first"), layout.create_cell("second")
    for cell in (first, second):
        cell.shapes(layout.layer(8, 0)).insert(METAL)
    source = tmp_path / "two.gds"
    layout.write(str(source))
    with pytest.raises(fill.FillError, match="2 top cells"):
        fill.fill(source, tmp_path / "out.gds")

    first.insert(db.CellInstArray(second.cell_index(), db.Trans()))
    layout.write(str(source))
    with pytest.raises(fill.FillError, match="placed in another cell"):
        fill.fill(source, tmp_path / "out.gds", top="second")


def test_unknown_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("OPALTANK_KIT", "nokit")
    with pytest.raises(tech.KitError, match="nokit"):
        fill.fill(small_cell(tmp_path / "small.gds"), tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(tech.KitError, match="PDK_ROOT"):
        fill.fill(small_cell(tmp_path / "small.gds"), tmp_path / "out.gds")


def test_missing_filler_script_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "pdk")))
    with pytest.raises(fill.FillError, match="filler script is missing"):
        fill.fill(small_cell(tmp_path / "small.gds"), tmp_path / "out.gds")


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(fill.FillError, match="klayout is not on PATH"):
        fill.fill(small_cell(tmp_path / "small.gds"), tmp_path / "out.gds")


def test_failing_filler_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "pdk", "import sys\nsys.exit(3)\n")))
    with pytest.raises(fill.FillError, match="exited with 3"):
        fill.fill(small_cell(tmp_path / "small.gds"), tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()


def test_filler_that_writes_nothing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "pdk", "print('done')\n")))
    with pytest.raises(fill.FillError, match="wrote no output"):
        fill.fill(small_cell(tmp_path / "small.gds"), tmp_path / "out.gds")


def test_slow_filler_times_out(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "pdk", "import time\ntime.sleep(30)\n")))
    with pytest.raises(fill.FillError, match="within 1 s"):
        fill.fill(small_cell(tmp_path / "small.gds"), tmp_path / "out.gds", timeout=1)


def test_cli_refuses_missing_input_in_one_line(tmp_path):
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))
    done = subprocess.run([sys.executable, "-m", "opaltank.fill", str(tmp_path / "absent.gds"),
                           str(tmp_path / "out.gds")], env=env, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "Traceback" not in done.stderr
    assert (done.stdout + done.stderr).splitlines() == [f"error: no layout {tmp_path / 'absent.gds'}"]
