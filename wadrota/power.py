"""Output power and efficiency"""

import math
from dataclasses import dataclass

import numpy as np

from .envelope import F_OUT, check_record
from .errors import MeasurementError

LOAD_OHM = 50.0
POWER_SPAN = 100e-9


@dataclass(frozen=True)
class Power:
    pout_dbm: float
    eff_pct: float
    power_mw: float
    pout_mw: float
    core_mw: float
    supplies_mw: dict

    def figures(self):
        return {"pout_dbm": self.pout_dbm, "eff_pct": self.eff_pct, "power_mw": self.power_mw}


def dbm(watts):
    return 10 * math.log10(watts / 1e-3) if watts > 0 else -math.inf


def whole_periods(stop, span=POWER_SPAN, frequency=F_OUT):
    """Start and stop of the whole output periods that end at `stop` within `span`."""
    count = int(math.floor(span * frequency + 1e-9))
    if count < 1:
        raise MeasurementError(f"a {span:g} s span holds no whole output period")
    return stop - count / frequency, stop


def mean_product(time, first, second, start, stop):
    """Time average of first * second over [start, stop], both linear between points."""
    time, first = check_record(time, np.broadcast_to(first, np.shape(time)))
    _, second = check_record(time, np.broadcast_to(second, np.shape(time)))
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(
            f"averaging window {start:.6g} s to {stop:.6g} s is not inside the record "
            f"({time[0]:.6g} s to {time[-1]:.6g} s)"
        )

    # Cut the record at the window edges
    inner = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inner], [stop]))
    a = np.interp(points, time, first)
    b = np.interp(points, time, second)

    # Integrate the product of two linear pieces exactly
    width = np.diff(points)
    pieces = width * (2 * a[:-1] * b[:-1] + a[:-1] * b[1:] + a[1:] * b[:-1] + 2 * a[1:] * b[1:]) / 6
    return float(np.sum(pieces) / (stop - start))


def output_power(time, output, stop, span=POWER_SPAN, frequency=F_OUT, load=LOAD_OHM):
    """Watts into the differential load, mean(v^2) / load over whole periods."""
    start, stop = whole_periods(stop, span, frequency)
    return mean_product(time, output, output, start, stop) / load


def supply_power(time, voltage, current, start, stop):
    """Watts delivered by a source, from its voltage and its ngspice branch current.

    ngspice counts a source current as flowing into the + terminal, so a
    supply that delivers power shows a negative current, and the delivered
    power is -mean(v * i).
    """
    return -mean_product(time, voltage, current, start, stop)


def power_figures(time, output, supplies, core, stop, span=POWER_SPAN, frequency=F_OUT, load=LOAD_OHM):
    """Output power, core efficiency and total supply power over whole periods ending at `stop`.

    `supplies` maps a supply name to (voltage, current), each an array on the
    record's time points (a constant voltage may be a number). `core` names
    the supply of the core.
    """
    if core not in supplies:
        raise MeasurementError(f"core supply {core!r} is not among {sorted(supplies)}")
    start, stop = whole_periods(stop, span, frequency)

    pout = mean_product(time, output, output, start, stop) / load
    delivered = {
        name: supply_power(time, voltage, current, start, stop) for name, (voltage, current) in supplies.items()
    }

    # Refuse a core that absorbs power, which is a sign error in the bench
    if delivered[core] <= 0:
        raise MeasurementError(
            f"core supply {core!r} delivers {delivered[core] * 1e3:.4g} mW; check the current sign"
        )

    return Power(
        pout_dbm=dbm(pout),
        eff_pct=100 * pout / delivered[core],
        power_mw=1e3 * sum(delivered.values()),
        pout_mw=1e3 * pout,
        core_mw=1e3 * delivered[core],
        supplies_mw={name: 1e3 * watts for name, watts in delivered.items()},
    )
