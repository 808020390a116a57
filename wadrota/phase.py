"""Phase steps, lock and drift"""

import math
from dataclasses import dataclass

import numpy as np

from .envelope import (
    F_OUT,
    WINDOW_PERIODS,
    check_record,
    direction_sign,
    envelope,
    period_grid,
    phase_deg,
    wrap_deg,
)
from .errors import MeasurementError

FLIP_SPACING = 5e-9
GUARD = 0.1e-9
LOCK_DWELL = 20e-9
DRIFT_SPAN = 400e-9


@dataclass(frozen=True)
class Steps:
    steps_deg: np.ndarray
    step_min_deg: float
    step_max_deg: float

    def figures(self):
        return {"step_min_deg": self.step_min_deg, "step_max_deg": self.step_max_deg}


@dataclass(frozen=True)
class Drift:
    drift_deg: float
    slips: int
    sample_times: np.ndarray
    phase_deg: np.ndarray
    span_s: float

    def figures(self):
        return {"drift_deg": self.drift_deg, "slips": self.slips}


def phase_steps(time, values, flip_times, direction, guard=GUARD, spacing=FLIP_SPACING, frequency=F_OUT):
    """Phase step of every flip, signed so that the selected direction is positive.

    The step of flip k is the phase at t[k+1] - guard minus the phase at
    t[k] - guard, wrapped into (-180, 180]. The last flip ends at t[k] + spacing.
    """
    flips = np.atleast_1d(np.asarray(flip_times, dtype=float))
    if flips.ndim != 1 or flips.size == 0:
        raise MeasurementError("no flip times given")
    if np.any(np.diff(flips) <= 0):
        raise MeasurementError("flip times must rise")
    sign = direction_sign(direction)

    # Sample just before each flip and just before the next
    ends = np.append(flips[1:], flips[-1] + spacing)
    before = envelope(time, values, flips - guard, frequency)
    after = envelope(time, values, ends - guard, frequency)

    steps = sign * wrap_deg(phase_deg(after) - phase_deg(before))
    return Steps(steps, float(np.min(steps)), float(np.max(steps)))


def lock_time(
    time,
    values,
    enable_time,
    frequency=F_OUT,
    phase_tolerance_deg=2.0,
    amplitude_tolerance=0.10,
    dwell=LOCK_DWELL,
    min_amplitude=0.01,
):
    """Seconds from enable until the envelope first holds steady for one dwell.

    The envelope is sampled once per output period from the enable time. The
    lock time is that of the first sample t for which every sample in
    [t, t + dwell] lies within the phase tolerance of the dwell's mean phase
    and within the amplitude tolerance of its mean amplitude, and that mean
    amplitude is at least `min_amplitude` volts (a dead output has a steady
    phase of zero). The phase band is kept under half the 5 degree drift
    allowance, so that a phase still settling towards its lock is not called
    locked and its settling is not counted as drift. Returns math.inf when no
    dwell inside the record qualifies. The output may still slip after lock,
    which drift_and_slips reports.
    """
    time, values = check_record(time, values)
    if time[-1] < enable_time + dwell:
        raise MeasurementError(
            f"record ends at {time[-1]:.6g} s, too soon for a {dwell:g} s dwell after enable"
        )

    # Sample once per period, with every window inside the record
    samples = period_grid(enable_time, time[-1], frequency)
    samples = samples[samples - WINDOW_PERIODS / frequency >= time[0]]
    points = envelope(time, values, samples, frequency)

    # Gather the samples of every dwell that ends inside the record
    width = int(np.floor(dwell * frequency + 1e-9)) + 1
    if samples.size < width:
        return math.inf
    dwells = np.lib.stride_tricks.sliding_window_view(points, width)
    fits = samples[: len(dwells)] + dwell <= time[-1] + 1e-6 / frequency

    # Hold every dwell to its own mean phase and amplitude
    mean_point = np.mean(dwells, axis=1)
    mean_amplitude = np.mean(np.abs(dwells), axis=1)
    phase_error = wrap_deg(phase_deg(dwells) - phase_deg(mean_point)[:, None])
    amplitude_error = np.abs(np.abs(dwells) - mean_amplitude[:, None])
    steady = (
        fits
        & (mean_amplitude >= min_amplitude)
        & np.all(np.abs(phase_error) <= phase_tolerance_deg, axis=1)
        & np.all(amplitude_error <= amplitude_tolerance * mean_amplitude[:, None], axis=1)
    )

    locked = np.flatnonzero(steady)
    if locked.size == 0:
        return math.inf
    return float(samples[locked[0]] - enable_time)


def drift_and_slips(time, values, start, span=DRIFT_SPAN, frequency=F_OUT, clip=False):
    """Peak-to-peak phase drift and 180 degree slips over [start, start + span].

    The envelope is sampled once per output period and unwrapped. A slip is
    each change of round((phase - phase at start) / 180). A window that runs
    past the record raises MeasurementError, unless `clip` is set, in which
    case it ends with the record. The span actually used is returned as span_s.
    """
    if not math.isfinite(start):
        raise MeasurementError("drift window starts at a lock time that is not finite")
    time, values = check_record(time, values)

    # Clip the window only when asked to
    if start + span > time[-1] * (1 + 1e-12):
        if not clip:
            raise MeasurementError(
                f"drift window ends at {start + span:.6g} s, after the record ({time[-1]:.6g} s)"
            )
        span = time[-1] - start
        if span * frequency < 1:
            raise MeasurementError(
                f"drift window starts at {start:.6g} s, less than one period before the record ends"
            )

    samples = period_grid(start, start + span, frequency)
    phases = np.degrees(np.unwrap(np.angle(envelope(time, values, samples, frequency))))

    buckets = np.round((phases - phases[0]) / 180.0)
    slips = int(np.count_nonzero(np.diff(buckets)))
    return Drift(float(np.ptp(phases)), slips, samples, phases, float(span))
