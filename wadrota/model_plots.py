"""Model plots: one flip against the transistors, and the spectrum against transition time"""

import shutil
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from scipy.signal import welch

from . import model
from .envelope import F_OUT
from .evm import SYMBOL_PERIOD, symbol_schedule
from .raw import read_raw

SPACINGS = (2.5e-9, 5e-9, 10e-9)
SPECTRUM_SYMBOLS = 127
SPECTRUM_START = 10e-9
SEGMENT = 2**14
OCCUPIED = 0.99


def flip_comparison(run_folder, out):
    """Phase and envelope of the first flip of each direction, block run against the fitted model."""
    run_folder = Path(run_folder)
    parameters = model.Parameters.read(run_folder / "model_parameters.txt")
    figure, (axes_phase, axes_amplitude) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    for direction, colour in ((0, "tab:blue"), (1, "tab:orange")):
        waves = read_raw(run_folder / f"model_d{direction}.raw", required=("time", "v(rf_p)", "v(rf_n)"))
        output = waves.differential("v(rf_p)", "v(rf_n)")
        flips = np.array(model.BLOCK_FLIPS)
        samples, reference = model.flip_samples(flips)
        measured, base = model.normalised(waves.time, output, samples, reference)
        modelled = model.flip_envelope(parameters, direction, flips, samples, reference, np.angle(base))

        # the first flip only
        first = samples < flips[1] - model.FIT_BEFORE
        time_ns = (samples[first] - flips[0]) * 1e9
        for points, style, source in ((measured, "-", "transistors"), (modelled, "--", "model")):
            axes_phase.plot(time_ns, np.degrees(np.unwrap(np.angle(points[first]))), style, color=colour,
                            label=f"dir {direction}, {source}")
            axes_amplitude.plot(time_ns, np.abs(points[first]), style, color=colour)
        phase_error = np.degrees(np.angle(modelled[first] / measured[first]))
        amplitude_error = np.abs(modelled[first]) - np.abs(measured[first])
        print(
            f"dir {direction}: model against transistors over the first flip, phase {np.sqrt(np.mean(phase_error**2)):.2f} deg rms "
            f"({np.max(np.abs(phase_error)):.2f} peak), envelope {np.sqrt(np.mean(amplitude_error**2)):.3f} rms "
            f"({np.max(np.abs(amplitude_error)):.3f} peak)",
            flush=True,
        )

    axes_phase.set(ylabel="phase (deg)")
    axes_phase.legend(fontsize=7)
    axes_amplitude.set(xlabel="time after the flip (ns)", ylabel="envelope (locked = 1)")
    for axes in (axes_phase, axes_amplitude):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "flip.png")
    print(f"wrote {out / 'flip.png'}", flush=True)


def spectrum(run_folder, out):
    """Spectrum of the model's output over a PRBS at 25 Msym/s, for several flip spacings."""
    parameters = model.Parameters.read(Path(run_folder) / "model_parameters.txt")
    work = Path(tempfile.mkdtemp(prefix="wadrota_spectrum_"))
    compiled = model.compile_model(work, parameters)
    indices = model.prbs7(SPECTRUM_SYMBOLS)
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for spacing in SPACINGS:
        schedule = symbol_schedule(indices, 0, SPECTRUM_START, symbol_period=SYMBOL_PERIOD, flip_spacing=spacing)
        stop = schedule.sample_times[-1] + 1e-9
        time, phase, amplitude = model.run(compiled, 0, schedule.flip_times, stop, f"spectrum_{spacing * 1e9:g}ns")

        # baseband of the carrier over the symbols, on the record's own grid
        keep = time >= SPECTRUM_START
        baseband = amplitude[keep] * np.exp(1j * phase[keep])
        rate = 1 / model.RECORD_STEP
        frequency, density = welch(baseband, fs=rate, nperseg=SEGMENT, return_onesided=False, detrend=False)
        order = np.argsort(frequency)
        frequency, density = frequency[order], density[order]

        # occupied bandwidth about the carrier
        cumulative = np.cumsum(density) / np.sum(density)
        low = frequency[np.searchsorted(cumulative, (1 - OCCUPIED) / 2)]
        high = frequency[np.searchsorted(cumulative, 1 - (1 - OCCUPIED) / 2)]
        label = f"flips {spacing * 1e9:g} ns apart, {OCCUPIED:.0%} in {(high - low) / 1e6:.0f} MHz"
        print(f"spectrum: {label}", flush=True)
        relative = 10 * np.log10(density / np.max(density))
        axes.plot(frequency / 1e6, relative, label=label, linewidth=0.8)

    shutil.rmtree(work)
    axes.set(xlim=(-400, 400), ylim=(-70, 3), xlabel=f"offset from {F_OUT / 1e9:g} GHz (MHz)", ylabel="PSD (dB from peak)")
    axes.legend(fontsize=7)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "spectrum.png")
    print(f"wrote {out / 'spectrum.png'}", flush=True)


def main(run_folder, out_folder):
    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    print(f"model plots from {run_folder}", flush=True)
    flip_comparison(run_folder, out)
    spectrum(run_folder, out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m wadrota.model_plots MODEL_RUN_FOLDER OUT_FOLDER")
    main(sys.argv[1], sys.argv[2])
