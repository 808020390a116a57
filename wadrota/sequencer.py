"""Sequencer in the transmit decks"""

import numpy as np

from . import sim
from .envelope import check_record
from .errors import MeasurementError
from .evm import SYMBOL_PERIOD
from .phase import FLIP_SPACING
from .power import supply_power

SOURCE = sim.ROOT / "rtl" / "wadrota_seq.sv"
CLOCK_PERIOD = FLIP_SPACING
EDGE_S = 100e-12
RESET_RELEASE_S = 7.5e-9
BRIDGE_DELAY_S = 10e-12
# clock-to-output of the kit's sky130_fd_sc_hd__dfrtp_1 at tt with a light load (0.28 to 0.33 ns)
CLOCK_TO_OUTPUT_S = 300e-12
INPUTS = ("clk", "rst_n", "en", "dir", "sym1", "sym0")

# the synthesized sequencer idling on its own, and what its run saves
KIT_CELL_PINS = INPUTS + ("pol",)
KIT_CELL_RESET_RELEASE_S = 1e-9
KIT_CELL_PROBES = ("v(vseq)", "i(vseq)", "v(pol)")
IDLE_STOP_S = 60e-9
IDLE_SPAN_S = 8 * CLOCK_PERIOD


def compile_sequencer(workdir):
    """Compile the sequencer for d_cosim in the run folder; return the image's path."""
    image = sim.compile_verilog([SOURCE], workdir / "wadrota_seq.vvp")
    print(f"  compiled {SOURCE.name} for d_cosim", flush=True)
    return image


def gray(index):
    return index ^ (index >> 1)


def symbol_starts(indices, start, symbol_period=SYMBOL_PERIOD):
    """Start of every symbol, each on a rising clock edge of a clock that rises at 0."""
    clocks = np.array([start, symbol_period]) / CLOCK_PERIOD
    if np.any(np.abs(clocks - np.round(clocks)) > 1e-6):
        raise MeasurementError(
            f"symbols from {start:g} s every {symbol_period:g} s do not start on {CLOCK_PERIOD:g} s clock edges"
        )
    return start + symbol_period * np.arange(len(indices))


def symbol_pins(indices, start, vdd, symbol_period=SYMBOL_PERIOD, initial_index=0):
    """sym1 and sym0, each through 100 ohm, changing on the falling edge before each symbol."""
    starts = symbol_starts(indices, start, symbol_period)
    lines = []
    for bit, node in ((1, "sym1"), (0, "sym0")):
        levels = [(gray(int(index)) >> bit) & 1 for index in indices]
        level = (gray(initial_index) >> bit) & 1
        toggles = []
        for symbol_start, new_level in zip(starts, levels):
            if new_level != level:
                toggles.append(symbol_start - CLOCK_PERIOD / 2)
                level = new_level
        lines.append(sim.driven_pin(node, sim.edges(toggles, (gray(initial_index) >> bit) & 1, EDGE_S), vdd))
    return "".join(lines)


def pol_driver(image, indices, start, vdd, symbol_period=SYMBOL_PERIOD):
    """Deck text that drives pol from the co-simulated sequencer.

    The bench's clk, rst_n and sym reach the sequencer through 100 ohm and adc
    bridges, as do en and dir from the transmitter's own pins. pol leaves through a
    dac bridge and a pair of kit inverters.
    """
    lines = ["* sequencer co-simulated in Icarus\n"]
    lines.append(sim.kit_cell("sky130_fd_sc_hd__inv_1"))
    lines.append(sim.kit_cell("sky130_fd_sc_hd__inv_2"))

    # clock rising at 0 and on every symbol start, reset released before enable
    lines.append(sim.clock_pin("clk", CLOCK_PERIOD, vdd, 0.0, EDGE_S))
    lines.append(sim.driven_pin("rst_n", sim.edges([RESET_RELEASE_S], 0, EDGE_S), vdd))
    lines.append(symbol_pins(indices, start, vdd, symbol_period))

    # bridges and the sequencer
    digital = " ".join(f"seq_{node}" for node in INPUTS)
    lines.append(f"aseq_in [{' '.join(INPUTS)}] [{digital}] seq_adc\n")
    lines.append(
        f".model seq_adc adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} "
        f"rise_delay={BRIDGE_DELAY_S:.4g} fall_delay={BRIDGE_DELAY_S:.4g})\n"
    )
    lines.append(f"aseq [{digital}] [seq_pol] seq_cosim\n")
    lines.append(f'.model seq_cosim d_cosim(simulation="ivlng" sim_args=["{image}"] delay={CLOCK_TO_OUTPUT_S:.4g})\n')
    lines.append("aseq_out [seq_pol] [pol_dac] seq_dac\n")
    lines.append(f".model seq_dac dac_bridge(out_low=0 out_high={vdd:.4g} t_rise={EDGE_S:.4g} t_fall={EDGE_S:.4g})\n")

    # kit inverters into the pol pin
    lines.append("xpol_first pol_dac 0 0 vdd vdd pol_bar sky130_fd_sc_hd__inv_1\n")
    lines.append("xpol_second pol_bar 0 0 vdd vdd pol sky130_fd_sc_hd__inv_2\n")
    return "".join(lines)


def pol_flips(time, pol, vdd):
    """Times at which pol crosses half the supply, either way, interpolated."""
    time, pol = check_record(time, pol)
    if not vdd > 0:
        raise MeasurementError(f"supply must be positive, got {vdd!r}")
    above = pol > vdd / 2
    edges = np.flatnonzero(above[1:] != above[:-1])
    before, after = pol[edges] - vdd / 2, pol[edges + 1] - vdd / 2
    return time[edges] + (time[edges + 1] - time[edges]) * before / (before - after)


def kit_cell_driver(netlist, vdd):
    """Deck text of the synthesized sequencer on its own supply, clocked at 200 MHz, idling on symbol 00."""
    nets = {"vdd": "vseq", "vss": "0"}
    if sorted(netlist.ports) != sorted((*KIT_CELL_PINS, *nets)):
        raise MeasurementError(f"{netlist.path}: ports {' '.join(netlist.ports)} are not those of the bench")
    pins = " ".join(nets.get(port, port) for port in netlist.ports)
    return "".join(
        [
            f'.include "{netlist.path}"\n',
            f"xseq {pins} {netlist.name}\n",
            f"vseq vseq 0 {vdd}\n",
            sim.clock_pin("clk", CLOCK_PERIOD, vdd, CLOCK_PERIOD / 2, EDGE_S),
            sim.driven_pin("rst_n", sim.edges([KIT_CELL_RESET_RELEASE_S], 0, EDGE_S), vdd),
            sim.static_pin("sym1", 0, vdd),
            sim.static_pin("sym0", 0, vdd),
        ]
    )


def idle_deck(corner, netlist, enable_s):
    """The synthesized sequencer alone, idling on symbol 00 once en rises, pol into a kit inverter."""
    vdd = corner.vdd
    lines = ["* Wadrota sequencer idle power\n", f'.include "{corner.header}"\n']
    lines.append(sim.kit_cell("sky130_fd_sc_hd__inv_2"))
    lines.append(kit_cell_driver(netlist, vdd))
    lines.append(sim.driven_pin("en", sim.edges([enable_s], 0, EDGE_S), vdd))
    lines.append(sim.static_pin("dir", 0, vdd))
    lines.append(f"vdd vdd 0 {vdd}\n")

    # the selector's pol input, about two small inverters
    lines.append("xload pol 0 0 vdd vdd pol_load sky130_fd_sc_hd__inv_2\n")
    lines.append(f".tran 5p {IDLE_STOP_S:.4g} 0 20p\n")
    lines.append(f".control\nrun\nwrite @RAW@ {' '.join(KIT_CELL_PROBES)}\n.endc\n.end\n")
    return "".join(lines)


def idle_power(waves, vdd):
    """Supply power in mW over the last whole clock periods, once pol is shown to stay put; and pol's swing."""
    time = waves.time
    pol = waves["v(pol)"][time > KIT_CELL_RESET_RELEASE_S + CLOCK_PERIOD]
    if pol.size == 0:
        raise MeasurementError("the sequencer record ends before its reset is released")
    swing = float(np.ptp(pol))
    if swing > vdd / 2:
        raise MeasurementError(f"pol swung {swing:.3g} V with symbol 00, so the sequencer did not idle")
    stop = time[-1]
    if stop < IDLE_SPAN_S + KIT_CELL_RESET_RELEASE_S:
        raise MeasurementError(f"the sequencer record is {stop * 1e9:.3g} ns, shorter than its window")
    return 1e3 * supply_power(time, waves["v(vseq)"], waves["i(vseq)"], stop - IDLE_SPAN_S, stop), swing
