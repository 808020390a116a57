"""Lock time, drift and slips"""

import math

import numpy as np
import pytest

from synthetic import carrier, ramps_at, steps_at, time_grid
from wadrota import F_OUT, MeasurementError, drift_and_slips, lock_time
from wadrota.phase import DRIFT_SPAN, LOCK_DWELL

PERIOD = 1 / F_OUT
ENABLE = 10e-9
STOP = 520e-9
SETTLED = 50e-9


@pytest.fixture(scope="module")
def time():
    return time_grid(STOP, seed=5)


def enabled(time, phase_deg, amplitude=1.0, enable=ENABLE):
    return np.where(time >= enable, carrier(time, phase_deg, amplitude), 0.0)


def settling(time, settled, turns=()):
    """Phase that jumps 30 degrees every 10 ns until `settled`, then turns 180 degrees over 2 ns at each time in `turns`."""
    jumps = np.arange(settled, 5e-9, -10e-9)[::-1]
    phase = 40.0 + steps_at(time, jumps, [-30.0] * len(jumps))
    return phase + ramps_at(time, list(turns), [2e-9] * len(turns), [180.0] * len(turns))


def test_dwell_is_whole_periods():
    assert LOCK_DWELL * F_OUT == pytest.approx(48)


@pytest.mark.parametrize("enable", [10e-9, 20e-9])
def test_lock_follows_the_phase(time, enable):
    # No 10 ns plateau holds a dwell, and the grid sample 50 ns + 2 T is the first clean one
    values = enabled(time, settling(time, SETTLED), enable=enable)
    expected = SETTLED + 2 * PERIOD - enable
    result = lock_time(time, values, enable)
    print(f"lock {result * 1e9:.3f} ns, expected {expected * 1e9:.3f} ns")
    assert result == pytest.approx(expected, abs=0.05e-9)


def test_lock_follows_the_amplitude(time):
    # Steps of more than 1.1 / 0.9 keep every dwell that holds two levels out of the band
    amplitude = 0.25 + steps_at(time, [20e-9, 30e-9, 40e-9], [0.25, 0.25, 0.25])
    values = enabled(time, -70.0, amplitude)
    assert lock_time(time, values, ENABLE) == pytest.approx(40e-9 + 2 * PERIOD - ENABLE, abs=0.05e-9)


@pytest.mark.parametrize("wobble, expected", [(1.6, SETTLED + 2 * PERIOD - ENABLE), (2.4, math.inf)])
def test_phase_band_is_two_degrees(time, wobble, expected):
    ripple = wobble * np.sin(2 * np.pi * np.clip(time - SETTLED, 0.0, None) / 8e-9)
    values = enabled(time, settling(time, SETTLED) + ripple)
    result = lock_time(time, values, ENABLE)
    print(f"wobble {wobble} deg, lock {result * 1e9:.3f} ns")
    assert result == pytest.approx(expected, abs=0.05e-9)


@pytest.mark.parametrize("ripple, expected", [(0.08, 2 * PERIOD), (0.12, math.inf)])
def test_amplitude_band_is_ten_percent(time, ripple, expected):
    amplitude = 1.0 + ripple * np.sin(2 * np.pi * time / 8e-9)
    values = enabled(time, 25.0, amplitude)
    assert lock_time(time, values, ENABLE) == pytest.approx(expected, abs=0.05e-9)


def test_frequency_offset_never_locks(time):
    values = enabled(time, 1e9 * time)
    assert lock_time(time, values, ENABLE) == math.inf


def test_dead_output_never_locks(time):
    assert lock_time(time, np.zeros_like(time), ENABLE) == math.inf


def test_weak_output_locks_only_above_the_floor(time):
    values = enabled(time, 0.0, 0.005)
    assert lock_time(time, values, ENABLE) == math.inf
    assert lock_time(time, values, ENABLE, min_amplitude=0.001) == pytest.approx(2 * PERIOD, abs=0.05e-9)


@pytest.mark.parametrize("left, expected", [(25e-9, STOP - 25e-9 + 2 * PERIOD - ENABLE), (15e-9, math.inf)])
def test_dwell_must_fit_in_the_record(time, left, expected):
    values = enabled(time, settling(time, STOP - left))
    result = lock_time(time, values, ENABLE)
    print(f"settled {left * 1e9:.0f} ns before the end, lock {result * 1e9:.3f} ns")
    assert result == pytest.approx(expected, abs=0.05e-9)


def test_short_record_is_refused(time):
    short = time[time <= 25e-9]
    with pytest.raises(MeasurementError, match="too soon"):
        lock_time(short, enabled(short, 0.0), ENABLE)


def test_slow_drift_without_slip(time):
    values = enabled(time, 12.0 + ramps_at(time, [50e-9], [400e-9], [3.0]))
    result = drift_and_slips(time, values, 50e-9)
    print(result.figures())
    assert result.drift_deg == pytest.approx(3.0, abs=0.01)
    assert result.slips == 0
    assert len(result.sample_times) == 961
    assert result.span_s == DRIFT_SPAN


@pytest.mark.parametrize(
    "starts, turns, drift, slips",
    [
        ([250e-9], [180], 180, 1),
        ([250e-9], [-180], 180, 1),
        ([150e-9, 300e-9], [180, 180], 360, 2),
        ([150e-9, 300e-9], [180, -180], 180, 2),
    ],
    ids=["one forward", "one back", "two forward", "forward and back"],
)
def test_slips_are_counted(time, starts, turns, drift, slips):
    # Each slip turns the phase over 2 ns, as an unlocked divider would
    values = enabled(time, ramps_at(time, starts, [2e-9] * len(starts), turns))
    result = drift_and_slips(time, values, 50e-9)
    print(result.figures())
    assert result.drift_deg == pytest.approx(drift, abs=0.01)
    assert result.slips == slips


def test_sudden_half_turn_is_one_slip(time):
    values = enabled(time, steps_at(time, [250e-9], [180]))
    result = drift_and_slips(time, values, 50e-9)
    assert result.slips == 1
    assert result.drift_deg == pytest.approx(180, abs=0.01)


def test_lock_then_drift_on_one_record(time):
    # Amplitude ramps over 10 ns, then the phase wanders +/-2 degrees.
    # The envelope trails the ramp by one period, so the first sample of a
    # dwell reaches 0.9 of the dwell mean at 10 ns + 23 T (0.919, against
    # 0.879 one period before).
    wander = 2.0 * np.sin(2 * np.pi * np.clip(time - 100e-9, 0.0, 200e-9) / 200e-9)
    amplitude = np.clip((time - ENABLE) / 10e-9, 0.0, 1.0)
    values = enabled(time, -90.0 + wander, amplitude)
    locked = lock_time(time, values, ENABLE)
    result = drift_and_slips(time, values, ENABLE + locked)
    print(f"lock {locked * 1e9:.3f} ns, {result.figures()}")
    assert locked == pytest.approx(23 * PERIOD, abs=0.05e-9)
    assert result.drift_deg == pytest.approx(4.0, abs=0.01)
    assert result.slips == 0


def test_drift_window_must_fit(time):
    values = enabled(time, 0.0)
    with pytest.raises(MeasurementError, match="after the record"):
        drift_and_slips(time, values, 150e-9)
    with pytest.raises(MeasurementError, match="not finite"):
        drift_and_slips(time, values, math.inf)


@pytest.mark.parametrize(
    "after, drift, slips",
    [([200e-9], 180, 1), ([150e-9, 300e-9], 360, 2)],
    ids=["one slip", "two slips"],
)
def test_slip_after_lock_is_counted(time, after, drift, slips):
    # The lock stays at the first settling, and the slips land in its drift window
    first = SETTLED + 2 * PERIOD
    values = enabled(time, settling(time, SETTLED, [first + delay for delay in after]))
    locked = lock_time(time, values, ENABLE)
    result = drift_and_slips(time, values, ENABLE + locked)
    print(f"lock {locked * 1e9:.3f} ns, {result.figures()}")
    assert locked == pytest.approx(first - ENABLE, abs=0.05e-9)
    assert result.slips == slips
    assert result.drift_deg == pytest.approx(drift, abs=0.01)


def test_late_lock_clips_the_drift_window(time):
    # Settles at 300 ns, then drifts 3 degrees between 350 and 450 ns
    values = enabled(time, settling(time, 300e-9) + ramps_at(time, [350e-9], [100e-9], [3.0]))
    locked = lock_time(time, values, ENABLE)
    assert locked == pytest.approx(300e-9 + 2 * PERIOD - ENABLE, abs=0.05e-9)

    # Refuse the strict window, report the shorter span of the clipped one
    with pytest.raises(MeasurementError, match="after the record"):
        drift_and_slips(time, values, ENABLE + locked)
    result = drift_and_slips(time, values, ENABLE + locked, clip=True)
    print(f"span {result.span_s * 1e9:.3f} ns, {result.figures()}")
    assert result.span_s == pytest.approx(STOP - ENABLE - locked, rel=1e-12)
    assert len(result.sample_times) == int(np.floor(result.span_s * F_OUT + 1e-9)) + 1
    assert result.sample_times[-1] <= STOP
    assert result.drift_deg == pytest.approx(3.0, abs=0.01)
    assert result.slips == 0


def test_clip_keeps_a_window_that_fits(time):
    values = enabled(time, 12.0 + ramps_at(time, [50e-9], [400e-9], [3.0]))
    strict = drift_and_slips(time, values, 50e-9)
    clipped = drift_and_slips(time, values, 50e-9, clip=True)
    assert clipped.span_s == strict.span_s == DRIFT_SPAN
    assert clipped.figures() == strict.figures()
    assert np.array_equal(clipped.sample_times, strict.sample_times)


def test_clipped_window_needs_a_period(time):
    values = enabled(time, 0.0)
    with pytest.raises(MeasurementError, match="less than one period"):
        drift_and_slips(time, values, STOP - 0.2e-9, clip=True)
