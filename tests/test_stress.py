import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from opaltank import spice, stress

ROOT = Path(__file__).resolve().parents[1]
DECK_LINE = "Xdut vdd 0 outp outn vtune b0 b1 b2 b3 ibias vco\n"


def limit(row):
    rows = tomllib.loads((ROOT / "signoff" / "vco.toml").read_text())["spec"]
    return next(r["max"] for r in rows if r["name"] == row)


def write_deck(folder, line=DECK_LINE):
    (folder / "run.sp").write_text("stress test deck\n" + line + ".end\n")
    return folder / "run.sp"


def write_raw(path, waves):
    """An ngspice binary raw file of the given vectors, time first."""
    names = list(waves)
    points = len(waves["time"])
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {points}", "Variables:"]
    header += [f"\t{i}\t{name}\t{'time' if name == 'time' else 'voltage'}" for i, name in enumerate(names)]
    header.append("Binary:")
    table = np.column_stack([waves[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + table.tobytes())
    return path


TWO = """.subckt vco VDD VSS OUTP OUTN VTUNE B0 B1 B2 B3 IBIAS
XM1 X B0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XM2 X B0 VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
"""


def two_devices(tmp_path):
    (tmp_path / "cells.spice").write_text(TWO)
    write_deck(tmp_path)
    return stress.devices(tmp_path / "cells.spice", tmp_path / "run.sp")


def waves_of(x, gate=0.0, vdd=1.2, points=200):
    time = np.linspace(0, 1e-9, points)
    return {"time": time, "v(vdd)": np.full(points, vdd), "v(b0)": np.full(points, gate), "v(xdut.x)": x}


# devices

def test_every_mos_of_the_schematic_with_its_nodes(tmp_path):
    shutil.copy(ROOT / "cells" / "vco.spice", tmp_path / "cells.spice")
    write_deck(tmp_path)
    found = stress.devices(tmp_path / "cells.spice", tmp_path / "run.sp")
    # core, tail and varactors 8; each half 10 switch cells of 3 and 4 inverters of 2
    assert len(found) == 8 + 2 * (10 * 3 + 4 * 2)
    by_name = {m.name: m for m in found}
    assert by_name["xdut.xmn1"] == stress.Mos("xdut.xmn1", "n", "outp", "outn", "0", "0")
    assert by_name["xdut.xmip0_r"] == stress.Mos("xdut.xmip0_r", "p", "xdut.nb0_r", "b0", "vdd", "vdd")
    assert by_name["xdut.xms0_1_l"] == stress.Mos("xdut.xms0_1_l", "n", "xdut.x0_1_l", "b0", "xdut.y0_1_l", "0")
    assert by_name["xdut.xmdy3_3_r"] == stress.Mos("xdut.xmdy3_3_r", "n", "xdut.y3_3_r", "b3", "0", "0")
    assert by_name["xdut.xmv1"] == stress.Mos("xdut.xmv1", "p", "vtune", "xdut.gvp", "vtune", "vtune")


def test_nested_subcircuits_take_their_callers_nodes(tmp_path):
    (tmp_path / "cells.spice").write_text("""
.subckt half A G S
XM1 A G S S sg13_lv_nmos w=1u l=0.13u
.ends
.subckt vco VDD VSS OUTP OUTN VTUNE B0 B1 B2 B3 IBIAS
X1 OUTP OUTN VSS half
X2 OUTN OUTP VSS half
.ends
""")
    write_deck(tmp_path)
    found = stress.devices(tmp_path / "cells.spice", tmp_path / "run.sp")
    assert [(m.name, m.drain, m.gate, m.source) for m in found] == [
        ("xdut.x1.xm1", "outp", "outn", "0"), ("xdut.x2.xm1", "outn", "outp", "0")]


def test_a_deck_without_the_instance_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(TWO)
    write_deck(tmp_path, "Xother a b vco\n")
    with pytest.raises(stress.StressError, match="no instance xdut"):
        stress.devices(tmp_path / "cells.spice", tmp_path / "run.sp")


def test_a_port_count_that_differs_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(TWO)
    write_deck(tmp_path, "Xdut vdd 0 outp vco\n")
    with pytest.raises(stress.StressError, match="gives 3 nodes"):
        stress.devices(tmp_path / "cells.spice", tmp_path / "run.sp")


def test_a_netlist_with_no_mos_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt vco VDD VSS OUTP OUTN VTUNE B0 B1 B2 B3 IBIAS\n"
                                          "R1 OUTP OUTN 1k\n.ends\n")
    write_deck(tmp_path)
    with pytest.raises(stress.StressError, match="no MOS"):
        stress.devices(tmp_path / "cells.spice", tmp_path / "run.sp")


def test_a_missing_or_garbled_netlist_fails(tmp_path):
    write_deck(tmp_path)
    with pytest.raises(stress.StressError, match="no such file"):
        stress.devices(tmp_path / "cells.spice", tmp_path / "run.sp")
    (tmp_path / "cells.spice").write_text(".subckt vco VDD VSS\nXM1 a b = c sg13_lv_nmos\n.ends\n")
    with pytest.raises(stress.StressError):
        stress.devices(tmp_path / "cells.spice", tmp_path / "run.sp")


# stresses

@pytest.mark.parametrize("peak", [1.64, 1.66])
def test_gate_to_drain_either_side_of_the_limit(tmp_path, peak):
    found = two_devices(tmp_path)
    time = np.linspace(0, 1e-9, 200)
    x = 0.6 + (peak - 0.6) * np.sin(2 * np.pi * 5e9 * time)
    oxide, _, _ = stress.stresses(found, waves_of(x))
    assert oxide.value == pytest.approx(peak, abs=2e-3)
    assert (oxide.value > limit("device_voltage")) == (peak > 1.65)
    assert oxide.between == "gate to drain"


@pytest.mark.parametrize("rise", [0.29, 0.31])
def test_pmos_drain_over_its_well_either_side_of_the_limit(tmp_path, rise):
    found = two_devices(tmp_path)
    time = np.linspace(0, 1e-9, 200)
    x = 0.9 + (0.3 + rise) * np.sin(2 * np.pi * 5e9 * time)
    _, junction, _ = stress.stresses(found, waves_of(x))
    assert junction.value == pytest.approx(rise, abs=2e-3)
    assert (junction.value > limit("junction_forward")) == (rise > 0.3)
    assert (junction.device, junction.between) == ("xdut.xm2", "drain to well")


@pytest.mark.parametrize("fall", [0.29, 0.31])
def test_nmos_drain_under_the_substrate_either_side_of_the_limit(tmp_path, fall):
    found = two_devices(tmp_path)
    x = np.full(200, 0.6)
    x[100] = -fall
    _, junction, _ = stress.stresses(found, waves_of(x))
    assert junction.value == pytest.approx(fall)
    assert (junction.device, junction.between) == ("xdut.xm1", "drain to substrate")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_larger_of_two_devices_in_either_order(tmp_path, order):
    (tmp_path / "cells.spice").write_text(""".subckt vco VDD VSS OUTP OUTN VTUNE B0 B1 B2 B3 IBIAS
XMA OUTP B0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMB OUTN B0 VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
""")
    write_deck(tmp_path)
    found = stress.devices(tmp_path / "cells.spice", tmp_path / "run.sp")
    time = np.linspace(0, 1e-9, 50)
    peaks = [1.2, 1.7]
    waves = {"time": time, "v(b0)": np.zeros(50), "v(outp)": np.full(50, peaks[order[0]]),
             "v(outn)": np.full(50, peaks[order[1]])}
    oxide, _, _ = stress.stresses(found, waves)
    assert oxide.value == pytest.approx(1.7)
    assert oxide.device == ("xdut.xma" if order[0] == 1 else "xdut.xmb")


@pytest.mark.parametrize("values", [(0.2, 0.5), (0.5, 0.2)])
def test_the_worst_state_in_either_order(values):
    results = [(stress.Worst(v, f"m{i}", "gate to drain"), f"state {i}") for i, v in enumerate(values)]
    assert stress.worst_of(results)[0].value == 0.5


def test_a_well_under_the_substrate_counts(tmp_path):
    (tmp_path / "cells.spice").write_text(""".subckt vco VDD VSS OUTP OUTN VTUNE B0 B1 B2 B3 IBIAS
XM1 VTUNE B0 VTUNE VTUNE sg13_lv_pmos w=1u l=0.13u
.ends
""")
    write_deck(tmp_path)
    found = stress.devices(tmp_path / "cells.spice", tmp_path / "run.sp")
    time = np.linspace(0, 1e-9, 50)
    waves = {"time": time, "v(b0)": np.zeros(50), "v(vtune)": np.full(50, -0.05)}
    _, junction, _ = stress.stresses(found, waves)
    assert junction.value == pytest.approx(0.05)
    assert junction.between == "substrate to well"


def test_a_missing_node_fails(tmp_path):
    found = two_devices(tmp_path)
    waves = waves_of(np.full(200, 0.6))
    del waves["v(xdut.x)"]
    with pytest.raises(stress.StressError, match="no voltage of node xdut.x"):
        stress.stresses(found, waves)


# raw files

def test_raw_file_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = write_raw(tmp_path / "a.raw", {"time": time, "v(outp)": np.sin(time * 1e9)})
    waves = stress.read_raw(path)
    assert np.array_equal(waves["v(outp)"], np.sin(time * 1e9))


def test_a_cut_raw_file_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = write_raw(tmp_path / "a.raw", {"time": time, "v(outp)": time})
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(stress.StressError, match="cut short"):
        stress.read_raw(path)


def test_a_missing_or_garbled_raw_file_fails(tmp_path):
    with pytest.raises(stress.StressError, match="no raw file"):
        stress.read_raw(tmp_path / "none.raw")
    (tmp_path / "junk.raw").write_text("this is not a raw file\n")
    with pytest.raises(stress.StressError, match="no ngspice raw file"):
        stress.read_raw(tmp_path / "junk.raw")


def test_nan_in_a_raw_file_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    value = np.zeros(11)
    value[3] = np.nan
    path = write_raw(tmp_path / "a.raw", {"time": time, "v(outp)": value})
    with pytest.raises(stress.StressError, match="nan"):
        stress.read_raw(path)


# against ngspice's own measure

def test_figures_agree_with_ngspice_measures(tmp_path):
    cells = """.subckt vco VDD VSS OUTP OUTN VTUNE B0 B1 B2 B3 IBIAS
XM1 OUTP B0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XM2 OUTP B0 VDD VDD sg13_lv_pmos w=1u l=0.13u
R1 OUTP VSS 100k
.ends
"""
    deck = "stress cross-check\n" + cells + """Xdut vdd 0 outp outn vtune b0 b1 b2 b3 ibias vco
Vdd vdd 0 1.2
Vb b0 0 0.3
Vx outp 0 sin(0.7 0.9 1g)
.control
set noaskquit
tran 5p 4n 2n 5p
write stress0.raw
let gate_drain_v = abs(v(outp) - v(b0))
let drain_well_v = v(outp) - v(vdd)
let drain_substrate_v = -v(outp)
meas tran gate_drain max gate_drain_v
meas tran drain_well max drain_well_v
meas tran drain_substrate max drain_substrate_v
echo "gate_drain = $&gate_drain"
echo "drain_well = $&drain_well"
echo "drain_substrate = $&drain_substrate"
.endc
.end
"""
    figures, log = spice.run(deck, folder=tmp_path, expect=("gate_drain", "drain_well", "drain_substrate"))
    (tmp_path / "cells.spice").write_text(cells)
    found = stress.devices(tmp_path / "cells.spice", tmp_path / "run.sp")
    oxide, junction, _ = stress.stresses(found, stress.read_raw(tmp_path / "stress0.raw"))
    assert oxide.value == pytest.approx(figures["gate_drain"][0], abs=1e-5)
    assert junction.value == pytest.approx(max(figures["drain_well"][0], figures["drain_substrate"][0]), abs=1e-5)
    assert oxide.value == pytest.approx(1.3, abs=0.01)


def test_the_command_fails_on_an_empty_folder(tmp_path):
    done = subprocess.run(["python3", "-m", "opaltank.stress", str(tmp_path)], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 1
    assert done.stdout.strip().startswith("error: stress:")
