"""Transmit bench"""

import numpy as np

from wadrota import drift_and_slips, lock_time, power_figures, worst_of, transmit

STOP_S = 510e-9
DRIFT_SPAN_S = 400e-9


def measure(corner, code, direction):
    waves, output = transmit.run(corner, code, direction, [], STOP_S, "tx", save_pair=True)
    time = waves.time

    # lock, then drift and slips over the next 400 ns
    lock = lock_time(time, output, transmit.ENABLE_S)
    if np.isfinite(lock):
        drift = drift_and_slips(time, output, transmit.ENABLE_S + lock, DRIFT_SPAN_S, clip=True)
        if drift.span_s < DRIFT_SPAN_S:
            print(f"  dir {direction}: late lock, drift taken over {drift.span_s * 1e9:.0f} ns only")
        drift_deg, slips = drift.drift_deg, drift.slips
    else:
        print(f"  dir {direction}: no lock, so no drift window")
        drift_deg, slips = np.inf, np.inf

    # power over the last 100 ns of the quiet window
    supplies = {
        "vddpa": (waves["v(vddpa)"], waves["i(vddpa)"]),
        "vdd": (waves["v(vdd)"], waves["i(vdd)"]),
    }
    power = power_figures(time, output, supplies, "vddpa", STOP_S)

    # pair drain-source peak over the locked part
    quiet = time >= transmit.ENABLE_S + min(lock, 100e-9)
    source = waves["v(xtx.xcore.cs)"][quiet]
    vds = max(np.max(waves["v(xtx.outp)"][quiet] - source), np.max(waves["v(xtx.outn)"][quiet] - source))

    figures = {
        "lock_ns": lock * 1e9,
        "drift_deg": drift_deg,
        "slips": slips,
        **power.figures(),
        "vds_peak_v": float(vds),
    }
    print(f"  dir {direction}: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()), flush=True)
    return figures


if __name__ == "__main__":
    transmit.bench_main("tx", measure, lambda results: worst_of(*results))
