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
TUNE = dict(start_ns=30.0, state_ns=12.0, settle_ns=7.0)
SUPPLY = dict(start_ns=30.0, state_ns=12.0, settle_ns=7.0, offsets=(-0.06, 0.0, 0.06))
STARTUP = dict(codes=(0, 15), length_ns=200.0, kick_ua=200.0, step_ns=1.0)
VCO_PORTS = "vdd 0 outp outn vtune b0 b1 b2 b3 ibias"


def tune_states():
    """(code, vtune, start, measure-from, end) of every state of the tune bench, in seconds."""
    states = []
    for index, (code, vtune) in enumerate((c, v) for c in range(CODES) for v in TUNES):
        start = (TUNE["start_ns"] + index * TUNE["state_ns"]) * 1e-9
        states.append((code, vtune, start, start + TUNE["settle_ns"] * 1e-9, start + TUNE["state_ns"] * 1e-9))
    return states


def supply_states():
    """(code, vdd offset, start, measure-from, end) of every state of the supply bench, in seconds."""
    states = []
    pairs = [(c, o) for c in range(CODES) for o in SUPPLY["offsets"]]
    for index, (code, offset) in enumerate(pairs):
        start = (SUPPLY["start_ns"] + index * SUPPLY["state_ns"]) * 1e-9
        states.append((code, offset, start, start + SUPPLY["settle_ns"] * 1e-9, start + SUPPLY["state_ns"] * 1e-9))
    return states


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


def _code_sources(states):
    """Sources of B0 to B3 that step through each state's code."""
    lines = []
    for bit in range(4):
        points = [(state[2], "{supply}" if _bits(state[0])[bit] else "0") for state in states]
        lines.append(f"Vb{bit} b{bit} 0 " + _pwl(points))
    return lines


def tune():
    """Tune bench: 16 codes at three tuning voltages, as the states of one transient."""
    states = tune_states()
    end = states[-1][4]
    lines = [
        *deck_header("tune frequency and swing of the VCO at every code and tuning voltage"),
        "",
        f"Xdut {VCO_PORTS} vco",
        "Vdd vdd 0 {supply}",
        "Iref ibias 0 100u",
        "Ikick outn outp pwl(0 0 0.1n 200u 0.3n 0)",
        "Vtune vtune 0 " + _pwl([(s[2], s[1]) for s in states]),
    ]
    lines += _code_sources(states)
    lines += [
        "",
        ".control",
        "set noaskquit",
        f"tran 2p {end * 1e9:.1f}n 0 5p",
        "let vd = v(outp) - v(outn)",
        "wrdata tune.txt vd",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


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
    """Supply bench: current and frequency at every code, at VDD and VDD -/+ 60 mV, VTUNE 0.6 V."""
    states = supply_states()
    end = states[-1][4]
    lines = [
        *deck_header("supply core current and pushing of the VCO at every code"),
        "",
        f"Xdut {VCO_PORTS} vco",
        "Vdd vdd 0 " + _pwl([(s[2], f"{{supply{s[1]:+g}}}") for s in states]),
        "Iref ibias 0 100u",
        "Ikick outn outp pwl(0 0 0.1n 200u 0.3n 0)",
        "Vtune vtune 0 0.6",
    ]
    lines += _code_sources(states)
    lines += [
        "",
        ".control",
        "set noaskquit",
        f"tran 2p {end * 1e9:.1f}n 0 5p",
        "let vd = v(outp) - v(outn)",
        "let idd = -i(vdd)",
        "wrdata supply.txt vd idd",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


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

    decks.update({"tune.sp": tune(), "supply.sp": supply(), "startup.sp": startup()})
    for name, text in decks.items():
        (folder / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
