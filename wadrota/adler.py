"""Detuning and lock range"""

import math

import numpy as np
from scipy.optimize import brentq

from .envelope import F_OUT, check_record, direction_sign, envelope, period_grid, wrap_deg
from .errors import MeasurementError, NotLockedError

STEADY_DEG = 5.0


def detuning(frequency, direction, target=F_OUT):
    """Distance of a free-running frequency from the output, as a fraction, positive on the expected side.

    `dir` 0 must free-run above the output and `dir` 1 below it, since that side sets
    the turn direction. A tank on the wrong side is refused, because no lock range
    can be fitted to it.
    """
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasurementError(f"free-running frequency {frequency!r} is not a frequency")
    value = direction_sign(direction) * (frequency - target) / target
    if value <= 0:
        side = "above" if direction == 0 else "below"
        raise MeasurementError(
            f"dir {direction} free-runs at {frequency / 1e9:.4f} GHz, not {side} {target / 1e9:g} GHz"
        )
    return value


def static_phase(time, values, start, stop, frequency=F_OUT):
    """Mean phase in degrees of a locked output over [start, stop], refused if it wanders."""
    time, values = check_record(time, values)
    samples = period_grid(start, stop, frequency)
    if samples.size < 2:
        raise MeasurementError(f"window {start:.6g} s to {stop:.6g} s holds no two output periods")
    points = envelope(time, values, samples, frequency)
    mean = np.mean(points)
    spread = wrap_deg(np.degrees(np.angle(points)) - np.degrees(np.angle(mean)))
    if np.max(np.abs(spread)) > STEADY_DEG:
        raise NotLockedError(
            f"phase moves {np.ptp(spread):.1f} deg over {start:.6g} s to {stop:.6g} s, so the output is not locked"
        )
    return float(np.degrees(np.angle(mean)))


def beat_detuning(time, values, start, stop, frequency=F_OUT):
    """Mean output frequency offset, as a signed fraction, of an output that slips against the injection.

    The injection-referred phase repeats every 180 degrees of output phase, so the mean is
    taken between the first and last crossings of one level by the output phase modulo 180,
    over whole slips, because the phase turns unevenly within each one.
    """
    time, values = check_record(time, values)
    samples = period_grid(start, stop, frequency)
    if samples.size < 2:
        raise MeasurementError(f"window {start:.6g} s to {stop:.6g} s holds no two output periods")
    phase = np.unwrap(np.angle(envelope(time, values, samples)))

    # count 180 degree slips from half a slip after the start
    slips = np.floor((phase - phase[0]) / np.pi + 0.5)
    changes = np.nonzero(np.diff(slips))[0] + 1
    if changes.size < 2:
        raise MeasurementError(f"fewer than one whole slip over {start:.6g} s to {stop:.6g} s")
    turns = slips[changes[-1]] - slips[changes[0]]
    span = samples[changes[-1]] - samples[changes[0]]
    return float(turns / (2 * frequency * span))


def lock_range_from_beat(detuning_value, beat, direction):
    """Output lock range of a direction that does not lock, from its detuning and its beat.

    Outside the lock, Adler's equation gives a mean offset of sqrt(d^2 - L^2), so
    L = sqrt(d^2 - beat^2), below d.
    """
    if not (math.isfinite(detuning_value) and math.isfinite(beat)) or detuning_value <= 0:
        raise MeasurementError(f"detuning {detuning_value!r} and beat {beat!r} cannot give a lock range")
    if direction_sign(direction) * beat <= 0:
        raise MeasurementError(f"dir {direction} slips the wrong way, by {100 * beat:.3f}%")
    if abs(beat) >= detuning_value:
        raise MeasurementError(f"a beat of {100 * abs(beat):.3f}% is not below the detuning {100 * detuning_value:.3f}%")
    return math.sqrt(detuning_value**2 - beat**2)


def phase_difference(detuning_advance, detuning_lag, lock_range):
    """Output phase in degrees between the two directions' locks, by Adler's equation for a divider."""
    ratios = np.array([detuning_advance, detuning_lag]) / lock_range
    if np.any(ratios <= 0) or np.any(ratios > 1):
        raise MeasurementError(f"detuning over lock range {ratios} is outside (0, 1]")
    return float(np.degrees(np.sum(np.arcsin(ratios))) / 2)


def lock_range(phase_advance_deg, phase_lag_deg, detuning_advance, detuning_lag):
    """Output lock range, as a fraction, from the static phases of the two directions' locks.

    Each lock sits at asin(d/L)/2 from the injection's lock point, on the side of its
    own detuning, so the two differ by [asin(d0/L) + asin(d1/L)]/2, which falls from its
    value at L = max(d) towards zero as L grows. The divider may lock in either of two
    states 180 degrees apart, so the difference is taken modulo 180.
    """
    values = (phase_advance_deg, phase_lag_deg, detuning_advance, detuning_lag)
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"lock range inputs are not all finite: {values}")
    if detuning_advance <= 0 or detuning_lag <= 0:
        raise MeasurementError(f"detunings must be positive, got {detuning_advance} and {detuning_lag}")
    difference = (phase_advance_deg - phase_lag_deg) % 180.0

    # The advancing direction's lock leads, by less than 90 degrees
    if not 0 < difference < 90:
        raise MeasurementError(
            f"the advancing lock leads the lagging one by {difference:.1f} deg modulo 180, "
            "outside (0, 90): the directions are swapped or a run is not locked"
        )
    widest = max(detuning_advance, detuning_lag)
    if difference > phase_difference(detuning_advance, detuning_lag, widest):
        raise MeasurementError(
            f"a {difference:.1f} deg difference needs a lock range under the larger detuning {widest:.4f}"
        )
    return brentq(
        lambda span: phase_difference(detuning_advance, detuning_lag, span) - difference,
        widest,
        widest * 1e4,
        xtol=1e-12,
    )
