"""Detuning and lock-range fit"""

import math

import numpy as np
import pytest

from synthetic import carrier, ramps_at, time_grid
from wadrota import MeasurementError
from wadrota.adler import beat_detuning, detuning, lock_range, lock_range_from_beat, phase_difference, static_phase

SPAN = 0.065
ADVANCE = 0.021
LAG = 0.027


def lock_phases(span, advance, lag, base=30.0, relock=True):
    """Static output phases of the two directions' locks, the lagging one in the other lock state."""
    phase_advance = base + math.degrees(math.asin(advance / span)) / 2
    phase_lag = base - math.degrees(math.asin(lag / span)) / 2 + (180.0 if relock else 0.0)
    return phase_advance, phase_lag


def measured(phase_deg, stop=60e-9):
    time = time_grid(stop)
    return static_phase(time, carrier(time, phase_deg, 0.3), stop - 40e-9, stop)


def test_detuning_of_each_direction():
    print("detuning above and below 2.4 GHz")
    assert detuning(2.45e9, 0) == pytest.approx(0.05 / 2.4)
    assert detuning(2.34e9, 1) == pytest.approx(0.06 / 2.4)


@pytest.mark.parametrize("frequency, direction", [(2.35e9, 0), (2.45e9, 1)])
def test_detuning_on_the_wrong_side_is_refused(frequency, direction):
    with pytest.raises(MeasurementError, match="free-runs"):
        detuning(frequency, direction)


@pytest.mark.parametrize("value", [math.nan, 0.0, -2.4e9])
def test_garbled_frequency_is_refused(value):
    with pytest.raises(MeasurementError):
        detuning(value, 0)


def test_static_phase_of_a_carrier():
    print("static phase of a steady carrier")
    assert measured(-37.0) == pytest.approx(-37.0, abs=0.05)


def test_wandering_phase_is_not_static():
    time = time_grid(60e-9)
    phase = ramps_at(time, [20e-9], [40e-9], [30.0])
    with pytest.raises(MeasurementError, match="not locked"):
        static_phase(time, carrier(time, phase), 20e-9, 60e-9)


@pytest.mark.parametrize("advance, lag", [(ADVANCE, LAG), (LAG, ADVANCE)])
def test_lock_range_is_fitted_back(advance, lag):
    print(f"fit with detunings {advance} and {lag}")
    phase_advance, phase_lag = lock_phases(SPAN, advance, lag)
    fitted = lock_range(measured(phase_advance), measured(phase_lag), advance, lag)
    assert fitted == pytest.approx(SPAN, rel=0.01)


def test_twice_the_lock_range_is_told_apart():
    phase_advance, phase_lag = lock_phases(2 * SPAN, ADVANCE, LAG)
    fitted = lock_range(phase_advance, phase_lag, ADVANCE, LAG)
    assert fitted == pytest.approx(2 * SPAN, rel=0.01)
    assert phase_difference(ADVANCE, LAG, 2 * SPAN) < phase_difference(ADVANCE, LAG, SPAN) / 1.9


def test_swapped_directions_are_refused():
    phase_advance, phase_lag = lock_phases(SPAN, ADVANCE, LAG)
    with pytest.raises(MeasurementError, match="swapped"):
        lock_range(phase_lag, phase_advance, ADVANCE, LAG)


def test_difference_beyond_the_widest_detuning_is_refused():
    with pytest.raises(MeasurementError, match="larger detuning"):
        lock_range(80.0, 0.0, ADVANCE, LAG)


@pytest.mark.parametrize(
    "inputs", [(math.nan, 0.0, ADVANCE, LAG), (20.0, 0.0, -ADVANCE, LAG), (20.0, 0.0, ADVANCE, 0.0)]
)
def test_garbled_inputs_are_refused(inputs):
    with pytest.raises(MeasurementError):
        lock_range(*inputs)


def slipping(detuning_value, span, stop=120e-9, step=1e-12):
    """Output phase in degrees of a divider outside its lock, by Euler steps of Adler's equation."""
    time = np.arange(0.0, stop, step)
    phase = np.empty_like(time)
    theta = 0.3
    for number in range(time.size):
        phase[number] = theta
        theta += step * 2 * np.pi * 2.4e9 * (detuning_value - span * np.sin(2 * theta))
    return time, np.degrees(phase)


@pytest.mark.parametrize("direction, sign", [(0, 1), (1, -1)])
def test_lock_range_is_read_from_the_beat(direction, sign):
    detuning_value, span = 0.03, 0.025
    print(f"dir {direction}: slipping with detuning {detuning_value} and lock range {span}")
    time, phase = slipping(sign * detuning_value, span)
    beat = beat_detuning(time, carrier(time, phase), 10e-9, 119e-9)
    assert beat == pytest.approx(sign * math.sqrt(detuning_value**2 - span**2), rel=0.02)
    assert lock_range_from_beat(detuning_value, beat, direction) == pytest.approx(span, rel=0.02)


def test_beat_of_a_lock_is_refused():
    time = time_grid(60e-9)
    with pytest.raises(MeasurementError, match="slip"):
        beat_detuning(time, carrier(time, 20.0), 10e-9, 60e-9)


@pytest.mark.parametrize("beat, direction", [(-0.01, 0), (0.01, 1), (0.04, 0), (math.nan, 0)])
def test_impossible_beats_are_refused(beat, direction):
    with pytest.raises(MeasurementError):
        lock_range_from_beat(0.03, beat, direction)
