from pathlib import Path

import pytest

from opaltank import measure, spice, vco
from opaltank.models import inductor

CASE = Path("tests/cases/vco_op_check.sp")


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vco")
    netlist = vco.build(vco.load(), folder)
    return [folder / "inductor2.lib", netlist]


@pytest.fixture(scope="module")
def operating_point(netlists):
    figures, _ = spice.run(CASE.read_text(), netlists, params={"tm2_rsheet_ohm": 0.011},
                           expect=["gm_n", "gds_n", "gm_p", "gds_p", "idd_op"])
    return {name: values[0] for name, values in figures.items()}


def varactor_branch_conductance(frequency, tmp_path):
    """Real part of the admittance of one side's varactor branch, from its tank net, at tt and VTUNE 0.6 V, its gate
    biased from the divider's share of 1.2 V."""
    varactor = vco.load()["varactor"]
    share = varactor["divider_bottom_length"] / (varactor["divider_top_length"] + varactor["divider_bottom_length"])
    side = f"{varactor['coupling_side']:g}u"
    rf = " rfmode=1" if varactor["rfmode"] else ""
    deck = "\n".join([
        "varactor branch alone",
        "XC tank gv cap_cmim w={0} l={0} m=1".format(side),
        f"XM vtune gv vtune vtune sg13_lv_pmos w={varactor['width']:g}u l={varactor['length']:g}u "
        f"ng={int(varactor['fingers'])} m=1{rf}",
        f"XR gv vg 0 rhigh w={varactor['bias_width']:g}u l={varactor['bias_length']:g}u m=1 b=0",
        f"Vg vg 0 {1.2 * share:.6g}",
        "Vtune vtune 0 0.6",
        "Vtank tank 0 dc 0 ac 1",
        ".control",
        f"ac lin 1 {frequency:.6g} {frequency:.6g}",
        "let g = real(-i(vtank))",
        "echo \"g_branch = $&g\"",
        ".endc",
        ".end",
    ])
    figures, _ = spice.run(deck, folder=tmp_path, expect=["g_branch"])
    return figures["g_branch"][0]


def test_op_margin_against_hand_number(netlists, operating_point, tmp_path):
    figures, _ = spice.run(Path("benches/op.sp").read_text(), netlists, params={"tm2_rsheet_ohm": 0.011},
                           expect=["gm_rp", "f0_ghz"])
    bench, f0 = figures["gm_rp"][0], figures["f0_ghz"][0] * 1e9
    point = operating_point
    coil = vco.load()["inductor"]
    geometry = inductor.Geometry(int(coil["turns"]), coil["width"], coil["spacing"], coil["diameter"])
    coil_conductance = 2 / inductor.parallel_resistance(geometry, frequency=f0)
    varactor_conductance = varactor_branch_conductance(f0, tmp_path)
    active = point["gm_n"] + point["gm_p"] - point["gds_n"] - point["gds_p"]

    # the hand number holds the coil's and the varactor's loss at the bench's own frequency; the bench's tank
    # also loses in the bank's off switches and their dividers, so it reads at most the hand number
    hand = active / (coil_conductance + varactor_conductance)
    assert 0.8 * hand < bench <= 1.01 * hand

    # without the varactor's loss the hand number misses by far more than the bank's share
    assert bench < 0.6 * active * inductor.parallel_resistance(geometry, frequency=f0) / 2


def test_op_current_is_tail_and_reference(operating_point):
    design = vco.load()
    ratio = design["tail"]["units"] / design["tail"]["reference_units"]
    assert 0 < operating_point["idd_op"] < 1.2 * 100e-6 * (ratio + 1)


SUPPLY_CASE = Path("tests/cases/vco_supply_check.sp")
RHIGH_OHM_SQ = 1360


def test_running_current_against_the_operating_point(netlists, tmp_path):
    # design review R7: the core current is minus the mean of i(VDD) at the corner's own VDD, the reference
    # counted once (it is drawn from VDD through the mirror's diode). The running core's mean current is
    # compared with the .op current of the same circuit, and both with the mirror's bound.
    figures, _ = spice.run(SUPPLY_CASE.read_text(), netlists, params={"tm2_rsheet_ohm": 0.011}, folder=tmp_path,
                           expect=["idd_op"])
    time, waves = measure.read_wrdata(tmp_path / "supply_check.txt", ["vd", "idd"])
    running = measure.mean_over(time, waves["idd"], 30e-9, 40e-9)
    assert measure.swing(time, waves["vd"], 30e-9, 40e-9) > 0.6
    idd_op = figures["idd_op"][0]
    design = vco.load()
    mirror = 100e-6 * (design["tail"]["units"] / design["tail"]["reference_units"] + 1)
    # at code 0 every switch node's divider and the varactors' gate divider draw from VDD as well; a hand
    # calculation from the kit's 1360 ohm/sq of rhigh
    bank, varactor = design["bank"], design["varactor"]
    node = RHIGH_OHM_SQ * (bank["bias_top_length"] + bank["bias_bottom_length"]) / bank["bias_width"]
    gate = RHIGH_OHM_SQ * (varactor["divider_top_length"] + varactor["divider_bottom_length"]) / varactor["divider_width"]
    dividers = 1.2 * (2 * (2 ** int(bank["bits"]) - 1) / node + 1 / gate)
    assert 0 < running < 1.05 * mirror + dividers
    assert 0.75 * idd_op < running < 1.25 * idd_op
