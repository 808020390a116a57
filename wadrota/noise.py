"""Output phase noise estimate"""

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import adler
from .envelope import F_OUT, WINDOW_PERIODS
from .errors import MeasurementError
from .evm import PATTERN, SYMBOL_PERIOD
from .raw import read_raw
from .sim import BOLTZMANN, ROOT, SimulationError

F_LO = 2 * F_OUT
WINDOW_S = WINDOW_PERIODS / F_OUT
# The EVM fits one complex gain to the eight symbol ends of a lock, which removes
# phase wander slower than the pattern, so the band starts at its repeat rate.
LOWEST_HZ = 1 / (len(PATTERN) * SYMBOL_PERIOD)
HIGHEST_HZ = F_OUT
OFFSETS = np.geomspace(LOWEST_HZ, HIGHEST_HZ, 600)
LOADED_Q = 4.0
LEVEL_TOLERANCE = 0.01
SUM_TOLERANCE = 1e-6
SETTLED = 0.05
EDGE_START_S = 10e-9

CONFIG = "noise/noise.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
LOSS = ("rload", "xxfmr")
LOAD = ("rload",)
TANK_HZ = 2.4e9
PUSH_LOW_HZ = 10e6


@dataclass(frozen=True)
class Lock:
    code: int
    lock_range: float


# Trimmed tank code and output lock range of each corner at its own temperature, from the
# tx runs on the extracted core recorded in the design review (CI run of commit 35d072b).
LOCKS = {
    "tt": Lock(13, 0.0604),
    "ss_cold": Lock(7, 0.0555),
    "ff_hot": Lock(19, 0.0663),
}


@dataclass(frozen=True)
class Stage:
    label: str
    node: str
    devices: tuple


# A stage's own devices drive its node. The first stage also owns the LO source and
# the feedback resistor at its input.
STAGES = (
    Stage("mid", "v(xa.mid)", ("xa.xstage_n", "xa.xstage_p", "xa.xfoot_n", "xa.xpark_p", "xa.xfb_r", "rlop")),
    Stage("a", "v(a)", ("xa.xout_n", "xa.xout_p")),
    Stage("mx", "v(xs.mx)", ("xs.xtg_a_n", "xs.xtg_a_p", "xs.xtg_b_n", "xs.xtg_b_p", "xs.xoff_mx")),
    Stage("n1", "v(xs.n1)", ("xs.xdrv1_n", "xs.xdrv1_p")),
    Stage("n2", "v(xs.n2)", ("xs.xdrv2_n", "xs.xdrv2_p")),
    Stage("n3", "v(xs.n3)", ("xs.xdrv3_n", "xs.xdrv3_p")),
    Stage("n4", "v(xs.n4)", ("xs.xdrv4_n", "xs.xdrv4_p")),
    Stage("n5", "v(xs.n5)", ("xs.xdrv5_n", "xs.xdrv5_p")),
    Stage("y", "v(y)", ("xs.xdrv6_n", "xs.xdrv6_p", "xinj")),
)
JOIN = "mx"
CORE_FIGURES = (
    "f_dir0_ghz", "f_dir1_ghz", "f_pull_ghz", "pload_dir0_mw", "pload_dir1_mw",
    "nbias_dir0_v", "nbias_pull_v", "settle_dir0", "settle_dir1", "settle_pull",
)


@dataclass(frozen=True)
class Edges:
    rise: float
    fall: float
    duty: float
    period: float


# Spectra


def instance_path(name):
    """Instance path of a noise vector's device: onoise.m.xs.xdrv1_n.m... gives xs.xdrv1_n.m..."""
    key = name[len("onoise"):].lstrip("._")
    if len(key) > 2 and key[1] == ".":
        key = key[2:]
    return key


def noise_sources(waves):
    """Output noise power density (V^2/Hz) of every device, keyed by instance path.

    ngspice gives each device's rms density and, beside it, one vector for each of its
    generators (name.id, name_thermal). Only the device totals are kept, and they must
    add up to the total output density.
    """
    if "frequency" not in waves or "onoise_spectrum" not in waves:
        raise MeasurementError(f"{waves.path}: not a noise spectrum (no frequency or onoise_spectrum)")
    names = [name for name in waves.names if name.startswith("onoise") and name != "onoise_spectrum"]
    present = set(names)

    # Drop the generators of each device
    def is_generator(name):
        return any(name[:index] in present for index, mark in enumerate(name) if mark in "._" and index > len("onoise"))

    sources = {}
    for name in names:
        values = np.asarray(waves[name], dtype=float)
        if np.any(~np.isfinite(values)) or np.any(values < 0):
            raise MeasurementError(f"{waves.path}: {name} has negative or undefined noise")
        if not is_generator(name):
            sources[instance_path(name)] = values**2
    if not sources:
        raise MeasurementError(f"{waves.path}: no device noise vectors")

    # Check the sum
    total = np.asarray(waves["onoise_spectrum"], dtype=float) ** 2
    summed = sum(sources.values())
    if not np.allclose(summed, total, rtol=SUM_TOLERANCE, atol=0):
        worst = np.max(np.abs(summed / np.where(total > 0, total, np.inf) - 1))
        raise MeasurementError(f"{waves.path}: device noise adds up to the total only within {worst:.2g}")
    return sources


def belongs(path, instance):
    return path == instance or path.startswith(instance + ".")


def group_density(sources, instances):
    """Summed density of the devices under the given instance paths; each must be found."""
    total = 0
    for instance in instances:
        found = [density for path, density in sources.items() if belongs(path, instance)]
        if not found:
            raise MeasurementError(f"no noise from {instance}")
        total = total + sum(found)
    return total


def poly_resistors(cells_text):
    """Names of the instances of a poly resistor in a cell netlist."""
    return sorted(set(re.findall(r"^\s*(x\S+)\s.*\bsky130_fd_pr__res_\w*_po\w*", cells_text, re.M | re.I)))


def resistor_noise(sources, names):
    """Density of every poly resistor instance, keyed by its path; each name must be found."""
    found = {}
    for path, density in sources.items():
        parts = path.split(".")
        for index, part in enumerate(parts[:-1]):
            if part in names:
                instance = ".".join(parts[: index + 1])
                found[instance] = found.get(instance, 0) + density
                break
    missing = sorted(set(names) - {path.split(".")[-1] for path in found})
    if missing:
        raise MeasurementError(f"poly resistors {', '.join(missing)} are in the circuit but not in the noise")
    return found


def interpolate(frequency, density, at):
    return np.interp(np.log(at), np.log(frequency), density)


# Edges


def crossings(time, values, level):
    """Times of the rising and falling crossings of a level, linearly interpolated."""
    above = values >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    times = time[index] + share * (time[index + 1] - time[index])
    rising = above[index + 1]
    return times[rising], times[~rising]


def edges(time, values, vdd, start=EDGE_START_S):
    """Slews at the half-supply crossings, taken from 40 to 60% of the supply, and the duty cycle."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    keep = time >= start
    time, values = time[keep], values[keep]
    levels = [crossings(time, values, share * vdd) for share in (0.4, 0.5, 0.6)]
    (low_up, low_down), (mid_up, mid_down), (high_up, high_down) = levels
    if len(mid_up) < 4 or len(mid_down) < 4:
        raise MeasurementError(f"only {len(mid_up)} rising and {len(mid_down)} falling edges after {start:g} s")

    # Measure each edge's slew between its 40% and 60% crossings
    def slews(middle, before, after):
        result = []
        for moment in middle:
            first = before[before <= moment]
            last = after[after >= moment]
            if first.size and last.size:
                result.append(0.2 * vdd / (last[0] - first[-1]))
        if len(result) < 3:
            raise MeasurementError("too few whole edges to measure a slew")
        return float(np.mean(result))

    rise = slews(mid_up, low_up, high_up)
    fall = slews(mid_down, high_down, low_down)

    # Take the period, and the duty from each rising crossing to the next falling one
    period = float(np.mean(np.diff(mid_up)))
    highs = [mid_down[mid_down > moment][0] - moment for moment in mid_up[:-1] if np.any(mid_down > moment)]
    return Edges(rise, fall, float(np.mean(highs)) / period, period)


def edge_noise(frequency, density, slew, vdd):
    """Rms noise that one edge sees: the noise averaged over the edge.

    The crossing sees the noise averaged over the time the edge takes to cross the
    supply at its slew (tau = vdd / slew), a window whose power response is sinc^2(f tau).
    The edge's time error is this voltage over the slew.
    """
    tau = vdd / slew
    return math.sqrt(np.trapezoid(density * np.sinc(frequency * tau) ** 2, frequency))


def centre_weight(frequency, found, vdd):
    """Power response (s^2/V^2) of the pulse centre's time to node noise at each frequency.

    A rising edge moves by -v/rise and a falling edge by +v/fall, each averaged over its
    own window, and the pulse centre is their mean. The falling edge comes duty * period
    later, so slow noise, which moves both edges alike, changes the duty cycle and hardly
    the centre.
    """
    rising = -np.sinc(frequency * vdd / found.rise) / found.rise
    falling = np.sinc(frequency * vdd / found.fall) / found.fall
    delay = np.exp(2j * np.pi * frequency * found.duty * found.period)
    return np.abs(rising + falling * delay) ** 2 / 4


def timing_density(offsets, frequency, density, found, vdd, f_lo=F_LO):
    """One-sided density (s^2/Hz) of the injection's pulse-centre time at each offset.

    The centre is taken once a period, so node noise at every offset from each
    harmonic of the LO folds onto the offset: S_t(f) = sum over m of W(f + m f_lo) S(|f + m f_lo|).
    """
    if frequency[0] > offsets[0] or frequency[-1] < 10 * f_lo:
        raise MeasurementError(
            f"noise sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover "
            f"{offsets[0]:.3g} Hz to ten LO harmonics"
        )
    total = np.zeros_like(offsets)
    harmonics = int(frequency[-1] // f_lo) + 1
    for harmonic in range(-harmonics, harmonics + 1):
        at = np.abs(offsets + harmonic * f_lo)
        inside = (at >= frequency[0]) & (at <= frequency[-1])
        total[inside] += centre_weight(at[inside], found, vdd) * interpolate(frequency, density, at[inside])
    return total


# Lock and phase


def lock_bandwidth(lock_range, detuning, f_out=F_OUT):
    """Corner frequency of the locked output's first-order response.

    Linearising d(theta)/dt = 2 pi f_out (d - L sin(2 (theta - theta_lock))) at the lock
    gives a pole at 2 f_out L cos(asin(d / L)).
    """
    ratio = detuning / lock_range
    if not 0 < ratio < 1:
        raise MeasurementError(f"detuning over lock range {ratio:.3f} is outside (0, 1)")
    return 2 * f_out * lock_range * math.sqrt(1 - ratio**2)


def followed(offsets, bandwidth):
    """|H(f)|^2 of the injection's phase reaching the output."""
    return 1 / (1 + (offsets / bandwidth) ** 2)


def lo_phase_density(offsets, timing, bandwidth, f_out=F_OUT):
    """Output phase density (rad^2/Hz) from the injection's timing.

    A time shift of the injection shifts the output by the same time, so the output
    phase is 2 pi f_out times the time error, filtered by the lock.
    """
    return (2 * np.pi * f_out) ** 2 * timing * followed(offsets, bandwidth)


def core_phase_density(offsets, frequency_noise, bandwidth):
    """Output phase density (rad^2/Hz) of the locked core from its own frequency noise (Hz^2/Hz).

    Free running, the phase is S_f / f^2. The lock pulls it back at the same pole, which
    leaves S_f / (f^2 + f_p^2).
    """
    return frequency_noise / (offsets**2 + bandwidth**2)


def leeson_frequency_noise(noise_factor, temp_c, signal_power, loaded_q=LOADED_Q, f_out=F_OUT):
    """White frequency noise (Hz^2/Hz) of Leeson's 1/f^2 region: S_phi(f) = S_f / f^2 = 2 L(f)."""
    if noise_factor < 1 or signal_power <= 0:
        raise MeasurementError(f"noise factor {noise_factor:.3g} or signal power {signal_power:.3g} W is not physical")
    return 4 * noise_factor * BOLTZMANN * (temp_c + 273.15) / signal_power * (f_out / (2 * loaded_q)) ** 2


def phase_variance(offsets, density, window_s=WINDOW_S):
    """Phase variance (rad^2) at the EVM samples: the density through the envelope's moving average."""
    return float(np.trapezoid(density * np.sinc(offsets * window_s) ** 2, offsets))


def evm_pct(variance):
    """EVM of a Gaussian phase error alone: |exp(j phi) - 1| averaged in power."""
    return 100 * math.sqrt(2 * (1 - math.exp(-variance / 2)))


def degrees(variance):
    return math.degrees(math.sqrt(variance))


# Run folders


def read_figures(log_text, names):
    """Figures printed by a deck as 'name = number', each exactly once."""
    figures = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log_text, re.M)
        if len(values) != 1:
            raise MeasurementError(f"figure {name} printed {len(values)} times, expected once")
        try:
            value = float(values[0])
        except ValueError:
            raise MeasurementError(f"figure {name} reads {values[0]!r}, not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"figure {name} is {value}")
        figures[name] = value
    return figures


def run_settings(deck_text):
    """Temperature and supply of a run, from its deck, where each may be set more than once alike."""
    temp = set(re.findall(r"^\.temp\s+(\S+)", deck_text, re.M | re.I))
    vdd = set(re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", deck_text, re.M | re.I))
    if len(temp) != 1 or len(vdd) != 1:
        raise MeasurementError(f"the run's deck sets .temp to {sorted(temp)} and vdd to {sorted(vdd)}")
    return float(temp.pop()), float(vdd.pop())


def check_solver(log_text):
    """KLU gives wrong .noise results, so every analysis must have used Sparse."""
    if "KLU" in log_text or "Using SPARSE" not in log_text:
        raise MeasurementError("the run did not use the Sparse solver throughout")


def run_folder(out, bench):
    folders = [path for path in (Path(out) / "spec" / bench).glob("*") if path.is_dir()]
    if len(folders) != 1:
        raise MeasurementError(f"{out}: expected one run of {bench}, found {len(folders)}")
    return folders[0]


def simulate(corner, code, out):
    """Run both noise decks at one corner through the sign-off tool, side by side."""
    commands = {
        "lonoise": ["signoff", "sim", CONFIG, "lonoise", "--corner", corner, "--out", str(out / "lonoise")],
        "corenoise": [
            "signoff", "sim", CONFIG, "corenoise", "--corner", corner,
            "--at", f"code={code}", "--out", str(out / "corenoise"),
        ],
    }
    running = {}
    for bench, command in commands.items():
        print("noise: " + " ".join(command), flush=True)
        running[bench] = subprocess.Popen(command, cwd=ROOT)
    failed = [bench for bench, process in running.items() if process.wait() != 0]
    if failed:
        raise SimulationError(f"signoff sim failed for {', '.join(failed)} at {corner}")


# LO path


@dataclass
class StageResult:
    stage: Stage
    input_v: float
    noise_v: float
    edges: Edges
    jitter_s: float
    timing: np.ndarray


@dataclass
class ResistorResult:
    node: str
    noise_v: float
    counted: bool
    timing: np.ndarray


def lo_path(folder):
    """Own noise, slews and pulse-centre timing density of every LO path stage, and the poly resistors."""
    temp, vdd = run_settings((folder / "run.sp").read_text())
    log = (folder / "run.log").read_text()
    check_solver(log)
    levels = read_figures(log, [f"{kind}_{stage.label}" for kind in ("level", "input") for stage in STAGES])
    transient = read_raw(folder / "lonoise_tran.raw", required=["time"] + [stage.node for stage in STAGES])
    names = poly_resistors((folder / "cells.spice").read_text())

    stages = []
    resistors = {}
    for stage in STAGES:
        level = levels[f"level_{stage.label}"]
        if abs(level - vdd / 2) > LEVEL_TOLERANCE * vdd:
            raise MeasurementError(f"{stage.label} sits at {level:.4f} V, not at half of {vdd:g} V")
        waves = read_raw(folder / f"lonoise_{stage.label}.raw", required=["frequency", "onoise_spectrum"])
        frequency = waves["frequency"]
        sources = noise_sources(waves)
        density = group_density(sources, stage.devices)
        found = edges(transient.time, transient[stage.node], vdd)
        slew = 2 / (1 / found.rise + 1 / found.fall)
        noise = edge_noise(frequency, density, slew, vdd)
        timing = timing_density(OFFSETS, frequency, density, found, vdd)
        stages.append(StageResult(stage, levels[f"input_{stage.label}"], noise, found, noise / slew, timing))

        # Show each poly resistor at the node where it is counted, or else where the unselected buffer joins
        for instance, resistor in resistor_noise(sources, names).items():
            counted = any(belongs(instance, own) for own in stage.devices)
            if counted or (stage.label == JOIN and instance not in resistors):
                resistors[instance] = ResistorResult(
                    stage.label, edge_noise(frequency, resistor, slew, vdd), counted,
                    timing_density(OFFSETS, frequency, resistor, found, vdd),
                )

    silent = [instance for instance, result in resistors.items() if not result.noise_v > 0]
    if silent:
        raise MeasurementError(f"poly resistors {', '.join(silent)} make no noise")
    return temp, vdd, stages, resistors


# Core


@dataclass
class CoreResult:
    temp: float
    noise_factor: float
    load_share: float
    figures: dict
    pushing: float
    nbias_frequency: np.ndarray
    nbias_density: np.ndarray
    resistors: dict


def core(folder):
    """Noise factor and load share at the tank, the tail gate's noise and the pushing."""
    temp, _ = run_settings((folder / "run.sp").read_text())
    log = (folder / "run.log").read_text()
    check_solver(log)
    figures = read_figures(log, CORE_FIGURES)
    for run in ("dir0", "dir1", "pull"):
        if abs(figures[f"settle_{run}"] - 1) > SETTLED:
            raise MeasurementError(f"core run {run} has not settled (swing ratio {figures[f'settle_{run}']:.3f})")

    # Take the noise factor and the load share at 2.4 GHz
    tank = read_raw(folder / "corenoise_tank.raw", required=["frequency", "onoise_spectrum"])
    sources = noise_sources(tank)
    point = int(np.argmin(np.abs(tank["frequency"] - TANK_HZ)))
    loss = group_density(sources, LOSS)[point]
    noise_factor = float(np.asarray(tank["onoise_spectrum"])[point] ** 2 / loss)
    load_share = float(group_density(sources, LOAD)[point] / loss)

    # Read the tail gate's noise and the poly resistors in it
    nbias = read_raw(folder / "corenoise_nbias.raw", required=["frequency", "onoise_spectrum"])
    nbias_sources = noise_sources(nbias)
    names = poly_resistors((folder / "cells.spice").read_text())
    resistors = resistor_noise(nbias_sources, names)
    silent = [instance for instance, density in resistors.items() if not np.any(density > 0)]
    if silent:
        raise MeasurementError(f"poly resistors {', '.join(silent)} make no noise at nbias")

    # Take the pushing from the pulled run
    step = figures["nbias_pull_v"] - figures["nbias_dir0_v"]
    if abs(step) < 1e-3:
        raise MeasurementError(f"the pull moved nbias by only {step * 1e3:.3f} mV")
    pushing = (figures["f_pull_ghz"] - figures["f_dir0_ghz"]) * 1e9 / step
    return CoreResult(
        temp, noise_factor, load_share, figures, pushing,
        np.asarray(nbias["frequency"]), np.asarray(nbias["onoise_spectrum"]) ** 2, resistors,
    )


# Report


def estimate(corner, lo_folder, core_folder):
    """Phase error contributions at one corner, for each direction; prints and returns the worse direction's."""
    lock = LOCKS[corner]
    temp, vdd, stages, lo_resistors = lo_path(lo_folder)
    found = core(core_folder)
    print(f"\n{corner}: {temp:g} C, {vdd:g} V, tank code {lock.code}, lock range {100 * lock.lock_range:.2f}% (design review)")

    # Print the LO path stages
    print("  LO path, each stage's own noise at its switching point")
    print("  node   input V   noise uV   rise V/ps   fall V/ps   duty %   edge jitter fs")
    for result in stages:
        print(
            f"  {result.stage.label:5s}  {result.input_v:7.3f}   {result.noise_v * 1e6:8.0f}   "
            f"{result.edges.rise * 1e-12:9.4f}   {result.edges.fall * 1e-12:9.4f}   "
            f"{100 * result.edges.duty:6.1f}   {result.jitter_s * 1e15:10.1f}"
        )
    timing = sum(result.timing for result in stages)
    nbias = interpolate(found.nbias_frequency, found.nbias_density, OFFSETS)

    # Print the core figures
    print(
        f"  core: noise factor {found.noise_factor:.2f} (DC operating point), load share {found.load_share:.3f}, "
        f"pushing {found.pushing * 1e-6:.1f} MHz/V on nbias"
    )

    worst = None
    for direction in (0, 1):
        free = found.figures[f"f_dir{direction}_ghz"] * 1e9
        detuning = adler.detuning(free, direction)
        bandwidth = lock_bandwidth(lock.lock_range, detuning)
        ratio = detuning / lock.lock_range
        signal_power = found.figures[f"pload_dir{direction}_mw"] * 1e-3 / found.load_share * (1 - ratio**2)
        thermal = leeson_frequency_noise(found.noise_factor, found.temp, signal_power)
        leeson_dbc = 10 * math.log10(thermal / 1e6**2 / 2)

        # Add up the contributions
        parts = {f"LO path {result.stage.label}": phase_variance(OFFSETS, lo_phase_density(OFFSETS, result.timing, bandwidth))
                 for result in stages}
        lo = phase_variance(OFFSETS, lo_phase_density(OFFSETS, timing, bandwidth))
        leeson = phase_variance(OFFSETS, core_phase_density(OFFSETS, thermal, bandwidth))
        pushed = phase_variance(OFFSETS, core_phase_density(OFFSETS, found.pushing**2 * nbias, bandwidth))
        total = lo + leeson + pushed

        print(
            f"  dir {direction}: free running {free / 1e9:.4f} GHz, d {100 * detuning:.2f}%, r {ratio:.2f}, "
            f"lock bandwidth {bandwidth / 1e6:.0f} MHz, signal power {signal_power * 1e3:.2f} mW, "
            f"free-running core {leeson_dbc:.1f} dBc/Hz at 1 MHz"
        )
        for name, variance in parts.items():
            print(f"    {name:24s} {degrees(variance):8.4f} deg")
        for instance, resistor in lo_resistors.items():
            variance = phase_variance(OFFSETS, lo_phase_density(OFFSETS, resistor.timing, bandwidth))
            note = "" if resistor.counted else ", off the selected path and not counted"
            print(f"    poly resistor {instance} at {resistor.node}: {resistor.noise_v * 1e6:.2f} uV, {degrees(variance):.5f} deg{note}")
        for instance, resistor in found.resistors.items():
            share = interpolate(found.nbias_frequency, resistor, OFFSETS)
            variance = phase_variance(OFFSETS, core_phase_density(OFFSETS, found.pushing**2 * share, bandwidth))
            level = math.sqrt(interpolate(found.nbias_frequency, resistor, np.array([PUSH_LOW_HZ]))[0])
            print(f"    poly resistor {instance} at nbias: {level * 1e9:.2f} nV/rtHz at 10 MHz, {degrees(variance):.5f} deg")
        print(f"    {'LO path':24s} {degrees(lo):8.4f} deg")
        print(f"    {'core, Leeson':24s} {degrees(leeson):8.4f} deg")
        print(f"    {'core, pushing by nbias':24s} {degrees(pushed):8.4f} deg")
        print(f"    {'total':24s} {degrees(total):8.4f} deg, EVM {evm_pct(total):.3f}% from noise alone")
        result = {"lo": lo, "leeson": leeson, "pushing": pushed, "total": total, "direction": direction}
        if worst is None or total > worst["total"]:
            worst = result
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", nargs="?", default="build/noise", help="folder for the runs")
    parser.add_argument("--corner", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in the folder")
    options = parser.parse_args(argv)

    print("noise: an estimate from .noise at fixed operating points, because ngspice has no periodic")
    print("noise analysis and its devices are silent in transient. The method is in doc/noise.rst.", flush=True)
    summary = {}
    try:
        for corner in options.corner.split(","):
            if corner not in LOCKS:
                raise MeasurementError(f"no lock range recorded for corner {corner!r}")
            out = Path(options.out) / corner
            if not options.reuse:
                simulate(corner, LOCKS[corner].code, out)
            lo = run_folder(out / "lonoise", "lonoise")
            summary[corner] = estimate(corner, lo, run_folder(out / "corenoise", "corenoise"))
    except (MeasurementError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print("\nrms output phase error at the symbol-end samples, worse direction (estimate)")
    print("  corner    dir   LO path   core Leeson   core pushing   total deg   EVM %")
    for corner, result in summary.items():
        print(
            f"  {corner:8s}  {result['direction']:3d}   {degrees(result['lo']):7.4f}   {degrees(result['leeson']):11.4f}   "
            f"{degrees(result['pushing']):12.4f}   {degrees(result['total']):9.4f}   {evm_pct(result['total']):5.3f}"
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())
