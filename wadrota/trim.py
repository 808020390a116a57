"""Tank-code search"""

import fcntl
import hashlib
import json
import os
import shutil
from pathlib import Path

import numpy as np

from . import raw, sim
from .errors import MeasurementError
from .raw import read_raw

F_OUT = sim.F_LO / 2
CODES = 32
FIRST_CODE = 15
STEP_PER_CODE = -0.009
MAX_CODES_TRIED = 8
SETTLE_S = 20e-9
STOP_S = 32e-9
MAX_STEP_S = 5e-12
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
SEARCH_RECORDS = sim.ROOT / "build" / "trim_search"


TUNE_BITS = (4, 3, 2, 1, 0)
TUNE_PORTS = " ".join(f"tune{bit}" for bit in TUNE_BITS)


def tune_pins(code, vdd):
    """The five tank-code pins, each held through 100 ohm."""
    return "".join(sim.static_pin(f"tune{bit}", (code >> bit) & 1, vdd) for bit in TUNE_BITS)


def core_deck(corner, code, direction, stop=STOP_S):
    """Core, transformer, bias and load, with the injection switch held on and no LO.

    The full transmitter has no free-running state (the LO buffers rest at their trip
    points), so the search runs on this deck.
    """
    vdd = corner.vdd
    lines = [f"* Wadrota tank-code search, code {code}, dir {direction}\n", sim.includes(corner)]
    lines.append(sim.kit_cell("sky130_fd_sc_hd__inv_1"))

    # core, its bias line and the transformer
    lines.append(f"xcore outp outn inj nbias {TUNE_PORTS} dir vdd 0 wadrota_core\n")
    lines.append("xwire inj nbias 0 0 0 wadrota_wireload\n")
    lines.append("xxfmr outp outn vddpa rf_p rf_n wadrota_xfmr\n")
    lines.append("xbias en nbias vdd 0 wadrota_bias\n")

    # injection switch held on through a kit inverter
    lines.append("xhold 0 0 0 vdd vdd inj sky130_fd_sc_hd__inv_1\n")

    # load, start-up noise and supplies
    lines.append(sim.load_and_supplies(corner, stop))

    # static pins and enable
    lines.append(tune_pins(code, vdd))
    lines.append(sim.static_pin("dir", direction, vdd))
    lines.append(sim.driven_pin("en", sim.edges([1e-9], 0), vdd))

    lines.append(f".tran 2p {stop:.4g} 0 {MAX_STEP_S:.4g}\n")
    lines.append(".control\nrun\nwrite @RAW@ v(rf_p) v(rf_n)\n.endc\n.end\n")
    return "".join(lines)


def free_frequency(corner, code, direction, settle=SETTLE_S, stop=STOP_S, stem="trim"):
    """Free-running output frequency from the zero crossings after the settling time."""
    raw = sim.run(corner, f"{stem}_c{code:02d}_d{direction}", core_deck(corner, code, direction, stop))
    waves = read_raw(raw, required=("time", "v(rf_p)", "v(rf_n)"))
    time = waves.time
    signal = waves.differential("v(rf_p)", "v(rf_n)")
    keep = time >= settle
    time, signal = time[keep], signal[keep]
    half = time < (settle + stop) / 2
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


def trim_point(corner):
    """Where the code is set: 27 C, 1.8 V and no mismatch, at the corner's own process."""
    return corner.at(TRIM_TEMP, TRIM_VDD).without_mismatch()


def search(corner, log=print):
    """Code that puts the output frequency midway between the two directions' free-running ones.

    The code is set once for each process corner, as a production trim would be, so the
    search runs at 27 C and the nominal 1.8 V whatever the corner's own temperature and
    supply, and a mismatch sample takes the code of its process corner's nominal
    circuit. Tank capacitance is close to linear in the code, so 1/f^2 is too, and each
    new code is predicted from the codes measured so far. The search ends once two
    neighbouring codes bracket 2.4 GHz, and keeps the nearer of the two.
    """
    corner = trim_point(corner)
    measured = {}

    def midpoint(code):
        if code not in measured:
            if len(measured) >= MAX_CODES_TRIED:
                raise MeasurementError(f"no bracket of {F_OUT / 1e9:g} GHz after {MAX_CODES_TRIED} codes")
            upper = free_frequency(corner, code, 0)
            lower = free_frequency(corner, code, 1)
            measured[code] = (upper, lower)
            log(f"  code {code:2d}: dir 0 {upper / 1e9:.4f} GHz, dir 1 {lower / 1e9:.4f} GHz")
        upper, lower = measured[code]
        return (upper + lower) / 2

    def predict():
        codes = sorted(measured, key=lambda code: abs(midpoint(code) - F_OUT))[:2]
        if len(codes) == 1:
            code = codes[0]
            return code + (F_OUT / midpoint(code) - 1) / STEP_PER_CODE
        (first, second) = codes
        inverse = [1 / midpoint(code) ** 2 for code in (first, second)]
        slope = (inverse[1] - inverse[0]) / (second - first)
        if slope <= 0:
            raise MeasurementError(f"the output frequency does not fall from code {first} to {second}")
        return first + (1 / F_OUT**2 - inverse[0]) / slope

    # predict, then step to the neighbour on the far side of 2.4 GHz
    code = FIRST_CODE
    midpoint(code)
    code = min(max(round(predict()), 0), CODES - 1)
    while True:
        above = midpoint(code) > F_OUT
        neighbour = code + 1 if above else code - 1
        if not 0 <= neighbour < CODES:
            log(f"  code {code} is the end of the range, {midpoint(code) / 1e9:.4f} GHz")
            best = code
            break
        if (midpoint(neighbour) > F_OUT) != above:
            best = min((code, neighbour), key=lambda code: abs(midpoint(code) - F_OUT))
            break
        code = neighbour
    upper, lower = measured[best]
    return best, upper, lower


def search_key(corner):
    """Hash of all that the search at this corner reads: its deck, the netlists, its own code and ngspice."""
    digest = hashlib.sha256()
    digest.update(core_deck(corner, 0, 0).replace(str(corner.workdir), "@RUN@").encode())

    # netlists without their comment lines, which name the bench and corner
    for path in [corner.header, corner.netlist] + [sim.ROOT / "cells" / name for name in sim.TOP_CELLS]:
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("*")]
        digest.update("\n".join(lines).encode())
    for module in (__file__, sim.__file__, raw.__file__):
        digest.update(Path(module).read_bytes())
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise sim.SimulationError("ngspice is not on PATH")
    status = os.stat(ngspice)
    digest.update(f"{ngspice} {status.st_size} {status.st_mtime_ns}".encode())
    return digest.hexdigest()[:32]


def shared_search(corner, log=print, records=None):
    """The search, run once for every bench run whose search would read the same inputs.

    Every run of one process corner searches at 27 C and 1.8 V on the same netlist, so
    the first run's result is kept under the hash of those inputs, and a run that finds
    it reads it instead of simulating again. Runs that start together wait on one lock.
    """
    records = Path(records or SEARCH_RECORDS)
    records.mkdir(parents=True, exist_ok=True)
    key = search_key(trim_point(corner))
    record = records / f"{key}.json"
    with open(records / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)

        # a result kept by an earlier run
        if record.is_file():
            try:
                saved = json.loads(record.read_text())
                lines, code, upper, lower = saved["log"], saved["code"], saved["upper"], saved["lower"]
            except (ValueError, KeyError) as error:
                raise MeasurementError(f"{record}: unreadable search record ({error})") from None
            for line in lines:
                log(line)
            log(f"  search read from {record}, kept by an earlier run on the same inputs")
            return code, upper, lower

        # search, then keep the result
        lines = []

        def both(text):
            lines.append(text)
            log(text)

        code, upper, lower = search(corner, both)
        temporary = record.with_suffix(".tmp")
        temporary.write_text(json.dumps({"log": lines, "code": code, "upper": upper, "lower": lower}))
        temporary.replace(record)
    return code, upper, lower
