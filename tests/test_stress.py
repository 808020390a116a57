"""Device stress in the core"""

import numpy as np
import pytest

from conftest import CASES
from wadrota import MeasurementError, RawFileError, Waveforms
from wadrota import stress

NETLISTS = CASES / "stress"
VDD = 1.9
SWING = 0.9


def devices(name):
    return stress.core_devices((NETLISTS / name).read_text())


def by_path(found):
    return {device.path: device for device in found}


def test_schematic_names_and_groups():
    found = by_path(devices("schematic.spice"))
    print(sorted((path, device.group) for path, device in found.items()))
    assert found["xpair_p"].nets == {"drain": "xtx.outp", "gate": "xtx.outn", "source": "xtx.xcore.cs", "bulk": "0"}
    assert found["xinj"].group == "inj"
    assert found["xtail"].group == "tail"
    assert found["xbank.xs0"].nets["drain"] == "xtx.xcore.xbank.p0"
    assert found["xbank.xs0"].nets["gate"] == "tune0"
    assert found["xbank.xs0"].group == "bank"
    assert found["xbank.xd0p"].group == "pull"
    assert found["xbank.xu0p"].group == "pull"
    assert found["xbank.xu0p"].nets["bulk"] == "vdd"
    assert found["xbank.xg0n"].group == "pull"
    assert found["xbank.xg0n"].nets["source"] == "xtx.xcore.xbank.mid"
    assert len(found) == 8


def test_extracted_names_and_groups():
    found = by_path(devices("extracted.spice"))
    assert found["x0"].group == "pair"
    assert found["x4"].nets["source"] == "xtx.xcore.xbank_n0"
    assert found["x4"].group == "bank"
    assert found["x5"].group == "pull"
    assert found["x6"].group == "dummy"
    assert stress.saved_vectors(found.values()) == (
        "v(inj)", "v(tune0)", "v(xtx.nbias)", "v(xtx.outn)", "v(xtx.outp)",
        "v(xtx.xcore.cs)", "v(xtx.xcore.tail)", "v(xtx.xcore.xbank_n0)", "v(xtx.xcore.xbank_p0)",
    )


def test_broken_netlists_fail():
    with pytest.raises(MeasurementError, match="3 nodes"):
        devices("broken.spice")
    with pytest.raises(MeasurementError, match="no instance"):
        stress.core_devices((NETLISTS / "schematic.spice").read_text(), core="xtx.xother")


def waves_for(found, overrides):
    """Quiet nodes at fixed levels and a tank swinging about VDD."""
    time = np.linspace(0, 10e-9, 2001)
    carrier = np.cos(2 * np.pi * 2.4e9 * time)
    vectors = {"time": time}
    for name in stress.saved_vectors(found):
        vectors[name] = np.full_like(time, 0.4)
    vectors["v(xtx.outp)"] = VDD + SWING * carrier
    vectors["v(xtx.outn)"] = VDD - SWING * carrier
    vectors["v(xtx.xcore.cs)"] = np.full_like(time, 0.8)
    for name, value in overrides.items():
        vectors[name] = value(time) if callable(value) else np.full_like(time, value)
    return Waveforms("synthetic", "tran", vectors)


def test_known_peaks():
    found = devices("schematic.spice")
    waves = waves_for(found, {"v(tune0)": 0.0, "v(vdd)": VDD, "v(xtx.xcore.xbank.p0)": 1.3})
    worst = stress.peak_stress(waves, found, slice(None))
    print(worst)

    # drain-source of the off device: VDD + SWING - 0.8
    assert worst["pair"][0] == pytest.approx(VDD + SWING - 0.8, abs=1e-3)
    assert worst["pair"][2] == "drain-source"
    # junctions to the substrate: VDD + SWING
    assert worst["pair_bulk"][0] == pytest.approx(VDD + SWING, abs=1e-3)
    # plate at 1.3 V against a grounded gate and bulk, and the pull-up's gate at 0 under vdd
    assert worst["bank"][0] == pytest.approx(1.3)
    assert worst["pull"][0] == pytest.approx(VDD)
    assert worst["pull"][1] == "xbank.xu0p"
    assert worst["inj"][0] == pytest.approx(0.8)
    assert worst["tail"][0] == pytest.approx(0.4)
    figures = stress.stress_figures(worst)
    assert set(figures) == {f"stress_{group}_v" for group in ("pair", "pair_bulk", "bank", "pull", "inj", "tail")}


@pytest.mark.parametrize("larger", ["outp", "outn"])
def test_worst_device_in_either_order(larger):
    # One side swings 0.9 V and the other 0.5 V. The larger side is one device's drain
    # and the other's gate, so either names the same peak.
    found = devices("schematic.spice")
    smaller = "outn" if larger == "outp" else "outp"
    sign = 1 if larger == "outp" else -1
    overrides = {
        f"v(xtx.{larger})": lambda time: VDD + sign * 0.9 * np.cos(2 * np.pi * 2.4e9 * time),
        f"v(xtx.{smaller})": lambda time: VDD - sign * 0.5 * np.cos(2 * np.pi * 2.4e9 * time),
    }
    worst = stress.peak_stress(waves_for(found, overrides), found, slice(None))
    assert worst["pair"][0] == pytest.approx(VDD + 0.9 - 0.8, abs=1e-3)
    if larger == "outp":
        assert worst["pair"][1:] in {("xpair_p", "drain-source"), ("xpair_n", "gate-source")}
    else:
        assert worst["pair"][1:] in {("xpair_n", "drain-source"), ("xpair_p", "gate-source")}


def test_window_limits_the_peak():
    # a start-up spike before the window must not count
    found = devices("schematic.spice")
    spike = lambda time: np.where(time < 1e-9, 3.0, 0.4)
    waves = waves_for(found, {"v(xtx.xcore.tail)": spike, "v(vdd)": VDD})
    window = waves.time >= 2e-9
    assert stress.peak_stress(waves, found, window)["tail"][0] == pytest.approx(0.8 - 0.4)
    assert stress.peak_stress(waves, found, slice(None))["tail"][0] == pytest.approx(3.0)


def test_missing_vector_fails():
    found = devices("schematic.spice")
    waves = waves_for(found, {})
    vectors = {name: waves[name] for name in waves.names if name != "v(xtx.xcore.tail)"}
    with pytest.raises(RawFileError, match="tail"):
        stress.peak_stress(Waveforms("synthetic", "tran", vectors), found, slice(None))


def test_gate_to_bulk_left_out():
    # an injection gate 2.1 V over the substrate but 1.8 V over its source reads 1.8 V
    found = devices("schematic.spice")
    waves = waves_for(found, {"v(inj)": 2.1, "v(xtx.xcore.tail)": 0.3, "v(vdd)": VDD})
    worst = stress.peak_stress(waves, found, slice(None))
    assert worst["inj"][0] == pytest.approx(1.8)
    assert worst["inj"][2] == "gate-source"
