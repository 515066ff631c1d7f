import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import check, measure

NMOS = ("sg13_lv_nmos", "sg13_hv_nmos")
PMOS = ("sg13_lv_pmos", "sg13_hv_pmos")
GROUND = "0"


class StressError(RuntimeError):
    pass


@dataclass
class Mos:
    name: str
    channel: str
    drain: str
    gate: str
    source: str
    bulk: str


def devices(cells, deck, instance="xdut"):
    """Every MOS under the deck's instance, with its terminals named as ngspice names the nodes."""
    circuits = _circuits(cells)
    subckt, ports = dut_ports(circuits, deck, instance)
    found = []
    _walk(circuits, subckt, instance, ports, found, depth=0)
    if not found:
        raise StressError(f"{cells} holds no MOS under {instance} ({subckt})")
    return found


def _circuits(cells):
    try:
        return check.read_netlist(cells)
    except check.Unreadable as error:
        raise StressError(str(error)) from None


def _instance(deck, instance):
    path = Path(deck)
    if not path.is_file():
        raise StressError(f"no deck {path}")
    for number, line in check.spice_lines(path.read_text()):
        words = line.split()
        if words[0].lower() == instance:
            return words[-1], [w.lower() for w in words[1:-1]]
    raise StressError(f"{path} has no instance {instance}")


def _walk(circuits, subckt, prefix, ports, found, depth):
    circuit = circuits.get(check.fold(subckt))
    if circuit is None:
        raise StressError(f"no subcircuit {subckt} in the netlist")
    if depth > 20:
        raise StressError(f"subcircuits nest deeper than 20 levels at {prefix}")

    def node(name):
        name = name.lower()
        if name in ports:
            return ports[name]
        return f"{prefix}.{name}"

    for element in circuit.elements:
        if element.name[0].upper() != "X":
            continue
        model = element.model.lower()
        path = f"{prefix}.{element.name.lower()}"
        if model in NMOS or model in PMOS:
            if len(element.nodes) != 4:
                raise StressError(f"{path} ({model}) has {len(element.nodes)} nodes, not 4")
            drain, gate, source, bulk = (node(n) for n in element.nodes)
            found.append(Mos(path, "n" if model in NMOS else "p", drain, gate, source, bulk))
        elif check.fold(model) in circuits:
            inner = circuits[check.fold(model)]
            if len(inner.ports) != len(element.nodes):
                raise StressError(f"{path} gives {len(element.nodes)} nodes to {model}, which has "
                                  f"{len(inner.ports)} ports")
            mapping = {p.lower(): node(n) for p, n in zip(inner.ports, element.nodes)}
            _walk(circuits, model, path, mapping, found, depth + 1)


def dut_ports(circuits, deck, instance="xdut"):
    """The DUT's subcircuit, and each of its ports mapped to the deck's node on it."""
    subckt, nodes = _instance(deck, instance)
    circuit = circuits.get(check.fold(subckt))
    if circuit is None:
        raise StressError(f"no subcircuit {subckt} in the netlist")
    if len(circuit.ports) != len(nodes):
        raise StressError(f"{instance} gives {len(nodes)} nodes to {subckt}, which has {len(circuit.ports)} ports")
    return subckt, {port.lower(): node for port, node in zip(circuit.ports, nodes)}


def read_raw(path):
    """Vectors of an ngspice raw file (real, binary or ascii) by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"no raw file {path}")
    data = path.read_bytes()
    names, count, points, body, binary = [], None, None, None, None
    offset = 0
    while offset < len(data):
        end = data.find(b"\n", offset)
        if end < 0:
            break
        line = data[offset:end].decode("latin-1")
        offset = end + 1
        if line.startswith("Flags:") and "complex" in line:
            raise StressError(f"{path} holds complex data; a transient is expected")
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            if count is None:
                raise StressError(f"{path}: variables before their count")
            for _ in range(count):
                end = data.find(b"\n", offset)
                fields = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(fields) < 3:
                    raise StressError(f"{path}: unread variable line {fields}")
                names.append(fields[1].lower())
        elif line.startswith("Binary:") or line.startswith("Values:"):
            binary = line.startswith("Binary:")
            body = data[offset:]
            break
    if body is None or count is None or points is None or len(names) != count:
        raise StressError(f"{path} is no ngspice raw file")
    if binary:
        size = count * points * 8
        if len(body) < size:
            raise StressError(f"{path} is cut short: {len(body)} bytes of {size}")
        table = np.frombuffer(body[:size], dtype="<f8").reshape(points, count)
    else:
        numbers = body.decode("latin-1").split()
        try:
            values = [float(word) for index, word in enumerate(numbers) if index % (count + 1)]
        except ValueError as error:
            raise StressError(f"{path}: {error}") from None
        if len(values) != count * points:
            raise StressError(f"{path} holds {len(values)} values, not {count * points}")
        table = np.array(values).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path} holds nan or inf values")
    return {name: table[:, index] for index, name in enumerate(names)}


def voltage(waves, node):
    if node == GROUND:
        return np.zeros_like(waves["time"])
    key = f"v({node})"
    if key not in waves:
        key = node
    if key not in waves:
        raise StressError(f"no voltage of node {node} among the saved vectors")
    return waves[key]


@dataclass
class Worst:
    value: float
    device: str
    between: str


def stresses(mos_list, waves):
    """Largest gate-oxide voltage and largest junction forward bias over one run's saved window."""
    if "time" not in waves or len(waves["time"]) < 2:
        raise StressError("the run saved no time points")
    oxide = Worst(-np.inf, "", "")
    junction = Worst(-np.inf, "", "")
    drain_source = Worst(-np.inf, "", "")
    wells = {}
    for mos in mos_list:
        v = {t: voltage(waves, getattr(mos, t)) for t in ("drain", "gate", "source", "bulk")}
        for other in ("drain", "source", "bulk"):
            value = float(np.max(np.abs(v["gate"] - v[other])))
            if value > oxide.value:
                oxide = Worst(value, mos.name, f"gate to {other}")
        value = float(np.max(np.abs(v["drain"] - v["source"])))
        if value > drain_source.value:
            drain_source = Worst(value, mos.name, "drain to source")
        # p+ in an n-well conducts when it rises over the well, n+ in the substrate when it falls under it
        sign = 1.0 if mos.channel == "p" else -1.0
        for side in ("drain", "source"):
            value = float(np.max(sign * (v[side] - v["bulk"])))
            if value > junction.value:
                junction = Worst(value, mos.name, f"{side} to {'well' if mos.channel == 'p' else 'substrate'}")
        if mos.channel == "p":
            wells.setdefault(mos.bulk, mos.name)
    for well, name in wells.items():
        value = float(np.max(-voltage(waves, well)))
        if value > junction.value:
            junction = Worst(value, name, "substrate to well")
    return oxide, junction, drain_source


def worst_of(results):
    """The greatest of several Worst records, keeping the first on a tie."""
    if not results:
        raise StressError("no run to judge")
    best = results[0]
    for result in results[1:]:
        if result[0].value > best[0].value:
            best = result
    return best


def post(folder, states):
    """Figures of the stress bench from the raw file of each state in folder."""
    folder = Path(folder)
    mos_list = devices(folder / "cells.spice", folder / "run.sp")
    oxides, junctions, spans = [], [], []
    for index, label in enumerate(states):
        waves = read_raw(folder / f"stress{index}.raw")
        oxide, junction, span = stresses(mos_list, waves)
        print(f"{label}: gate oxide {oxide.value:.3f} V ({oxide.device}, {oxide.between}), "
              f"junction {junction.value:.3f} V ({junction.device}, {junction.between}), "
              f"drain-source {span.value:.3f} V ({span.device})")
        oxides.append((oxide, label))
        junctions.append((junction, label))
        spans.append((span, label))
    print(f"{len(mos_list)} MOS devices judged")
    oxide, junction, span = worst_of(oxides), worst_of(junctions), worst_of(spans)
    print(f"largest gate oxide: {oxide[0].device}, {oxide[0].between}, at {oxide[1]}")
    print(f"largest junction forward bias: {junction[0].device}, {junction[0].between}, at {junction[1]}")
    return {"device_voltage_v": oxide[0].value, "junction_forward_v": junction[0].value,
            "drain_source_v": span[0].value}


def main(argv=None):
    from . import decks

    parser = argparse.ArgumentParser(prog="python3 -m opaltank.stress")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures = post(args.folder, decks.stress_labels())
    except (StressError, measure.MeasureError) as error:
        print(f"error: stress: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
