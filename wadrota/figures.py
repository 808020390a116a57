"""Worse of two directions"""

import math

from .errors import MeasurementError

SUMMED = {"symbol_errors", "slips"}
LOWER_IS_WORSE = {"pout_dbm", "eff_pct"}
HIGHER_IS_WORSE = {"lock_ns", "drift_deg", "power_mw", "vds_peak_v", "vgd_peak_v", "evm_pct", "evm_early_pct"}


def worst_rule(name):
    """'sum', 'min' or 'max' for a figure name."""
    if name in SUMMED:
        return "sum"
    if name in LOWER_IS_WORSE or name.endswith("_min") or "_min_" in name:
        return "min"
    if name in HIGHER_IS_WORSE or name.startswith("stress_") or name.endswith("_max") or "_max_" in name:
        return "max"
    raise MeasurementError(f"no rule for the worse value of figure {name!r}")


def _pick(rule, first, second):
    # Keep NaN whichever side it is on, since min and max would depend on order
    if rule == "sum":
        return first + second
    if math.isnan(first) or math.isnan(second):
        return math.nan
    return min(first, second) if rule == "min" else max(first, second)


def worst_of(first, second):
    """Figure by figure, the worse of two directions' results (counts are summed)."""
    if set(first) != set(second):
        raise MeasurementError(f"figure names differ: {sorted(first)} and {sorted(second)}")
    return {name: _pick(worst_rule(name), first[name], second[name]) for name in first}
