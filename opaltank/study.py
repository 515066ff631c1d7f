import argparse
import contextlib
import io
import json
import shutil
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import benchpost, characterised, decks, measure, spice, stress, tech, vco

LIMITS = Path("signoff/vco.limits.toml")
FULL_LIMITS = Path("signoff/vco_full.limits.toml")
BENCHES = ("op", "tune", "supply", "startup", "stress")

# passives against transistors, from the full form's corners at its extreme supply and temperature
CROSSINGS = {
    "ss_cb_cold_low": dict(process="ss", cap="bcs", res="bcs", vdd=1.08, temp=-40, tm2_rsheet_ohm=0.0075),
    "ss_cb_hot_high": dict(process="ss", cap="bcs", res="bcs", vdd=1.32, temp=125, tm2_rsheet_ohm=0.0075),
    "ff_cw_cold_high": dict(process="ff", cap="wcs", res="wcs", vdd=1.32, temp=-40, tm2_rsheet_ohm=0.0145),
    "ff_cw_hot_low": dict(process="ff", cap="wcs", res="wcs", vdd=1.08, temp=125, tm2_rsheet_ohm=0.0145),
}
COLUMNS = ("gm_rp_min", "f_min_ghz", "f_max_ghz", "overlap_min_pct", "step_ratio_min", "step_ratio_max",
           "swing_min_vpp", "i_core_ma", "pushing_mhz_per_v", "t90_ns", "device_voltage_v", "junction_forward_v")


class StudyError(ValueError):
    pass


def corners(limits=LIMITS, crossings=True):
    """The short-form corners of the specification, then the crossings of passives and transistors."""
    limits = Path(limits)
    if not limits.is_file():
        raise StudyError(f"no limits file {limits}")
    try:
        rows = tomllib.loads(limits.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{limits}: {error}") from None
    if not rows or not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise StudyError(f"{limits} has no [[corner]] tables")
    table = {}
    for corner in rows:
        try:
            table[corner["name"]] = dict(process=corner["process"], cap=corner.get("cap"), res=corner.get("res"),
                                         vdd=corner["vdd"], temp=corner["temp"],
                                         tm2_rsheet_ohm=corner["params"]["tm2_rsheet_ohm"])
        except KeyError as error:
            raise StudyError(f"{limits}: corner {corner.get('name', '?')!r} has no {error}") from None
        except TypeError:
            raise StudyError(f"{limits}: corner {corner.get('name', '?')!r} has malformed params") from None
    if crossings:
        table.update(CROSSINGS)
    return table


def all_points():
    """Every point the study knows: the short form, the crossings and the full form's points."""
    table = corners()
    table.update(full_points())
    return table


def full_points(limits=FULL_LIMITS):
    """The full form's points: each corner at every supply and temperature its rows' 'at' names."""
    limits = Path(limits)
    if not limits.is_file():
        raise StudyError(f"no limits file {limits}")
    try:
        data = tomllib.loads(limits.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{limits}: {error}") from None
    spans = [row["at"] for row in data.get("spec", []) if isinstance(row, dict) and "at" in row]
    if not spans or any(span != spans[0] for span in spans):
        raise StudyError(f"{limits}: the rows name no single 'at' of supplies and temperatures")
    span = spans[0]
    if sorted(span) != ["temp", "vdd"]:
        raise StudyError(f"{limits}: 'at' must give vdd and temp, not {sorted(span)}")
    table = {}
    for name, corner in corners(limits, crossings=False).items():
        for temp in span["temp"]:
            for vdd in span["vdd"]:
                table[f"{name}_{temp:g}C_{vdd:g}V"] = dict(corner, temp=temp, vdd=vdd)
    return table


def _run(job):
    bench, name, point, netlists, folder = job
    started = time.monotonic()
    deck = Path(f"benches/{bench}.sp").read_text()
    try:
        figures, _ = spice.run(deck, netlists, process=point["process"], temp=point["temp"], vdd=point["vdd"],
                               cap=point["cap"], res=point["res"],
                               params={"tm2_rsheet_ohm": point["tm2_rsheet_ohm"]}, folder=folder, timeout=1800)
        if bench == "op":
            result = {"gm_rp_min": figures["gm_rp_min"][-1], "f0_ghz": figures["f0_ghz"]}
        else:
            with contextlib.redirect_stdout(io.StringIO()) as text:
                if bench == "stress":
                    shutil.copy(netlists[-1], Path(folder) / "cells.spice")
                    result = stress.post(folder, decks.stress_labels())
                else:
                    result = getattr(benchpost, bench)(folder)
            (Path(folder) / "post.log").write_text(text.getvalue())
    except (spice.SimulationError, measure.MeasureError, stress.StressError, KeyError) as error:
        result = {"error": str(error)[:400]}
    result["seconds"] = round(time.monotonic() - started, 1)
    return bench, name, result


def study(overrides, names, benches, jobs, out, parasitics=None):
    out = Path(out)
    design = vco.load(vco.DESIGN, overrides)
    netlist = vco.build(design, out / "netlist")
    if parasitics:
        figures = tomllib.loads(Path(parasitics).read_text())
        netlist.write_text(characterised.overlay(netlist.read_text(), figures))
    netlists = [out / "netlist" / "inductor2.lib", netlist]
    table = all_points()
    work = [(bench, name, table[name], netlists, out / f"{bench}_{name}") for name in names for bench in benches]
    results = {name: {} for name in names}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for bench, name, result in pool.map(_run, work):
            results[name][bench] = result
    (out / "results.json").write_text(json.dumps({"overrides": overrides, "results": results}, indent=1))
    return results


def table_lines(results):
    first = max([len("corner")] + [len(name) for name in results])
    lines = [f"{'corner':<{first}}  " + "  ".join(f"{c:>{len(c)}}" for c in COLUMNS)]
    for name, benches in results.items():
        merged = {}
        for result in benches.values():
            merged.update(result)
        cells = []
        for column in COLUMNS:
            value = merged.get(column)
            text = f"{value:.4g}" if isinstance(value, (int, float)) and not isinstance(value, bool) else "-"
            cells.append(f"{text:>{len(column)}}")
        lines.append(f"{name:<{first}}  " + "  ".join(cells))
        for bench, result in benches.items():
            if "error" in result:
                lines.append(f"  {bench}: {result['error'].splitlines()[0] if result['error'] else 'error'}")
    return lines


def main(argv=None):
    try:
        table = corners()
        full = full_points()
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    short = ", ".join(name for name in table if name not in CROSSINGS)
    parser = argparse.ArgumentParser(prog="python3 -m opaltank.study",
                                     description="Run the VCO's benches on a design variant at chosen corners.")
    parser.add_argument("--set", action="append", default=[], metavar="SECTION.KEY=VALUE",
                        help="change one size of design/vco.toml, for example core.nmos.width=105")
    parser.add_argument("--corners", default="tt,slow_cold_low,slow_hot_low,fast_cold_high,fast_hot_low",
                        help=f"comma-separated, from the specification's {short}, "
                             f"the crossings {', '.join(CROSSINGS)} and the full form's points such as "
                             f"{next(iter(full))}, or 'full' for all {len(full)} of those "
                             "(default: %(default)s)")
    parser.add_argument("--benches", default=",".join(BENCHES),
                        help=f"comma-separated, from {', '.join(BENCHES)} (default: all)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", required=True)
    parser.add_argument("--parasitics", help="the primitives' extracted extras (python3 -m opaltank.characterised)")
    args = parser.parse_args(argv)
    names = list(full) if args.corners == "full" else args.corners.split(",")
    unknown = [n for n in names if n not in table and n not in full]
    benches = args.benches.split(",")
    if unknown or any(b not in BENCHES for b in benches):
        parser.error(f"unknown corner or bench: {unknown or benches}")
    if args.jobs < 1:
        parser.error(f"--jobs {args.jobs} must be at least 1")

    # overrides and kit before any netlist or simulation
    try:
        vco.load(vco.DESIGN, args.set)
        tech.kit_root()
        if args.parasitics and not Path(args.parasitics).is_file():
            raise StudyError(f"no parasitics file {args.parasitics}")
        results = study(args.set, names, benches, args.jobs, args.out, args.parasitics)
    except (vco.DesignError, tech.KitError, StudyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(table_lines(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
