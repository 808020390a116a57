"""Envelope and phase steps"""

import numpy as np
import pytest

from synthetic import carrier, steps_at, time_grid
from wadrota import MeasurementError, envelope, phase_steps, wrap_deg

FLIPS = 20e-9 + 5e-9 * np.arange(8)


@pytest.mark.parametrize("amplitude, phase", [(0.7, 30.0), (1.3, -120.0), (0.05, 179.0)])
def test_envelope_amplitude_and_phase(amplitude, phase):
    time = time_grid(30e-9)
    values = carrier(time, phase, amplitude) + 0.2
    points = envelope(time, values, [5e-9, 12.3e-9, 30e-9])
    print(np.abs(points), np.angle(points, deg=True))
    assert np.allclose(np.abs(points), amplitude, rtol=1e-3)
    assert np.allclose(wrap_deg(np.angle(points, deg=True) - phase), 0, atol=0.05)


def test_envelope_of_a_sine_lags_ninety_degrees():
    time = time_grid(10e-9)
    values = 0.5 * np.sin(2 * np.pi * 2.4e9 * time)
    point = envelope(time, values, 8e-9)
    assert abs(point) == pytest.approx(0.5, rel=1e-3)
    assert np.angle(point, deg=True) == pytest.approx(-90, abs=0.05)


def test_envelope_does_not_depend_on_the_time_points():
    even = np.linspace(0, 10e-9, 20001)
    uneven = time_grid(10e-9, seed=11, shortest=0.2e-12, longest=0.8e-12)
    samples = [4e-9, 7e-9]
    first = envelope(even, carrier(even, 40.0), samples)
    second = envelope(uneven, carrier(uneven, 40.0), samples)
    assert np.allclose(first, second, atol=1e-5)


def test_envelope_refuses_windows_outside_the_record():
    time = time_grid(10e-9)
    values = carrier(time, 0.0)
    with pytest.raises(MeasurementError, match="outside the record"):
        envelope(time, values, 0.5e-9)
    with pytest.raises(MeasurementError, match="outside the record"):
        envelope(time, values, 10.5e-9)


def test_wrap_keeps_the_half_open_interval():
    assert np.allclose(wrap_deg([180, -180, 190, 540, -190, 0, 359, 270]), [180, 180, -170, 180, 170, 0, -1, -90])


@pytest.mark.parametrize("direction, turn, expected", [(0, 90, 90), (1, 90, -90), (0, -90, -90), (1, -90, 90)])
def test_steps_are_signed_by_direction(direction, turn, expected):
    time = time_grid(70e-9)
    values = carrier(time, 25.0 + steps_at(time, FLIPS, [turn] * 8), 0.9)
    result = phase_steps(time, values, FLIPS, direction)
    print(result.steps_deg)
    assert np.allclose(result.steps_deg, expected, atol=0.05)
    assert result.step_min_deg == pytest.approx(expected, abs=0.05)
    assert result.step_max_deg == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize(
    "turns", [[80, 100, 90, 95, 85, 90, 92, 88], [100, 80, 90, 85, 95, 90, 88, 92]], ids=["low first", "high first"]
)
def test_steps_keep_order_and_extremes(turns):
    time = time_grid(70e-9)
    values = carrier(time, -60.0 + steps_at(time, FLIPS, turns))
    result = phase_steps(time, values, FLIPS, 0)
    print(result.steps_deg)
    assert np.allclose(result.steps_deg, turns, atol=0.05)
    assert result.step_min_deg == pytest.approx(80, abs=0.05)
    assert result.step_max_deg == pytest.approx(100, abs=0.05)


def test_lagging_steps_keep_order_and_extremes():
    turns = np.array([-80, -100, -90, -90, -90, -90, -90, -110])
    time = time_grid(70e-9)
    values = carrier(time, steps_at(time, FLIPS, turns))
    result = phase_steps(time, values, FLIPS, 1)
    assert np.allclose(result.steps_deg, -turns, atol=0.05)
    assert result.figures() == pytest.approx({"step_min_deg": 80, "step_max_deg": 110}, abs=0.05)


def test_last_step_ends_one_spacing_later():
    # The output turns late after the last flip, which a longer spacing would see
    flips = np.array([20e-9, 25e-9])
    time = time_grid(40e-9)
    values = carrier(time, steps_at(time, [20.2e-9, 25.2e-9, 31e-9], [90, 90, 45]))
    assert np.allclose(phase_steps(time, values, flips, 0).steps_deg, [90, 90], atol=0.05)
    assert np.allclose(phase_steps(time, values, flips, 0, spacing=8e-9).steps_deg, [90, 135], atol=0.05)


def test_step_rejects_a_bad_direction():
    time = time_grid(70e-9)
    with pytest.raises(ValueError, match="dir pin"):
        phase_steps(time, carrier(time, 0.0), FLIPS, -1)
