import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from opaltank import characterised, study, vco

ROOT = Path(__file__).resolve().parent.parent


def run(module, *args, cwd=ROOT, pdk_root=None):
    # the tree under test, whichever copy pip has installed
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    return subprocess.run([sys.executable, "-m", module, *map(str, args)], cwd=cwd, env=env, capture_output=True,
                          text=True, timeout=300)


def one_line(done):
    """The single line a refused command prints, after checking that it failed without a traceback."""
    assert done.returncode != 0
    assert "Traceback" not in done.stderr
    lines = (done.stdout + done.stderr).splitlines()
    assert len(lines) == 1, lines
    return lines[0]


def fake_run_logs(folder):
    """A signoff spec folder whose swcell_rf log holds figures of the design's switch cell."""
    cells = characterised.design_cells(vco.load(ROOT / "design" / "vco.toml"))
    log = folder / "spec" / "swcell_rf" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(f"cell 1 = {cells['swcell_rf']}\ncon_ff = 50\ncoff_ff = 20\nron_ohm = 3\n")
    return folder / "spec"


# cell names

def test_unknown_cell_is_refused(tmp_path):
    line = one_line(run("opaltank.build", "signoff/prims.toml", "NOSUCHCELL", "--out", tmp_path))
    assert "NOSUCHCELL" in line
    assert not (tmp_path / "gds").exists()


def test_cell_of_another_configuration_is_refused(tmp_path):
    line = one_line(run("opaltank.build", "signoff/varactor_acc.toml", "bank4", "--out", tmp_path))
    assert line == "error: bank4 is not a cell of signoff/varactor_acc.toml"
    assert not (tmp_path / "gds").exists()


def test_garbled_cell_in_the_configuration_is_refused(tmp_path):
    config = tmp_path / "bad.toml"
    config.write_text('[library]\ncells = ["xpair_nmos_zz"]\n')
    line = one_line(run("opaltank.build", config, "--out", tmp_path))
    assert "xpair_nmos_zz" in line


# configuration files

@pytest.mark.parametrize("module", ["opaltank.build", "opaltank.decks"])
def test_missing_configuration_is_refused(module, tmp_path):
    line = one_line(run(module, "signoff/nosuch.toml", "--benches" if module == "opaltank.decks" else "--out",
                        tmp_path))
    assert line == "error: no configuration file signoff/nosuch.toml"
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("text", ["[library\n", "[library]\ncells = []\n", "library = 3\n"])
def test_garbled_configuration_is_refused(text, tmp_path):
    config = tmp_path / "bad.toml"
    config.write_text(text)
    line = one_line(run("opaltank.build", config, "--out", tmp_path / "out"))
    assert str(config) in line


def test_decks_need_their_folder(tmp_path):
    line = one_line(run("opaltank.decks", "--benches", tmp_path / "none"))
    assert "no bench folder" in line


def test_characterised_needs_the_prims_configuration(tmp_path):
    spec = fake_run_logs(tmp_path)
    (tmp_path / "design").mkdir()
    shutil.copy(ROOT / "design" / "vco.toml", tmp_path / "design")
    line = one_line(run("opaltank.characterised", "--signoff", spec, "--out", tmp_path / "out.toml", cwd=tmp_path))
    assert line == "error: no configuration file signoff/prims.toml"


def test_characterised_needs_the_design(tmp_path):
    spec = fake_run_logs(tmp_path)
    line = one_line(run("opaltank.characterised", "--signoff", spec, "--out", tmp_path / "out.toml", cwd=tmp_path))
    assert line == "error: no design file design/vco.toml"


# the kit

@pytest.mark.parametrize("module, args", [
    ("opaltank.build", ["signoff/prims.toml", "--out", "{out}"]),
    ("opaltank.build", ["signoff/prims.toml", "bank4", "--out", "{out}"]),
    ("opaltank.study", ["--corners", "tt", "--benches", "op", "--out", "{out}"]),
    ("opaltank.vco", ["--out", "{out}", "--model", "{out}/inductor2.lib"]),
    ("opaltank.rules", ["build/gds/bank4.gds"]),
    ("opaltank.check", ["build/gds/bank4.gds", "--no-record"]),
])
def test_empty_kit_folder_is_one_line(module, args, tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    out = tmp_path / "out"
    line = one_line(run(module, *(arg.format(out=out) for arg in args), pdk_root=empty))
    assert f"kit 'ihp-sg13g2' not found under PDK_ROOT ({empty})" in line
    assert not (out / "gds").exists() and not (out / "netlist").exists()


def test_characterised_with_an_empty_kit_folder_is_one_line(tmp_path):
    spec = fake_run_logs(tmp_path)
    for folder in ("design", "signoff"):
        (tmp_path / folder).mkdir()
    shutil.copy(ROOT / "design" / "vco.toml", tmp_path / "design")
    shutil.copy(ROOT / "signoff" / "prims.toml", tmp_path / "signoff")
    empty = tmp_path / "pdk"
    empty.mkdir()
    line = one_line(run("opaltank.characterised", "--signoff", spec, "--out", tmp_path / "out.toml", cwd=tmp_path,
                        pdk_root=empty))
    assert "not found under PDK_ROOT" in line


def test_unset_kit_is_one_line(tmp_path):
    line = one_line(run("opaltank.build", "signoff/prims.toml", "--out", tmp_path, pdk_root=""))
    assert "PDK_ROOT is not set" in line


# study overrides

@pytest.mark.parametrize("override, message", [
    ("nosuch.key=1", "design has no [nosuch]"),
    ("core.nmos.fingerz=24", "[core.nmos] has no fingerz"),
    ("core.nmos=3", "[core.nmos] is a table"),
    ("core.nmos.width=abc", "'abc' is not a number"),
    ("core.nmos.width=nan", "'nan' is not a finite number"),
    ("core.nmos.width=-3", "width must be positive"),
    ("core.nmos.width=0", "width must be positive"),
    ("tail.units=30.5", "units must be a whole number"),
    ("varactor.rfmode=2", "rfmode must be 0 or 1"),
    ("core.nmos.width", "is not section.key=value"),
    ("core.nmos.width=", "is not section.key=value"),
    ("width=3", "is not section.key=value"),
])
def test_bad_override_stops_the_study_before_it_starts(override, message, tmp_path, monkeypatch, capsys):
    def never(*args, **kwargs):
        raise AssertionError("the study started")

    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(study, "study", never)
    assert study.main(["--set", override, "--out", str(tmp_path / "out")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    [line] = captured.err.splitlines()
    assert line.startswith(f"error: override {override!r}")
    assert message in line
    assert not (tmp_path / "out").exists()


def test_bad_override_from_the_command_line(tmp_path):
    line = one_line(run("opaltank.study", "--set", "core.nmos.width=-3", "--out", tmp_path / "out"))
    assert line == "error: override 'core.nmos.width=-3': width must be positive"


def test_good_override_reaches_the_study(tmp_path, monkeypatch):
    seen = []
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(study, "study", lambda overrides, *rest: seen.append(overrides) or {})
    assert study.main(["--set", "core.nmos.width=105", "--out", str(tmp_path)]) == 0
    assert seen == [["core.nmos.width=105"]]


def test_missing_parasitics_stop_the_study(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert study.main(["--parasitics", str(tmp_path / "none.toml"), "--out", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().err.splitlines() == [f"error: no parasitics file {tmp_path / 'none.toml'}"]


def test_missing_limits_stop_the_study(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert study.main(["--out", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().err.splitlines() == ["error: no limits file signoff/vco.limits.toml"]


# study table and help

def test_table_has_whole_column_names_in_aligned_columns():
    results = {"tt": {"op": {"gm_rp_min": 9.5, "seconds": 1.0},
                      "supply": {"i_core_ma": 3.21, "pushing_mhz_per_v": 123.456, "seconds": 2.0}},
               "ff_cw_cold_high": {"op": {"gm_rp_min": 12.25, "seconds": 1.0},
                                   "tune": {"f_min_ghz": 4.5, "overlap_min_pct": 33.3, "t90_ns": 7.0}}}
    header, first, second = study.table_lines(results)
    assert header.split() == ["corner", *study.COLUMNS]
    assert len(first) == len(second) == len(header)
    for column in study.COLUMNS:
        end = header.index(column) + len(column)
        for line in (first, second):
            assert line[end - 1] != " "
            assert line[end:end + 1] in ("", " ")
    assert first.startswith("tt ")
    assert second.split()[:3] == ["ff_cw_cold_high", "12.25", "4.5"]
    assert second.split()[study.COLUMNS.index("pushing_mhz_per_v") + 1] == "-"


def test_help_names_every_corner_and_bench(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit) as stop:
        study.main(["--help"])
    assert stop.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    names = list(study.corners())
    assert {"tt", "slow_cold_low", "fast_hot_low", *study.CROSSINGS} <= set(names)
    for name in names + list(study.BENCHES):
        assert name in text
