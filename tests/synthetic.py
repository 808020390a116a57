"""Synthetic carrier records"""

import numpy as np

from wadrota import F_OUT


def time_grid(stop, seed=7, shortest=1e-12, longest=4e-12):
    """Uneven time points from 0 to stop, like a simulator's own steps."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(stop / shortest) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def steps_at(time, step_times, step_deg):
    """Phase in degrees that jumps by step_deg[k] at step_times[k]."""
    jumps = np.concatenate(([0.0], np.cumsum(step_deg)))
    return jumps[np.searchsorted(step_times, time, side="right")]


def carrier(time, phase_deg, amplitude=1.0):
    return amplitude * np.cos(2 * np.pi * F_OUT * time + np.radians(phase_deg))


def ramps_at(time, start_times, durations, turns):
    """Phase in degrees that turns by turns[k] linearly over durations[k] from start_times[k]."""
    phase = np.zeros_like(time)
    for start, duration, turn in zip(start_times, durations, turns):
        phase += turn * np.clip((time - start) / duration, 0.0, 1.0)
    return phase
