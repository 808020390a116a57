"""Sequencer as kit-cell SPICE"""

import json
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import sim
from .errors import MeasurementError

SOURCE = sim.ROOT / "rtl" / "wadrota_seq.sv"
TOP = "wadrota_seq"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_PREFIX = "sky130_fd_sc_hd__"
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}

# leave out the low-power and probe cells, as the stock platform does
DONT_USE = ("*lpflow*", "*probe*")

SCRIPT = """read_slang {source} --top {top}
synth -top {top} -flatten
dfflibmap -liberty {liberty} {dont_use}
abc -liberty {liberty} {dont_use}
opt_clean -purge
stat -liberty {liberty}
write_json {json}
"""


class SynthesisError(MeasurementError):
    """Yosys failed, or its netlist cannot be written as kit cells."""


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass(frozen=True)
class Netlist:
    path: Path
    name: str
    ports: tuple


def subckt_ports(text):
    """Name and ports of the first .subckt line of a SPICE text, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\.subckt\s+(\S+)\s+([^\n]*)$", joined, re.M | re.I)
    if not match:
        raise SynthesisError(f"no .subckt line in {text[:60]!r}")
    return match.group(1), match.group(2).split()


def used_cells(text):
    """Kit cells that a cell's body instantiates."""
    joined = re.sub(r"\n\+", " ", text)
    return {line.split()[-1] for line in joined.splitlines() if re.match(r"x", line, re.I) and KIT_PREFIX in line.split()[-1]}


def instance_line(instance, cell_text):
    """One X line, the nets in the order of the kit cell's own ports."""
    _, ports = subckt_ports(cell_text)
    unknown = set(instance.pins) - set(ports)
    if unknown:
        raise SynthesisError(f"{instance.name}: {instance.cell} has no pin {', '.join(sorted(unknown))}")
    nets = []
    for port in ports:
        if port in instance.pins:
            nets.append(instance.pins[port])
        elif port in SUPPLY_PINS:
            nets.append(SUPPLY_PINS[port])
        else:
            raise SynthesisError(f"{instance.name}: pin {port} of {instance.cell} is not connected")
    return f"{instance.name} {' '.join(nets)} {instance.cell}\n"


def write_subckt(name, ports, instances, cell_text=sim.kit_cell):
    """A subcircuit of kit cells, followed by the kit's own subcircuit of every cell it uses."""
    lines = [f".subckt {name} {' '.join(ports)} vdd vss\n"]
    texts = {}
    for instance in instances:
        if instance.cell not in texts:
            texts[instance.cell] = cell_text(instance.cell)
        lines.append(instance_line(instance, texts[instance.cell]))
    lines.append(f".ends {name}\n")

    # cells inside cells
    pending = [cell for text in texts.values() for cell in used_cells(text)]
    while pending:
        cell = pending.pop()
        if cell not in texts:
            texts[cell] = cell_text(cell)
            pending.extend(used_cells(texts[cell]))

    return "".join(lines) + "".join(f"\n{texts[cell].rstrip()}\n" for cell in sorted(texts))


def net_names(module):
    """SPICE net of every bit: ports and named wires by name, bus bits with their index appended."""
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0])):
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                label = name if len(bits) == 1 else f"{name}{index}"
                names[bit] = re.sub(r"\W", "_", label) if not net.get("hide_name") else f"n{bit}"
    return names


def from_json(data, top=TOP):
    """Ports, most significant bit first, and instances of a Yosys JSON netlist."""
    module = data.get("modules", {}).get(top)
    if module is None:
        raise SynthesisError(f"the netlist has no module {top}")
    names = net_names(module)

    def net(bit):
        if bit in CONSTANTS:
            return CONSTANTS[bit]
        if bit not in names:
            raise SynthesisError(f"bit {bit!r} of {top} has no net")
        return names[bit]

    ports = []
    for port in module["ports"].values():
        ports.extend(net(bit) for bit in reversed(port["bits"]))

    instances = []
    for number, (name, cell) in enumerate(module["cells"].items(), start=1):
        if not cell["type"].startswith(KIT_PREFIX):
            raise SynthesisError(f"{name} is a {cell['type']}, not a kit cell")
        pins = {}
        for pin, bits in cell["connections"].items():
            if len(bits) != 1:
                raise SynthesisError(f"{name}: pin {pin} of {cell['type']} has {len(bits)} bits")
            pins[pin] = net(bits[0])
        instances.append(Instance(f"x{number}", cell["type"], pins))
    return ports, instances


def synthesize(folder, source=SOURCE, top=TOP):
    """Synthesize the sequencer onto the kit's cells in `folder`; return its SPICE netlist."""
    liberty = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY
    if not liberty.is_file():
        raise SynthesisError(f"kit Liberty not found: {liberty}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_json = folder / f"{top}.json"
    log = folder / "yosys.log"
    script = folder / "synth.ys"
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    script.write_text(SCRIPT.format(source=source, top=top, liberty=liberty, dont_use=dont_use, json=netlist_json))

    # run Yosys
    print(f"  yosys {source.name} onto sky130_fd_sc_hd", flush=True)
    try:
        result = subprocess.run(["yosys", "-q", "-l", str(log), str(script)], capture_output=True, text=True)
    except FileNotFoundError:
        raise SynthesisError("yosys not found") from None
    if result.returncode != 0:
        raise SynthesisError(f"yosys failed with exit code {result.returncode} (see {log})")
    try:
        data = json.loads(netlist_json.read_text())
    except (OSError, ValueError) as error:
        raise SynthesisError(f"no netlist from yosys: {error}") from None

    # write the cells as SPICE
    ports, instances = from_json(data, top)
    path = folder / f"{top}.spice"
    path.write_text(f"* {top}, synthesized by Yosys onto sky130_fd_sc_hd cells; written by wadrota.logic\n\n" + write_subckt(top, ports, instances))
    print(f"  {top}: {len(instances)} kit cells in {path.name}", flush=True)
    return Netlist(path, top, tuple(ports) + ("vdd", "vss"))
