"""Phase model bench"""

import math

from wadrota import PATTERN, SYMBOL_PERIOD, NotLockedError, adler, lock_evm, model, symbol_schedule, transmit, trim

BLOCK_FLIPS = (60e-9, 70e-9)
BLOCK_STOP = 80e-9
STATIC_START = 40e-9
FREE_SETTLE_S = 40e-9
FREE_STOP_S = 60e-9
MODEL_START = 10e-9
PRBS_SYMBOLS = 127
PRBS_PERIOD = 20e-9


def block_run(corner, code, direction):
    """One lock with two flips, and the free-running frequency, at the corner's own supply and temperature."""
    waves, output = transmit.run(corner, code, direction, BLOCK_FLIPS, BLOCK_STOP, "model")
    free = trim.free_frequency(corner, code, direction, FREE_SETTLE_S, FREE_STOP_S, stem="free")
    try:
        phase = adler.static_phase(waves.time, output, STATIC_START, BLOCK_FLIPS[0])
    except NotLockedError as error:
        print(f"  dir {direction}: {error}", flush=True)
        phase = None
    else:
        print(f"  dir {direction}: static phase {phase:.2f} deg, free running {free / 1e9:.4f} GHz", flush=True)
    return (direction, waves.time, output, BLOCK_FLIPS), phase, adler.detuning(free, direction)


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


def measure(corner, code, direction):
    return block_run(corner, code, direction)


def combine(corner, code, results):
    (record0, phase0, detuning0), (record1, phase1, detuning1) = results

    # A direction that never locks has its detuning beyond the lock range, so r is over 1
    # and no model can be fitted; the rows that need one then go without a figure.
    if phase0 is None or phase1 is None:
        print("  no lock in at least one direction, so no lock range and no model", flush=True)
        return {"r_max": math.inf, "locked_directions": (phase0 is not None) + (phase1 is not None)}

    # detuning and lock range
    span = adler.lock_range(phase0, phase1, detuning0, detuning1)
    figures = {
        "detuning0_pct": 100 * detuning0,
        "detuning1_pct": 100 * detuning1,
        "lock_range_pct": 100 * span,
        "r0": detuning0 / span,
        "r1": detuning1 / span,
        "r_max": max(detuning0, detuning1) / span,
        "r_min": min(detuning0, detuning1) / span,
    }
    print(f"  lock range {100 * span:.3f}%, r {figures['r0']:.3f} and {figures['r1']:.3f}", flush=True)

    # delay, envelope and the lock range of the settling, from the flips
    fit = model.fit_flips([record0, record1], detuning0, detuning1, span)
    ratio = model.check_settling(fit, span)
    print(
        f"  flips: delay {fit.delay_s * 1e12:.0f} ps, envelope {fit.tau_s * 1e12:.0f} ps, share {fit.share:.3f}, "
        f"lock range {100 * fit.lock_range:.3f}%, residual {fit.residual_deg:.2f} deg",
        flush=True,
    )
    figures.update(
        {
            "delay_ps": fit.delay_s * 1e12,
            "tau_ps": fit.tau_s * 1e12,
            "share": fit.share,
            "fit_residual_deg": fit.residual_deg,
            "model_lock_range_pct": 100 * fit.lock_range,
            "settle_ratio": ratio,
        }
    )

    # the model with this run's parameters
    parameters = model.Parameters(detuning0, detuning1, fit.lock_range, fit.delay_s, fit.tau_s, fit.share)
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

    # the gap to the transistors, at typical only
    if corner.name == "tt":
        gaps = []
        for direction in (0, 1):
            ends, early = transistor_evm(corner, code, direction)
            model_ends, model_early = pattern[direction]
            print(
                f"  transistors dir {direction}: evm {ends.evm_pct:.3f}%, 2 ns after the last flip {early.evm_pct:.2f}%",
                flush=True,
            )
            gaps += [abs(model_ends.evm_pct - ends.evm_pct), abs(model_early.evm_pct - early.evm_pct)]
        figures["evm_gap_pp"] = max(gaps)
    return figures


if __name__ == "__main__":
    transmit.bench_main("model", measure, combine)
