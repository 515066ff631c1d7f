import argparse
import sys
from pathlib import Path

from . import build, prims, tech
from .prims import pairs
from .prims.common import deck_header

FREQUENCY_HZ = 1e9

CODES = 16
TUNES = (0.3, 0.6, 0.9)
EDGE_NS = 0.05
VCO_PORTS = "vdd 0 outp outn vtune b0 b1 b2 b3 ibias"

# Each run starts from its own operating point and steps the 16 codes. The first 40 ns let the oscillation and the
# varactor's gate bias settle. A code step kicks the off switch nodes' bias, so the frequency settles with it: 12 ns
# after the step it is within 1.6 MHz at worst (7 to 8 at slow_cold_low), 15 ns after within 0.5 MHz.
RUN = dict(settle_ns=40.0, state_ns=12.0, window_ns=6.0)
# the full form adds 0.45 and 0.75 V for Kvco, which the short form in CI has no time for
TUNE = dict(tunes=TUNES, full=(0.3, 0.45, 0.6, 0.75, 0.9))
SUPPLY = dict(offsets=(-0.06, 0.0, 0.06), vtune=0.6)
STARTUP = dict(codes=(0, 15), length_ns=200.0, kick_ua=200.0, step_ns=1.0)
STRESS = dict(codes=(0, 15), tunes=(0.3, 0.9), settle_ns=50.0, window_ns=10.0)


def run_ns():
    return RUN["settle_ns"] + CODES * RUN["state_ns"]


def code_states():
    """(code, measure-from, end) of every code state of one run, in seconds from the run's start."""
    states = []
    for code in range(CODES):
        end = (RUN["settle_ns"] + (code + 1) * RUN["state_ns"]) * 1e-9
        states.append((code, end - RUN["window_ns"] * 1e-9, end))
    return states


def tune_files(tunes=None):
    """(file, VTUNE) of each run of the tune bench."""
    return [(f"tune{index}.txt", vtune) for index, vtune in enumerate(tunes or TUNE["tunes"])]


def supply_files():
    """(file, VDD offset) of each run of the supply bench."""
    return [(f"supply{index}.txt", offset) for index, offset in enumerate(SUPPLY["offsets"])]


def stress_labels():
    return [f"code {code}, VTUNE {vtune} V" for code in STRESS["codes"] for vtune in STRESS["tunes"]]


def _pwl(points):
    """A pwl list that holds each value until the next point, with EDGE_NS edges."""
    text = [f"0 {points[0][1]}"]
    previous = points[0][1]
    for time, value in points[1:]:
        if value != previous:
            text.append(f"{time * 1e9:.3f}n {previous}")
            text.append(f"{time * 1e9 + EDGE_NS:.3f}n {value}")
            previous = value
    return "pwl(" + " ".join(text) + ")"


def _bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def _code_sources():
    """Sources of B0 to B3 that step through the codes of one run."""
    starts = [0.0] + [end for _, _, end in code_states()[:-1]]
    lines = []
    for bit in range(4):
        points = [(start, "{supply}" if _bits(code)[bit] else "0") for code, start in enumerate(starts)]
        lines.append(f"Vb{bit} b{bit} 0 " + _pwl(points))
    return lines


def _runs(changes, files, saved, measures):
    """Control lines of one transient per run, each after its own change of a source or parameter."""
    lines = ["set noaskquit", "save " + " ".join(saved)]
    for change, name in zip(changes, files):
        lines += change
        lines.append(f"tran 2p {run_ns():.1f}n 0 5p")
        lines += [f"let {vector} = {expression}" for vector, expression in measures]
        lines += [f"wrdata {name} " + " ".join(vector for vector, _ in measures), "destroy all"]
    return lines


def tune(tunes=None):
    """Tune bench: one run from its own operating point at each tuning voltage, stepping the 16 codes."""
    files = tune_files(tunes)
    lines = [
        *deck_header("tune frequency and swing of the VCO at every code and tuning voltage"),
        "",
        f"Xdut {VCO_PORTS} vco",
        "Vdd vdd 0 {supply}",
        "Iref ibias 0 100u",
        "Ikick outn outp pwl(0 0 0.1n 200u 0.3n 0)",
        f"Vtune vtune 0 {files[0][1]}",
        *_code_sources(),
        "",
        ".control",
    ]
    changes = [[]] + [[f"alter vtune dc = {vtune}"] for _, vtune in files[1:]]
    lines += _runs(changes, [name for name, _ in files], ["outp", "outn"], [("vd", "v(outp) - v(outn)")])
    return "\n".join(lines + [".endc", ".end", ""])


def pair_cap(cells):
    """ngspice deck giving each pair's OUTP and OUTN capacitance at its balanced bias."""
    lines = [
        *deck_header("pair_cap drain-net capacitance of every cross-coupled pair", vmid=True),
        "",
    ]
    names = [c for c in cells if c.startswith("xpair_")]
    if not names:
        raise ValueError("no cross-coupled pair among the cells")
    for i, name in enumerate(names, 1):
        kind = pairs.parse_pair_name(name)["kind"]
        rail = "0" if kind == "nmos" else "{supply}"
        lines += [
            f"X{i} p{i} n{i} s{i} b{i} {name}",
            f"Vp{i} p{i} 0 dc {{vmid}} ac 0",
            f"Vn{i} n{i} 0 dc {{vmid}} ac 0",
            f"Vs{i} s{i} 0 {rail}",
            f"Vb{i} b{i} 0 {rail}",
        ]
    omega = f"{2 * 3.141592653589793 * FREQUENCY_HZ:.10e}"
    lines += ["", ".control", "set noaskquit"]
    for i, name in enumerate(names, 1):
        first = f"ac{2 * i - 1}.cp"
        lines += [
            f"echo \"cell {i} = {name}\"",
            f"alter @vp{i}[acmag] = 1",
            f"alter @vn{i}[acmag] = 0",
            f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
            f"let cp = imag(-i(vp{i})) / {omega} * 1e15",
            f"alter @vp{i}[acmag] = 0",
            f"alter @vn{i}[acmag] = 1",
            f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
            f"let cn = imag(-i(vn{i})) / {omega} * 1e15",
            f"alter @vn{i}[acmag] = 0",
            # a capacitance that is not positive means a broken analysis, so no figure is printed
            f"if {first} > 0 and cn > 0",
            f"  let mismatch = 200 * abs({first} - cn) / ({first} + cn)",
            f"  let cp = {first}",
            "  echo \"c_outp_ff = $&cp\"",
            "  echo \"c_outn_ff = $&cn\"",
            "  echo \"drain_mismatch_pct = $&mismatch\"",
            "end",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def supply():
    """Supply bench: one run from its own operating point at VDD and VDD -/+ 60 mV, stepping the 16 codes."""
    files = supply_files()
    lines = [
        *deck_header("supply core current and pushing of the VCO at every code"),
        f".param offset = {files[0][1]}",
        "",
        f"Xdut {VCO_PORTS} vco",
        "Vdd vdd 0 {supply + offset}",
        "Iref ibias 0 100u",
        "Ikick outn outp pwl(0 0 0.1n 200u 0.3n 0)",
        f"Vtune vtune 0 {SUPPLY['vtune']}",
        *_code_sources(),
        "",
        ".control",
    ]
    changes = [[]] + [[f"alterparam offset = {offset}", "reset"] for _, offset in files[1:]]
    lines += _runs(changes, [name for name, _ in files], ["outp", "outn", "i(vdd)"],
                   [("vd", "v(outp) - v(outn)"), ("idd", "-i(vdd)")])
    return "\n".join(lines + [".endc", ".end", ""])


def startup():
    """Startup bench: a VDD step and a fixed differential kick, codes 0 and 15 side by side."""
    step = STARTUP["step_ns"]
    lines = [
        *deck_header("startup time of the VCO from a VDD step, codes 0 and 15"),
        "",
    ]
    for index, code in enumerate(STARTUP["codes"]):
        n = f"{index}"
        bits = _bits(code)
        ports = f"vdd{n} 0 outp{n} outn{n} vtune b0_{n} b1_{n} b2_{n} b3_{n} ibias{n}"
        lines += [
            f"X{n} {ports} vco",
            f"Vdd{n} vdd{n} 0 pwl(0 0 {step:g}n 0 {step + EDGE_NS:g}n {{supply}})",
            f"Iref{n} ibias{n} 0 pwl(0 0 {step:g}n 0 {step + EDGE_NS:g}n 100u)",
            f"Ikick{n} outn{n} outp{n} pwl(0 0 {step + 1:g}n 0 {step + 1.1:g}n {STARTUP['kick_ua']:g}u "
            f"{step + 1.3:g}n 0)",
        ]
        for bit in range(4):
            level = f"pwl(0 0 {step:g}n 0 {step + EDGE_NS:g}n {{supply}})" if bits[bit] else "0"
            lines.append(f"Vb{bit}_{n} b{bit}_{n} 0 {level}")
    lines += [
        "Vtune vtune 0 0.6",
        "",
        ".control",
        "set noaskquit",
        f"tran 2p {STARTUP['length_ns']:g}n 0 5p",
        "let vd0 = v(outp0) - v(outn0)",
        "let vd1 = v(outp1) - v(outn1)",
        "wrdata startup.txt vd0 vd1",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def stress():
    """Stress bench: every MOS's terminals saved over settled oscillation at codes 0 and 15, VTUNE 0.3 and 0.9 V."""
    settle, window = STRESS["settle_ns"], STRESS["window_ns"]
    lines = [
        *deck_header("stress gate-oxide and junction voltages of every MOS of the VCO on settled oscillation"),
        *[f".param bit{bit} = 0" for bit in range(4)],
        "",
        f"Xdut {VCO_PORTS} vco",
        "Vdd vdd 0 {supply}",
        "Iref ibias 0 100u",
        "Ikick outn outp pwl(0 0 0.1n 200u 0.3n 0)",
        f"Vtune vtune 0 {STRESS['tunes'][0]}",
        *[f"Vb{bit} b{bit} 0 {{bit{bit} * supply}}" for bit in range(4)],
        "",
        ".control",
        "set noaskquit",
    ]
    index = 0
    for code in STRESS["codes"]:
        if code != STRESS["codes"][0]:
            lines += [f"alterparam bit{bit} = {level}" for bit, level in enumerate(_bits(code))] + ["reset"]
        for position, vtune in enumerate(STRESS["tunes"]):
            if position:
                lines.append(f"alter vtune dc = {vtune}")
            # every node is saved, but only over the settled window
            lines += [f"tran 2p {settle + window:g}n {settle:g}n 5p", f"write stress{index}.raw", "destroy all"]
            index += 1
    return "\n".join(lines + [".endc", ".end", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m opaltank.decks")
    parser.add_argument("configs", nargs="*", default=["signoff/prims.toml", "signoff/varactor_acc.toml"])
    parser.add_argument("--benches", default="benches")
    args = parser.parse_args(argv)
    folder = Path(args.benches)

    # read every configuration before writing a deck
    try:
        if not folder.is_dir():
            raise build.ConfigError(f"no bench folder {folder}")
        decks = {}
        for config in args.configs:
            cells = build.cells_of(config)
            if any(c.startswith("xpair_") for c in cells):
                decks["pair_cap.sp"] = pair_cap(cells)
            for generator in prims.generators():
                own = [c for c in cells if c.startswith(generator.prefix)]
                if own and generator.bench:
                    decks[f"{generator.bench_name}.sp"] = generator.bench(own)
    except (ValueError, tech.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    decks.update({"tune.sp": tune(), "tune_full.sp": tune(TUNE["full"]), "supply.sp": supply(),
                  "startup.sp": startup(), "stress.sp": stress()})
    for name, text in decks.items():
        (folder / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
