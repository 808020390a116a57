"""Whole-transmitter runs"""

import math
import resource
import sys

from . import sim, trim
from .errors import MeasurementError
from .raw import read_raw

ENABLE_S = 10e-9
FIRST_SYMBOL_S = 50e-9
# start-up noise ends well after the slowest lock seen, 27.9 ns at ss_cold
NOISE_STOP_S = 40e-9
LO_PEAK_V = 0.3
# 10 ps held output power within 0.05 dB, steps within 0.03 deg and the early-sample EVM
# within 0.41 points of 5 ps runs at tt and at ss, 1.62 V, 105 C, for 38% fewer points
MAX_STEP_S = 10e-12
SAVED = ("v(rf_p)", "v(rf_n)", "v(vddpa)", "i(vddpa)", "v(vdd)", "i(vdd)")


def deck(corner, code, direction, flips, stop, title, driver=None, probes=()):
    """Deck of the whole transmitter: LO through 50 ohm, pins through 100 ohm, 50 ohm load.

    pol follows the flip stream `flips` through 100 ohm, or else `driver`, deck text
    that drives the pol net. `probes` are more vectors to save.
    """
    vdd = corner.vdd
    if driver is not None and flips is not None and len(flips) > 0:
        raise MeasurementError("a deck with its own pol driver takes no flip stream")
    lines = [f"* Wadrota {title}, code {code}, dir {direction}\n", sim.includes(corner)]

    # transmitter, load and supplies
    lines.append(f"xtx vdd vddpa 0 lo_p lo_n en dir {trim.TUNE_PORTS} pol rf_p rf_n wadrota_tx\n")
    lines.append(sim.load_and_supplies(corner, min(NOISE_STOP_S, stop)))

    # differential LO, 0.3 V peak per side open circuit, through 50 ohm
    lines.append(f"vlo_p lo_p_src 0 sin(0 {LO_PEAK_V} {sim.F_LO:.6g} 0 0 0)\nrlo_p lo_p_src lo_p 50\n")
    lines.append(f"vlo_n lo_n_src 0 sin(0 {LO_PEAK_V} {sim.F_LO:.6g} 0 0 180)\nrlo_n lo_n_src lo_n 50\n")

    # static pins, enable, and pol from the flip stream or the driver
    lines.append(trim.tune_pins(code, vdd))
    lines.append(sim.static_pin("dir", direction, vdd))
    lines.append(sim.driven_pin("en", sim.edges([ENABLE_S], 0), vdd))
    if driver is None:
        driver = sim.driven_pin("pol", sim.edges(list(flips), 0), vdd)
    lines.append(driver)

    saved = saved_vectors(probes)
    lines.append(".save " + " ".join(saved) + "\n")
    lines.append(f".tran 2p {stop:.6g} 0 {MAX_STEP_S:.4g}\n")
    lines.append(".control\nrun\nwrite @RAW@ " + " ".join(saved) + "\n.endc\n.end\n")
    return "".join(lines)


def saved_vectors(probes):
    return tuple(dict.fromkeys(SAVED + tuple(probes)))


def run(corner, code, direction, flips, stop, title, driver=None, probes=()):
    """Run one enable-and-lock record; return its waveforms and the differential output."""
    stem = f"{title}_d{direction}"
    raw = sim.run(corner, stem, deck(corner, code, direction, flips, stop, title, driver, probes))
    required = ("time",) + saved_vectors(probes)
    waves = read_raw(raw, required=required)
    return waves, waves.differential("v(rf_p)", "v(rf_n)")


def print_figures(figures):
    """Print figures as the sign-off tool reads them, name = number."""
    for name, value in figures.items():
        text = "inf" if isinstance(value, float) and math.isinf(value) else f"{value:.6g}"
        print(f"{name} = {text}", flush=True)


def bench_main(bench, measure, combine):
    """Search the tank code, run each direction as its own lock, print the combined figures."""
    try:
        corner = sim.Corner.from_environment()
        print(f"{bench} at {corner.name}, {corner.vdd} V, {corner.temp} C", flush=True)

        # find the tank code at 27 C
        code, upper, lower = trim.shared_search(corner)
        print(f"  tank code {code}: {upper / 1e9:.4f} and {lower / 1e9:.4f} GHz free running", flush=True)

        # one enable-and-lock run a direction
        results = [measure(corner, code, direction) for direction in (0, 1)]
        figures = {"tank_code": code, **combine(corner, code, results)}

        # CPU time of this bench and its ngspice runs
        used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
        figures["cpu_min"] = sum(usage.ru_utime + usage.ru_stime for usage in used) / 60
        print_figures(figures)
    except MeasurementError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)
