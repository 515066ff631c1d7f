"""Activ, GatPoly and metal fill for a finished tile, drawn by the kit's own filler script.

The kit's scripts/filler.py runs unchanged in batch KLayout and calls its three macros (ActGatP, Metal and
TopMetal) in turn. Those macros fill only inside the holes of EdgeSeal (39/0), and a tile has no seal ring, so
the script is given a working copy in which a frame cell draws an EdgeSeal ring just outside the tile's
prBoundary (189/0), or outside the top cell's bounding box where there is no prBoundary. The macros read IND but
keep no fill out of it, so the frame cell also draws the nofill layer of every filled level over each IND shape,
as the inductor2 PCell does over its own octagon. The frame cell is deleted from the result, which then holds
the input's cells and the kit's fill cells (Act_FILL_CELL, Met1_M_FILL_CELL and so on).
"""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import klayout.db as db

from . import tech

FRAME = "OPALTANK_FILL_FRAME"
EDGE_SEAL = (39, 0)
BOUNDARY = (189, 0)
IND = (27, 0)
FILLED = (1, 5, 8, 10, 30, 50, 67, 126, 134)
FILLER = 22
NOFILL = 23
FRAME_WIDTH_NM = 1000
TIMEOUT_S = 600


class FillError(RuntimeError):
    pass


def filler_script(kit=None):
    script = tech.klayout_tech(kit) / "tech" / "scripts" / "filler.py"
    if not script.is_file():
        raise FillError(f"the kit's filler script is missing: {script}")
    return script


def _read(path, top):
    path = Path(path)
    if not path.is_file():
        raise FillError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FillError(f"{path} can't be read: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise FillError(f"{path} has no cell {top}")
        if not cell.is_top():
            raise FillError(f"{path}: cell {top} is placed in another cell, so it is no tile to fill")
    elif len(tops) == 1:
        cell = tops[0]
    else:
        names = ", ".join(c.name for c in tops) or "none"
        raise FillError(f"{path} has {len(tops)} top cells ({names}); name one")
    if cell.bbox().empty():
        raise FillError(f"{path}: cell {cell.name} is empty")
    return layout, cell


def _region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _working_copy(layout, cell, path):
    """Write the top cell's tree with the frame cell placed in it; returns the area that is filled."""
    if layout.cell(FRAME) is not None:
        raise FillError(f"the layout already holds a cell named {FRAME}")
    for other in list(layout.top_cells()):
        if other.cell_index() != cell.cell_index():
            other.prune_cell()

    boundary = _region(layout, cell, BOUNDARY)
    area = boundary.bbox() if not boundary.is_empty() else cell.bbox()
    frame = layout.create_cell(FRAME)

    # without a seal ring of its own the tile gets a temporary one, whose hole is the filled area
    if _region(layout, cell, EDGE_SEAL).is_empty():
        ring = db.Region(area.enlarged(FRAME_WIDTH_NM, FRAME_WIDTH_NM)) - db.Region(area)
        frame.shapes(layout.layer(*EDGE_SEAL)).insert(ring)

    # coil keep-out
    coils = _region(layout, cell, IND).merged()
    for number in FILLED:
        frame.shapes(layout.layer(number, NOFILL)).insert(coils)

    cell.insert(db.CellInstArray(frame.cell_index(), db.Trans()))
    layout.write(str(path))
    return area


def _run(script, source, target, kit, timeout):
    klayout = shutil.which("klayout")
    if klayout is None:
        raise FillError("klayout is not on PATH")
    root = tech.kit_root(kit)
    env = dict(os.environ, PDK_ROOT=str(root.parent), PDK=root.name)
    command = [klayout, "-n", "sg13g2", "-zz", "-r", str(script), "-rd", f"output_file={target}", str(source)]
    try:
        result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise FillError(f"the kit's filler did not finish within {timeout} s") from None
    if result.returncode != 0:
        lines = (result.stderr or result.stdout).strip().splitlines()
        last = lines[-1] if lines else "no output"
        raise FillError(f"the kit's filler exited with {result.returncode}: {last}")
    if not Path(target).is_file():
        raise FillError("the kit's filler wrote no output layout")


def fill(gds_in, gds_out, top=None, kit=None, timeout=TIMEOUT_S):
    """Fill gds_in with the kit's filler and write gds_out; returns fill shape counts by layer and the time."""
    start = time.monotonic()
    script = filler_script(kit)
    layout, cell = _read(gds_in, top)
    name = cell.name

    with tempfile.TemporaryDirectory(prefix="opaltank-fill-") as folder:
        source = Path(folder) / "framed.gds"
        target = Path(folder) / "filled.gds"
        _working_copy(layout, cell, source)
        _run(script, source, target, kit, timeout)

        filled = db.Layout()
        try:
            filled.read(str(target))
        except RuntimeError as error:
            reason = str(error).splitlines()[0]
            raise FillError(f"the kit's filler wrote a layout that can't be read: {reason}") from None

    cell = filled.cell(name)
    frame = filled.cell(FRAME)
    if cell is None or frame is None:
        raise FillError(f"the filled layout lost cell {name if cell is None else FRAME}")
    filled.delete_cell(frame.cell_index())

    counts = {}
    for number in FILLED:
        shapes = _region(filled, cell, (number, FILLER))
        counts[f"{number}/{FILLER}"] = shapes.count()

    gds_out = Path(gds_out)
    try:
        gds_out.parent.mkdir(parents=True, exist_ok=True)
        filled.write(str(gds_out))
    except (OSError, RuntimeError) as error:
        raise FillError(f"{gds_out} can't be written: {str(error).splitlines()[0]}") from None
    if not gds_out.is_file():
        raise FillError(f"{gds_out} was not written")
    return {"cell": name, "fill": counts, "seconds": round(time.monotonic() - start, 2)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m opaltank.fill",
                                     description="Fill a finished tile with the kit's filler script.")
    parser.add_argument("gds_in")
    parser.add_argument("gds_out")
    parser.add_argument("--top", help="the cell to fill, when the layout has several top cells")
    parser.add_argument("--timeout", type=int, default=TIMEOUT_S, help="seconds the kit's filler may take")
    args = parser.parse_args(argv)

    try:
        result = fill(args.gds_in, args.gds_out, top=args.top, timeout=args.timeout)
    except (FillError, tech.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    shapes = ", ".join(f"{layer} {count}" for layer, count in result["fill"].items())
    print(f"filled {result['cell']} in {result['seconds']:.1f} s: {shapes}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
