"""Carrier envelope"""

import numpy as np

from .errors import MeasurementError

F_OUT = 2.4e9
WINDOW_PERIODS = 2

# Series cut-over for the segment weights, where the closed form starts to cancel
SMALL_ANGLE = 0.05


def direction_sign(direction):
    """+1 for `dir` 0 (the output advances), -1 for `dir` 1 (it lags)."""
    if direction not in (0, 1):
        raise ValueError(f"direction is the dir pin value 0 or 1, got {direction!r}")
    return 1 if direction == 0 else -1


def wrap_deg(angle):
    """Wrap degrees into (-180, 180]."""
    angle = np.asarray(angle, dtype=float)
    return angle - 360.0 * np.ceil((angle - 180.0) / 360.0)


def phase_deg(points):
    return np.degrees(np.angle(points))


def check_record(time, values):
    """Return a transient record as float arrays, or raise MeasurementError."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values)
    if np.iscomplexobj(values):
        raise MeasurementError("a transient record must be real")
    values = values.astype(float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasurementError(f"time has shape {time.shape}, values {values.shape}")
    if len(time) < 2 or not time[-1] > time[0]:
        raise MeasurementError("record has fewer than two distinct time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("record holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("record time is not ascending")
    return time, values


def period_grid(start, stop, frequency=F_OUT):
    """Times start, start + T, ... up to stop, with T one output period."""
    count = int(np.floor((stop - start) * frequency + 1e-9))
    if count < 0:
        raise MeasurementError(f"empty sampling span from {start:g} s to {stop:g} s")
    return start + np.arange(count + 1) / frequency


def _segment_weights(x):
    # Integrals over u in [0, 1] of (1 - u) exp(x u) and u exp(x u)
    first = np.empty_like(x)
    second = np.empty_like(x)
    small = np.abs(x) < SMALL_ANGLE
    xs = x[small]
    first[small] = 1 / 2 + xs / 6 + xs**2 / 24 + xs**3 / 120 + xs**4 / 720
    second[small] = 1 / 2 + xs / 3 + xs**2 / 8 + xs**3 / 30 + xs**4 / 144
    xl = x[~small]
    exl = np.exp(xl)
    first[~small] = (exl - 1 - xl) / xl**2
    second[~small] = (xl * exl - exl + 1) / xl**2
    return first, second


def _phasor_integral(t0, t1, v0, v1, omega):
    """Exact integral of v(t) exp(-j omega t) over segments on which v is linear."""
    width = t1 - t0
    first, second = _segment_weights(-1j * omega * width)
    return width * np.exp(-1j * omega * t0) * (v0 * first + v1 * second)


def envelope(time, values, sample_times, frequency=F_OUT, periods=WINDOW_PERIODS):
    """Complex envelope against exp(j 2 pi f t), averaged over `periods` output periods.

    z(ts) = (2 / Tw) * integral over [ts - Tw, ts] of v(t) exp(-j 2 pi f t) dt,
    with v linear between the simulator's points, so |z| is the peak amplitude
    and angle(z) the phase of a cosine.
    """
    time, values = check_record(time, values)
    samples = np.asarray(sample_times, dtype=float)
    flat = np.atleast_1d(samples)
    width = periods / frequency
    omega = 2 * np.pi * frequency

    # Keep every window inside the record
    slack = 1e-6 * width
    if flat.size == 0:
        raise MeasurementError("no sample times given")
    if np.min(flat) - width < time[0] - slack or np.max(flat) > time[-1] + slack:
        raise MeasurementError(
            f"envelope windows span {np.min(flat) - width:.6g} s to {np.max(flat):.6g} s, "
            f"outside the record ({time[0]:.6g} s to {time[-1]:.6g} s)"
        )

    # Accumulate the phasor integral at every point
    segments = _phasor_integral(time[:-1], time[1:], values[:-1], values[1:], omega)
    cumulative = np.concatenate(([0j], np.cumsum(segments)))

    # Integrate up to any time, adding the partial segment
    def integral_to(at):
        at = np.clip(at, time[0], time[-1])
        index = np.searchsorted(time, at, side="right") - 1
        value_at = np.interp(at, time, values)
        partial = _phasor_integral(time[index], at, values[index], value_at, omega)
        return cumulative[index] + partial

    points = 2 / width * (integral_to(flat) - integral_to(flat - width))
    return points.reshape(samples.shape) if samples.ndim else points[0]
