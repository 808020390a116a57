"""Constellation and phase plots of a typical EVM run"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .envelope import envelope, period_grid
from .evm import PATTERN, lock_evm, symbol_schedule
from .raw import read_raw
from .transmit import FIRST_SYMBOL_S


def load(run_folder, direction):
    waves = read_raw(Path(run_folder) / f"evm_d{direction}.raw", required=("time", "v(rf_p)", "v(rf_n)"))
    return waves.time, waves.differential("v(rf_p)", "v(rf_n)")


def main(run_folder, out_folder):
    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    constellation, axes_c = plt.subplots(figsize=(4, 4), dpi=100)
    timeline, axes_t = plt.subplots(figsize=(7, 3), dpi=100)

    for direction, colour in ((0, "tab:blue"), (1, "tab:orange")):
        time, output = load(run_folder, direction)
        schedule = symbol_schedule(PATTERN, direction, FIRST_SYMBOL_S)
        result = lock_evm(time, output, schedule.sample_times, schedule.indices, direction)

        # symbol-end points with each lock's gain removed
        points = envelope(time, output, schedule.sample_times) / result.gain
        label = f"dir {direction}: {result.evm_pct:.2f}% EVM"
        axes_c.plot(points.real, points.imag, "o", color=colour, label=label)

        # phase once per output period, relative to the lock's own gain
        samples = period_grid(FIRST_SYMBOL_S - 20e-9, schedule.sample_times[-1])
        phase = np.degrees(np.unwrap(np.angle(envelope(time, output, samples) / result.gain)))
        axes_t.plot(samples * 1e9, phase, color=colour, label=f"dir {direction}")

    # ideal points and labels
    ideal = np.exp(1j * np.arange(4) * np.pi / 2)
    axes_c.plot(ideal.real, ideal.imag, "k+", markersize=12, label="ideal")
    axes_c.set(xlim=(-1.5, 1.5), ylim=(-1.5, 1.5), xlabel="I", ylabel="Q", aspect="equal")
    axes_c.legend(fontsize=7, loc="lower left")
    axes_c.grid(True, alpha=0.3)
    constellation.tight_layout()
    constellation.savefig(out / "constellation.png")

    axes_t.set(xlabel="time (ns)", ylabel="output phase (deg)")
    axes_t.legend(fontsize=7)
    axes_t.grid(True, alpha=0.3)
    timeline.tight_layout()
    timeline.savefig(out / "phase.png")
    print(f"wrote {out / 'constellation.png'} and {out / 'phase.png'}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m wadrota.plots RUN_FOLDER OUT_FOLDER")
    main(sys.argv[1], sys.argv[2])
