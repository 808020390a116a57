"""ngspice runs for the transmit benches"""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

# ngspice's own errors, and a co-simulation that failed to load, which ngspice survives
FAILURE = re.compile(
    r"^\s*error|unable to open input file|cannot open shared library|d_cosim failed|icarus shim failed", re.I
)

BOLTZMANN = 1.380649e-23
LOAD_OHM = 50.0
F_LO = 4.8e9
NOISE_SEED = 1


class SimulationError(MeasurementError):
    """ngspice failed or reported an error."""


@dataclass
class Corner:
    """Where a bench runs, as the sign-off tool sets it."""

    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    workdir: Path

    @classmethod
    def from_environment(cls):
        missing = [
            key
            for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
            if not os.environ.get(key)
        ]
        if missing:
            raise SimulationError(f"run this bench through signoff: {', '.join(missing)} not set")
        return cls(
            name=os.environ.get("SIGNOFF_CORNER", "unnamed"),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            workdir=Path(os.environ["SIGNOFF_DIR"]),
        )

    def at(self, temp, vdd):
        """The same process corner at another temperature and supply."""
        text = self.header.read_text()
        if not re.search(r"^\.temp\s", text, re.M):
            raise SimulationError(f"{self.header}: no .temp line to replace")
        text = re.sub(r"^\.temp\s.*$", f".temp {temp:g}", text, flags=re.M)
        text = re.sub(r"^\.param vdd=.*$", f".param vdd={vdd:g}", text, flags=re.M)
        self.workdir.mkdir(parents=True, exist_ok=True)
        header = self.workdir / f"header_{temp:g}C_{vdd:g}V.spice"
        header.write_text(text)
        return Corner(f"{self.name}@{temp:g}C", vdd, temp, header, self.netlist, self.workdir)

    def without_mismatch(self):
        """The same corner with the mismatch of a sampled run switched off.

        The seed line is set to one value as well, so a sample and the nominal run give
        the same header text once nothing random is left in it.
        """
        text = self.header.read_text()
        if not re.search(r"^\.param MC_MM_SWITCH=", text, re.M):
            raise SimulationError(f"{self.header}: no MC_MM_SWITCH line to replace")
        text = re.sub(r"^\.param MC_MM_SWITCH=.*$", ".param MC_MM_SWITCH=0", text, flags=re.M)
        text = re.sub(r"^(\.option.*\bseed=)\d+", r"\g<1>1", text, flags=re.M)
        header = self.header.with_name(self.header.stem + "_nominal.spice")
        header.write_text(text)
        return Corner(f"{self.name} nominal", self.vdd, self.temp, header, self.netlist, self.workdir)


def kit_cell(name):
    """The SPICE text of one sky130_fd_sc_hd cell, taken from the kit."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise SimulationError(f"kit cell library not found: {library}")
    text = library.read_text()
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise SimulationError(f"{name} is not in {library}")
    return match.group(0) + "\n"


def noise_source(name, plus, minus, temp_c, stop_s, step_s=100e-12, seed=NOISE_SEED):
    """Current source with the thermal noise of the 50 ohm load from 0 to stop_s, then none.

    The values are drawn every step_s from a fixed seed and joined by straight lines, so
    the band is about 1/(2 step_s) and the deck is the same whatever seed ngspice gets.
    A 100 ps step gives a 5 GHz band, which covers the output and the LO. The noise only
    starts the oscillation, and every value is a breakpoint: run for the whole of a
    locked transmit deck they cost 17% of its Newton iterations.
    """
    density = math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) / LOAD_OHM)
    sigma = density * math.sqrt(1 / (2 * step_s))
    count = int(round(stop_s / step_s))
    values = np.random.default_rng(seed).normal(0.0, sigma, count + 1)
    values[-1] = 0.0
    points = " ".join(f"{number * step_s:.6g} {value:.4g}" for number, value in enumerate(values))
    return f"{name} {plus} {minus} pwl({points})\n"


def driven_pin(node, points, vdd):
    """A pin fed through 100 ohm from a piecewise-linear source; points are (s, level 0/1)."""
    pwl = " ".join(f"{t:.6g} {vdd * level:.4g}" for t, level in points)
    return f"v_{node} {node}_src 0 pwl({pwl})\nr_{node} {node}_src {node} 100\n"


def clock_pin(node, period, vdd, delay, edge_s=100e-12):
    """A square clock fed through 100 ohm, first rising edge at `delay`, 100 ps edges."""
    high = period / 2 - edge_s
    pulse = f"pulse(0 {vdd:.4g} {delay:.6g} {edge_s:.4g} {edge_s:.4g} {high:.6g} {period:.6g})"
    return f"v_{node} {node}_src 0 {pulse}\nr_{node} {node}_src {node} 100\n"


def static_pin(node, level, vdd):
    return f"v_{node} {node}_src 0 {vdd * level:.4g}\nr_{node} {node}_src {node} 100\n"


def edges(times, start_level, edge_s=100e-12):
    """Piecewise-linear points of a logic signal toggling at the given times, 100 ps edges."""
    level = start_level
    points = [(0.0, level)]
    for t in times:
        points.append((t, level))
        level = 1 - level
        points.append((t + edge_s, level))
    return points


def load_and_supplies(corner, noise_stop_s):
    """The 50 ohm load with its start-up noise up to noise_stop_s, and the two supplies at the corner's voltage."""
    return (
        f"rload rf_p rf_n {LOAD_OHM}\n"
        + noise_source("inoise", "rf_p", "rf_n", corner.temp, noise_stop_s)
        + f"vdd vdd 0 {corner.vdd}\nvddpa vddpa 0 {corner.vdd}\n"
    )


TOP_CELLS = ("wadrota_tx.spice", "wadrota_xfmr.spice", "wireload.spice")


def includes(corner):
    files = [corner.header, corner.netlist] + [ROOT / "cells" / name for name in TOP_CELLS]
    return "".join(f'.include "{path}"\n' for path in files)


def circuit_text(corner):
    """Every netlist that a transmit deck includes but the models, as one text."""
    files = [corner.netlist] + [ROOT / "cells" / name for name in TOP_CELLS]
    missing = [str(path) for path in files if not Path(path).is_file()]
    if missing:
        raise SimulationError(f"netlist not found: {', '.join(missing)}")
    return "".join(Path(path).read_text() for path in files)


def compile_verilog(sources, image, parameters=None):
    """Compile SystemVerilog sources with Icarus into `image`; `parameters` override the top's."""
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise SimulationError("iverilog is not on PATH")
    image = Path(image)
    image.parent.mkdir(parents=True, exist_ok=True)
    if image.exists():
        image.unlink()
    command = [iverilog, "-g2012", "-o", str(image)]
    command += [f"-P{name}={value}" for name, value in (parameters or {}).items()]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        names = ", ".join(Path(source).name for source in sources)
        raise SimulationError(f"iverilog failed on {names}:\n{result.stdout}{result.stderr}")
    return image


def run(corner, stem, deck):
    """Write and run one deck in the corner's folder; return the path of its raw file."""
    workdir = corner.workdir
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    deck_path = workdir / f"{stem}.sp"
    log_path = workdir / f"{stem}.log"
    raw_path = workdir / f"{stem}.raw"
    if raw_path.exists():
        raw_path.unlink()
    deck_path.write_text(deck.replace("@RAW@", str(raw_path)))

    print(f"  ngspice {deck_path.name}", flush=True)
    result = subprocess.run(
        ["ngspice", "-b", deck_path.name], cwd=workdir, capture_output=True, text=True
    )
    log_path.write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise SimulationError(f"{deck_path}: {detail} (see {log_path})")
    if not raw_path.is_file():
        raise SimulationError(f"{deck_path}: no raw file written (see {log_path})")
    return raw_path
