"""Worse of two directions"""

import math

import pytest

from wadrota import MeasurementError, worst_of

CASES = [
    ("step_min_deg", 82.0, 88.0, 82.0),
    ("step_max_deg", 97.0, 93.0, 97.0),
    ("pout_dbm", -1.5, -2.5, -2.5),
    ("eff_pct", 18.0, 14.0, 14.0),
    ("lock_ns", 60.0, 75.0, 75.0),
    ("drift_deg", 1.5, 3.5, 3.5),
    ("power_mw", 11.0, 11.8, 11.8),
    ("vds_peak_v", 2.2, 2.4, 2.4),
    ("evm_pct", 4.0, 6.5, 6.5),
    ("symbol_errors", 1, 2, 3),
    ("slips", 0, 1, 1),
]


@pytest.mark.parametrize("name, first, second, worse", CASES, ids=[case[0] for case in CASES])
def test_worse_in_both_orders(name, first, second, worse):
    assert worst_of({name: first}, {name: second}) == {name: worse}
    assert worst_of({name: second}, {name: first}) == {name: worse}


def test_whole_result_sets():
    advance = {"lock_ns": 55.0, "drift_deg": 2.0, "slips": 0, "pout_dbm": -1.0, "eff_pct": 19.0}
    lag = {"lock_ns": 48.0, "drift_deg": 2.5, "slips": 1, "pout_dbm": -1.4, "eff_pct": 21.0}
    expected = {"lock_ns": 55.0, "drift_deg": 2.5, "slips": 1, "pout_dbm": -1.4, "eff_pct": 19.0}
    assert worst_of(advance, lag) == expected
    assert worst_of(lag, advance) == expected


def test_never_locked_is_worst():
    assert worst_of({"lock_ns": math.inf}, {"lock_ns": 40.0}) == {"lock_ns": math.inf}
    assert worst_of({"lock_ns": 40.0}, {"lock_ns": math.inf}) == {"lock_ns": math.inf}


@pytest.mark.parametrize("name", ["evm_pct", "eff_pct", "step_min_deg"])
def test_nan_is_kept_in_both_orders(name):
    assert math.isnan(worst_of({name: math.nan}, {name: 1.0})[name])
    assert math.isnan(worst_of({name: 1.0}, {name: math.nan})[name])


def test_unknown_figure_is_refused():
    with pytest.raises(MeasurementError, match="no rule"):
        worst_of({"itail_ua": 1.0}, {"itail_ua": 2.0})


def test_different_names_are_refused():
    with pytest.raises(MeasurementError, match="differ"):
        worst_of({"evm_pct": 1.0}, {"evm_pct": 1.0, "symbol_errors": 0})
