"""Sequencer netlist writer"""

import numpy as np
import pytest

from wadrota import MeasurementError, Waveforms, logic, sequencer, sim, transmit

CELLS = {
    "sky130_fd_sc_hd__inv_1": ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
    "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
    "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends\n",
    "sky130_fd_sc_hd__dfrtp_1": ".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR\n+ Q\n.ends\n",
    "sky130_fd_sc_hd__pair_1": ".subckt sky130_fd_sc_hd__pair_1 A VGND VNB VPB VPWR Y\n"
    "Xfirst A VGND VNB VPB\n+ VPWR mid sky130_fd_sc_hd__inv_1\n"
    "Xsecond mid VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1\n.ends\n",
}


def lookup(name):
    if name not in CELLS:
        raise logic.SynthesisError(f"{name} is not in the test cells")
    return CELLS[name]


FLOP = logic.Instance("x1", "sky130_fd_sc_hd__dfrtp_1", {"Q": "q", "CLK": "clk", "RESET_B": "rst_n", "D": "d"})
INVERTER = logic.Instance("x2", "sky130_fd_sc_hd__inv_1", {"Y": "d", "A": "q"})


def test_nets_follow_the_kit_port_order():
    text = logic.write_subckt("toggle", ["clk", "rst_n", "q"], [FLOP, INVERTER], lookup)
    lines = text.splitlines()
    assert lines[:4] == [
        ".subckt toggle clk rst_n q vdd vss",
        "x1 clk d rst_n vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1",
        "x2 q vss vss vdd vdd d sky130_fd_sc_hd__inv_1",
        ".ends toggle",
    ]

    # each used cell's own subcircuit follows, once
    assert text.count(".subckt sky130_fd_sc_hd__dfrtp_1 ") == 1
    assert text.count(".subckt sky130_fd_sc_hd__inv_1 ") == 1


def test_cells_inside_cells_are_included():
    pair = logic.Instance("x1", "sky130_fd_sc_hd__pair_1", {"A": "a", "Y": "y"})
    text = logic.write_subckt("buffer", ["a", "y"], [pair], lookup)
    assert ".subckt sky130_fd_sc_hd__inv_1 " in text


def test_missing_cell_fails():
    missing = logic.Instance("x1", "sky130_fd_sc_hd__nokit_1", {"A": "a"})
    with pytest.raises(logic.SynthesisError):
        logic.write_subckt("broken", ["a"], [missing], lookup)


def test_missing_kit_cell_fails():
    missing = logic.Instance("x1", "sky130_fd_sc_hd__nokit_1", {"A": "a"})
    with pytest.raises(sim.SimulationError):
        logic.write_subckt("broken", ["a"], [missing])


@pytest.mark.parametrize(
    "pins",
    [{"A": "a"}, {"A": "a", "Y": "y", "Z": "z"}],
    ids=["unconnected pin", "unknown pin"],
)
def test_bad_pins_fail(pins):
    with pytest.raises(logic.SynthesisError):
        logic.write_subckt("broken", ["a"], [logic.Instance("x1", "sky130_fd_sc_hd__inv_1", pins)], lookup)


def test_yosys_json_ports_and_nets():
    data = {
        "modules": {
            "top": {
                "ports": {
                    "sym": {"direction": "input", "bits": [2, 3]},
                    "pol": {"direction": "output", "bits": [4]},
                },
                "cells": {
                    "$abc$1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [5]}},
                    "$abc$2": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": ["1"], "Y": [4]}},
                },
                "netnames": {
                    "$abc$new_n5": {"hide_name": 1, "bits": [5]},
                    "pol": {"hide_name": 0, "bits": [4]},
                    "sym": {"hide_name": 0, "bits": [2, 3]},
                },
            }
        }
    }
    ports, instances = logic.from_json(data, "top")
    assert ports == ["sym1", "sym0", "pol"]
    assert instances[0] == logic.Instance("x1", "sky130_fd_sc_hd__inv_1", {"A": "sym0", "Y": "n5"})
    assert instances[1].pins == {"A": "vdd", "Y": "pol"}


def test_generic_cell_fails():
    data = {"modules": {"top": {"ports": {}, "netnames": {}, "cells": {"$1": {"type": "$_DFF_P_", "connections": {}}}}}}
    with pytest.raises(logic.SynthesisError):
        logic.from_json(data, "top")


def test_sequencer_synthesizes_onto_kit_cells(tmp_path):
    netlist = logic.synthesize(tmp_path)
    assert netlist.ports == ("clk", "rst_n", "en", "dir", "sym1", "sym0", "pol", "vdd", "vss")
    text = netlist.path.read_text()
    body = text.split(".ends wadrota_seq")[0]
    cells = {line.split()[-1] for line in body.splitlines() if line.startswith("x")}
    assert "sky130_fd_sc_hd__dfrtp_1" in cells
    for cell in cells:
        assert f".subckt {cell} " in text


def test_idle_deck_runs_the_sequencer_alone(tmp_path):
    corner = sim.Corner("tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    ports = ("clk", "rst_n", "en", "dir", "sym1", "sym0", "pol", "vdd", "vss")
    netlist = logic.Netlist(tmp_path / "wadrota_seq.spice", "wadrota_seq", ports)
    text = sequencer.idle_deck(corner, netlist, 10e-9)
    assert "xseq clk rst_n en dir sym1 sym0 pol vseq 0 wadrota_seq\n" in text
    assert "vseq vseq 0 1.8\n" in text
    assert "v_clk clk_src 0 pulse(0 1.8 2.5e-09 1e-10 1e-10 2.4e-09 5e-09)\nr_clk clk_src clk 100\n" in text
    assert "v_en en_src 0 pwl(0 0 1e-08 0 1.01e-08 1.8)\n" in text
    assert "xload pol 0 0 vdd vdd pol_load sky130_fd_sc_hd__inv_2\n" in text
    assert "v_pol" not in text
    assert "i(vseq)" in text
    assert str(tmp_path / "cells.spice") not in text

    # a sequencer whose ports differ from the bench's is refused
    renamed = logic.Netlist(netlist.path, netlist.name, ports[:-3] + ("flip", "vdd", "vss"))
    with pytest.raises(MeasurementError):
        sequencer.kit_cell_driver(renamed, corner.vdd)


def idle_record(pol, current=-10e-6, stop=60e-9):
    time = np.linspace(0, stop, 6001)
    vectors = {"time": time, "v(vseq)": np.full_like(time, 1.8), "i(vseq)": np.full_like(time, current), "v(pol)": pol(time)}
    return Waveforms("synthetic", "tran", vectors)


def test_idle_power_known_answer():
    # 10 uA from 1.8 V is 18 uW; a larger draw before the window does not count
    waves = idle_record(lambda time: np.zeros_like(time))
    waves["i(vseq)"][waves.time < 15e-9] = -1e-3
    power_mw, swing = sequencer.idle_power(waves, 1.8)
    assert power_mw == pytest.approx(18e-3, rel=1e-6)
    assert swing == 0


def test_idle_power_refuses_a_moving_pol_and_a_short_record():
    with pytest.raises(MeasurementError, match="did not idle"):
        sequencer.idle_power(idle_record(lambda time: 1.8 * (time > 30e-9)), 1.8)
    with pytest.raises(MeasurementError, match="shorter"):
        sequencer.idle_power(idle_record(lambda time: np.zeros_like(time), stop=30e-9), 1.8)


def test_tx_deck_with_a_driver_takes_no_flip_stream(tmp_path):
    corner = sim.Corner("tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    driver = "* pol driver\n"
    assert driver in transmit.deck(corner, 13, 0, None, 100e-9, "evm", driver=driver)
    with pytest.raises(MeasurementError, match="flip stream"):
        transmit.deck(corner, 13, 0, [80e-9], 100e-9, "evm", driver=driver)
