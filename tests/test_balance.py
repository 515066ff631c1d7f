import shutil
import subprocess
from pathlib import Path

import pytest

from opaltank import build, check, netlists

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "balance"
DESIGN_CELLS = ["tankpair_w4375_f24_l130_s5300", "swcell_s5300_w12000_f4_l130"]

# one 5.2 um cap_cmim, hand calculation: 1.5 fF/um2 x 27.04 um2 + 40 aF/um x 20.8 um
UNIT_FF = 40.56 + 0.832


def finding(report, name):
    found = [f for f in report.findings if f.check == name]
    assert len(found) == 1, report.lines()
    return found[0]


# drawn 2 % apart on the totals with equal MIMs, which puts their wiring 3.39 % apart
@pytest.mark.parametrize("case, wiring, totals", [
    ("tank_outp_inside", "3.3882 %", "1.9998 %"),
    ("tank_outp_past", "3.4047 %", "2.0096 %"),
    ("tank_outn_inside", "3.3882 %", "1.9998 %"),
    ("tank_outn_past", "3.4047 %", "2.0096 %"),
])
def test_totals_within_two_percent_do_not_hide_the_wiring(case, wiring, totals):
    result = finding(check.balance(CASES / f"{case}.spice"), "balance")
    assert result.status == check.FAIL, result.text
    verdict, devices = result.text.split("; with devices ")
    assert f"apart by {wiring} of their mean" in verdict
    assert devices.endswith(f"apart by {totals} of their mean")


@pytest.mark.parametrize("case, status, apart, totals", [
    ("tank_wiring_outp_inside", check.PASS, "1.9998 %", "1.0991 %"),
    ("tank_wiring_outp_past", check.FAIL, "2.0096 %", "1.1045 %"),
    ("tank_wiring_outn_inside", check.PASS, "1.9998 %", "1.0991 %"),
    ("tank_wiring_outn_past", check.FAIL, "2.0096 %", "1.1045 %"),
])
@pytest.mark.parametrize("nets", [("OUTP", "OUTN"), ("OUTN", "OUTP")])
def test_two_percent_of_the_wiring_in_either_order(case, status, apart, totals, nets):
    result = finding(check.balance(CASES / f"{case}.spice", nets), "balance")
    assert result.status == status, result.text
    verdict, devices = result.text.split("; with devices ")
    assert verdict.startswith(f"wiring {nets[0]} ")
    assert f"apart by {apart} of their mean" in verdict
    assert devices.endswith(f"apart by {totals} of their mean")


def test_wiring_heavier_by_22_percent_fails_though_the_totals_pass():
    path = CASES / "tank_outp_wiring_22_percent.spice"
    totals, _ = check.tank_capacitance(check.top_circuit(check.read_netlist(path), path), check.TANK_NETS)
    outp, outn = totals["OUTP"], totals["OUTN"]
    assert outp.wiring_ff == pytest.approx(1.22 * outn.wiring_ff, rel=1e-6)
    assert outp.mim_ff == outn.mim_ff == pytest.approx(UNIT_FF, rel=1e-9)
    assert check.spread(outp.total_ff, outn.total_ff) < check.BALANCE_TOLERANCE

    result = finding(check.balance(path), "balance")
    assert result.status == check.FAIL
    # hand calculation: 0.248829 fF over a 1.255455 fF mean, and over 42.647455 fF with the MIMs
    assert "wiring OUTP 1.380 fF, OUTN 1.131 fF, apart by 19.8198 % of their mean, more than 2 %" in result.text
    assert "1 MIM device), apart by 0.5835 % of their mean" in result.text


@pytest.mark.parametrize("case", ["tank_outp_past", "tank_outn_inside"])
def test_nets_given_in_either_order_judge_alike(case):
    forward = finding(check.balance(CASES / f"{case}.spice", ("OUTP", "OUTN")), "balance")
    backward = finding(check.balance(CASES / f"{case}.spice", ("OUTN", "OUTP")), "balance")
    assert forward.status == backward.status


def test_totals_agree_with_the_hand_sum():
    # OUTP: a MIM unit, the 15 fF coupling to OUTN, 40.628 fF to VSS and 5 fF to S; the transistors not at all
    result = finding(check.balance(CASES / "tank_outp_inside.spice"), "balance")
    hand = UNIT_FF + 15 + 40.628 + 5
    assert f"OUTP {hand:.3f} fF (60.628 fF in capacitors + {UNIT_FF:.3f} fF in 1 MIM device; 2 other devices" \
        in result.text


def test_mim_unit_matches_the_kit_formula_by_hand():
    element = check.parse_element(1, "X4 OUTP x cap_cmim l=5.2u w=5.2u")
    assert check.mim_capacitance_ff(element) == pytest.approx(UNIT_FF, rel=1e-9)
    wide = check.parse_element(1, "X4 OUTP x cap_cmim l=5.2u w=10.4u m=2")
    assert check.mim_capacitance_ff(wide) * check.multiplier(wide) == pytest.approx(
        2 * (1.5 * 54.08 + 0.04 * 31.2), rel=1e-9)


@pytest.mark.parametrize("text, value", [("0.41914f", 4.1914e-16), ("4.1914e-16", 4.1914e-16), ("5.2u", 5.2e-6),
                                         ("1meg", 1e6), ("2m", 2e-3), ("15fF", 1.5e-14), ("0", 0.0)])
def test_spice_values(text, value):
    assert check.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("case, words", [
    ("tank_merged_resistor", "OUTP and OUTN are merged through R0"),
    ("tank_merged_source", "OUTP and OUTN are merged through V0"),
    ("tank_merged_node", "OUTP and OUTN are merged as one node (OUTN|OUTP)"),
    ("tank_merged_port", "OUTN is a port that no element touches"),
])
def test_merged_nets_fail(case, words):
    result = finding(check.balance(CASES / f"{case}.spice"), "balance")
    assert result.status == check.FAIL
    assert words in result.text


def test_missing_net_fails():
    result = finding(check.balance(CASES / "tank_missing.spice"), "balance")
    assert result.status == check.FAIL
    assert "no net OUTN in the netlist" in result.text


def test_net_without_capacitance_fails():
    result = finding(check.balance(CASES / "tank_bare.spice"), "balance")
    assert result.status == check.FAIL
    assert "OUTN has no capacitance" in result.text


def test_net_with_a_mim_but_no_wiring_fails():
    result = finding(check.balance(CASES / "tank_unwired.spice"), "balance")
    assert result.status == check.FAIL
    assert result.text == "OUTN has no capacitance in its wiring"


@pytest.mark.parametrize("case, words", [
    ("tank_garbled", "capacitor C3 has no value that can be read"),
    ("tank_truncated", "its .ends is missing"),
])
def test_garbled_netlist_fails(case, words, capsys):
    assert check.main(["--balance", str(CASES / f"{case}.spice")]) == 1
    out = capsys.readouterr().out
    assert "read FAIL" in out and words in out and "CHECK FAIL" in out


@pytest.mark.parametrize("content", [b"", b"* nothing but a comment\n", b"not a netlist at all\n" * 3,
                                     b"\x00\x06\x00\x02\x02\x58\x00\x1c", b"\xff\xfe\x80 C0 OUTP VSS 1f\n"])
def test_unreadable_netlist_fails(tmp_path, capsys, content):
    path = tmp_path / "tank.spice"
    path.write_bytes(content)
    assert check.main(["--balance", str(path)]) == 1
    assert f"{path} read FAIL" in capsys.readouterr().out


def test_hierarchical_netlist_fails(tmp_path):
    path = tmp_path / "tank.spice"
    path.write_text(".subckt half A VSS\nC0 A VSS 1f\n.ends\n"
                    ".subckt tank OUTP OUTN VSS\nX0 OUTP VSS half\nX1 OUTN VSS half\n.ends\n")
    result = finding(check.balance(path), "read")
    assert result.status == check.FAIL
    assert "calls half from the same file" in result.text


def test_missing_file_fails(tmp_path, capsys):
    assert check.main(["--balance", str(tmp_path / "absent.spice")]) == 1
    assert "no such file" in capsys.readouterr().out


def test_one_bad_netlist_fails_the_run(capsys):
    assert check.main(["--balance", str(CASES / "tank_wiring_outp_inside.spice"),
                       str(CASES / "tank_wiring_outn_past.spice")]) == 1
    assert "CHECK FAIL: 1 of 2 inputs failed: tank_wiring_outn_past" in capsys.readouterr().out


def test_one_unbalanced_wiring_fails_the_run(capsys):
    assert check.main(["--balance", str(CASES / "tank_wiring_outp_inside.spice"),
                       str(CASES / "tank_wiring_outn_past.spice")]) == 1
    assert "CHECK FAIL: 1 of 2 inputs failed: tank_wiring_outn_past" in capsys.readouterr().out


def test_same_net_twice_is_refused():
    with pytest.raises(SystemExit):
        check.main(["--balance", str(CASES / "tank_outp_inside.spice"), "--nets", "OUTP", "outp"])


def test_other_net_names(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text((CASES / "tank_wiring_outp_inside.spice").read_text().replace("OUTP", "TP").replace("OUTN", "TN"))
    assert check.main(["--balance", str(path), "--nets", "TP", "TN"]) == 0
    assert finding(check.balance(path), "balance").text == "no net OUTP or OUTN in the netlist"


def test_other_net_names_on_wiring(tmp_path):
    path = tmp_path / "pair.spice"
    text = (CASES / "tank_wiring_outp_inside.spice").read_text()
    path.write_text(text.replace("OUTP", "TP").replace("OUTN", "TN"))
    assert check.main(["--balance", str(path), "--nets", "TP", "TN"]) == 0
    assert finding(check.balance(path), "balance").text == "no net OUTP or OUTN in the netlist"


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so the layouts can't be extracted")
    root = tmp_path_factory.mktemp("balance")
    for folder in ("gds", "schematic", "signoff"):
        (root / folder).mkdir()
    for name in DESIGN_CELLS:
        layout, _, _ = build.layout_of(name)
        layout.write(str(root / "gds" / f"{name}.gds"))
        (root / "schematic" / f"{name}.spice").write_text(netlists.schematic(name))
    shutil.copy(ROOT / "signoff" / "prims.limits.toml", root / "signoff")
    (root / "signoff" / "extract.toml").write_text("\n".join([
        'include = "signoff/prims.limits.toml"',
        "[library]",
        f"cells = {DESIGN_CELLS!r}".replace("'", '"'),
        'layout = "gds/{cell}.gds"',
        'schematic = "schematic/{cell}.spice"',
        "",
    ]))
    done = subprocess.run(["signoff", "extract", "signoff/extract.toml", *DESIGN_CELLS], cwd=root,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    return root / "build" / "extracted"


@pytest.mark.parametrize("name", DESIGN_CELLS)
def test_design_cells_are_balanced(extracted, name):
    report = check.balance(extracted / f"{name}.spice")
    assert not report.failed, report.lines()


def test_switch_cell_tank_net_is_its_unit_by_hand(extracted):
    # OUTP of the switch cell is the MIM's top plate; its own wiring adds about 3 % to the unit, a 5.3 um cap_cmim
    # hand calculation: 1.5 fF/um2 x 28.09 um2 + 40 aF/um x 21.2 um
    unit_ff = 42.135 + 0.848
    circuit = check.top_circuit(check.read_netlist(extracted / f"{DESIGN_CELLS[1]}.spice"), "")
    totals, reason = check.tank_capacitance(circuit, check.TANK_NETS)
    assert totals, reason
    for net in totals.values():
        assert net.total_ff == pytest.approx(unit_ff, rel=0.1)
        assert net.mims == 1 and 0 < net.wiring_ff < 0.1 * unit_ff
