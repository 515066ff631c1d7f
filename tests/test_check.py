import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from opaltank import build, check, tech
from opaltank.prims import bank4

ROOT = Path(__file__).resolve().parents[1]
PAIR = "xpair_nmos_cc_w1000_f4_l130"
INTERDIGITATED = "xpair_nmos_id_w1000_f4_l130"
MIRROR = "mirror_pmos_r8_w1000_l130"


class Sketch:
    """A small hand-drawn layout on the kit's layer numbers."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU_UM
        self.cell = self.layout.create_cell(name)

    def index(self, name, label=False):
        number, datatype = tech.layers()[name]
        return self.layout.layer(number, tech.LABEL if label else datatype)

    def box(self, name, x0, y0, x1, y1):
        self.cell.shapes(self.index(name)).insert(db.Box(x0, y0, x1, y1))

    def region(self, name, region):
        self.cell.shapes(self.index(name)).insert(region)

    def label(self, name, text, x, y):
        self.cell.shapes(self.index(name, label=True)).insert(db.Text(text, db.Trans(x, y)))

    def finger(self, x, y, source, drain, channel="n"):
        """One gate centred on (x, y + 500), its source on the left and drain on the right, each labelled."""
        self.box("Activ", x - 500, y, x + 500, y + 1000)
        self.box("GatPoly", x - 65, y - 200, x + 65, y + 1200)
        for sign, net in ((-1, source), (1, drain)):
            left, right = sorted((x + sign * 150, x + sign * 400))
            self.box("Cont", left + 40, y + 420, left + 200, y + 580)
            self.box("Metal1", left, y + 300, right, y + 900)
            self.label("Metal1", net, (left + right) // 2, y + 600)
        if channel == "p":
            self.box("pSD", x - 600, y - 100, x + 600, y + 1100)
            self.box("NWell", x - 900, y - 400, x + 900, y + 1400)

    def ring(self, inner, width=800, kind="ptap", cut=None, metal_cut=None):
        band = db.Region(inner.enlarged(width, width)) - db.Region(inner)
        activ = band - db.Region(cut) if cut else band
        metal = activ - db.Region(metal_cut) if metal_cut else activ
        self.region("Activ", activ)
        self.region("Metal1", metal)
        if kind == "ptap":
            self.region("pSD", band.sized(30))
        else:
            self.region("NWell", band.sized(400))

    def write(self, folder, name=None):
        path = folder / f"{name or self.cell.name}.gds"
        self.layout.write(str(path))
        return path


def finding(report, name):
    found = [f for f in report.findings if f.check == name]
    assert len(found) == 1, report.lines()
    return found[0]


def pair(a_shift=(0, 0), b_shift=(0, 0), name=PAIR):
    """MA fingers at x 0 and 4500, MB at 1500 and 3000: centroids on x 2250 until shifted."""
    sketch = Sketch(name)
    for x in (0, 4500):
        sketch.finger(x + a_shift[0], a_shift[1], "S", "OUTP")
    for x in (1500, 3000):
        sketch.finger(x + b_shift[0], b_shift[1], "S", "OUTN")
    return sketch


def judge(tmp_path, sketch):
    return check.check_file(sketch.write(tmp_path), records=False)


@pytest.mark.parametrize("shift", [(0, 0), (5, 0), (0, 5), (-5, 0), (5, -5)])
def test_centroids_one_grid_step_apart_pass(tmp_path, shift):
    result = finding(judge(tmp_path, pair(b_shift=shift)), "centroid")
    assert result.status == check.PASS, result.text


@pytest.mark.parametrize("a_shift, b_shift", [((0, 0), (10, 0)), ((0, 0), (0, 10)), ((10, 0), (0, 0)),
                                              ((0, -10), (0, 0)), ((0, 0), (-10, 0))])
def test_centroids_two_grid_steps_apart_fail(tmp_path, a_shift, b_shift):
    result = finding(judge(tmp_path, pair(a_shift, b_shift)), "centroid")
    assert result.status == check.FAIL
    assert "centroids apart by 10.0 nm" in result.text


@pytest.mark.parametrize("a_shift, b_shift", [((0, 0), (10, 5)), ((0, 0), (5, 10)), ((10, 5), (0, 0)),
                                              ((5, 10), (0, 0))])
def test_larger_axis_offset_is_the_one_judged_in_either_order(tmp_path, a_shift, b_shift):
    result = finding(judge(tmp_path, pair(a_shift, b_shift)), "centroid")
    assert result.status == check.FAIL
    assert "apart by 10.0 nm" in result.text


def test_one_finger_moved_a_pitch_shows_half_a_pitch(tmp_path):
    # MB's finger at 3000 moved on to 6000: MB (1500 + 6000) / 2 against MA (0 + 4500) / 2, 1500 nm by a hand calculation
    sketch = Sketch(PAIR)
    for x in (0, 4500):
        sketch.finger(x, 0, "S", "OUTP")
    for x in (1500, 6000):
        sketch.finger(x, 0, "S", "OUTN")
    result = finding(judge(tmp_path, sketch), "centroid")
    assert result.status == check.FAIL
    assert "MB - MA = +1500.0 nm x, +0.0 nm y" in result.text


@pytest.mark.parametrize("reference, outputs", [((1500,), (0, 3000)), ((0, 3000), (1500,))])
def test_unequal_groups_in_both_orders_pass_when_balanced(tmp_path, reference, outputs):
    sketch = Sketch(MIRROR)
    for x in reference:
        sketch.finger(x, 0, "VDD", "IBIAS", channel="p")
    for x in outputs:
        sketch.finger(x, 0, "VDD", "TAIL", channel="p")
    result = finding(judge(tmp_path, sketch), "centroid")
    assert result.status == check.PASS, result.text


@pytest.mark.parametrize("reference, outputs, offset", [((1500,), (0, 3020), "+10.0"), ((0, 3020), (1500,), "-10.0")])
def test_unequal_groups_in_both_orders_fail_when_off(tmp_path, reference, outputs, offset):
    sketch = Sketch(MIRROR)
    for x in reference:
        sketch.finger(x, 0, "VDD", "IBIAS", channel="p")
    for x in outputs:
        sketch.finger(x, 0, "VDD", "TAIL", channel="p")
    result = finding(judge(tmp_path, sketch), "centroid")
    assert result.status == check.FAIL
    assert f"MT - MR = {offset} nm x" in result.text


def test_a_missing_member_fails(tmp_path):
    sketch = Sketch(PAIR)
    for x in (0, 1500):
        sketch.finger(x, 0, "S", "OUTP")
    result = finding(judge(tmp_path, sketch), "centroid")
    assert result.status == check.FAIL
    assert "no MB" in result.text


def test_interdigitated_pair_has_no_group(tmp_path):
    sketch = Sketch(INTERDIGITATED)
    sketch.finger(0, 0, "S", "OUTP")
    sketch.finger(1500, 0, "S", "OUTN")
    assert finding(judge(tmp_path, sketch), "centroid").status == check.PASS


def mim_array(name, active, pitch=3000, side=2000):
    """A 3 x 3 array of MIM units; those in active have their own top plate on TOP, the rest are tied down."""
    sketch = Sketch(name)
    sketch.box("Metal5", -1000, -1000, 2 * pitch + side + 500, 2 * pitch + side + 500)
    sketch.label("Metal5", "BOT", -900, -900)
    for i in range(3):
        for j in range(3):
            x, y = i * pitch, j * pitch
            sketch.box("MIM", x, y, x + side, y + side)
            sketch.box("Vmim", x + 900, y + 900, x + 1100, y + 1100)
            sketch.box("TopMetal1", x + 200, y + 200, x + side - 200, y + side - 200)
            if (i, j) in active:
                sketch.label("TopMetal1", "TOP", x + 1000, y + 1000)
            else:
                sketch.box("TopMetal1", x + 200, y - 900, x + side - 200, y + 200)
                sketch.box("TopVia1", x + 800, y - 700, x + 1200, y - 300)
    return sketch


def test_mim_centre_unit_balances_its_dummies(tmp_path):
    result = finding(judge(tmp_path, mim_array("mim_a1x1_s2000", {(1, 1)})), "centroid")
    assert result.status == check.PASS, result.text
    assert "C 1 units, CD 8 units" in result.text


def test_mim_corner_unit_is_off_by_nine_eighths_of_a_pitch(tmp_path):
    # dummies' centroid: (9 x 3000 - 0) / 8 = 3375 nm on each axis, the active unit at 1000 + 0
    result = finding(judge(tmp_path, mim_array("mim_a1x1_s2000", {(0, 0)})), "centroid")
    assert result.status == check.FAIL
    assert "CD - C = +3375.0 nm x, +3375.0 nm y" in result.text


ROW_PITCH = 4000


def bank_row(sketch, y, bit, moves=None):
    """One switch finger on the axis gated by B<bit>, its two sides stacked up to the bottom plates of a MIM unit on
    each side; moves shifts the left or right unit off its plate's centre."""
    moves = moves or {}
    sketch.box("Activ", -500, y, 500, y + 1000)
    sketch.box("GatPoly", -65, y - 200, 65, y + 1200)
    sketch.box("GatPoly", -150, y + 1150, 150, y + 1500)
    sketch.box("Cont", -80, y + 1270, 80, y + 1430)
    sketch.box("Metal1", -150, y + 1230, 150, y + 1470)
    sketch.label("Metal1", f"B{bit}", 0, y + 1350)
    for sign, side, net in ((-1, "left", "OUTP"), (1, "right", "OUTN")):
        left, right = sorted((sign * 150, sign * 400))
        sketch.box("Cont", left + 40, y + 420, left + 200, y + 580)
        for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
            sketch.box(metal, left, y + 300, right, y + 900)
        for cut in ("Via1", "Via2", "Via3", "Via4"):
            sketch.box(cut, left + 40, y + 520, left + 200, y + 680)
        plate = sorted((sign * 150, sign * 5300))
        sketch.box("Metal5", plate[0], y - 800, plate[1], y + 1800)
        dx, dy = moves.get(side, (0, 0))
        x = sign * 4000 + dx
        sketch.box("MIM", x - 1000, y - 500 + dy, x + 1000, y + 1500 + dy)
        sketch.box("Vmim", x - 100, y + 400 + dy, x + 100, y + 600 + dy)
        sketch.box("TopMetal1", x - 800, y - 300 + dy, x + 800, y + 1300 + dy)
        sketch.label("TopMetal1", net, x, y + 500 + dy)


def bank(rows=None, moves=None, shifts=None):
    """The bank's column of rows, ROW_PITCH apart; moves and shifts are keyed by row."""
    sketch = Sketch(bank4.NAME_PREFIX)
    for row, bit in enumerate(bank4.row_bits() if rows is None else rows):
        if bit is not None:
            y = row * ROW_PITCH + (shifts or {}).get(row, 0)
            bank_row(sketch, y, bit, (moves or {}).get(row))
    return sketch


def bit_findings(report):
    found = [f for f in report.findings if f.check == "centroid"]
    return {f.text.split(" ")[0]: f for f in found}


def test_bank_bits_on_the_column_centre_pass(tmp_path):
    found = bit_findings(judge(tmp_path, bank()))
    assert sorted(found) == ["bit0", "bit1", "bit2", "bit3"]
    for bit in range(bank4.BITS):
        result = found[f"bit{bit}"]
        assert result.status == check.PASS, result.text
        assert f"({2 * 2 ** bit} MIM units): +0.0 nm x, +0.0 nm y from the column centre at 0.0, 28500.0 nm" \
            in result.text


# row 3 holds one of bit 1's two units, so a move of its left MIM shifts bit 1 by a quarter
@pytest.mark.parametrize("move, status, worst", [
    ((20, 0), check.PASS, None), ((0, 20), check.PASS, None), ((0, -20), check.PASS, None),
    ((24, 0), check.FAIL, "6.0"), ((0, 24), check.FAIL, "6.0"), ((0, -24), check.FAIL, "6.0"),
    ((24, 12), check.FAIL, "6.0"), ((12, 24), check.FAIL, "6.0"), ((12, -24), check.FAIL, "6.0"),
])
def test_bank_bit_one_grid_step_off_passes_and_past_it_fails(tmp_path, move, status, worst):
    found = bit_findings(judge(tmp_path, bank(moves={3: {"left": move}})))
    result = found["bit1"]
    assert result.status == status, result.text
    assert f"{move[0] / 4:+.1f} nm x, {move[1] / 4:+.1f} nm y from the column centre" in result.text
    if worst:
        assert f"off the column centre by {worst} nm, more than 5 nm" in result.text
    for other in ("bit0", "bit2", "bit3"):
        assert found[other].status == check.PASS, found[other].text


@pytest.mark.parametrize("row, offset", [(0, -ROW_PITCH), (14, ROW_PITCH)])
def test_bank_msb_unit_moved_a_row_fails_that_bit_alone(tmp_path, row, offset):
    # one of bit 3's eight rows a pitch off moves its centroid an eighth of a pitch, 500 nm
    found = bit_findings(judge(tmp_path, bank(shifts={row: offset})))
    assert found["bit3"].status == check.FAIL
    assert f"+0.0 nm x, {offset / 8:+.1f} nm y from the column centre" in found["bit3"].text
    for other in ("bit0", "bit1", "bit2"):
        assert found[other].status == check.PASS, found[other].text


def test_bank_without_a_bit_fails(tmp_path):
    rows = [None if bit == 0 else bit for bit in bank4.row_bits()]
    result = finding(judge(tmp_path, bank(rows)), "centroid")
    assert result.status == check.FAIL
    assert result.text == "bits: no units of bit0 found in the layout"


def test_bank_unit_on_no_switch_fails(tmp_path):
    sketch = bank()
    sketch.box("Metal5", 20000, 0, 23000, 3000)
    sketch.box("MIM", 20500, 500, 22500, 2500)
    result = finding(judge(tmp_path, sketch), "centroid")
    assert result.status == check.FAIL
    assert result.text == "bits: 1 MIM units reach the switch of no one bit"


def test_bank_unit_on_two_bits_fails(tmp_path):
    # rows 6 and 7 (bits 3 and 0) share their left plates
    sketch = bank()
    sketch.box("Metal5", -5300, 6 * ROW_PITCH, -4800, 7 * ROW_PITCH)
    result = finding(judge(tmp_path, sketch), "centroid")
    assert result.status == check.FAIL
    assert result.text == "bits: 2 MIM units reach the switch of no one bit"


def test_generated_bank_agrees_with_its_record(tmp_path):
    layout, _, _ = build.layout_of(bank4.NAME_PREFIX)
    path = tmp_path / "bank4.gds"
    layout.write(str(path))
    report = check.check_file(path)
    assert not report.failed and report.judged, report.lines()
    found = bit_findings(report)
    for bit in range(bank4.BITS):
        assert f"({2 * 2 ** bit} MIM units): +0.0 nm x, +0.0 nm y" in found[f"bit{bit}"].text
    note = finding(report, "record").text
    for bit in range(bank4.BITS):
        assert f"bit{bit} 0.0 nm off, {2 * 2 ** bit} in the record against {2 * 2 ** bit}" in note


def checked_copy(tmp_path, patch=None):
    """The bank built and checked in a copy of the project, with a planted bug applied first if given."""
    copy = tmp_path / "copy"
    for folder in ("opaltank", "design", "signoff"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy,
                              capture_output=True, text=True, timeout=60)
        assert done.returncode == 0, done.stdout + done.stderr
    env = dict(os.environ, PYTHONPATH=str(copy))
    done = subprocess.run([sys.executable, "-m", "opaltank.build", "signoff/prims.toml", "bank4"], cwd=copy, env=env,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    return subprocess.run([sys.executable, "-m", "opaltank.check", "build/gds/bank4.gds"], cwd=copy, env=env,
                          capture_output=True, text=True, timeout=600)


def test_msb_unit_moved_fault_fails_the_bit_groups(tmp_path):
    clean = checked_copy(tmp_path / "clean")
    assert clean.returncode == 0 and "CHECK PASS: 1 inputs" in clean.stdout, clean.stdout + clean.stderr
    planted = checked_copy(tmp_path / "planted", "msb_unit_moved.patch")
    assert planted.returncode == 1, planted.stdout + planted.stderr
    # the moved unit is one of bit 3's eight, so the bit's centroid moves an eighth of the row pitch
    # the layout must outlive its cell
    layout, cell, _ = build.layout_of(bank4.NAME_PREFIX)
    rows = sorted(instance.trans.disp.y for instance in cell.each_inst())
    shift = (rows[1] - rows[0]) / 8
    assert f"bank4 centroid FAIL bit3 (16 MIM units): +0.0 nm x, -{shift:.1f} nm y" in planted.stdout
    assert f"off the column centre by {shift:.1f} nm" in planted.stdout
    assert "bank4 centroid PASS bit2" in planted.stdout


def ringed_pair(cut=None, metal_cut=None, name=INTERDIGITATED):
    sketch = Sketch(name)
    sketch.finger(0, 0, "S", "OUTP")
    sketch.finger(1500, 0, "S", "OUTN")
    sketch.ring(db.Box(-1500, -1500, 3000, 2500), cut=cut, metal_cut=metal_cut)
    return sketch


def test_closed_ring_passes(tmp_path):
    result = finding(judge(tmp_path, ringed_pair()), "ring")
    assert result.status == check.PASS, result.text
    assert "closed ptap ring around 2 gates" in result.text


def test_ring_with_one_grid_gap_fails(tmp_path):
    result = finding(judge(tmp_path, ringed_pair(cut=db.Box(3000, 500, 3800, 505))), "ring")
    assert result.status == check.FAIL
    assert "open on its right side by 5 nm" in result.text
    assert "2 of 2 gates lie outside every closed tap ring" in result.text


def test_ring_with_its_metal_cut_fails(tmp_path):
    result = finding(judge(tmp_path, ringed_pair(metal_cut=db.Box(3000, 500, 3800, 505))), "ring")
    assert result.status == check.FAIL
    assert "not one closed loop" in result.text


def test_devices_with_no_ring_fail(tmp_path):
    sketch = Sketch(INTERDIGITATED)
    sketch.finger(0, 0, "S", "OUTP")
    result = finding(judge(tmp_path, sketch), "ring")
    assert result.status == check.FAIL
    assert "1 of 1 gates lie outside every closed tap ring" in result.text


GAPPED = "ringed_p_gtop2000_xpair_nmos_id_w2000_f4_l130"


@pytest.mark.parametrize("width, status", [(2000, check.PASS), (2005, check.PASS), (1995, check.PASS),
                                           (2010, check.FAIL), (1990, check.FAIL)])
def test_asked_gap_is_measured_on_metal(tmp_path, width, status):
    sketch = Sketch(GAPPED)
    sketch.finger(0, 0, "S", "OUTP")
    sketch.finger(1500, 0, "S", "OUTN")
    sketch.ring(db.Box(-1500, -1500, 3000, 2500))
    outer = db.Box(-4000, -4000, 5000, 5000)
    sketch.ring(outer, cut=db.Box(500 - width // 2, 4990, 500 + (width + 1) // 2, 5810))
    result = finding(judge(tmp_path, sketch), "ring")
    assert result.status == status, result.text
    assert f"open on its top side by {width} nm" in result.text


def test_asked_gap_on_the_wrong_side_fails(tmp_path):
    sketch = Sketch(GAPPED)
    sketch.finger(0, 0, "S", "OUTP")
    sketch.ring(db.Box(-1500, -1500, 3000, 2500))
    sketch.ring(db.Box(-4000, -4000, 5000, 5000), cut=db.Box(-500, -4810, 1500, -3990))
    result = finding(judge(tmp_path, sketch), "ring")
    assert result.status == check.FAIL
    assert "open on its bottom side by 2000 nm" in result.text


def test_asked_gap_missing_fails(tmp_path):
    sketch = Sketch(GAPPED)
    sketch.finger(0, 0, "S", "OUTP")
    sketch.ring(db.Box(-1500, -1500, 3000, 2500))
    result = finding(judge(tmp_path, sketch), "ring")
    assert result.status == check.FAIL
    assert "no ring is open" in result.text


def test_nmos_over_nwell_fails(tmp_path):
    sketch = ringed_pair()
    sketch.box("NWell", -300, -300, 300, 1300)
    result = finding(judge(tmp_path, sketch), "well")
    assert result.status == check.FAIL
    assert "1 n-channel gates over NWell" in result.text


def test_accumulation_varactor_is_reported_not_failed(tmp_path):
    sketch = ringed_pair(name="varacc_w1000_f2_l130")
    sketch.box("NWell", -1000, -1000, 2500, 2000)
    report = judge(tmp_path, sketch)
    assert finding(report, "well").status == check.EXCEPTION
    assert "2 n-channel gates over NWell" in finding(report, "well").text
    assert not report.failed


def test_pmos_outside_nwell_fails(tmp_path):
    sketch = ringed_pair()
    sketch.box("pSD", 1200, -100, 1800, 1100)
    result = finding(judge(tmp_path, sketch), "well")
    assert result.status == check.FAIL
    assert "1 p-channel gates outside NWell" in result.text


def test_missing_file_fails(tmp_path, capsys):
    assert check.main([str(tmp_path / "absent.gds")]) == 1
    assert "no such file" in capsys.readouterr().out


@pytest.mark.parametrize("content", [b"", b"not a layout at all\n" * 20, b"\x00\x06\x00\x02\x02\x58\x00\x1c"])
def test_garbled_file_fails(tmp_path, capsys, content):
    path = tmp_path / f"{PAIR}.gds"
    path.write_bytes(content)
    assert check.main([str(path)]) == 1
    out = capsys.readouterr().out
    assert f"{path} read FAIL" in out and "CHECK FAIL" in out


def test_layout_without_cells_fails(tmp_path, capsys):
    path = tmp_path / "nothing.gds"
    db.Layout().write(str(path))
    assert check.main([str(path)]) == 1
    assert "holds no cell" in capsys.readouterr().out


def test_cell_without_shapes_fails(tmp_path, capsys):
    path = Sketch(PAIR).write(tmp_path)
    assert check.main([str(path)]) == 1
    assert "holds no shape" in capsys.readouterr().out


def test_cell_without_devices_fails(tmp_path, capsys):
    sketch = Sketch(PAIR)
    sketch.box("Metal1", 0, 0, 1000, 1000)
    assert check.main([str(sketch.write(tmp_path)), "--no-record"]) == 1
    assert "no MOS gate and no MIM unit" in capsys.readouterr().out


def test_several_top_cells_need_one_named_after_the_file(tmp_path, capsys):
    sketch = ringed_pair()
    sketch.layout.create_cell("stray").shapes(sketch.index("Metal1")).insert(db.Box(0, 0, 10, 10))
    assert check.main([str(sketch.write(tmp_path, name="other")), "--no-record"]) == 1
    assert "2 top cells and none is named other" in capsys.readouterr().out


def test_unknown_cell_is_not_judged(tmp_path, capsys):
    sketch = ringed_pair(name="lonely_cell")
    assert check.main([str(sketch.write(tmp_path)), "--no-record"]) == 2
    out = capsys.readouterr().out
    assert "lonely_cell centroid NOT JUDGED" in out and "CHECK NOT JUDGED" in out


def test_made_up_kit_fails(tmp_path, monkeypatch, capsys):
    path = ringed_pair().write(tmp_path)
    monkeypatch.setenv("OPALTANK_KIT", "nokit")
    assert check.main([str(path), "--no-record"]) == 1
    assert "kit 'nokit' not found" in capsys.readouterr().out


def test_one_bad_layout_fails_the_run(tmp_path, capsys):
    good = ringed_pair().write(tmp_path)
    assert check.main([str(good), str(tmp_path / "absent.gds"), "--no-record"]) == 1
    assert "CHECK FAIL: 1 of 2" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["xpair_nmos_cc_w2000_f8_l130", "mirror_pmos_r10_w290_l135", "mim_a2x1_s5100",
                                  "tankpair_w2000_f8_l130_s5100", "ringed_n_gleft3000_mirror_pmos_r16_w2000_l130",
                                  "bank4"])
def test_generated_cells_pass_and_agree_with_their_record(tmp_path, name):
    layout, cell, _ = build.layout_of(name)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    report = check.check_file(path)
    assert not report.failed and report.judged, report.lines()
    note = finding(report, "record").text
    assert " 0.0 nm off" in note or " 0.5 nm off" in note


# the tile's blocks

class _Gates:
    def __init__(self, sides):
        self.sides = sides

    def each(self):
        return iter(range(len(self.sides)))


class _Window:
    def __init__(self, sides):
        self.gate = _Gates(sides)
        self.sides = sides

    def side_nets(self, gate):
        return set(self.sides[gate])


@pytest.mark.parametrize("order", [1, -1])
def test_tail_net_is_the_commonest_output_net_in_either_order(order):
    sides = [{"IBIAS", "VDD"}] * 4 + [{"$7", "VDD"}] * 3 + [{"$9", "VDD"}] * 2
    assert check.tail_net(_Window(sides[::order])) == "$7"


def test_tail_net_of_reference_fingers_alone_is_none():
    assert check.tail_net(_Window([{"IBIAS", "VDD"}, {"VDD"}])) is None


def test_tile_whose_blocks_cannot_be_placed_fails(monkeypatch):
    from opaltank import tile

    def broken(design=None):
        raise RuntimeError("no kit")

    monkeypatch.setattr(tile, "centroid_groups", broken)
    report = check.Report(path="vco.gds", cell="vco")
    check.check_tile(report, None)
    assert report.failed
    assert "could not be placed" in report.findings[0].text
