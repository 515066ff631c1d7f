from pathlib import Path

import pytest

from opaltank import characterised

ROOT = Path(__file__).resolve().parent.parent

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
cell 1 = swcell_a
ron_ohm = 296.1
con_ff = 1.28
cell 2 = swcell_b
ron_ohm = 62.64
con_ff = 20.47
coff_ff = 5.819
"""


def test_blocks_keep_each_cell_apart():
    table = characterised.blocks(LOG)
    assert table["swcell_a"] == {"ron_ohm": 296.1, "con_ff": 1.28}
    assert table["swcell_b"]["coff_ff"] == 5.819


def test_a_garbled_figure_fails():
    with pytest.raises(characterised.CharacterisedError, match="unread figure"):
        characterised.blocks(LOG.replace("62.64", "sixty"))


def test_a_missing_log_or_cell_fails(tmp_path):
    with pytest.raises(characterised.CharacterisedError, match="no run log"):
        characterised.extracted("swcell_rf", "swcell_b", tmp_path)
    (tmp_path / "swcell_rf" / "tt").mkdir(parents=True)
    (tmp_path / "swcell_rf" / "tt" / "run.log").write_text(LOG)
    assert characterised.extracted("swcell_rf", "swcell_b", tmp_path)["ron_ohm"] == 62.64
    with pytest.raises(characterised.CharacterisedError, match="no figures of swcell_c"):
        characterised.extracted("swcell_rf", "swcell_c", tmp_path)


def test_switch_parasitics_by_hand():
    # both MIM chains 40 fF a side (con 20 fF); off, 1/coff = 2/40 + 1/Cx gives Cx 6.667 fF at 5 fF and
    # 2.857 fF at 2.5 fF
    mim, across = characterised.switch_parasitics({"con_ff": 20.0, "coff_ff": 5.0}, {"con_ff": 20.0, "coff_ff": 2.5})
    assert mim == pytest.approx(0.0, abs=1e-12)
    assert across == pytest.approx(20 / 3 - 20 / 7, rel=1e-9)
    # the other order gives the same figures with the other sign
    mim, across = characterised.switch_parasitics({"con_ff": 20.0, "coff_ff": 2.5}, {"con_ff": 20.0, "coff_ff": 5.0})
    assert across == pytest.approx(20 / 7 - 20 / 3, rel=1e-9)


@pytest.mark.parametrize("layout", [{"con_ff": 20.0}, {"con_ff": 20.0, "coff_ff": 0.0},
                                    {"con_ff": 20.0, "coff_ff": 20.0}])
def test_missing_or_impossible_switch_figures_fail(layout):
    with pytest.raises(characterised.CharacterisedError):
        characterised.switch_parasitics(layout, {"con_ff": 20.0, "coff_ff": 2.5})


FIGURES = {"switch_cell": {"mim_extra_ff": 1.1, "across_extra_ff": 4.9}, "varactor": {"tank_extra_ff": 4.3}}


def test_overlay_adds_a_capacitor_set_for_every_unit():
    netlist = (ROOT / "cells" / "vco.spice").read_text()
    text = characterised.overlay(netlist, FIGURES)
    added = [line for line in text.splitlines() if line.startswith("C")]
    assert len(added) == 20 * 3 + 2
    assert "Cacross3_3_R X3_3_R Y3_3_R 4.9f" in added
    # the right half's plates meet the other tank nets
    assert "Cmimp3_3_R OUTN X3_3_R 1.1f" in added
    # half and quarter units take their share
    assert "Cacross1_1_L X1_1_L Y1_1_L 2.45f" in added
    assert "Cmimn0_0_R OUTP Y0_0_R 0.275f" in added
    assert text.index("Cvarn OUTN VSS 4.3f") < text.index(".ends")


def test_overlay_of_nothing_adds_nothing():
    netlist = (ROOT / "cells" / "vco.spice").read_text()
    zero = {"switch_cell": {"mim_extra_ff": 0.0, "across_extra_ff": -1.0}, "varactor": {"tank_extra_ff": 0.0}}
    text = characterised.overlay(netlist, zero)
    assert [line for line in text.splitlines() if line.startswith("C")] == []


def test_overlay_needs_an_ends():
    with pytest.raises(characterised.CharacterisedError, match="no .ends"):
        characterised.overlay(".subckt vco A B\n", FIGURES)


def test_overlay_refuses_a_netlist_without_the_drawn_bank():
    merged = ".subckt vco OUTP OUTN\nXCP3 OUTP X3 cap_cmim w=5.3u l=5.3u m=8\n.ends\n"
    with pytest.raises(characterised.CharacterisedError, match="no switch node X3_0_L"):
        characterised.overlay(merged, FIGURES)


def test_the_committed_figures_name_the_design_cells():
    import tomllib

    from opaltank import vco

    figures = tomllib.loads((ROOT / "design" / "characterised.toml").read_text())
    cells = characterised.design_cells(vco.load(ROOT / "design" / "vco.toml"))
    assert figures["switch_cell"]["cell"] == cells["swcell_rf"]
    assert figures["varactor"]["cell"] == cells["varactor"]


COMMITTED = """[switch_cell]
cell = "swcell_s5300_w12000_f4_l130"
con_ff = 21.25
ron_ohm = 60
# across X and Y
across_extra_ff = 5.012e-05

[varactor]
cell = "varpmos_w2900_f20_l250_c16500"
c_ff = [44.69, 102.7, 110.2]
"""


def compared(tmp_path, new_text, committed_text=COMMITTED):
    new, committed = tmp_path / "new.toml", tmp_path / "committed.toml"
    new.write_text(new_text)
    committed.write_text(committed_text)
    return characterised.compare(new, committed)


def test_the_same_figures_match(tmp_path):
    assert compared(tmp_path, COMMITTED.replace("# across X and Y\n", "")) == []


@pytest.mark.parametrize("old, new", [
    ("con_ff = 21.25", "con_ff = 21.26"),
    ("con_ff = 21.25", "con_ff = 21.24"),
    ("102.7,", "102.8,"),
    ("102.7,", "102.6,"),
    ("5.012e-05", "5.013e-05"),
    ("ron_ohm = 60", "ron_ohm = 60.01"),
])
def test_one_unit_of_the_last_digit_is_inside(tmp_path, old, new):
    assert compared(tmp_path, COMMITTED.replace(old, new)) == []


@pytest.mark.parametrize("old, new, name", [
    ("con_ff = 21.25", "con_ff = 21.2601", "switch_cell.con_ff"),
    ("con_ff = 21.25", "con_ff = 21.2399", "switch_cell.con_ff"),
    ("102.7,", "102.81,", "varactor.c_ff[1]"),
    ("102.7,", "102.59,", "varactor.c_ff[1]"),
    ("5.012e-05", "5.0131e-05", "switch_cell.across_extra_ff"),
    # 60 stands for 60.00: the g format drops its trailing zeros
    ("ron_ohm = 60", "ron_ohm = 60.02", "switch_cell.ron_ohm"),
    ("ron_ohm = 60", "ron_ohm = nan", "switch_cell.ron_ohm"),
])
def test_past_one_unit_of_the_last_digit_differs(tmp_path, old, new, name):
    differences = compared(tmp_path, COMMITTED.replace(old, new))
    assert len(differences) == 1 and differences[0].startswith(name)


def test_the_unit_is_the_committed_values(tmp_path):
    # 9.999 is a tenth of a unit from a committed 10.00, but 10.01 is eleven units from a committed 9.999
    assert compared(tmp_path, COMMITTED.replace("21.25", "9.999"), COMMITTED.replace("21.25", "10.00")) == []
    assert compared(tmp_path, COMMITTED.replace("21.25", "10.01"), COMMITTED.replace("21.25", "9.999")) != []


def test_a_committed_zero_is_exact(tmp_path):
    zero = COMMITTED.replace("21.25", "0")
    assert compared(tmp_path, zero, zero) == []
    assert compared(tmp_path, COMMITTED.replace("21.25", "1e-09"), zero) != []


@pytest.mark.parametrize("old, new", [
    ("l130\"", "l150\""),
    ('cell = "varpmos_w2900_f20_l250_c16500"', 'cell = "varpmos_w2900_f20_l250_c16000"'),
    ('cell = "varpmos_w2900_f20_l250_c16500"', "cell = 16500"),
    ("[44.69, 102.7, 110.2]", "[44.69, 102.7]"),
    ("[44.69, 102.7, 110.2]", "44.69"),
])
def test_a_changed_name_or_shape_differs(tmp_path, old, new):
    assert len(compared(tmp_path, COMMITTED.replace(old, new))) == 1


def test_a_missing_or_extra_key_or_section_differs(tmp_path):
    without_key = COMMITTED.replace("ron_ohm = 60\n", "")
    assert compared(tmp_path, without_key) == [f"switch_cell.ron_ohm is missing from {tmp_path / 'new.toml'}"]
    assert compared(tmp_path, COMMITTED, without_key) == [
        f"switch_cell.ron_ohm is not in {tmp_path / 'committed.toml'}"]
    without_section = COMMITTED.split("[varactor]")[0]
    assert compared(tmp_path, without_section) == [f"varactor is missing from {tmp_path / 'new.toml'}"]
    assert len(compared(tmp_path, "")) == 2


@pytest.mark.parametrize("text", ["[switch_cell\ncon_ff = 21.25\n", "con_ff = 21.25 fF\n",
                                  "[switch_cell]\ncon_ff = 21.25\ncon_ff = 21.26\n"])
def test_a_garbled_file_fails(tmp_path, text):
    with pytest.raises(characterised.CharacterisedError, match="does not parse"):
        compared(tmp_path, text)
    with pytest.raises(characterised.CharacterisedError, match="does not parse"):
        compared(tmp_path, COMMITTED, text)


def test_a_missing_file_fails(tmp_path):
    (tmp_path / "committed.toml").write_text(COMMITTED)
    with pytest.raises(characterised.CharacterisedError, match="can't read"):
        characterised.compare(tmp_path / "new.toml", tmp_path / "committed.toml")
    with pytest.raises(characterised.CharacterisedError, match="can't read"):
        characterised.compare(tmp_path / "committed.toml", tmp_path / "absent.toml")


def test_compare_sets_the_exit_status(tmp_path, monkeypatch, capsys):
    def write(folder, out):
        Path(out).write_text(COMMITTED.replace("21.25", "21.27"))
        return Path(out)

    monkeypatch.setattr(characterised, "write", write)
    new, committed = tmp_path / "new.toml", tmp_path / "committed.toml"
    committed.write_text(COMMITTED.replace("21.25", "21.26"))
    assert characterised.main(["--out", str(new), "--compare", str(committed)]) == 0
    committed.write_text(COMMITTED)
    assert characterised.main(["--out", str(new), "--compare", str(committed)]) == 1
    assert "differs: switch_cell.con_ff = 21.27 against 21.25 committed" in capsys.readouterr().out
    assert characterised.main(["--out", str(new), "--compare", str(tmp_path / "absent.toml")]) == 1
    with pytest.raises(SystemExit):
        characterised.main(["--out", str(committed), "--compare", str(committed)])
