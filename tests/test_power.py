"""Output power and efficiency"""

import math

import numpy as np
import pytest

from synthetic import carrier, time_grid
from wadrota import MeasurementError, dbm, output_power, power_figures, supply_power, whole_periods

STOP = 500.3e-9


@pytest.fixture(scope="module")
def time():
    return time_grid(STOP, seed=9)


def test_dbm():
    assert dbm(1e-3) == pytest.approx(0.0)
    assert dbm(10e-3) == pytest.approx(10.0)
    assert dbm(0.0) == -math.inf


def test_window_is_whole_periods():
    start, stop = whole_periods(STOP)
    assert stop == STOP
    assert (stop - start) * 2.4e9 == pytest.approx(240)
    start, stop = whole_periods(STOP, span=10.3e-9)
    assert (stop - start) * 2.4e9 == pytest.approx(24)


def test_output_power_of_a_known_sine(time):
    # 0.5 V peak into 50 ohm is 2.5 mW
    values = carrier(time, 33.0, 0.5)
    assert output_power(time, values, STOP) == pytest.approx(2.5e-3, rel=1e-3)
    assert dbm(output_power(time, values, STOP)) == pytest.approx(3.979, abs=0.005)


def test_power_between_sparse_points():
    # A triangle given only at its corners has mean square 1/3, not 1
    corners = np.arange(0, 241) / 2.4e9 / 2
    values = (-1.0) ** np.arange(241)
    assert output_power(corners, values, corners[-1], span=40e-9) == pytest.approx(1 / 3 / 50, rel=1e-9)


def test_figures_on_known_supplies(time):
    values = carrier(time, 0.0, 0.5)
    supplies = {
        "vddpa": (1.8, np.full_like(time, -5e-3)),
        "vdd": (np.full_like(time, 1.8), np.full_like(time, -1e-3)),
    }
    result = power_figures(time, values, supplies, "vddpa", STOP)
    print(result)
    assert result.pout_mw == pytest.approx(2.5, rel=1e-3)
    assert result.core_mw == pytest.approx(9.0)
    assert result.eff_pct == pytest.approx(100 * 2.5 / 9.0, rel=1e-3)
    assert result.power_mw == pytest.approx(10.8)
    assert result.figures()["pout_dbm"] == pytest.approx(3.979, abs=0.005)


def test_supply_power_averages_the_product(time):
    # Ripple in phase on voltage and current adds 0.1 V * 1 mA / 2
    ripple = np.cos(2 * np.pi * 2.4e9 * time)
    voltage = 1.8 + 0.1 * ripple
    current = -(5e-3 + 1e-3 * ripple)
    start, stop = whole_periods(STOP)
    assert supply_power(time, voltage, current, start, stop) == pytest.approx(9.05e-3, rel=1e-4)


def test_absorbing_core_supply_is_refused(time):
    values = carrier(time, 0.0, 0.5)
    supplies = {"vddpa": (1.8, np.full_like(time, 5e-3))}
    with pytest.raises(MeasurementError, match="current sign"):
        power_figures(time, values, supplies, "vddpa", STOP)


def test_unknown_core_supply_is_refused(time):
    with pytest.raises(MeasurementError, match="vddpa"):
        power_figures(time, carrier(time, 0.0), {"vdd": (1.8, -np.ones_like(time))}, "vddpa", STOP)


def test_window_outside_the_record_is_refused(time):
    with pytest.raises(MeasurementError, match="not inside the record"):
        output_power(time, carrier(time, 0.0), STOP + 1e-9)
