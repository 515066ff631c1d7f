import argparse
import copy
import math
import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from . import tech
from .prims import bank4, bankhalf, switch

DESIGN = Path("design/vco.toml")
PORTS = ("VDD", "VSS", "OUTP", "OUTN", "VTUNE", "B0", "B1", "B2", "B3", "IBIAS")
INPUTS = ("VTUNE", "B0", "B1", "B2", "B3", "IBIAS")
MODEL_LIB = Path("opaltank/models/inductor2.lib")
XSCHEM_TIMEOUT = 120

# pin offsets of the kit's symbols at rotation 0
PINS = {
    "sg13_lv_nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "sg13_lv_pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "cap_cmim": {"c0": (0, -30), "c1": (0, 30)},
    "rhigh": {"P": (0, -30), "M": (0, 30)},
    "inductor": {"p": (0, -30), "m": (0, 30), "XXX": (30, 30)},
}
SECTIONS = {
    "inductor": ("turns", "width", "spacing", "diameter"),
    "core.nmos": ("width", "length", "fingers"),
    "core.pmos": ("width", "length", "fingers"),
    "tail": ("unit_width", "length", "fingers", "units", "reference_units"),
    "bank": ("bits", "unit_side", "half_side", "quarter_side", "switch_width", "switch_length", "switch_fingers",
             "bias_width", "bias_top_length", "bias_bottom_length", "inverter_pmos_width", "inverter_nmos_width",
             "inverter_length", "pulldown_width", "pulldown_length"),
    "varactor": ("coupling_side", "width", "length", "fingers", "bias_width", "bias_length", "divider_width",
                 "divider_top_length", "divider_bottom_length", "divider_cap_side", "tune_cap_side", "rfmode"),
    "leads": ("metal", "width", "spacing", "length"),
}
COUNTS = {"turns", "fingers", "units", "reference_units", "bits", "switch_fingers"}
FLAGS = {"rfmode"}


class DesignError(ValueError):
    pass


def _section(design, dotted):
    node = design
    for key in dotted.split("."):
        if not isinstance(node, dict) or key not in node:
            raise DesignError(f"design has no [{dotted}]")
        node = node[key]
    return node


def check(design):
    """Raise DesignError unless every size is present, positive and on the kit's grid."""
    for dotted, keys in SECTIONS.items():
        section = _section(design, dotted)
        unknown = sorted(k for k, v in section.items() if k not in keys and not isinstance(v, dict))
        if unknown:
            raise DesignError(f"[{dotted}] has unknown keys {unknown}")
        for key in keys:
            if key not in section:
                raise DesignError(f"[{dotted}] has no {key}")
            value = section[key]
            if dotted == "leads" and key == "metal":
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DesignError(f"[{dotted}] {key} = {value!r} is not a number")
            if key in FLAGS:
                if value not in (0, 1):
                    raise DesignError(f"[{dotted}] {key} = {value} must be 0 or 1")
                continue
            if value <= 0:
                raise DesignError(f"[{dotted}] {key} = {value} must be positive")
            if key in COUNTS and value != int(value):
                raise DesignError(f"[{dotted}] {key} = {value} must be a whole number")
    for dotted in ("core.nmos", "core.pmos", "varactor"):
        section = _section(design, dotted)
        _on_grid(f"[{dotted}] finger width", section["width"] / section["fingers"])
    tail = design["tail"]
    _on_grid("[tail] finger width", tail["unit_width"] / tail["fingers"])
    bank = design["bank"]
    _on_grid("[bank] switch finger width", bank["switch_width"] / bank["switch_fingers"])
    if bank["bits"] != 4:
        raise DesignError(f"[bank] bits = {bank['bits']}; the VCO's ports carry exactly 4 bits")
    _tile_leads(design)
    return design


def _tile_leads(design):
    from .models import inductor

    leads = design["leads"]
    try:
        return inductor.TileLeads(leads["metal"], leads["width"], leads["spacing"], leads["length"])
    except ValueError as error:
        raise DesignError(f"[leads] {error}") from None


def _on_grid(name, value):
    steps = value * 1000 / tech.GRID_NM
    if abs(steps - round(steps)) > 1e-6:
        raise DesignError(f"{name} {value:.6g} um is off the {tech.GRID_NM} nm grid")


def load(path=DESIGN, overrides=()):
    """The design TOML, with 'section.key=value' overrides applied, checked."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no design file {path}")
    try:
        design = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from error
    design = copy.deepcopy(design)
    for item in overrides:
        dotted, key, value = _override(item)
        _section(design, dotted)[key] = value
    return check(design)


def _override(item):
    """Section, key and value of one 'section.key=value', refused unless the key is a size of the design."""
    name, equals, text = (part.strip() for part in item.partition("="))
    dotted, _, key = name.rpartition(".")
    if not equals or not dotted or not key or not text:
        raise DesignError(f"override {item!r} is not section.key=value")
    if name in SECTIONS:
        raise DesignError(f"override {item!r}: [{name}] is a table, not a size")
    if dotted not in SECTIONS:
        raise DesignError(f"override {item!r}: design has no [{dotted}]")
    if key not in SECTIONS[dotted]:
        raise DesignError(f"override {item!r}: [{dotted}] has no {key}; it has {', '.join(SECTIONS[dotted])}")
    try:
        value = float(text)
    except ValueError:
        raise DesignError(f"override {item!r}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DesignError(f"override {item!r}: {text!r} is not a finite number")
    if key in FLAGS:
        if value not in (0, 1):
            raise DesignError(f"override {item!r}: {key} must be 0 or 1")
    elif value <= 0:
        raise DesignError(f"override {item!r}: {key} must be positive")
    elif key in COUNTS and value != int(value):
        raise DesignError(f"override {item!r}: {key} must be a whole number")
    return dotted, key, value


def _um(value):
    return f"{value:.6g}u"


class Sheet:
    """An xschem schematic whose device pins are joined by net labels."""

    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.4 0.4 {{}}")

    def label(self, x, y, net, left):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {0 if left else 1} {{name=l{self.labels} lab={net}}}")

    def device(self, symbol, x, y, attributes, nets):
        kind = attributes.get("model", attributes.get("device", symbol))
        pins = PINS["inductor" if symbol == "inductor" else kind]
        text = " ".join(f"{k}={v}" for k, v in attributes.items())
        self.lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{{text}}}")
        for pin, net in nets.items():
            dx, dy = pins[pin]
            self.label(x + dx, y + dy, net, dx < 0)

    def port(self, x, y, net):
        symbol = "ipin" if net in INPUTS else "iopin"
        self.labels += 1
        self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name=p{self.labels} lab={net}}}")

    def write(self, path):
        Path(path).write_text("\n".join(self.lines) + "\n")


def _mos(model, width, length, fingers, name, count=1, rfmode=0):
    attributes = {"name": name, "l": _um(length), "w": _um(width), "ng": int(fingers), "m": int(count),
                  "model": model, "spiceprefix": "X"}
    if rfmode:
        attributes["rfmode"] = 1
    return attributes


def _rhigh(name, width, length, count=1):
    return {"name": name, "w": _um(width), "l": _um(length), "model": "rhigh", "body": "VSS", "spiceprefix": "X",
            "b": 0, "m": int(count)}


def schematic(design):
    """The VCO as an xschem Sheet."""
    sheet = Sheet()
    nmos, pmos, tail, bank, varactor, coil = (design["core"]["nmos"], design["core"]["pmos"], design["tail"],
                                             design["bank"], design["varactor"], design["inductor"])
    sheet.text(-400, -700, "generated by python3 -m opaltank.vco from design/vco.toml; edit the design, not this file")
    for index, port in enumerate(PORTS):
        sheet.port(-400, -600 + 30 * index, port)

    # core
    for name, drain, gate in (("MN1", "OUTP", "OUTN"), ("MN2", "OUTN", "OUTP")):
        x = 0 if name == "MN1" else 200
        sheet.device("sg13_lv_nmos", x, 0, _mos("sg13_lv_nmos", nmos["width"], nmos["length"], nmos["fingers"],
                                               name), {"D": drain, "G": gate, "S": "VSS", "B": "VSS"})
    for name, drain, gate in (("MP1", "OUTP", "OUTN"), ("MP2", "OUTN", "OUTP")):
        x = 0 if name == "MP1" else 200
        sheet.device("sg13_lv_pmos", x, -300, _mos("sg13_lv_pmos", pmos["width"], pmos["length"], pmos["fingers"],
                                                  name), {"D": drain, "G": gate, "S": "TAIL", "B": "TAIL"})

    # tail from IBIAS
    sheet.device("sg13_lv_pmos", 0, -500, _mos("sg13_lv_pmos", tail["unit_width"], tail["length"], tail["fingers"],
                                              "MR", tail["reference_units"]),
                 {"D": "IBIAS", "G": "IBIAS", "S": "VDD", "B": "VDD"})
    sheet.device("sg13_lv_pmos", 200, -500, _mos("sg13_lv_pmos", tail["unit_width"], tail["length"],
                                                tail["fingers"], "MT", tail["units"]),
                 {"D": "TAIL", "G": "IBIAS", "S": "VDD", "B": "VDD"})

    # inductor2, substrate on VSS
    sheet.device("inductor", 400, 0, {"name": "L1", "m": 1, "device": "inductor2", "spiceprefix": "X",
                                      "w": _um(coil["width"]), "s": _um(coil["spacing"]), "d": _um(coil["diameter"]),
                                      "nr_r": int(coil["turns"])}, {"p": "OUTP", "m": "OUTN", "XXX": "VSS"})

    # varactors, each coupled to its tank net and biased from VG, with drain, source and well on VTUNE
    side = _um(varactor["coupling_side"])
    for index, (tank, gate) in enumerate((("OUTP", "GVP"), ("OUTN", "GVN"))):
        x = 600 + 300 * index
        sheet.device("cap_cmim", x, 0, {"name": f"CV{index + 1}", "model": "cap_cmim", "w": side, "l": side, "m": 1,
                                        "spiceprefix": "X"}, {"c0": tank, "c1": gate})
        # the RF model's non-quasi-static channel holds the varactor's loss at 5 GHz; the quasi-static one has none
        symbol = "sg13_lv_rf_pmos" if varactor["rfmode"] else "sg13_lv_pmos"
        sheet.device(symbol, x + 100, 200,
                     _mos("sg13_lv_pmos", varactor["width"], varactor["length"], varactor["fingers"],
                          f"MV{index + 1}", rfmode=varactor["rfmode"]),
                     {"D": "VTUNE", "G": gate, "S": "VTUNE", "B": "VTUNE"})
        sheet.device("rhigh", x, 400, _rhigh(f"RV{index + 1}", varactor["bias_width"], varactor["bias_length"]),
                     {"P": gate, "M": "VG"})
    sheet.device("rhigh", 1200, 400, _rhigh("RG1", varactor["divider_width"], varactor["divider_top_length"]),
                 {"P": "VDD", "M": "VG"})
    sheet.device("rhigh", 1200, 700, _rhigh("RG2", varactor["divider_width"], varactor["divider_bottom_length"]),
                 {"P": "VG", "M": "VSS"})
    cap = _um(varactor["divider_cap_side"])
    sheet.device("cap_cmim", 1400, 400, {"name": "CG", "model": "cap_cmim", "w": cap, "l": cap, "m": 1,
                                         "spiceprefix": "X"}, {"c0": "VG", "c1": "VSS"})

    # VTUNE's own decoupling: the varactors draw their even harmonics from it
    cap = _um(varactor["tune_cap_side"])
    sheet.device("cap_cmim", 1400, 700, {"name": "CT", "model": "cap_cmim", "w": cap, "l": cap, "m": 1,
                                         "spiceprefix": "X"}, {"c0": "VTUNE", "c1": "VSS"})

    # bank: the tile's two bankhalf cells, each switch cell with its own switch nodes, pull-downs and dividers
    # and each half with its own inverters, so that the netlist compares device for device with the layout
    _bank(sheet, bank, 1300, 1200)
    return sheet


# the tile's halves: the left as drawn, the right mirrored with its tank nets exchanged
HALVES = {"L": {"OUTP": "OUTP", "OUTN": "OUTN"}, "R": {"OUTP": "OUTN", "OUTN": "OUTP"}}


def bank_cells():
    """Every switch cell of the bank in the order the sheet draws them, with its half, bit, index within the bit
    and half, kind, own switch nodes and the tank nets its OUTP and OUTN plates meet."""
    cells = []
    for half, tanks in HALVES.items():
        counts = {bit: 0 for bit in range(bankhalf.BITS)}
        for bits in bankhalf.PLACEMENT:
            for bit in bits:
                index = counts[bit]
                counts[bit] += 1
                cells.append({"half": half, "bit": bit, "index": index, "kind": bankhalf.KINDS[bit],
                              "suffix": f"{bit}_{index}_{half}", "X": f"X{bit}_{index}_{half}",
                              "Y": f"Y{bit}_{index}_{half}", "NB": f"NB{bit}_{half}", **tanks})
    return cells


def bank_sizes(bank):
    """Sizes of the bank's devices from the generators that draw them: each kind's switch cell, the dividers, the
    pull-downs and the inverters."""
    # the generators read a design file, so the design's own [bank], overrides and all, is written out for them
    with tempfile.TemporaryDirectory(prefix="opaltank-bank-") as folder:
        path = Path(folder) / "vco.toml"
        path.write_text("[bank]\n" + "".join(f"{key} = {value!r}\n" for key, value in bank.items()))
        try:
            units = {kind: switch.parse_name(name) for kind, name in bankhalf.unit_names(path).items()}
            return units, switch.bias_sizes(path), switch.pulldown_sizes(path), bank4.inverter_sizes(path)
        except ValueError as error:
            raise DesignError(str(error).replace(f"{path}: ", "")) from None


def _bank(sheet, bank, left, top):
    units, bias, pulldown, inverter = bank_sizes(bank)
    cells = bank_cells()
    for row, cell in enumerate(cells):
        unit, suffix, control, inverse = units[cell["kind"]], cell["suffix"], f"B{cell['bit']}", cell["NB"]
        x, y = left, top + 300 * row
        side = _um(unit["side"])
        plates = (("CP", cell["OUTP"], cell["X"]), ("CN", cell["OUTN"], cell["Y"]))
        for column, (name, tank, node) in enumerate(plates):
            sheet.device("cap_cmim", x + 300 * column, y, {"name": f"{name}{suffix}", "model": "cap_cmim", "w": side,
                                                           "l": side, "m": 1, "spiceprefix": "X"},
                         {"c0": tank, "c1": node})
        sheet.device("sg13_lv_nmos", x + 600, y,
                     _mos("sg13_lv_nmos", unit["width"], unit["length"], unit["fingers"], f"MS{suffix}"),
                     {"D": cell["X"], "G": control, "S": cell["Y"], "B": "VSS"})
        for index, side in enumerate("XY"):
            node, x0 = cell[side], x + 900 + 900 * index
            sheet.device("sg13_lv_nmos", x0, y,
                         _mos("sg13_lv_nmos", pulldown["width"], pulldown["length"], 1, f"MD{side}{suffix}"),
                         {"D": node, "G": control, "S": "VSS", "B": "VSS"})
            sheet.device("rhigh", x0 + 300, y, _rhigh(f"RT{side}{suffix}", bias["width"], bias["top"]),
                         {"P": inverse, "M": node})
            sheet.device("rhigh", x0 + 600, y, _rhigh(f"RB{side}{suffix}", bias["width"], bias["bottom"]),
                         {"P": node, "M": "VSS"})

    # each half's inverters, one a bit
    for row, half in enumerate(HALVES, len(cells)):
        y = top + 300 * row
        for bit in range(bankhalf.BITS):
            control, inverse, x = f"B{bit}", f"NB{bit}_{half}", left + 600 * bit
            sheet.device("sg13_lv_pmos", x, y,
                         _mos("sg13_lv_pmos", inverter["pmos"], inverter["length"], 1, f"MIP{bit}_{half}"),
                         {"D": inverse, "G": control, "S": "VDD", "B": "VDD"})
            sheet.device("sg13_lv_nmos", x + 300, y,
                         _mos("sg13_lv_nmos", inverter["nmos"], inverter["length"], 1, f"MIN{bit}_{half}"),
                         {"D": inverse, "G": control, "S": "VSS", "B": "VSS"})


PIN_ORDER = {"sg13_lv_nmos": ("D", "G", "S", "B"), "sg13_lv_pmos": ("D", "G", "S", "B"), "cap_cmim": ("c0", "c1"),
             "rhigh": ("P", "M")}
# the resistor symbol takes its third node, the body, as an attribute
BODY_NODES = {"rhigh": 1}


def sheet_of(netlist, columns=16):
    """An xschem Sheet with one symbol for each device line of a flat .subckt of kit devices."""
    sheet = Sheet()
    lines = [line.split() for line in netlist.splitlines() if line.strip()]
    if not lines or lines[0][0] != ".subckt":
        raise DesignError("the netlist does not begin with .subckt")
    sheet.text(-400, -700, f"generated by python3 -m opaltank.vco from the layout generator's netlist of {lines[0][1]}")
    for index, port in enumerate(lines[0][2:]):
        sheet.port(-400, -600 + 30 * index, port)
    devices = [fields for fields in lines[1:] if fields[0].startswith("X")]
    for index, fields in enumerate(devices):
        model = next((f for f in fields if f in PIN_ORDER), None)
        if model is None:
            raise DesignError(f"no kit device in '{' '.join(fields)}'")
        pins = PIN_ORDER[model]
        nets = fields[1:1 + len(pins)]
        bodies = BODY_NODES.get(model, 0)
        attributes = {"name": fields[0][1:], "model": model, "spiceprefix": "X"}
        if bodies:
            attributes["body"] = fields[1 + len(pins)]
        for field in fields[2 + len(pins) + bodies:]:
            key, _, value = field.partition("=")
            attributes[key] = value
        attributes.setdefault("m", 1)
        x, y = 300 * (index % columns), 300 * (index // columns)
        sheet.device(model, x, y, attributes, dict(zip(pins, nets)))
    return sheet


def xschem_netlist(schematic_path, spice_path):
    """Netlist a schematic with xschem as a .subckt; raises RuntimeError when xschem fails."""
    if shutil.which("xschem") is None:
        raise RuntimeError("xschem is not on PATH")
    rcfile = tech.kit_root() / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise RuntimeError(f"the kit's xschemrc is missing: {rcfile}")
    schematic_path, spice_path = Path(schematic_path).resolve(), Path(spice_path).resolve()
    with tempfile.TemporaryDirectory(prefix="opaltank-xschem-") as folder:
        env = dict(os.environ, PDK_ROOT=str(tech.kit_root().parent), PDK="ihp-sg13g2", HOME=folder)
        done = subprocess.run(["xschem", "--rcfile", str(rcfile), "--preinit", "set top_is_subckt 1", "-n", "-s",
                               "-q", "-x", "-o", folder, "-N", "out.spice", str(schematic_path)],
                              cwd=folder, env=env, capture_output=True, text=True, timeout=XSCHEM_TIMEOUT)
        out = Path(folder) / "out.spice"
        if done.returncode != 0 or not out.is_file():
            raise RuntimeError(f"xschem failed (exit {done.returncode}): {done.stdout[-2000:]}{done.stderr[-2000:]}")
        text = out.read_text()
    name = schematic_path.stem
    if f".subckt {name} " not in text or ".ends" not in text:
        raise RuntimeError(f"xschem wrote no .subckt {name}")
    lines = [line for line in text.splitlines() if not line.startswith("** sch_path")]
    lines.insert(0, f"* netlist of {schematic_path.name}, written by xschem through python3 -m opaltank.vco")
    spice_path.write_text("\n".join(lines) + "\n")
    return spice_path


def build(design, folder, name="vco", model=True):
    """Write NAME.sch and NAME.spice (and, with model, the inductor's lumped model) into folder."""
    from .models import inductor

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sch"
    schematic(design).write(path)
    xschem_netlist(path, folder / f"{name}.spice")
    if model:
        coil = design["inductor"]
        geometry = inductor.Geometry(int(coil["turns"]), coil["width"], coil["spacing"], coil["diameter"])
        inductor.write_lib(geometry, folder / "inductor2.lib", _tile_leads(design))
    return folder / f"{name}.spice"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m opaltank.vco",
                                     description="Write the VCO's xschem schematic and netlist from the design TOML.")
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--set", action="append", default=[], metavar="SECTION.KEY=VALUE")
    parser.add_argument("--out", default="cells", help="folder for vco.sch and vco.spice")
    parser.add_argument("--model", default=str(MODEL_LIB), help="where the inductor's model is written")
    args = parser.parse_args(argv)
    try:
        design = load(args.design, args.set)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        schematic(design).write(out / "vco.sch")
        xschem_netlist(out / "vco.sch", out / "vco.spice")

        # the bank alone, from the netlist its layout generator draws
        sheet_of(bank4.schematic("bank4")).write(out / "bank4.sch")
        xschem_netlist(out / "bank4.sch", out / "bank4.spice")
    except (DesignError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    from .models import inductor

    coil = design["inductor"]
    geometry = inductor.Geometry(int(coil["turns"]), coil["width"], coil["spacing"], coil["diameter"])
    inductor.write_lib(geometry, args.model, _tile_leads(design))
    return 0


if __name__ == "__main__":
    sys.exit(main())
