from pathlib import Path

import pytest

from opaltank import study


def test_corners_are_the_short_form_and_the_crossings():
    table = study.corners()
    assert {"tt", "slow_cold_low", "slow_hot_low", "fast_cold_high", "fast_hot_low"} <= set(table)
    assert set(study.CROSSINGS) <= set(table)
    cold = table["slow_cold_low"]
    assert (cold["process"], cold["vdd"], cold["temp"]) == ("ss", 1.08, -40)
    crossing = table["ss_cb_cold_low"]
    assert (crossing["process"], crossing["cap"]) == ("ss", "bcs")


def test_missing_limits_fail(tmp_path):
    with pytest.raises(study.StudyError, match="no limits file"):
        study.corners(tmp_path / "none.toml")


@pytest.mark.parametrize("text, message", [
    ("[[corner]]\nname = \"tt\"\n", "corner 'tt' has no 'process'"),
    ("[[corner]\nname = \"tt\"\n", "limits.toml"),
    ("[[spec]]\nname = \"gm_rp\"\n", r"has no \[\[corner\]\]"),
])
def test_garbled_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(study.StudyError, match=message):
        study.corners(path)


@pytest.mark.parametrize("argv", [["--corners", "nokit_corner"], ["--benches", "pnoise"]])
def test_unknown_corner_or_bench_fails(argv, tmp_path):
    with pytest.raises(SystemExit) as stop:
        study.main(argv + ["--out", str(tmp_path)])
    assert stop.value.code == 2


def test_table_shows_figures_and_errors():
    results = {"tt": {"op": {"gm_rp_min": 9.5, "seconds": 1.0},
                      "tune": {"error": "no frequency at code 3, VTUNE 0.9 V", "seconds": 2.0}}}
    lines = study.table_lines(results)
    assert lines[0].startswith("corner")
    assert "9.5" in lines[1]
    assert lines[1].split()[2] == "-"
    assert lines[2] == "  tune: no frequency at code 3, VTUNE 0.9 V"


def test_parasitics_go_into_the_study_netlist_only(tmp_path):
    root = Path(__file__).resolve().parent.parent
    study.study([], ["tt"], [], 1, tmp_path, parasitics=root / "design" / "characterised.toml")
    netlist = (tmp_path / "netlist" / "vco.spice").read_text()
    assert "Cacross3_3_R X3_3_R Y3_3_R" in netlist
    assert "Cacross" not in (root / "cells" / "vco.spice").read_text()


def test_missing_parasitics_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        study.study([], ["tt"], [], 1, tmp_path, parasitics=tmp_path / "none.toml")


def test_full_points_are_every_corner_at_every_supply_and_temperature():
    points = study.full_points()
    assert len(points) == 20
    assert points["ff_cb_125C_1.32V"] == dict(process="ff", cap="bcs", res="bcs", vdd=1.32, temp=125,
                                              tm2_rsheet_ohm=0.0075)
    assert points["tt_-40C_1.08V"]["cap"] is None


FULL = """[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {tm2_rsheet_ohm = 0.011}

[[spec]]
name = "a"
at = {vdd = [1.08, 1.32], temp = [-40, 125]}
"""


@pytest.mark.parametrize("extra, message", [
    ("", None),
    ('[[spec]]\nname = "b"\nat = {vdd = [1.2], temp = [27]}\n', "no single 'at'"),
    ('[[spec]]\nname = "b"\nat = {vdd = [1.08, 1.32], temp = [-40, 125], cload = [1]}\n', "no single 'at'"),
])
def test_full_points_need_one_span(tmp_path, extra, message):
    path = tmp_path / "full.toml"
    path.write_text(FULL + extra)
    if message is None:
        assert sorted(study.full_points(path)) == ["tt_-40C_1.08V", "tt_-40C_1.32V", "tt_125C_1.08V", "tt_125C_1.32V"]
    else:
        with pytest.raises(study.StudyError, match=message):
            study.full_points(path)


def test_full_points_without_a_span_or_a_file_fail(tmp_path):
    path = tmp_path / "full.toml"
    path.write_text(FULL.replace('at = {vdd = [1.08, 1.32], temp = [-40, 125]}\n', ""))
    with pytest.raises(study.StudyError, match="no single 'at'"):
        study.full_points(path)
    with pytest.raises(study.StudyError, match="no limits file"):
        study.full_points(tmp_path / "none.toml")
