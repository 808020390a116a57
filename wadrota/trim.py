"""Tank-code search"""

import numpy as np

from . import sim
from .errors import MeasurementError
from .raw import read_raw

F_OUT = sim.F_LO / 2
CODES = 32
SETTLE_S = 80e-9
STOP_S = 100e-9
TRIM_TEMP = 27.0
TRIM_VDD = 1.8


def code_bits(code):
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def core_deck(corner, code, direction):
    """Core, transformer, bias and load, with the injection switch held on and no LO.

    The full transmitter has no free-running state (the LO buffers rest at their trip
    points), so the search runs on this deck.
    """
    vdd = corner.vdd
    lines = [f"* Wadrota tank-code search, code {code}, dir {direction}\n", sim.includes(corner)]
    lines.append(sim.kit_cell("sky130_fd_sc_hd__inv_1"))

    # core with its wiring estimate
    tune = " ".join(f"tune{bit}" for bit in (4, 3, 2, 1, 0))
    lines.append(f"xcore outp outn inj_g nbias {tune} dir vdd 0 wadrota_core\n")
    lines.append("xwire outp outn tank_p tank_n inj inj_g nbias 0 0 0 wadrota_wireload\n")
    lines.append("xxfmr tank_p tank_n vddpa rf_p rf_n wadrota_xfmr\n")
    lines.append("xbias en nbias vdd 0 wadrota_bias\n")

    # injection switch held on through a kit inverter
    lines.append("xhold 0 0 0 vdd vdd inj sky130_fd_sc_hd__inv_1\n")

    # load, start-up noise and supplies
    lines.append(f"rload rf_p rf_n {sim.LOAD_OHM}\n")
    lines.append(sim.noise_source("inoise", "rf_p", "rf_n", corner.temp))
    lines.append(f"vdd vdd 0 {vdd}\nvddpa vddpa 0 {vdd}\n")

    # static pins and enable
    for bit, level in zip((4, 3, 2, 1, 0), code_bits(code)):
        lines.append(sim.static_pin(f"tune{bit}", level, vdd))
    lines.append(sim.static_pin("dir", direction, vdd))
    lines.append(sim.driven_pin("en", sim.edges([1e-9], 0), vdd))

    lines.append(f".tran 2p {STOP_S:.4g} 0 5p\n")
    lines.append(".control\nrun\nwrite @RAW@ v(rf_p) v(rf_n)\n.endc\n.end\n")
    return "".join(lines)


def free_frequency(corner, code, direction):
    """Free-running output frequency from the zero crossings after the settling time."""
    raw = sim.run(corner, f"trim_c{code:02d}_d{direction}", core_deck(corner, code, direction))
    waves = read_raw(raw, required=("time", "v(rf_p)", "v(rf_n)"))
    time = waves.time
    signal = waves.differential("v(rf_p)", "v(rf_n)")
    keep = time >= SETTLE_S
    time, signal = time[keep], signal[keep]
    half = time < (SETTLE_S + STOP_S) / 2
    if signal.size < 2 or not half.any() or half.all():
        raise MeasurementError(f"code {code}, dir {direction}: no points after the settling time")
    first, second = np.ptp(signal[half]), np.ptp(signal[~half])
    if second < 0.05 or abs(second - first) > 0.1 * second:
        raise MeasurementError(
            f"code {code}, dir {direction}: the oscillation has not settled "
            f"({first:.3f} V then {second:.3f} V peak to peak)"
        )

    # interpolate rising zero crossings
    rising = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    if rising.size < 10:
        raise MeasurementError(f"code {code}, dir {direction}: too few cycles to measure")
    crossings = time[rising] - signal[rising] * (time[rising + 1] - time[rising]) / (signal[rising + 1] - signal[rising])
    return (rising.size - 1) / (crossings[-1] - crossings[0])


def search(corner, log=print):
    """Code that puts the output frequency midway between the two directions' free-running ones.

    The code is set once for each process corner, as a production trim would be, so the
    search runs at 27 C and the nominal 1.8 V whatever the corner's own temperature and
    supply. The midpoint falls as the code rises, so a bisection over the 32 codes takes
    five steps, and the two neighbours of its result are compared at the end.
    """
    corner = corner.at(TRIM_TEMP, TRIM_VDD)
    measured = {}

    def midpoint(code):
        if code not in measured:
            upper = free_frequency(corner, code, 0)
            lower = free_frequency(corner, code, 1)
            measured[code] = (upper, lower)
            log(f"  code {code:2d}: dir 0 {upper / 1e9:.4f} GHz, dir 1 {lower / 1e9:.4f} GHz")
        upper, lower = measured[code]
        return (upper + lower) / 2

    low, high = 0, CODES - 1
    while low < high:
        middle = (low + high) // 2
        if midpoint(middle) > F_OUT:
            low = middle + 1
        else:
            high = middle
    candidates = [code for code in (low - 1, low) if 0 <= code < CODES]
    best = min(candidates, key=lambda code: abs(midpoint(code) - F_OUT))
    upper, lower = measured[best]
    return best, upper, lower
