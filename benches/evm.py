"""EVM bench"""

import numpy as np

from wadrota import PATTERN, lock_evm, symbol_schedule, transmit, worst_of
from wadrota.sequencer import EDGE_S, compile_sequencer, pol_driver, pol_flips


def measure(corner, code, direction):
    schedule = symbol_schedule(PATTERN, direction, transmit.FIRST_SYMBOL_S)
    stop = schedule.sample_times[-1] + 1e-9

    # pol from the sequencer, fed the pattern's symbols
    image = compile_sequencer(corner.workdir)
    driver = pol_driver(image, PATTERN, transmit.FIRST_SYMBOL_S, corner.vdd)
    waves, output = transmit.run(corner, code, direction, None, stop, "evm", driver=driver, probes=("v(pol)",))

    # judge the symbol ends against the symbols sent
    result = lock_evm(waves.time, output, schedule.sample_times, schedule.indices, direction)
    print(
        f"  dir {direction}: evm {result.evm_pct:.3f}%, {result.symbol_errors} wrong, "
        f"static phase {np.degrees(np.angle(result.gain)):.1f} deg",
        flush=True,
    )

    # compare the sequencer's flips with the schedule
    early_times = schedule.early_times
    flips = pol_flips(waves.time, waves["v(pol)"], corner.vdd)
    if len(flips) != len(schedule.flip_times):
        print(f"  dir {direction}: pol flipped {len(flips)} times, {len(schedule.flip_times)} scheduled", flush=True)
    else:
        late = flips - schedule.flip_times
        print(
            f"  dir {direction}: pol flipped {len(flips)} times as scheduled, "
            f"{late.min() * 1e9:.3f} to {late.max() * 1e9:.3f} ns after the schedule",
            flush=True,
        )

        # A flip-stream pol crosses half the supply half an edge after its flip time, so the
        # sequencer's extra latency is the rest. The early samples follow the flips at pol.
        early_times = early_times + float(np.mean(late)) - EDGE_S / 2

    early = lock_evm(waves.time, output, early_times, schedule.indices, direction)
    print(f"  dir {direction}: evm 2 ns after the last flip {early.evm_pct:.2f}%", flush=True)
    return {**result.figures(), "evm_early_pct": early.evm_pct}


if __name__ == "__main__":
    transmit.bench_main("evm", measure, lambda corner, code, results: worst_of(*results))
