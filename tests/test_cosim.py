"""Co-simulated sequencer's stimulus and flips"""

import re

import numpy as np
import pytest

from synthetic import time_grid
from wadrota import PATTERN, MeasurementError, sim
from wadrota.sequencer import gray, pol_driver, pol_flips, symbol_pins

VDD = 1.8
START = 80e-9


def pwl_points(deck, node):
    """(time, volts) points of the piecewise-linear source that feeds a node through 100 ohm."""
    match = re.search(rf"^v_{node} {node}_src 0 pwl\((.*)\)$", deck, re.M)
    assert match, f"no source for {node}"
    values = [float(value) for value in match.group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2])


def level_at(deck, node, when):
    times, volts = pwl_points(deck, node)
    return int(np.interp(when, times, volts) > VDD / 2)


def test_gray_code():
    assert [gray(index) for index in range(4)] == [0b00, 0b01, 0b11, 0b10]


def test_symbols_change_on_the_falling_edge_before_each_start():
    deck = symbol_pins(PATTERN, START, VDD)
    print(deck)
    for number, index in enumerate(PATTERN):
        start = START + number * 40e-9
        sent = (level_at(deck, "sym1", start) << 1) | level_at(deck, "sym0", start)
        assert sent == gray(index)

    # every change of either bit starts 2.5 ns before a symbol start, with a 100 ps edge
    for node in ("sym1", "sym0"):
        times, volts = pwl_points(deck, node)
        rises = times[1:][np.diff(volts) != 0]
        starts = times[:-1][np.diff(volts) != 0]
        assert np.allclose(rises - starts, 100e-12)
        symbols = (starts + 2.5e-9 - START) / 40e-9
        assert np.allclose(symbols, np.round(symbols), atol=1e-6)


def test_symbols_off_the_clock_are_refused():
    with pytest.raises(MeasurementError, match="clock edges"):
        symbol_pins(PATTERN, START + 1e-9, VDD)


def test_every_bridge_has_its_edges_and_delays_set(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "kit_cell", lambda name: f".subckt {name} A VGND VNB VPB VPWR Y\n.ends\n")
    deck = pol_driver(tmp_path / "wadrota_seq.vvp", PATTERN, START, VDD)
    print(deck)
    assert re.search(r"adc_bridge\(.*rise_delay=1e-11 fall_delay=1e-11", deck)
    assert re.search(r"dac_bridge\(.*t_rise=1e-10 t_fall=1e-10", deck)
    assert re.search(r'd_cosim\(simulation="ivlng" .*delay=3e-10', deck)
    assert "[clk rst_n en dir sym1 sym0]" in deck
    assert re.search(r"^xpol_second pol_bar .* pol sky130_fd_sc_hd__inv_2$", deck, re.M)


def edges_record(flip_times, edge=100e-12, stop=60e-9):
    time = time_grid(stop)
    level = np.zeros_like(time)
    for number, flip in enumerate(flip_times):
        ramp = np.clip((time - flip) / edge, 0, 1)
        level = level + (ramp if number % 2 == 0 else -ramp)
    return time, VDD * level


def test_flips_are_found_at_half_the_supply():
    flips = [10e-9, 15e-9, 20e-9, 42.5e-9]
    time, pol = edges_record(flips)
    found = pol_flips(time, pol, VDD)
    print(found)
    assert np.allclose(found, np.array(flips) + 50e-12, atol=1e-13)


def test_no_flips_in_a_quiet_record():
    time, pol = edges_record([])
    assert pol_flips(time, pol, VDD).size == 0


def test_a_supply_twice_as_high_finds_no_flip():
    time, pol = edges_record([10e-9, 20e-9])
    assert pol_flips(time, pol, 2 * VDD).size == 0


def test_garbled_pol_record_is_refused():
    time, pol = edges_record([10e-9])
    pol[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        pol_flips(time, pol, VDD)


@pytest.mark.parametrize(
    "line",
    [
        "/tmp/run/wadrota_seq.vvp: Unable to open input file.",
        "Cannot open shared library ivlng.so: cannot open shared object file",
        "d_cosim failed to load simulation binary.",
        "Error: VVP input file 12.0 can not be run with run time version 13.0 (stable)",
    ],
)
def test_cosimulation_failures_are_errors(line):
    assert sim.FAILURE.search(line)


def test_a_quiet_log_is_no_error():
    log = "binary raw file \"evm_d0.raw\"\nNote: Simulation executed from .control section\n"
    assert not any(sim.FAILURE.search(line) for line in log.splitlines())
