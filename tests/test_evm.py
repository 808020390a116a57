"""Symbol pattern and EVM"""

import numpy as np
import pytest

from synthetic import carrier, steps_at, time_grid
from wadrota import (
    PATTERN,
    Evm,
    MeasurementError,
    combine_locks,
    envelope,
    evm_by_lock,
    evm_of_points,
    flip_count,
    lock_evm,
    symbol_schedule,
)

START = 20e-9
SYMBOL = 40e-9


def transmit(time, schedule, static_deg):
    """Phase of an output that turns 90 degrees in the selected direction at every flip."""
    sign = 1 if schedule.direction == 0 else -1
    return static_deg + steps_at(time, schedule.flip_times, [sign * 90.0] * len(schedule.flip_times))


def flips_per_symbol(schedule, start=START):
    edges = start + SYMBOL * np.arange(len(schedule.indices) + 1)
    return np.histogram(schedule.flip_times, edges)[0].tolist()


def test_flip_count_follows_the_direction():
    assert [flip_count(0, target, 0) for target in range(4)] == [0, 1, 2, 3]
    assert [flip_count(3, target, 0) for target in range(4)] == [1, 2, 3, 0]
    assert [flip_count(0, target, 1) for target in range(4)] == [0, 3, 2, 1]
    assert [flip_count(3, target, 1) for target in range(4)] == [3, 2, 1, 0]


def test_flip_count_rejects_a_bad_direction():
    with pytest.raises(ValueError, match="dir pin"):
        flip_count(0, 1, 2)


@pytest.mark.parametrize(
    "direction, counts, three_flip_symbol",
    [(0, [0, 1, 2, 3, 0, 3, 2, 1], 3), (1, [0, 3, 2, 1, 0, 1, 2, 3], 1)],
)
def test_pattern_schedule(direction, counts, three_flip_symbol):
    schedule = symbol_schedule(PATTERN * 2, direction, START)
    issued = flips_per_symbol(schedule)
    print(issued)
    assert issued == counts * 2
    assert all(issued[:8].count(flips) == 2 for flips in range(4))

    # Transitions 0 to 1, 1 to 3, ... and the wrap 0 to 0 each take 0 to 3 flips twice
    transitions = issued[1:9]
    assert all(transitions.count(flips) == 2 for flips in range(4))
    if direction == 1:
        assert transitions == [3, 2, 1, 0, 1, 2, 3, 0]

    # Every symbol ends at the output phase of its own index
    sign = 1 if direction == 0 else -1
    assert ((sign * np.cumsum(issued)) % 4).tolist() == list(PATTERN * 2)

    # A three-flip transition issues its flips from the symbol start
    within = (schedule.flip_times >= START + three_flip_symbol * SYMBOL) & (
        schedule.flip_times < START + (three_flip_symbol + 1) * SYMBOL
    )
    assert np.allclose(schedule.flip_times[within], START + three_flip_symbol * SYMBOL + np.array([0, 5e-9, 10e-9]))
    assert np.allclose(schedule.sample_times, START + SYMBOL * np.arange(1, 17) - 0.1e-9)
    assert schedule.indices.tolist() == list(PATTERN * 2)

    # Early samples fall 2 ns after each symbol's last flip, or after its start
    last_flip = np.maximum(np.array(counts * 2) - 1, 0) * 5e-9
    assert np.allclose(schedule.early_times, START + SYMBOL * np.arange(16) + last_flip + 2e-9)


def test_schedule_rejects_bad_indices():
    with pytest.raises(MeasurementError, match="0 to 3"):
        symbol_schedule([0, 4, 1], 0, START)


@pytest.mark.parametrize("direction, static", [(0, 13.0), (1, -16.0)])
def test_clean_transmission_has_no_error(direction, static):
    schedule = symbol_schedule(PATTERN * 2, direction, START)
    time = time_grid(START + 16 * SYMBOL + 1e-9)
    phase = transmit(time, schedule, static)
    values = carrier(time, phase, 0.8)

    # The output sits at k * 90 degrees whichever way it turns
    ends = np.interp(schedule.sample_times, time, phase) - static
    assert np.allclose(np.mod(ends - 90.0 * schedule.indices, 360.0), 0.0)

    result = lock_evm(time, values, schedule.sample_times, schedule.indices, direction)
    print(result.figures())
    assert result.evm_pct < 0.1
    assert result.symbol_errors == 0
    assert abs(result.gain) == pytest.approx(0.8, rel=1e-3)
    assert np.angle(result.gain, deg=True) == pytest.approx(static, abs=0.05)


@pytest.mark.parametrize("direction", [0, 1])
def test_swapped_iq_sign_fails_in_either_direction(direction):
    # A core that turns the wrong way puts symbol k at -k * 90 degrees
    schedule = symbol_schedule(PATTERN * 2, direction, START)
    time = time_grid(START + 16 * SYMBOL + 1e-9)
    mirrored = carrier(time, -transmit(time, schedule, 15.0))
    result = lock_evm(time, mirrored, schedule.sample_times, schedule.indices, direction)
    print(f"dir {direction} {result.figures()}")
    assert result.evm_pct > 50
    assert result.symbol_errors >= 8


@pytest.mark.parametrize("direction", [0, 1])
def test_conjugated_points_are_errors(direction):
    indices = np.array(PATTERN * 2)
    points = 0.7 * np.exp(-1j * indices * np.pi / 2) * np.exp(0.2j)
    result = evm_of_points(points, indices, direction)
    print(result.figures())
    assert result.evm_pct > 50
    assert result.symbol_errors >= 8


@pytest.mark.parametrize("direction", [0, 1])
def test_evm_of_known_error(direction):
    # Error of 0.1 at right angles, alternating in sign so the gain stays 1
    indices = np.array(PATTERN * 2)
    ideal = np.exp(1j * indices * np.pi / 2)
    points = ideal * (1 + 0.1j * (-1) ** np.arange(16))
    result = evm_of_points(points, indices, direction)
    assert result.gain == pytest.approx(1.0)
    assert result.evm_pct == pytest.approx(10.0, rel=1e-9)
    assert result.symbol_errors == 0


def test_weak_and_turned_symbols_are_errors():
    indices = np.array(PATTERN * 2)
    points = np.exp(1j * indices * np.pi / 2) * np.exp(0.3j)
    points[5] *= 0.3
    points[9] *= 1j
    result = evm_of_points(points, indices, 1)
    assert result.symbol_errors == 2
    assert np.flatnonzero(result.wrong).tolist() == [5, 9]


def test_relock_between_directions_is_fitted_per_lock():
    # Dir 0 at +15 degrees, then a relock 180 degrees away for dir 1 at -15 degrees
    advance = symbol_schedule(PATTERN, 0, START)
    lag = symbol_schedule(PATTERN, 1, START + 9 * SYMBOL)
    time = time_grid(START + 17 * SYMBOL + 1e-9)
    first = transmit(time, advance, 15.0)
    second = transmit(time, lag, 180.0 - 15.0)
    values = carrier(time, np.where(time < START + 8.5 * SYMBOL, first, second))

    figures, results = evm_by_lock(time, values, [advance, lag])
    print(f"per lock {figures}")
    assert figures["evm_pct"] < 0.1
    assert figures["symbol_errors"] == 0
    assert figures == combine_locks(results)
    separate = [lock_evm(time, values, lock.sample_times, lock.indices, lock.direction) for lock in (advance, lag)]
    assert figures == combine_locks(separate)
    assert np.angle(results[1].gain / results[0].gain, deg=True) == pytest.approx(150.0, abs=0.1)

    # One gain across both locks would fail
    points = envelope(time, values, np.concatenate([advance.sample_times, lag.sample_times]))
    ideal = np.exp(1j * np.concatenate([advance.indices, lag.indices]) * np.pi / 2)
    gain = np.vdot(ideal, points) / len(ideal)
    single = 100 * np.sqrt(np.mean(np.abs(points - gain * ideal) ** 2)) / abs(gain)
    print(f"single fit {single:.1f} %")
    assert single > 50


@pytest.mark.parametrize("order", [0, 1], ids=["better first", "worse first"])
def test_combined_locks_take_worst_evm_and_sum_errors(order):
    results = [Evm(3.0, 1, 1.0, np.zeros(8, bool)), Evm(7.5, 2, 1.0, np.zeros(8, bool))]
    if order:
        results.reverse()
    assert combine_locks(results) == {"evm_pct": 7.5, "symbol_errors": 3}


def test_points_and_indices_must_match():
    with pytest.raises(MeasurementError, match="points for"):
        evm_of_points(np.ones(5), [0, 1, 2, 3], 0)
