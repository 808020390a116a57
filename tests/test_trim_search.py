"""Shared tank-code search"""

import pytest

from wadrota import MeasurementError, sim, trim

HEADER = "* tt temp=27\n.param MC_MM_SWITCH=0\n.option seed=1\n.temp 27\n.param vdd=1.8\n"


@pytest.fixture
def corner(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    header = run / "header.spice"
    header.write_text(HEADER)
    netlist = run / "cells.spice"
    netlist.write_text("* cells\n.subckt wadrota_core a b\n.ends\n")
    return sim.Corner("tt", 1.8, 27.0, header, netlist, run)


@pytest.fixture
def searches(monkeypatch):
    calls = []

    def search(corner, log=print):
        calls.append(corner.name)
        log("  code 15: dir 0 2.4500 GHz, dir 1 2.3600 GHz")
        return 15, 2.45e9, 2.36e9

    monkeypatch.setattr(trim, "search", search)
    return calls


def test_second_run_reads_the_first_runs_result(corner, searches, tmp_path):
    first, second = [], []
    assert trim.shared_search(corner, first.append, tmp_path / "records") == (15, 2.45e9, 2.36e9)
    assert trim.shared_search(corner, second.append, tmp_path / "records") == (15, 2.45e9, 2.36e9)
    assert len(searches) == 1
    assert second[0] == first[0]
    assert "search read from" in second[-1]


def test_other_temperature_of_the_corner_shares_the_search(corner, searches, tmp_path):
    hot = sim.Corner("tt", 1.8, 105.0, corner.header, corner.netlist, corner.workdir)
    trim.shared_search(corner, lambda text: None, tmp_path / "records")
    trim.shared_search(hot, lambda text: None, tmp_path / "records")
    assert len(searches) == 1


def test_changed_netlist_searches_again(corner, searches, tmp_path):
    trim.shared_search(corner, lambda text: None, tmp_path / "records")
    corner.netlist.write_text(corner.netlist.read_text() + ".param extra=1\n")
    trim.shared_search(corner, lambda text: None, tmp_path / "records")
    assert len(searches) == 2


def test_mismatch_sample_takes_the_nominal_search(corner, searches, tmp_path):
    trim.shared_search(corner, lambda text: None, tmp_path / "records")
    sample = corner.workdir / "sample"
    sample.mkdir()
    header = sample / "header.spice"
    header.write_text(HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1").replace("seed=1", "seed=3"))
    netlist = sample / "cells.spice"
    netlist.write_text(corner.netlist.read_text())
    trim.shared_search(sim.Corner("tt", 1.8, 27.0, header, netlist, sample), lambda text: None, tmp_path / "records")
    assert len(searches) == 1
    assert "MC_MM_SWITCH=0" in (sample / "header_27C_1.8V_nominal.spice").read_text()


def test_header_without_mismatch_switch_fails(corner, searches, tmp_path):
    corner.header.write_text(HEADER.replace(".param MC_MM_SWITCH=0\n", ""))
    with pytest.raises(MeasurementError, match="MC_MM_SWITCH"):
        trim.shared_search(corner, lambda text: None, tmp_path / "records")


def test_comments_alone_do_not_search_again(corner, searches, tmp_path):
    trim.shared_search(corner, lambda text: None, tmp_path / "records")
    corner.netlist.write_text(corner.netlist.read_text().replace("* cells", "* The cells of bench step"))
    trim.shared_search(corner, lambda text: None, tmp_path / "records")
    assert len(searches) == 1


def test_unreadable_record_fails(corner, searches, tmp_path):
    records = tmp_path / "records"
    trim.shared_search(corner, lambda text: None, records)
    (record,) = records.glob("*.json")
    record.write_text("{not json")
    with pytest.raises(MeasurementError, match="unreadable search record"):
        trim.shared_search(corner, lambda text: None, records)


def test_failed_search_keeps_no_record(corner, monkeypatch, tmp_path):
    def search(corner, log=print):
        raise MeasurementError("no bracket of 2.4 GHz after 8 codes")

    monkeypatch.setattr(trim, "search", search)
    with pytest.raises(MeasurementError, match="no bracket"):
        trim.shared_search(corner, lambda text: None, tmp_path / "records")
    assert not list((tmp_path / "records").glob("*.json"))
