import csv
from pathlib import Path

import pytest

from opaltank import bank

FF = 1e-15
TABLE1 = Path(__file__).resolve().parent / "cases" / "paper_table1.csv"

# one 5.2 um cmim unit: 1.5 fF/um2 x 5.2^2 + 0.04 fF/um x 4 x 5.2 = 40.56 + 0.832 = 41.392 fF,
# and an on bit is a unit on each side in series, 20.696 fF a unit
UNIT = 41.392 * FF
ON_UNIT = 20.696 * FF


def table1_words():
    with TABLE1.open() as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    return [row["word"] for row in rows]


def two_switches(first, second):
    return [bank.switched("a", "SA", first), bank.switched("b", "SB", second)]


def test_table1_fixture_reads():
    words = table1_words()
    assert len(words) == 20 == len(set(words))
    assert all(len(word) == 5 and set(word) <= {"0", "1"} for word in words)


def test_paper_bank_gives_table1_in_order():
    paper = bank.paper_bank(12 * FF, 18 * FF, 27 * FF, 40 * FF, 20 * FF)
    assert bank.switches(paper) == ["S1", "S2", "S3", "S4", "S5"]
    assert len(bank.words(paper)) == 32
    found = bank.states(paper)
    assert [state.word for state in found] == table1_words()
    assert sum(1 + len(state.aliases) for state in found) == 32


def test_paper_bank_without_s1_is_off():
    found = {state.word: state for state in bank.states(bank.paper_bank(12 * FF, 18 * FF, 27 * FF, 40 * FF, 20 * FF))}
    assert set(found["00000"].aliases) == {"01000", "00100", "01100"}
    assert found["00000"].capacitance == 0


def test_paper_bank_one_state_by_hand():
    # S1 and S3 on: C3 and C4 shorted, C5 alone; S4 on adds its 40 fF
    found = {state.word: state.capacitance for state in bank.states(bank.paper_bank(12 * FF, 18 * FF, 27 * FF,
                                                                                    40 * FF, 20 * FF))}
    assert found["10110"] / FF == pytest.approx(67, rel=1e-9)
    assert found["10100"] / FF == pytest.approx(27, rel=1e-9)
    assert found["11000"] / FF == pytest.approx(12, rel=1e-9)
    assert found["10000"] / FF == pytest.approx(1 / (1 / 12 + 1 / 18 + 1 / 27), rel=1e-9)
    assert found["11111"] / FF == pytest.approx(117, rel=1e-9)


def test_equal_bank1_capacitors_collapse():
    # C3 = C4 = C5 = 30 fF: off 0, series 10, C3 alone 30, C5 alone 30, parallel 90, so bank 1 has 4 values;
    # bank 2 adds 0, 7, 14 or 21 fF, and no sum of the two repeats, 4 x 4 = 16
    found = bank.states(bank.paper_bank(30 * FF, 30 * FF, 30 * FF, 14 * FF, 7 * FF))
    assert len(found) == 16
    assert not [state.word for state in found if state.word.startswith("101")]
    assert {state.word: state for state in found}["11000"].aliases == ("10100",)


def test_binary_default_by_hand():
    # the design's 5.3 um unit: 1.5 fF/um2 x 5.3^2 + 0.04 fF/um x 4 x 5.3 = 42.135 + 0.848 = 42.983 fF, so
    # 21.4915 fF a unit on
    found = bank.states()
    assert [state.word for state in found] == [format(count, "04b") for count in range(16)]
    assert [state.capacitance / FF for state in found] == pytest.approx([count * 21.4915 for count in range(16)],
                                                                        rel=1e-9)
    assert all(low < high for low, high in zip([s.capacitance for s in found], [s.capacitance for s in found][1:]))
    assert bank.switches(bank.design_bank()) == ["B3", "B2", "B1", "B0"]


def test_binary_off_capacitance():
    # an off bit k adds 2^k x 6 fF: all off is 15 x 6 = 90 fF, all on the 15 on units
    found = bank.states(bank.binary(UNIT, off=6 * FF))
    assert len(found) == 16
    assert found[0].capacitance / FF == pytest.approx(90, rel=1e-9)
    assert found[5].capacitance / FF == pytest.approx(5 * 20.696 + 10 * 6, rel=1e-9)
    assert found[-1].capacitance / FF == pytest.approx(15 * 20.696, rel=1e-9)
    totals = [state.capacitance for state in found]
    assert totals == sorted(totals)


def test_binary_off_just_under_on():
    assert len(bank.states(bank.binary(UNIT, off=ON_UNIT * 0.999))) == 16
    with pytest.raises(bank.BankError):
        bank.binary(UNIT, off=ON_UNIT * 1.001)


@pytest.mark.parametrize("build", [
    lambda: bank.states([]),
    lambda: bank.states([bank.switched("a", "SA", 10 * FF), None]),
    lambda: bank.Branch("bank1", ("S1", "S2"), {"C3": 10 * FF},
                        {"00": bank.OPEN, "10": bank.series("C3"), "11": bank.series("C3")}),
    lambda: bank.Branch("bank1", ("S1",), {"C3": 10 * FF}, {"0": bank.OPEN, "1": bank.series("C4")}),
    lambda: bank.Branch("bank1", ("S1",), {"C3": 10 * FF}, {"0": bank.OPEN, "1": bank.series("C3", shorted=("C3",))}),
    lambda: bank.Branch("bank1", ("S1",), {"C3": 10 * FF}, {"0": bank.OPEN, "1": bank.series("C3"), "2": bank.OPEN}),
    lambda: bank.states([bank.switched("a", "SA", 10 * FF), bank.switched("b", "SA", 10 * FF)]),
    lambda: bank.paper_bank(12 * FF, None, 27 * FF, 40 * FF, 20 * FF),
    lambda: bank.paper_bank(12 * FF, 0.0, 27 * FF, 40 * FF, 20 * FF),
    lambda: bank.paper_bank(12 * FF, -18 * FF, 27 * FF, 40 * FF, 20 * FF),
    lambda: bank.paper_bank(12 * FF, "18f", 27 * FF, 40 * FF, 20 * FF),
    lambda: bank.paper_bank(12 * FF, 18 * FF, 27 * FF, 40 * FF, 20 * FF, off=-1 * FF),
    lambda: bank.binary(0.0),
    lambda: bank.binary(UNIT, bits=0),
    lambda: bank.states(two_switches(10 * FF, 20 * FF), tolerance=-1e-6),
    lambda: bank.states(two_switches(10 * FF, 20 * FF), tolerance=1.0),
    lambda: bank.states(two_switches(10 * FF, 20 * FF), tolerance=float("nan")),
], ids=["empty bank", "missing branch", "missing word", "unknown capacitor", "whole string shorted", "stray word",
        "repeated switch", "missing value", "zero value", "negative value", "garbled value", "negative off",
        "zero unit", "no bits", "negative tolerance", "tolerance of one", "tolerance nan"])
def test_bad_bank_is_refused(build):
    with pytest.raises(bank.BankError) as error:
        build()
    assert isinstance(error.value, ValueError)
    assert str(error.value)


@pytest.mark.parametrize("share, count", [(0.99, 3), (1.01, 4)], ids=["just inside", "just outside"])
@pytest.mark.parametrize("order", ["lower first", "higher first"])
def test_merge_tolerance_edge(share, count, order):
    low, high = 100 * FF, 100 * FF * (1 + share * bank.MERGE_TOLERANCE)
    first, second = (high, low) if order == "lower first" else (low, high)
    # words 01 (SB on) then 10 (SA on): the earlier word keeps its own total
    found = bank.states(two_switches(first, second))
    assert len(found) == count
    assert found[1].word == "01" and found[1].capacitance == second
    if count == 3:
        assert found[1].aliases == ("10",)


@pytest.mark.parametrize("first, second", [(1.0, 1.105), (1.105, 1.0)])
def test_merge_tolerance_is_a_share_of_the_greater(first, second):
    # 0.105 apart is within 10 % of 1.105 but not of 1.0, so the greater total sets the window
    assert len(bank.states(two_switches(first * FF, second * FF), tolerance=0.1)) == 3
    assert len(bank.states(two_switches(first * FF, second * FF), tolerance=0.09)) == 4


def test_frequencies_by_hand():
    # 1.536 nH with 0.6 + 0.4 pF: 1 / (2 pi sqrt(1.536e-21)) = 4.061 GHz; with 0.4 pF alone 6.421 GHz
    found = bank.states([bank.switched("a", "SA", 0.6e-12)])
    assert bank.frequencies(found, 1.536e-9, fixed=0.4e-12) == pytest.approx([6.421e9, 4.061e9], rel=1e-3)


def test_frequencies_refuse_bad_input():
    found = bank.states()
    with pytest.raises(bank.BankError):
        bank.frequencies(found, 1.536e-9)
    with pytest.raises(bank.BankError):
        bank.frequencies(found, 0.0, fixed=0.4e-12)
    with pytest.raises(bank.BankError):
        bank.frequencies(found, 1.536e-9, fixed=-0.4e-12)
