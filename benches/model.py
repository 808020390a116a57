"""Phase model bench"""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from wadrota import (
    PATTERN,
    SYMBOL_PERIOD,
    MeasurementError,
    NotLockedError,
    adler,
    envelope,
    lock_evm,
    model,
    period_grid,
    symbol_schedule,
    transmit,
    trim,
)

BLOCK_STOP = 70e-9
STATIC_START = 30e-9
BEAT_START = 20e-9
MIN_OUTPUT_V = 0.05
FREE_SETTLE_S = 40e-9
FREE_STOP_S = 60e-9
MODEL_START = 10e-9
PRBS_SYMBOLS = 127
PRBS_PERIOD = 20e-9


@dataclass
class BlockRun:
    record: tuple
    detuning: float
    started: bool = True
    phase: float | None = None
    beat: float | None = None


def block_run(corner, code, direction):
    """One lock with two flips, and the free-running frequency, at the corner's own supply and temperature."""
    waves, output = transmit.run(corner, code, direction, model.BLOCK_FLIPS, BLOCK_STOP, "model")
    free = trim.free_frequency(corner, code, direction, FREE_SETTLE_S, FREE_STOP_S, stem="free")
    run = BlockRun((direction, waves.time, output, model.BLOCK_FLIPS), adler.detuning(free, direction))

    # a core that has not started has no phase to read
    swing = np.mean(np.abs(envelope(waves.time, output, period_grid(STATIC_START, model.BLOCK_FLIPS[0]))))
    if swing < MIN_OUTPUT_V:
        print(f"  dir {direction}: {swing * 1e3:.1f} mV at the output before the flips, so the core has not started", flush=True)
        run.started = False
        return run
    try:
        run.phase = adler.static_phase(waves.time, output, STATIC_START, model.BLOCK_FLIPS[0])
    except NotLockedError as error:
        print(f"  dir {direction}: {error}", flush=True)
        run.beat = adler.beat_detuning(waves.time, output, BEAT_START, model.BLOCK_FLIPS[0])
        print(f"  dir {direction}: beat {100 * run.beat:.3f}% of 2.4 GHz, free running {free / 1e9:.4f} GHz", flush=True)
    else:
        print(f"  dir {direction}: static phase {run.phase:.2f} deg, free running {free / 1e9:.4f} GHz", flush=True)
    return run


def model_evm(compiled, direction, indices, symbol_period, stem):
    """EVM of the model at the symbol ends and 2 ns after each symbol's last flip."""
    schedule = symbol_schedule(indices, direction, MODEL_START, symbol_period=symbol_period)
    stop = schedule.sample_times[-1] + 1e-9
    time, values = model.carrier(*model.run(compiled, direction, schedule.flip_times, stop, stem))
    ends = lock_evm(time, values, schedule.sample_times, schedule.indices, direction)
    early = lock_evm(time, values, schedule.early_times, schedule.indices, direction)
    return ends, early


def transistor_evm(corner, code, direction):
    """The same pattern on the transistors, driven by the same flip stream."""
    schedule = symbol_schedule(PATTERN, direction, transmit.FIRST_SYMBOL_S)
    stop = schedule.sample_times[-1] + 1e-9
    waves, output = transmit.run(corner, code, direction, schedule.flip_times, stop, "evm")
    ends = lock_evm(waves.time, output, schedule.sample_times, schedule.indices, direction)
    early = lock_evm(waves.time, output, schedule.early_times, schedule.indices, direction)
    return ends, early


def combine(corner, code, runs):
    detuning0, detuning1 = runs[0].detuning, runs[1].detuning

    def ratios(span):
        return {
            "detuning0_pct": 100 * detuning0,
            "detuning1_pct": 100 * detuning1,
            "lock_range_pct": 100 * span,
            "r0": detuning0 / span,
            "r1": detuning1 / span,
            "r_max": max(detuning0, detuning1) / span,
            "r_min": min(detuning0, detuning1) / span,
        }

    # A divider that gives no output locks over no input range, so its lock range is zero,
    # and r and the model have no figure.
    if not all(run.started for run in runs):
        print("  no output in at least one direction, so the lock range is zero and there is no model", flush=True)
        return {"lock_range_pct": 0.0, "started_directions": sum(run.started for run in runs)}

    # A direction that does not lock gives the lock range by its beat, and no model can be
    # fitted, so the rows that need one go without a figure.
    beats = [
        adler.lock_range_from_beat(run.detuning, run.beat, direction)
        for direction, run in enumerate(runs)
        if run.phase is None
    ]
    if beats:
        span = sum(beats) / len(beats)
        print(f"  lock range {100 * span:.3f}% from the beat, so no model", flush=True)
        return {**ratios(span), "locked_directions": 2 - len(beats)}

    # detuning and lock range
    span = adler.lock_range(runs[0].phase, runs[1].phase, detuning0, detuning1)
    figures = ratios(span)
    print(f"  lock range {100 * span:.3f}%, r {figures['r0']:.3f} and {figures['r1']:.3f}", flush=True)

    # delay, envelope and each direction's lock range of the settling, from the flips. Flips that the
    # model's equations do not follow leave the static figures standing, measured on the
    # transistors, and the rows that need a model without a figure.
    try:
        fit = model.fit_flips([run.record for run in runs], detuning0, detuning1, span)
        ratio = model.check_settling(fit, span)
    except MeasurementError as error:
        print(f"  no model: {error}", flush=True)
        return figures
    print(
        f"  flips: delay {fit.delay_s * 1e12:.0f} ps, envelope {fit.tau_s * 1e12:.0f} ps, share {fit.share:.3f}, "
        f"lock ranges {100 * fit.lock_range0:.3f}% and {100 * fit.lock_range1:.3f}%, residual {fit.residual_deg:.2f} deg",
        flush=True,
    )
    figures.update(
        {
            "delay_ps": fit.delay_s * 1e12,
            "tau_ps": fit.tau_s * 1e12,
            "share": fit.share,
            "fit_residual_deg": fit.residual_deg,
            "model_lock_range0_pct": 100 * fit.lock_range0,
            "model_lock_range1_pct": 100 * fit.lock_range1,
            "settle_ratio": ratio,
        }
    )

    # the model with this run's parameters
    parameters = model.Parameters(
        detuning0, detuning1, fit.lock_range0, fit.lock_range1, fit.delay_s, fit.tau_s, fit.share
    )
    compiled = model.compile_model(corner.workdir, parameters)
    pattern = {}
    prbs = []
    for direction in (0, 1):
        pattern[direction] = model_evm(compiled, direction, PATTERN, SYMBOL_PERIOD, f"pattern_d{direction}")
        ends, early = pattern[direction]
        prbs_ends, _ = model_evm(compiled, direction, model.prbs7(PRBS_SYMBOLS), PRBS_PERIOD, f"prbs_d{direction}")
        prbs.append(prbs_ends)
        print(
            f"  model dir {direction}: evm {ends.evm_pct:.3f}%, 2 ns after the last flip {early.evm_pct:.2f}%, "
            f"prbs at 50 Msym/s {prbs_ends.evm_pct:.2f}% with {prbs_ends.symbol_errors} wrong",
            flush=True,
        )
    figures["evm_prbs_pct"] = max(result.evm_pct for result in prbs)
    figures["prbs_symbol_errors"] = sum(result.symbol_errors for result in prbs)

    # the gap to the transistors, at typical only, both directions at once
    if corner.name == "tt":
        gaps = []
        with ThreadPoolExecutor(max_workers=2) as pool:
            records = list(pool.map(lambda direction: transistor_evm(corner, code, direction), (0, 1)))
        for direction, (ends, early) in enumerate(records):
            model_ends, model_early = pattern[direction]
            print(
                f"  transistors dir {direction}: evm {ends.evm_pct:.3f}%, 2 ns after the last flip {early.evm_pct:.2f}%",
                flush=True,
            )
            gaps += [abs(model_ends.evm_pct - ends.evm_pct), abs(model_early.evm_pct - early.evm_pct)]
        figures["evm_gap_pp"] = max(gaps)
    return figures


if __name__ == "__main__":
    transmit.bench_main("model", block_run, combine)
