"""The CI time budget of doc/budget.rst: the bench runs shared over the CI machine's cores, plus the fixed parts."""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

RUN_LIMIT_MIN = 10.0
CI_LIMIT_MIN = 60.0
DOC = Path("doc/budget.rst")
RUN_COLUMNS = ("config", "bench", "ns", "runs", "s_per_ns", "fixed_s")
PART_COLUMNS = ("part", "minutes")


class BudgetError(RuntimeError):
    pass


def _table(text, title, columns):
    """Rows of the csv-table whose title is title, as dicts of its columns."""
    match = re.search(rf"^\.\. csv-table:: {re.escape(title)}\n((?:[ \t]+\S.*\n|[ \t]*\n)*)", text, re.MULTILINE)
    if not match:
        raise BudgetError(f"no csv-table '{title}'")
    header, body = None, []
    for line in match.group(1).splitlines():
        stripped = line.strip()
        if stripped.startswith(":header:"):
            header = [h.strip() for h in next(csv.reader([stripped[len(":header:"):]]))]
        elif stripped and not stripped.startswith(":"):
            body.append(stripped)
    if header != list(columns):
        raise BudgetError(f"table '{title}' has the columns {header}, not {list(columns)}")
    rows = []
    for line in body:
        cells = [c.strip() for c in next(csv.reader([line]))]
        if len(cells) != len(columns):
            raise BudgetError(f"table '{title}': the row '{line}' has {len(cells)} cells, not {len(columns)}")
        rows.append(dict(zip(columns, cells)))
    if not rows:
        raise BudgetError(f"table '{title}' has no rows")
    return rows


def _number(row, key, whole=False):
    try:
        value = int(row[key]) if whole else float(row[key])
    except ValueError:
        raise BudgetError(f"'{row[key]}' is not a number ({key} of {row})") from None
    if value < 0:
        raise BudgetError(f"{key} is negative in {row}")
    return value


def read(text):
    """Slowdown, planned runs and fixed parts of the budget document."""
    match = re.search(r"^Slowdown of the CI machine: ([0-9.]+)\s*$", text, re.MULTILINE)
    if not match:
        raise BudgetError("no line 'Slowdown of the CI machine: N'")
    slowdown = float(match.group(1))
    if slowdown < 1:
        raise BudgetError(f"a slowdown of {slowdown} would plan CI faster than it was measured")
    match = re.search(r"^Cores of the CI machine: ([0-9]+)\s*$", text, re.MULTILINE)
    if not match:
        raise BudgetError("no line 'Cores of the CI machine: N'")
    cores = int(match.group(1))
    if cores < 1:
        raise BudgetError("the CI machine needs one core at least")
    runs = []
    for row in _table(text, "Planned runs", RUN_COLUMNS):
        runs.append(dict(config=row["config"], bench=row["bench"], ns=_number(row, "ns"),
                         runs=_number(row, "runs", whole=True), s_per_ns=_number(row, "s_per_ns"),
                         fixed_s=_number(row, "fixed_s")))
    parts = [dict(part=row["part"], minutes=_number(row, "minutes")) for row in _table(text, "Fixed parts",
                                                                                       PART_COLUMNS)]
    return slowdown, cores, runs, parts


def run_minutes(run, slowdown):
    return slowdown * (run["fixed_s"] + run["ns"] * run["s_per_ns"]) / 60


def deck_ns(path):
    """Stop time in ns of the deck's transient, or 0 without one."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"no deck {path}")
    stops = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() in ("tran", ".tran"):
            if len(fields) < 3:
                raise BudgetError(f"{path}: unread transient line '{line}'")
            stops.append(_seconds(fields[2], path) * 1e9)
    return sum(stops)


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _seconds(token, path):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([fpnum]?)s?", token.lower())
    if not match:
        raise BudgetError(f"{path}: unread time '{token}'")
    return float(match.group(1)) * _SCALE.get(match.group(2), 1.0)


def check(text, root=Path(".")):
    """Problems with the budget (empty when it holds) and the planned CI minutes."""
    slowdown, cores, runs, parts = read(text)
    problems = []
    listed = set()
    for run in runs:
        key = (run["config"], run["bench"])
        if key in listed:
            problems.append(f"{run['config']}.{run['bench']} is listed twice")
        listed.add(key)
        minutes = run_minutes(run, slowdown)
        if minutes > RUN_LIMIT_MIN:
            problems.append(f"{run['config']}.{run['bench']} plans {minutes:.2f} min a run, over "
                            f"{RUN_LIMIT_MIN:g}")
    configs = sorted({run["config"] for run in runs})
    for config in configs:
        path = Path(root) / "signoff" / f"{config}.toml"
        if not path.is_file():
            problems.append(f"no configuration {path}")
            continue
        benches = {b["name"]: b for b in tomllib.loads(path.read_text()).get("bench", [])}
        for name, bench in benches.items():
            if (config, name) not in listed:
                problems.append(f"{config}.{name} runs in CI but is not in the budget")
        for run in (r for r in runs if r["config"] == config):
            bench = benches.get(run["bench"])
            if bench is None:
                problems.append(f"{config}.{run['bench']} is in the budget but not in {path}")
                continue
            if "deck" in bench:
                ns = deck_ns(Path(root) / bench["deck"])
                if abs(ns - run["ns"]) > 0.01 * max(ns, 1.0):
                    problems.append(f"{config}.{run['bench']}: the budget plans {run['ns']:g} ns, the deck "
                                    f"simulates {ns:g} ns")
            timeout = bench.get("minutes")
            if timeout is not None and run_minutes(run, slowdown) > timeout:
                problems.append(f"{config}.{run['bench']} plans {run_minutes(run, slowdown):.2f} min, over "
                                f"its time-out of {timeout} min")
    # signoff keeps every core busy with a bench run, and each rate was measured with the runs side by side
    total = (sum(run["runs"] * run_minutes(run, slowdown) for run in runs) / cores
             + slowdown * sum(part["minutes"] for part in parts))
    if total > CI_LIMIT_MIN:
        problems.append(f"CI plans {total:.1f} min, over {CI_LIMIT_MIN:g}")
    return problems, total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m opaltank.budget")
    parser.add_argument("doc", nargs="?", default=str(DOC))
    args = parser.parse_args(argv)
    path = Path(args.doc)
    try:
        if not path.is_file():
            raise BudgetError(f"no budget {path}")
        problems, total = check(path.read_text())
    except BudgetError as error:
        print(f"error: {error}")
        return 1
    for problem in problems:
        print(f"error: {problem}")
    print(f"planned CI minutes = {total:.1f}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
