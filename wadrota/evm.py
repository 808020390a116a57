"""Symbol pattern and EVM"""

import math
from dataclasses import dataclass

import numpy as np

from .envelope import F_OUT, direction_sign, envelope
from .errors import MeasurementError
from .figures import worst_of
from .phase import FLIP_SPACING, GUARD

PATTERN = (0, 1, 3, 2, 2, 1, 3, 0)
SYMBOL_PERIOD = 40e-9
EARLY = 2e-9


@dataclass(frozen=True)
class Schedule:
    """Flips, symbol-end samples and early samples of one lock."""

    flip_times: np.ndarray
    sample_times: np.ndarray
    indices: np.ndarray
    direction: int
    early_times: np.ndarray


@dataclass(frozen=True)
class Evm:
    evm_pct: float
    symbol_errors: int
    gain: complex
    wrong: np.ndarray

    def figures(self):
        return {"evm_pct": self.evm_pct, "symbol_errors": self.symbol_errors}


def _check_indices(indices):
    indices = np.atleast_1d(np.asarray(indices))
    if indices.ndim != 1 or indices.size == 0:
        raise MeasurementError("no phase indices given")
    if not np.issubdtype(indices.dtype, np.integer) or np.any((indices < 0) | (indices > 3)):
        raise MeasurementError(f"phase indices must be integers 0 to 3, got {indices.tolist()}")
    return indices.astype(int)


def flip_count(current, target, direction):
    """Flips that take the output from one phase index to the next.

    Index k stands for the output phase k * 90 degrees in either direction.
    Every flip advances the output by 90 degrees with `dir` 0, so the index
    counts up, and lags it by 90 degrees with `dir` 1, so the index counts down.
    """
    return (direction_sign(direction) * (target - current)) % 4


def symbol_schedule(
    indices,
    direction,
    start,
    symbol_period=SYMBOL_PERIOD,
    flip_spacing=FLIP_SPACING,
    guard=GUARD,
    initial_index=0,
    early=EARLY,
):
    """Flip times and symbol-end sample times for a phase-index sequence.

    Symbol k starts at start + k * symbol_period, and the flips into it are
    issued from its start, `flip_spacing` apart. Its sample is taken `guard`
    before the next symbol starts. The output sits at `initial_index` before
    the first symbol. The early sample of a symbol is taken `early` after its
    last flip, or after its start when it has none; EVM there shows how far
    each transition has settled.
    """
    # Check the inputs
    indices = _check_indices(indices)
    direction_sign(direction)
    if 3 * flip_spacing > symbol_period - guard:
        raise MeasurementError("three flips do not fit in one symbol")

    # Issue the flips of every transition
    flips = []
    early_times = []
    current = initial_index
    for number, target in enumerate(indices):
        symbol_start = start + number * symbol_period
        count = flip_count(current, target, direction)
        flips.extend(symbol_start + flip * flip_spacing for flip in range(count))
        early_times.append(symbol_start + max(count - 1, 0) * flip_spacing + early)
        current = target

    ends = start + (np.arange(len(indices)) + 1) * symbol_period - guard
    return Schedule(np.array(flips, dtype=float), ends, indices, direction, np.array(early_times))


def evm_of_points(points, indices, direction):
    """EVM and symbol errors of one lock's symbol-end envelope points.

    One complex gain g is fitted to the ideal points exp(j k pi / 2), which
    are the same for both directions. A symbol is wrong when z / g lies
    nearest another ideal point or |z| is under half the mean |z|.
    """
    points = np.atleast_1d(np.asarray(points, dtype=complex))
    indices = _check_indices(indices)
    if points.shape != indices.shape:
        raise MeasurementError(f"{points.size} points for {indices.size} phase indices")
    direction_sign(direction)

    # Fit one gain
    ideal = np.exp(1j * indices * np.pi / 2)
    gain = np.vdot(ideal, points) / len(ideal)
    if gain == 0:
        return Evm(math.inf, len(points), 0j, np.ones(len(points), dtype=bool))

    error = points - gain * ideal
    evm_pct = 100 * np.sqrt(np.mean(np.abs(error) ** 2)) / np.sqrt(np.mean(np.abs(gain * ideal) ** 2))

    # Decide every symbol
    nearest = np.round(np.angle(points / gain) / (np.pi / 2)).astype(int) % 4
    weak = np.abs(points) < 0.5 * np.mean(np.abs(points))
    wrong = (nearest != indices) | weak
    return Evm(float(evm_pct), int(np.count_nonzero(wrong)), complex(gain), wrong)


def lock_evm(time, values, sample_times, indices, direction, frequency=F_OUT):
    """EVM of one lock, from the envelope at its symbol-end sample times."""
    points = envelope(time, values, sample_times, frequency)
    return evm_of_points(points, indices, direction)


def combine_locks(results):
    """Worst EVM and summed symbol errors over locks that were each fitted alone."""
    if not results:
        raise MeasurementError("no locks to combine")
    figures = results[0].figures()
    for result in results[1:]:
        figures = worst_of(figures, result.figures())
    return figures


def evm_by_lock(time, values, schedules, frequency=F_OUT):
    """EVM figures of a record that holds several locks, one gain fitted to each."""
    results = [
        lock_evm(time, values, schedule.sample_times, schedule.indices, schedule.direction, frequency)
        for schedule in schedules
    ]
    return combine_locks(results), results
