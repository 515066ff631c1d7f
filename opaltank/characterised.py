"""The primitives' extracted figures at tt, against their schematics, for the VCO's sizing."""
import argparse
import decimal
import re
import sys
import tempfile
import tomllib
from pathlib import Path

from . import build, prims, spice, tech, vco
from .prims import bankhalf, switch, varactor

SIGNOFF = Path("build/signoff/prims/spec")
OUT = Path("design/characterised.toml")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
CELL = re.compile(r"^cell \d+ = (\S+)$")


class CharacterisedError(RuntimeError):
    pass


def blocks(text):
    """Figures printed under each 'cell N = NAME' line of a bench's log."""
    table, current = {}, None
    for line in text.splitlines():
        line = line.strip()
        cell = CELL.match(line)
        if cell:
            current = table.setdefault(cell.group(1), {})
            continue
        figure = FIGURE.match(line)
        if figure and current is not None:
            try:
                current[figure.group(1)] = float(figure.group(2))
            except ValueError:
                raise CharacterisedError(f"unread figure line '{line}'") from None
    return table


def design_cells(design):
    """The switch cell and the varactor that the VCO's schematic draws."""
    bank, var = design["bank"], design["varactor"]
    switch_cell = switch.cell_name(side=bank["unit_side"], width=bank["switch_width"],
                                   fingers=int(bank["switch_fingers"]), length=bank["switch_length"])
    varactor_cell = varactor.cell_name(finger_width=var["width"] / var["fingers"], fingers=int(var["fingers"]),
                                       length=var["length"], coupling=var["coupling_side"])
    return {"swcell_rf": switch_cell, "varactor": varactor_cell}


def extracted(bench, cell, folder=SIGNOFF):
    path = Path(folder) / bench / "tt" / "run.log"
    if not path.is_file():
        raise CharacterisedError(f"no run log {path}; run signoff run signoff/prims.toml first")
    table = blocks(path.read_text())
    if not table.get(cell):
        raise CharacterisedError(f"{path} holds no figures of {cell}")
    return table[cell]


def schematic(bench, cell, config="signoff/prims.toml"):
    """The same bench on the schematics of the configuration's cells, at tt."""
    generator = prims.generator_of(cell)
    cells = [c for c in build.cells_of(config) if c.startswith(generator.prefix)]
    with tempfile.TemporaryDirectory(prefix="opaltank-characterised-") as folder:
        netlists = []
        for name in cells:
            path = Path(folder) / f"{name}.spice"
            path.write_text(generator.schematic(name))
            netlists.append(path)
        _, log = spice.run(generator.bench(cells), netlists, timeout=300)
    table = blocks(log)
    if not table.get(cell):
        raise CharacterisedError(f"the schematic run of {bench} printed no figures of {cell}")
    return table[cell]


def switch_parasitics(layout, drawn):
    """Extra capacitance of one bank unit in the layout: on each tank side in series with the MIM, and across
    the switch nodes X and Y, from the differential on and off capacitances."""
    for figures in (layout, drawn):
        for key in ("con_ff", "coff_ff"):
            if figures.get(key, 0) <= 0:
                raise CharacterisedError(f"{key} is missing or not positive in {figures}")

    def split(figures):
        # on: the two MIMs in series; off: the MIMs in series with the switch nodes' own capacitance
        mim = 2 * figures["con_ff"]
        inverse = 1 / figures["coff_ff"] - 2 / mim
        if inverse <= 0:
            raise CharacterisedError(f"coff {figures['coff_ff']} fF is not under con {figures['con_ff']} fF")
        return mim, 1 / inverse

    mim_layout, across_layout = split(layout)
    mim_drawn, across_drawn = split(drawn)
    return mim_layout - mim_drawn, across_layout - across_drawn


def write(design_path=vco.DESIGN, folder=SIGNOFF, out=OUT):
    design = vco.load(design_path)
    cells = design_cells(design)
    bank_layout = extracted("swcell_rf", cells["swcell_rf"], folder)
    bank_drawn = schematic("swcell_rf", cells["swcell_rf"])
    mim_extra, across_extra = switch_parasitics(bank_layout, bank_drawn)
    var_layout = extracted("varactor", cells["varactor"], folder)
    var_drawn = schematic("varactor", cells["varactor"])
    var_extra = [var_layout[f"c_{v}_ff"] - var_drawn[f"c_{v}_ff"] for v in ("03", "06", "09")]

    lines = [
        "# written by python3 -m opaltank.characterised from the tt runs of signoff run signoff/prims.toml",
        f"# ({folder}) and the same benches on the cells' schematics; do not edit",
        "",
        "[switch_cell]",
        f'cell = "{cells["swcell_rf"]}"',
        f"con_ff = {bank_layout['con_ff']:.4g}",
        f"coff_ff = {bank_layout['coff_ff']:.4g}",
        f"ron_ohm = {bank_layout['ron_ohm']:.4g}",
        f"schematic_con_ff = {bank_drawn['con_ff']:.4g}",
        f"schematic_coff_ff = {bank_drawn['coff_ff']:.4g}",
        f"schematic_ron_ohm = {bank_drawn['ron_ohm']:.4g}",
        "# extra capacitance of one unit in the layout, each tank side in series with its MIM and across X and Y",
        f"mim_extra_ff = {mim_extra:.4g}",
        f"across_extra_ff = {across_extra:.4g}",
        "",
        "[varactor]",
        f'cell = "{cells["varactor"]}"',
        f"c_ff = [{var_layout['c_03_ff']:.4g}, {var_layout['c_06_ff']:.4g}, {var_layout['c_09_ff']:.4g}]",
        f"schematic_c_ff = [{var_drawn['c_03_ff']:.4g}, {var_drawn['c_06_ff']:.4g}, {var_drawn['c_09_ff']:.4g}]",
        "# extra capacitance from TANK in the layout, the mean over VTUNE 0.3, 0.6 and 0.9 V",
        f"tank_extra_ff = {sum(var_extra) / 3:.4g}",
        "",
    ]
    Path(out).write_text("\n".join(lines))
    return Path(out)


def overlay(netlist_text, figures):
    """The VCO netlist with the extracted extras as capacitors, for the sizing study only: each stands for wiring
    the schematic does not draw and never enters a signed-off netlist. The extras were measured on the full unit,
    so every switch cell of the bank takes them scaled by its share of the unit's capacitance (a half unit half,
    a quarter unit a quarter)."""
    extra = figures["switch_cell"]
    lines = ["* extracted extras of the primitives (python3 -m opaltank.characterised), for the study only"]
    for cell in vco.bank_cells():
        share = bankhalf.SHARES[cell["kind"]]
        suffix = cell["suffix"]
        for side, tank, node in (("p", cell["OUTP"], cell["X"]), ("n", cell["OUTN"], cell["Y"])):
            if extra["mim_extra_ff"] > 0:
                lines.append(f"Cmim{side}{suffix} {tank} {node} {share * extra['mim_extra_ff']:.4g}f")
        if extra["across_extra_ff"] > 0:
            lines.append(f"Cacross{suffix} {cell['X']} {cell['Y']} {share * extra['across_extra_ff']:.4g}f")
    tank_extra = figures["varactor"]["tank_extra_ff"]
    if tank_extra > 0:
        lines += [f"Cvarp OUTP VSS {tank_extra:.4g}f", f"Cvarn OUTN VSS {tank_extra:.4g}f"]
    text, count = re.subn(r"^\.ends\b", "\n".join(lines) + "\n.ends", netlist_text, count=1, flags=re.MULTILINE)
    if count != 1:
        raise CharacterisedError("the netlist has no .ends")

    # a netlist of another bank would leave the extras on nodes of their own
    nodes = set(re.findall(r"\S+", netlist_text))
    missing = [node for cell in vco.bank_cells() for node in (cell["X"], cell["Y"]) if node not in nodes]
    if missing:
        raise CharacterisedError(f"the netlist has no switch node {missing[0]}; it does not hold the drawn bank")
    return text


def compare(new, committed, digits=4):
    """Where the figures of new differ from committed: a section, key or cell name that is not the same, or a
    value more than one unit of the committed value's last printed digit away (digits significant figures, as
    write prints them). A file that can't be read or parsed raises CharacterisedError."""
    def read(path):
        try:
            return tomllib.loads(Path(path).read_text(), parse_float=decimal.Decimal)
        except OSError as error:
            raise CharacterisedError(f"can't read {path}: {error.strerror}") from None
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise CharacterisedError(f"{path} does not parse: {error}") from None

    def is_number(value):
        return isinstance(value, (int, decimal.Decimal)) and not isinstance(value, bool)

    differences = []

    def walk(name, ours, theirs):
        if isinstance(ours, dict) and isinstance(theirs, dict):
            prefix = f"{name}." if name else ""
            for key in sorted(theirs.keys() - ours.keys()):
                differences.append(f"{prefix}{key} is missing from {new}")
            for key in sorted(ours.keys() - theirs.keys()):
                differences.append(f"{prefix}{key} is not in {committed}")
            for key in sorted(theirs.keys() & ours.keys()):
                walk(prefix + key, ours[key], theirs[key])
        elif isinstance(ours, list) and isinstance(theirs, list):
            if len(ours) != len(theirs):
                differences.append(f"{name} has {len(ours)} values against {len(theirs)} committed")
                return
            for index, (mine, reference) in enumerate(zip(ours, theirs)):
                walk(f"{name}[{index}]", mine, reference)
        elif is_number(ours) and is_number(theirs):
            value, reference = decimal.Decimal(ours), decimal.Decimal(theirs)
            if not (value.is_finite() and reference.is_finite()):
                differences.append(f"{name} = {ours} against {theirs} committed, not a finite number")
                return
            # the unit follows from the exponent, not from the text: the g format drops trailing zeros, so a
            # committed 60 stands for 60.00; a committed 0 is exact
            unit = decimal.Decimal(0)
            if reference != 0:
                unit = decimal.Decimal(1).scaleb(reference.adjusted() - digits + 1)
            if abs(value - reference) > unit:
                differences.append(f"{name} = {ours} against {theirs} committed, more than {unit} apart")
        elif type(ours) is not type(theirs) or ours != theirs:
            differences.append(f"{name} = {ours!r} against {theirs!r} committed")

    walk("", read(new), read(committed))
    return differences


def check(new, committed):
    """Print the differences of new from committed and return the exit status."""
    try:
        differences = compare(new, committed)
    except CharacterisedError as error:
        print(f"error: {error}")
        return 1
    for line in differences:
        print(f"differs: {line}")
    if differences:
        print(f"{new} does not match {committed}")
        return 1
    print(f"{new} matches {committed} to its printed digits")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m opaltank.characterised")
    parser.add_argument("--signoff", default=str(SIGNOFF), help="signoff's spec folder of the prims run")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--compare", metavar="FILE", help="committed figures that the written ones must match")
    args = parser.parse_args(argv)
    if args.compare and Path(args.compare).resolve() == Path(args.out).resolve():
        parser.error("--compare names the file that --out writes; write the new figures elsewhere")
    try:
        path = write(folder=Path(args.signoff), out=Path(args.out))
    except (CharacterisedError, spice.SimulationError, build.ConfigError, vco.DesignError, tech.KitError) as error:
        print(f"error: {error}")
        return 1
    print(path.read_text(), end="")
    if args.compare:
        return check(path, Path(args.compare))
    return 0


if __name__ == "__main__":
    sys.exit(main())
