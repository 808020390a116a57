"""EVM bench"""

import numpy as np

from wadrota import PATTERN, combine_locks, lock_evm, symbol_schedule, transmit


def measure(corner, code, direction):
    schedule = symbol_schedule(PATTERN, direction, transmit.FIRST_SYMBOL_S)
    stop = schedule.sample_times[-1] + 1e-9
    waves, output = transmit.run(corner, code, direction, schedule.flip_times, stop, "evm")
    result = lock_evm(waves.time, output, schedule.sample_times, schedule.indices, direction)
    print(
        f"  dir {direction}: evm {result.evm_pct:.2f}%, {result.symbol_errors} wrong, "
        f"static phase {np.degrees(np.angle(result.gain)):.1f} deg",
        flush=True,
    )
    return result


if __name__ == "__main__":
    transmit.bench_main("evm", measure, combine_locks)
