"""Transmit bench"""

import numpy as np

from wadrota import adler, drift_and_slips, lock_time, logic, mean_product, power_figures, read_raw, sim, stress, transmit, trim, worst_of
from wadrota.sequencer import KIT_CELL_PROBES, idle_deck, idle_power

# a lock up to 40 ns after enable still leaves the whole drift window; the slowest seen is 17.9 ns
LOCK_ALLOWANCE_S = 40e-9
DRIFT_SPAN_S = 400e-9
STOP_S = transmit.ENABLE_S + LOCK_ALLOWANCE_S + DRIFT_SPAN_S
PHASE_SPAN_S = 100e-9
FREE_SETTLE_S = 40e-9
FREE_STOP_S = 60e-9
QUIESCENT_STOP_S = 100e-9
QUIESCENT_SPAN_S = 20e-9
SEQUENCER_CORNER = "tt"
SEQUENCER_TEMP = 27.0


def sequencer_power(corner):
    """Supply power of the synthesized sequencer, which the power row counts at tt and 27 C.

    It idles in tx, so a short run of its own gives the same power for a small part of
    a transmit run's CPU time. Other corners and temperatures leave it out.
    """
    if corner.name != SEQUENCER_CORNER or corner.temp != SEQUENCER_TEMP:
        return None
    netlist = logic.synthesize(corner.workdir / "sequencer")
    raw = sim.run(corner, "tx_sequencer", idle_deck(corner, netlist, transmit.ENABLE_S))
    power_mw, swing = idle_power(read_raw(raw, required=("time",) + KIT_CELL_PROBES), corner.vdd)
    print(f"  sequencer {power_mw * 1e3:.2f} uW, pol held within {swing * 1e3:.1f} mV", flush=True)
    return power_mw


def core_devices(corner, code, direction):
    """The core's MOSFETs as the deck sees them, for the stress figures."""
    deck = transmit.deck(corner, code, direction, [], STOP_S, "tx")
    return stress.core_devices(sim.circuit_text(corner) + deck)


def measure(corner, code, direction):
    devices = core_devices(corner, code, direction)
    waves, output = transmit.run(corner, code, direction, [], STOP_S, "tx", probes=stress.saved_vectors(devices))
    time = waves.time

    # lock, then drift and slips over the next 400 ns
    lock = lock_time(time, output, transmit.ENABLE_S)
    if np.isfinite(lock):
        drift = drift_and_slips(time, output, transmit.ENABLE_S + lock, DRIFT_SPAN_S, clip=True)
        if drift.span_s < DRIFT_SPAN_S:
            print(f"  dir {direction}: late lock, only {drift.span_s * 1e9:.0f} ns of the drift window recorded, so no drift figure")
            drift_deg, slips = np.inf, np.inf
        else:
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

    # pair drain-source and gate-drain peaks over the locked part, each gate on the other drain
    quiet = time >= transmit.ENABLE_S + min(lock, 100e-9)
    source = waves["v(xtx.xcore.cs)"][quiet]
    vds = max(np.max(waves["v(xtx.outp)"][quiet] - source), np.max(waves["v(xtx.outn)"][quiet] - source))
    vgd = np.max(np.abs(waves["v(xtx.outp)"][quiet] - waves["v(xtx.outn)"][quiet]))

    # every terminal pair of every core device over the same part
    worst = stress.peak_stress(waves, devices, quiet)
    for group, (peak, device, terminals) in sorted(worst.items()):
        print(f"  dir {direction}: stress {group} {peak:.3f} V, {terminals} of {device}", flush=True)

    figures = {
        "lock_ns": lock * 1e9,
        "drift_deg": drift_deg,
        "slips": slips,
        **power.figures(),
        "vds_peak_v": float(vds),
        "vgd_peak_v": float(vgd),
        **stress.stress_figures(worst),
        "core_ma": power.core_mw / corner.vdd,
    }
    print(f"  dir {direction}: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()), flush=True)

    # static lock phase and free-running frequency at this corner, for the lock range
    phase = adler.static_phase(time, output, STOP_S - PHASE_SPAN_S, STOP_S)
    free = trim.free_frequency(corner, code, direction, FREE_SETTLE_S, FREE_STOP_S, stem="free")
    print(f"  dir {direction}: static phase {phase:.2f} deg, free running {free / 1e9:.4f} GHz", flush=True)
    return figures, phase, adler.detuning(free, direction)


def quiescent_deck(corner, code):
    """Bias and core with the tank held at vddpa and the injection switch on, so the tail carries its DC current."""
    lines = [f"* Wadrota quiescent tail current, code {code}\n", sim.includes(corner)]
    lines.append(sim.kit_cell("sky130_fd_sc_hd__inv_1"))
    lines.append(f"xcore vddpa vddpa inj nbias {trim.TUNE_PORTS} dir vdd 0 wadrota_core\n")
    lines.append("xbias en nbias vdd 0 wadrota_bias\n")
    lines.append("xhold 0 0 0 vdd vdd inj sky130_fd_sc_hd__inv_1\n")
    lines.append(f"vdd vdd 0 {corner.vdd}\nvddpa vddpa 0 {corner.vdd}\n")
    lines.append(trim.tune_pins(code, corner.vdd))
    lines.append(sim.static_pin("dir", 0, corner.vdd))
    lines.append(sim.driven_pin("en", sim.edges([1e-9], 0), corner.vdd))
    lines.append(f".tran 0.1n {QUIESCENT_STOP_S:.4g} 0 0.1n\n")
    lines.append(".control\nrun\nwrite @RAW@ i(vddpa)\n.endc\n.end\n")
    return "".join(lines)


def quiescent_current(corner, code):
    raw = sim.run(corner, "tx_quiescent", quiescent_deck(corner, code))
    waves = read_raw(raw, required=("time", "i(vddpa)"))
    stop = waves.time[-1]
    current = -mean_product(waves.time, waves["i(vddpa)"], 1.0, stop - QUIESCENT_SPAN_S, stop)
    print(f"  quiescent tail current {current * 1e3:.3f} mA", flush=True)
    return current


def combine(corner, code, results):
    (advance, phase_advance, detuning_advance), (lag, phase_lag, detuning_lag) = results
    core_ma = min(advance.pop("core_ma"), lag.pop("core_ma"))
    figures = worst_of(advance, lag)

    # the sequencer's own power, where the power row counts it
    seq_mw = sequencer_power(corner)
    if seq_mw is not None:
        figures["seq_mw"] = seq_mw
        figures["power_mw"] += seq_mw

    # lock range from the two static phases, and each direction's detuning over it
    span = adler.lock_range(phase_advance, phase_lag, detuning_advance, detuning_lag)
    figures.update(
        {
            "detuning0_pct": 100 * detuning_advance,
            "detuning1_pct": 100 * detuning_lag,
            "lock_range_pct": 100 * span,
            "r0": detuning_advance / span,
            "r1": detuning_lag / span,
        }
    )

    # core current over the tail's DC current, a headroom diagnostic
    tail = quiescent_current(corner, code)
    figures["icore_ratio"] = core_ma * 1e-3 / tail
    return figures


if __name__ == "__main__":
    transmit.bench_main("tx", measure, combine)
