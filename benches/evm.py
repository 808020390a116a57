"""EVM bench"""

import numpy as np

from wadrota import PATTERN, lock_evm, symbol_schedule, transmit, worst_of


def measure(corner, code, direction):
    schedule = symbol_schedule(PATTERN, direction, transmit.FIRST_SYMBOL_S)
    stop = schedule.sample_times[-1] + 1e-9
    waves, output = transmit.run(corner, code, direction, schedule.flip_times, stop, "evm")
    result = lock_evm(waves.time, output, schedule.sample_times, schedule.indices, direction)
    early = lock_evm(waves.time, output, schedule.early_times, schedule.indices, direction)
    print(
        f"  dir {direction}: evm {result.evm_pct:.3f}%, {result.symbol_errors} wrong, "
        f"static phase {np.degrees(np.angle(result.gain)):.1f} deg, evm 2 ns after the last flip {early.evm_pct:.2f}%",
        flush=True,
    )
    return {**result.figures(), "evm_early_pct": early.evm_pct}


if __name__ == "__main__":
    transmit.bench_main("evm", measure, lambda corner, code, results: worst_of(*results))
