from pathlib import Path

import pytest

from opaltank import budget

ROOT = Path(__file__).resolve().parent.parent


def test_the_committed_budget_holds():
    problems, total = budget.check((ROOT / "doc" / "budget.rst").read_text(), ROOT)
    assert problems == []
    assert 0 < total <= budget.CI_LIMIT_MIN


def document(rows, parts=("setup,2",), slowdown="2", cores="1"):
    lines = [f"Slowdown of the CI machine: {slowdown}", f"Cores of the CI machine: {cores}", "",
             ".. csv-table:: Planned runs",
             "   :header: config,bench,ns,runs,s_per_ns,fixed_s", ""]
    lines += [f"   {row}" for row in rows]
    lines += ["", ".. csv-table:: Fixed parts", "   :header: part,minutes", ""]
    lines += [f"   {part}" for part in parts]
    return "\n".join(lines) + "\n"


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "long.sp").write_text("long\n.control\ntran 2p 600n 0 5p\n.endc\n")
    (tmp_path / "benches" / "op.sp").write_text("op\n.control\nop\n.endc\n")
    (tmp_path / "signoff" / "x.toml").write_text(
        '[[bench]]\nname = "long"\ndeck = "benches/long.sp"\nminutes = 10\n'
        '[[bench]]\nname = "op"\ndeck = "benches/op.sp"\nminutes = 5\n')
    return tmp_path


def test_a_run_just_under_ten_minutes_holds(project):
    # 2 * (0 + 600 ns * 0.4999 s/ns) = 599.9 s
    problems, total = budget.check(document(["x,long,600,1,0.4999,0", "x,op,0,1,0,1"]), project)
    assert problems == []
    # the runs, and the 2 minutes of set-up at the slowdown of 2
    assert total == pytest.approx(599.88 / 60 + 2 / 60 + 4, rel=1e-6)


def test_a_run_just_past_ten_minutes_fails(project):
    # 2 * (1 + 600 ns * 0.4999 s/ns) = 601.9 s
    problems, _ = budget.check(document(["x,long,600,1,0.4999,1", "x,op,0,1,0,1"]), project)
    assert any("x.long plans 10.03 min a run" in p for p in problems)


def test_ci_just_past_sixty_minutes_fails(project):
    # 7 runs of 8.0 min and 2.05 fixed minutes at the slowdown of 2 are 60.1 min, each run under its time-out
    rows = ["x,long,600,7,0.4,0", "x,op,0,1,0,0"]
    problems, total = budget.check(document(rows, parts=("setup,2.05",)), project)
    assert total == pytest.approx(60.1)
    assert problems == ["CI plans 60.1 min, over 60"]
    problems, total = budget.check(document(rows, parts=("setup,1.95",)), project)
    assert total == pytest.approx(59.9)
    assert problems == []


def test_runs_are_shared_over_the_cores(project):
    # 14 runs of 8.0 min over 2 cores and 4.1 minutes of fixed parts are 60.1 min
    rows = ["x,long,600,14,0.4,0", "x,op,0,1,0,0"]
    problems, total = budget.check(document(rows, parts=("setup,2.05",), cores="2"), project)
    assert total == pytest.approx(60.1)
    assert problems == ["CI plans 60.1 min, over 60"]
    problems, total = budget.check(document(rows, parts=("setup,1.95",), cores="2"), project)
    assert total == pytest.approx(59.9)
    assert problems == []


def test_fixed_parts_are_not_shared(project):
    _, one = budget.check(document(["x,long,600,1,0.1,0", "x,op,0,1,0,0"], parts=("setup,10",)), project)
    _, two = budget.check(document(["x,long,600,1,0.1,0", "x,op,0,1,0,0"], parts=("setup,10",), cores="2"),
                          project)
    assert one - two == pytest.approx(1.0)


def test_a_run_past_its_own_time_out_fails(project):
    # the op bench allows 5 min; 2 * 160 s is 5.33 min
    problems, _ = budget.check(document(["x,long,600,1,0.1,0", "x,op,0,1,0,160"]), project)
    assert any("over its time-out of 5 min" in p for p in problems)


def test_a_bench_missing_from_the_budget_fails(project):
    problems, _ = budget.check(document(["x,long,600,1,0.1,0"]), project)
    assert "x.op runs in CI but is not in the budget" in problems


def test_a_bench_missing_from_the_configuration_fails(project):
    problems, _ = budget.check(document(["x,long,600,1,0.1,0", "x,op,0,1,0,1", "x,gone,0,1,0,1"]), project)
    assert any("x.gone is in the budget but not in" in p for p in problems)


@pytest.mark.parametrize("planned", ["300", "1200"])
def test_simulated_time_must_match_the_deck(project, planned):
    problems, _ = budget.check(document([f"x,long,{planned},1,0.1,0", "x,op,0,1,0,1"]), project)
    assert any(f"plans {planned} ns, the deck simulates 600 ns" in p for p in problems)


def test_a_missing_deck_fails(project):
    (project / "benches" / "long.sp").unlink()
    with pytest.raises(budget.BudgetError, match="no deck"):
        budget.check(document(["x,long,600,1,0.1,0", "x,op,0,1,0,1"]), project)


@pytest.mark.parametrize("text, message", [
    ("", "no line 'Slowdown"),
    (document(["x,long,600,1,0.1,0"]).replace(".. csv-table:: Fixed parts", "Fixed parts"), "no csv-table"),
    (document(["x,long,600,1,0.1"]), "has 5 cells"),
    (document(["x,long,six hundred,1,0.1,0"]), "is not a number"),
    (document(["x,long,600,1,-0.1,0"]), "is negative"),
    (document(["x,long,600,1,0.1,0"], slowdown="0.5"), "faster than it was measured"),
    (document(["x,long,600,1,0.1,0"]).replace("Cores of the CI machine: 1\n", ""), "no line 'Cores"),
    (document(["x,long,600,1,0.1,0"], cores="0"), "one core at least"),
    (document([]), "has no rows"),
])
def test_garbled_budget_fails(project, text, message):
    with pytest.raises(budget.BudgetError, match=message):
        budget.check(text, project)


def test_main_fails_on_a_missing_document(tmp_path, capsys):
    assert budget.main([str(tmp_path / "none.rst")]) == 1
    assert "error: no budget" in capsys.readouterr().out
