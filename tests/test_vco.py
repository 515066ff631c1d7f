import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from opaltank import vco

ROOT = Path(__file__).resolve().parent.parent


def test_committed_design_loads():
    design = vco.load(ROOT / "design" / "vco.toml")
    assert design["bank"]["bits"] == 4


@pytest.mark.parametrize("override, message", [
    ("core.nmos.width=0", "must be positive"),
    ("core.pmos.width=-158", "must be positive"),
    ("tail.units=30.5", "whole number"),
    ("bank.bits=5", "exactly 4 bits"),
    ("bank.bits=3", "exactly 4 bits"),
    ("varactor.width=25.001", "off the 5 nm grid"),
    ("core.nmos.fingerz=24", "has no fingerz"),
    ("nokit.width=1", "no \\[nokit\\]"),
    ("core.nmos.width=wide", "not a number"),
    ("core.nmos.width", "not section.key=value"),
    ("varactor.rfmode=2", "must be 0 or 1"),
    ("varactor.rfmode=0.5", "must be 0 or 1"),
])
def test_bad_sizes_raise(override, message):
    with pytest.raises(vco.DesignError, match=message):
        vco.load(ROOT / "design" / "vco.toml", [override])


def test_grid_just_on_and_just_off():
    # 24 fingers of 4.375 um lie on the 5 nm grid; 4.376 um does not
    vco.load(ROOT / "design" / "vco.toml", ["core.nmos.width=105"])
    with pytest.raises(vco.DesignError, match="off the 5 nm grid"):
        vco.load(ROOT / "design" / "vco.toml", ["core.nmos.width=105.024"])


def test_missing_or_garbled_design_fails(tmp_path):
    with pytest.raises(vco.DesignError, match="no design file"):
        vco.load(tmp_path / "none.toml")
    garbled = tmp_path / "vco.toml"
    garbled.write_text("[inductor\nturns = 2\n")
    with pytest.raises(vco.DesignError):
        vco.load(garbled)
    missing = tmp_path / "short.toml"
    missing.write_text((ROOT / "design" / "vco.toml").read_text().replace("[tail]", "[tailx]"))
    with pytest.raises(vco.DesignError, match=r"no \[tail\]"):
        vco.load(missing)


def test_unknown_key_in_the_file_fails(tmp_path):
    path = tmp_path / "vco.toml"
    path.write_text((ROOT / "design" / "vco.toml").read_text().replace("[tail]", "[tail]\nratio = 30"))
    with pytest.raises(vco.DesignError, match="unknown keys"):
        vco.load(path)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vco")
    return vco.build(vco.load(ROOT / "design" / "vco.toml"), folder).read_text()


def test_netlist_matches_the_committed_one(netlist):
    assert netlist == (ROOT / "cells" / "vco.spice").read_text()


def test_netlist_holds_the_designed_devices(netlist):
    design = vco.load(ROOT / "design" / "vco.toml")
    assert re.search(r"^\.subckt vco VDD VSS OUTP OUTN VTUNE B0 B1 B2 B3 IBIAS$", netlist, re.MULTILINE)
    # the inductor's substrate pin on VSS (design review R4)
    assert re.search(r"^XL1 OUTP OUTN VSS inductor2 ", netlist, re.MULTILINE)
    # the bank drawn unit by unit, never merged
    side = f"{design['bank']['unit_side']:g}u"
    assert "XCP3_0_L OUTP X3_0_L cap_cmim w=5.3u l=5.3u m=1" in netlist
    assert "XCN3_0_R OUTP Y3_0_R cap_cmim w=5.3u l=5.3u m=1" in netlist
    assert f"XCP2_1_R OUTN X2_1_R cap_cmim w={side} l={side} m=1" in netlist
    assert "XMS0_1_R X0_1_R B0 Y0_1_R VSS sg13_lv_nmos w=3u l=0.13u ng=2 m=1" in netlist
    assert "XMIP3_R NB3_R B3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1" in netlist
    bank = [line for line in netlist.splitlines() if re.match(r"^X\S+_[LR] ", line)]
    assert len(bank) == 2 * (10 * 9 + 8)
    assert all(re.search(r" m=1( |$)", line) for line in bank)
    # the varactor: gate coupled from the tank, drain, source and well on VTUNE, so that the gate's swing below
    # VSS does not add the supply across its oxide
    assert re.search(r"^XMV1 VTUNE GVP VTUNE VTUNE sg13_lv_pmos .* rfmode=1$", netlist, re.MULTILINE)
    assert re.search(rf"^XMT TAIL IBIAS VDD VDD sg13_lv_pmos .* m={design['tail']['units']}$", netlist, re.MULTILINE)
    # the gates' bias divider, its cap, and VTUNE's decoupling
    assert re.search(r"^XRV1 GVP VG VSS rhigh w=0.5u l=20u m=1 b=0$", netlist, re.MULTILINE)
    assert re.search(r"^XRG1 VDD VG VSS rhigh w=2u l=32.35u m=1 b=0$", netlist, re.MULTILINE)
    assert re.search(r"^XRG2 VG VSS VSS rhigh w=2u l=4.41u m=1 b=0$", netlist, re.MULTILINE)
    assert re.search(r"^XCG VG VSS cap_cmim w=10u l=10u m=1$", netlist, re.MULTILINE)
    assert re.search(r"^XCT VTUNE VSS cap_cmim w=26u l=26u m=1$", netlist, re.MULTILINE)
    # no ideal element
    assert not re.search(r"^[RCLVIEGFH]\w* ", netlist, re.MULTILINE | re.IGNORECASE)


def _half_of(line, half):
    """A bankhalf netlist line as the VCO's sheet writes it for one half."""
    words = line.split()
    nets = [f"{word}_{half}" if re.fullmatch(r"[XY]\d_\d+|NB\d", word) else vco.HALVES[half].get(word, word)
            for word in words[1:]]
    return " ".join([f"{words[0]}_{half}"] + nets)


def test_bank_is_the_two_drawn_halves(netlist):
    from opaltank.prims import bankhalf

    drawn = [line for line in bankhalf.schematic("bankhalf").splitlines() if line.startswith("X")]
    for half in ("L", "R"):
        sheet = sorted(line.replace(" m=1", "") for line in netlist.splitlines()
                       if re.match(rf"^X\S+_{half} ", line))
        assert sheet == sorted(_half_of(line, half) for line in drawn)
    # each half's own inverters, switch nodes and dividers, the bits and supplies shared
    assert "XMIN0_L NB0_L B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1" in netlist
    switches = {line.split()[0] for line in netlist.splitlines() if line.startswith("XMS0_")}
    assert switches == {"XMS0_0_L", "XMS0_1_L", "XMS0_0_R", "XMS0_1_R"}
    assert len([line for line in netlist.splitlines() if line.startswith("XCP")]) == 20


def test_bank_follows_the_designs_own_sizes():
    design = vco.load(ROOT / "design" / "vco.toml", ["bank.bias_top_length=24", "bank.unit_side=6",
                                                     "bank.quarter_side=3"])
    lines = "\n".join(vco.schematic(design).lines)
    assert "name=RTY1_1_R w=0.5u l=24u" in lines
    assert "name=CP3_2_L model=cap_cmim w=6u l=6u" in lines
    assert "name=CP0_0_L model=cap_cmim w=3u l=3u" in lines
    assert "name=CP1_0_L model=cap_cmim w=3.845u l=3.845u" in lines


def test_a_bank_the_halves_cannot_draw_fails():
    # 12.01 um in 2 fingers halves into one finger, which the switch cell does not take
    design = vco.load(ROOT / "design" / "vco.toml", ["bank.switch_fingers=2", "bank.switch_width=12.01"])
    with pytest.raises(vco.DesignError, match="fingers must be even"):
        vco.schematic(design)


def test_bank_schematic_is_the_layout_generators_netlist(tmp_path):
    from opaltank.prims import bank4

    vco.sheet_of(bank4.schematic("bank4")).write(tmp_path / "bank4.sch")
    netlist = vco.xschem_netlist(tmp_path / "bank4.sch", tmp_path / "bank4.spice").read_text()
    assert netlist == (ROOT / "cells" / "bank4.spice").read_text()
    drawn = sorted(line for line in bank4.schematic("bank4").splitlines() if line.startswith("X"))
    sheet = sorted(line.replace(" m=1", "") for line in netlist.splitlines() if line.startswith("X"))
    assert sheet == drawn
    assert ".subckt bank4 OUTP OUTN B0 B1 B2 B3 VDD VSS" in netlist


@pytest.mark.parametrize("text, message", [("", "begin with .subckt"),
                                           (".subckt x A B\nXR1 A B VSS rppd w=1u l=1u\n.ends\n", "no kit device")])
def test_sheet_of_refuses_what_it_cannot_draw(text, message):
    with pytest.raises(vco.DesignError, match=message):
        vco.sheet_of(text)


# the tile's leads

def _design_with(tmp_path, leads):
    text = (ROOT / "design" / "vco.toml").read_text()
    start = text.index("[leads]")
    path = tmp_path / "vco.toml"
    path.write_text(text[:start] + leads)
    return path


@pytest.mark.parametrize("leads, message", [
    ("", r"no \[leads\]"),
    ("[leads]\nmetal = \"TopMetal1\"\nwidth = 20.0\nspacing = 10.0\n", r"\[leads\] has no length"),
    ("[leads]\nmetal = 5\nwidth = 20.0\nspacing = 10.0\nlength = 61.0\n", "lead metal must be one of"),
    ("[leads]\nmetal = \"Metal5\"\nwidth = 20.0\nspacing = 10.0\nlength = 61.0\n", "lead metal must be one of"),
    ("[leads]\nmetal = [\"TopMetal1\"]\nwidth = 20.0\nspacing = 10.0\nlength = 61.0\n", "lead metal must be one of"),
    ("[leads]\nmetal = \"TopMetal1\"\nwidth = \"wide\"\nspacing = 10.0\nlength = 61.0\n", "not a number"),
    ("[leads]\nmetal = \"TopMetal1\"\nwidth = 20.0\nspacing = 10.0\nlength = 0.0\n", "must be positive"),
    ("[leads]\nmetal = \"TopMetal1\"\nwidth = 20.0\nspacing = 10.0\nlength = 19.9\n", "at least the width"),
    ("[leads]\nmetal = \"TopMetal1\"\nwidth = 31.0\nspacing = 10.0\nlength = 61.0\n", "Slt.c"),
    ("[leads]\nmetal = \"TopMetal1\"\nwidth = 20.0\nspacing = 10.0\nlength = 61.0\nturns = 2\n", "unknown keys"),
])
def test_missing_or_garbled_leads_fail(tmp_path, leads, message):
    with pytest.raises(vco.DesignError, match=message):
        vco.load(_design_with(tmp_path, leads))


@pytest.mark.parametrize("leads", ["", "[leads]\nmetal = \"TopMetal1\"\nwidth = -20.0\nspacing = 10.0\nlength = 61.0\n",
                                   "[leads\nmetal = \"TopMetal1\"\n"])
def test_vco_command_refuses_bad_leads_in_one_line(tmp_path, leads):
    design = _design_with(tmp_path, leads)
    out = tmp_path / "out"
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))
    done = subprocess.run([sys.executable, "-m", "opaltank.vco", "--design", str(design), "--out", str(out),
                           "--model", str(out / "inductor2.lib")], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 1
    assert "Traceback" not in done.stderr
    lines = (done.stdout + done.stderr).splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: "), lines
    assert not (out / "inductor2.lib").exists()


def test_build_writes_the_model_with_the_leads(netlist, tmp_path_factory):
    from opaltank.models import inductor

    design = vco.load(ROOT / "design" / "vco.toml")
    folder = tmp_path_factory.mktemp("model")
    vco.build(design, folder)
    coil, leads = design["inductor"], design["leads"]
    geometry = inductor.Geometry(int(coil["turns"]), coil["width"], coil["spacing"], coil["diameter"])
    tile = inductor.TileLeads(leads["metal"], leads["width"], leads["spacing"], leads["length"])
    text = (folder / "inductor2.lib").read_text()
    assert text == inductor.lib_text(geometry, str(folder / "inductor2.lib"), tile)
    assert re.search(r"^RtileA LA la1 ", text, re.MULTILINE) and re.search(r"^RleadA pa a1 ", text, re.MULTILINE)
