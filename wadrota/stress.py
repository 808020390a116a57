"""Device stress in the core"""

import re
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_", re.I)
MIM = re.compile(r"^sky130_fd_pr__cap_mim_", re.I)
TERMINALS = ("drain", "gate", "source", "bulk")
# Gate to bulk is left out: an off device holds its gate near its bulk, and an inverted
# channel, not the bulk, faces the gate of an on device.
PAIRS = (("drain", "gate"), ("drain", "source"), ("drain", "bulk"), ("gate", "source"), ("source", "bulk"))
# The pair's drains sit at vddpa and swing above it, so their junctions to the
# substrate see vddpa plus the single-ended swing in any centre-tapped NMOS tank.
# Only the oxide and channel pairs are held to the budget; the junctions get their own figure.
PAIR_OXIDE = {("drain", "gate"), ("gate", "source"), ("drain", "source")}
TANK = {"outp", "outn"}
GROUND = {"0", "gnd"}


@dataclass
class Device:
    """One MOSFET of the core, its terminals named as nodes of the deck."""

    path: str
    nets: dict
    names: dict
    group: str = ""


def parse(text):
    """Subcircuits of a netlist, name -> (ports, instance lines), and its top-level instance lines."""
    lines = []
    for raw_line in text.splitlines():
        line = raw_line.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())

    cells = {}
    top = []
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif keyword[0] == "x":
            instance = [word.lower() for word in words if "=" not in word]
            (top if current is None else cells[current][1]).append(instance)
    return cells, top


def classify(nets, plates):
    """Device group from the core-level names of its terminals.

    A bank switch joins two capacitor plates. Every other device that is none of the
    named ones (plate pulls, park devices and their supply) is a pull device.
    """
    drain, gate, source = nets["drain"], nets["gate"], nets["source"]
    if drain == gate == source:
        return "dummy"
    if gate in TANK:
        return "pair"
    if gate == "inj":
        return "inj"
    if gate == "nbias":
        return "tail"
    if drain in plates and source in plates:
        return "bank"
    return "pull"


def core_devices(text, core="xtx.xcore", depth_limit=6):
    """Every MOSFET under the instance `core` of a deck, with deck node names for its terminals.

    `text` holds the deck and every netlist it includes but the models. Node names follow
    ngspice (xtx.xcore.cs), so the schematic's nested bank gives xtx.xcore.xbank.p0 and an
    extracted core, whose inner nets are already flat, xtx.xcore.xbank_p0. Groups are
    decided on the names that the nets have in the core.
    """
    cells, top = parse(text)
    prefix = core + "."
    devices = []
    plates = set()
    reached = []

    def walk(instances, path, deck_names, core_names, depth):
        if depth > depth_limit:
            raise MeasurementError(f"subcircuit nesting too deep at {path}")
        for words in instances:
            name, rest = words[0], words[1:]
            model_index = next((i for i, word in enumerate(rest) if MOSFET.match(word) or MIM.match(word) or word in cells), None)
            if model_index is None:
                continue
            model, nodes = rest[model_index], rest[:model_index]

            def deck(node):
                return deck_names.get(node, node if not path else f"{path.rstrip('.')}.{node}")

            def named(node):
                if core_names is None:
                    return None
                return core_names.get(node, f"{path[len(prefix):]}{node}")

            if MIM.match(model):
                if core_names is not None:
                    plates.update(named(node) for node in nodes)
                continue
            if MOSFET.match(model):
                if core_names is None:
                    continue
                if len(nodes) != 4:
                    raise MeasurementError(f"{path}{name}: a MOSFET with {len(nodes)} nodes")
                deck_nodes = dict(zip(TERMINALS, (deck(node) for node in nodes)))
                devices.append(Device(f"{path[len(prefix):]}{name}", deck_nodes, dict(zip(TERMINALS, (named(node) for node in nodes)))))
                continue

            ports = cells[model][0]
            if len(ports) != len(nodes):
                raise MeasurementError(f"{path}{name}: {len(nodes)} nodes for {len(ports)} ports of {model}")
            inner = f"{path}{name}."
            inner_deck = {port: deck(node) for port, node in zip(ports, nodes)}
            if inner == prefix:
                reached.append(model)
                inner_core = {port: port for port in ports}
            elif core_names is not None:
                inner_core = {port: named(node) for port, node in zip(ports, nodes)}
            else:
                inner_core = None
            if core_names is None and not prefix.startswith(inner):
                continue
            walk(cells[model][1], inner, inner_deck, inner_core, depth + 1)

    walk(top, "", {}, None, 0)
    if not reached:
        raise MeasurementError(f"the deck has no instance {core}")
    if not devices:
        raise MeasurementError(f"no MOSFET found under {core}")
    plates -= TANK
    for device in devices:
        device.group = classify(device.names, plates)
    return devices


def vector(node):
    return None if node in GROUND else f"v({node})"


def saved_vectors(devices):
    """Node voltage vectors that the stress figures need, ground left out."""
    names = {vector(node) for device in devices for node in device.nets.values()}
    return tuple(sorted(name for name in names if name))


def peak_stress(waves, devices, window):
    """Largest |V(a) - V(b)| over the window, for each group and terminal pair.

    Returns {group: (volts, device path, terminal pair)} and the same for the pair's
    junctions to the substrate, under the group name 'pair_bulk'.
    """
    cache = {}

    def voltage(node):
        if node not in cache:
            name = vector(node)
            cache[node] = 0.0 if name is None else np.asarray(waves[name])[window]
        return cache[node]

    worst = {}
    for device in devices:
        for first, second in PAIRS:
            difference = np.abs(voltage(device.nets[first]) - voltage(device.nets[second]))
            peak = float(np.max(difference)) if np.ndim(difference) else float(difference)
            group = device.group
            if group == "pair" and (first, second) not in PAIR_OXIDE:
                group = "pair_bulk"
            if group not in worst or peak > worst[group][0]:
                worst[group] = (peak, device.path, f"{first}-{second}")
    return worst


def stress_figures(worst):
    """Figures named stress_GROUP_v."""
    return {f"stress_{group}_v": peak for group, (peak, _, _) in sorted(worst.items())}
