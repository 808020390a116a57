"""Noise estimate arithmetic"""

import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from conftest import run_case
from wadrota import MeasurementError, RawFileError, read_raw
from wadrota.noise import (
    F_LO,
    Edges,
    centre_weight,
    core_phase_density,
    edge_noise,
    edges,
    evm_pct,
    group_density,
    leeson_frequency_noise,
    lo_phase_density,
    lock_bandwidth,
    noise_sources,
    phase_variance,
    poly_resistors,
    read_figures,
    resistor_noise,
    run_folder,
    run_settings,
    timing_density,
)
from wadrota.raw import Waveforms
from wadrota.sim import BOLTZMANN

KELVIN = 300.15
GRID = np.geomspace(1e6, 1e12, 2401)


def near(value, rel=1e-6, abs=0):
    """pytest.approx without its default absolute tolerance of 1e-12, which would pass any density."""
    return pytest.approx(value, rel=rel, abs=abs)


def spectrum(vectors, path="synthetic.raw"):
    """Noise waveforms from rms densities, with the total that ngspice would write."""
    frequency = next(iter(vectors.values()))[0]
    named = {"frequency": frequency}
    total = 0
    for name, (_, rms) in vectors.items():
        named[name] = rms
        if not any(name.startswith(other) and name[len(other)] in "._" for other in vectors if other != name):
            total = total + rms**2
    named["onoise_spectrum"] = np.sqrt(total)
    return Waveforms(path, "Noise Spectral Density Curves", named)


def trapezoid_edges(rise_s, fall_s, high_s, period_s, vdd, count=12, step=0.25e-12):
    """Pulse train from 0 to vdd with linear edges; high_s is from the rising to the falling half-supply crossing."""
    time = np.arange(0, count * period_s, step)
    phase = np.mod(time, period_s)
    up = np.clip(phase / rise_s, 0, 1)
    down_start = rise_s / 2 + high_s - fall_s / 2
    down = np.clip((phase - down_start) / fall_s, 0, 1)
    return time, vdd * (up - down)


# Spectra


@pytest.fixture(scope="module")
def rc_noise(tmp_path_factory):
    return run_case(tmp_path_factory.mktemp("rc_noise"), "rc_noise.cir") / "rc_noise.raw"


def test_resistor_noise_of_an_rc(rc_noise):
    print("1 kohm into 1 pF: 4kTR below the pole, kT/C in all")
    sources = noise_sources(read_raw(rc_noise))
    assert list(sources) == ["r1"]
    frequency = read_raw(rc_noise)["frequency"]
    assert sources["r1"][0] == near(4 * BOLTZMANN * KELVIN * 1e3, rel=1e-4)
    assert np.trapezoid(sources["r1"], frequency) == near(BOLTZMANN * KELVIN / 1e-12, rel=0.01)


def test_garbled_noise_file_fails(rc_noise, tmp_path):
    print("a noise file cut short")
    damaged = tmp_path / "cut.raw"
    damaged.write_bytes(rc_noise.read_bytes()[:-100])
    with pytest.raises(RawFileError):
        noise_sources(read_raw(damaged))


def test_devices_are_kept_and_generators_dropped():
    print("device totals from ngspice's vector names")
    flat = np.full(3, 1e-9)
    waves = spectrum(
        {
            "onoise.m.xs.xdrv1_n.msky130_fd_pr__nfet_01v8_lvt": (GRID[:3], flat),
            "onoise.m.xs.xdrv1_n.msky130_fd_pr__nfet_01v8_lvt.id": (GRID[:3], 0.9 * flat),
            "onoise_r.xa.xfb_r.x0.rbody": (GRID[:3], 2 * flat),
            "onoise_r.xa.xfb_r.x0.rbody_thermal": (GRID[:3], 2 * flat),
            "onoise_rload": (GRID[:3], 3 * flat),
            "onoise_rload_thermal": (GRID[:3], 3 * flat),
        }
    )
    sources = noise_sources(waves)
    assert sorted(sources) == ["rload", "xa.xfb_r.x0.rbody", "xs.xdrv1_n.msky130_fd_pr__nfet_01v8_lvt"]
    assert sources["rload"] == near(9e-18)
    assert group_density(sources, ["xs.xdrv1_n", "xa.xfb_r"]) == near(np.full(3, 5e-18))
    assert resistor_noise(sources, ["xfb_r"]) == {"xa.xfb_r": near(np.full(3, 4e-18))}


def test_noise_that_does_not_add_up_fails():
    print("a device missing from the sum")
    flat = np.full(3, 1e-9)
    waves = spectrum({"onoise_rload": (GRID[:3], flat)})
    waves._vectors["onoise_spectrum"] = 2 * flat
    with pytest.raises(MeasurementError, match="adds up"):
        noise_sources(waves)


def test_negative_or_undefined_noise_fails():
    print("a generator with undefined noise")
    values = np.array([1e-9, np.nan, 1e-9])
    waves = spectrum({"onoise_rload": (GRID[:3], np.full(3, 1e-9)), "onoise_rload_thermal": (GRID[:3], values)})
    with pytest.raises(MeasurementError, match="negative or undefined"):
        noise_sources(waves)


def test_missing_device_or_resistor_fails():
    print("an instance with no noise vector")
    sources = {"xs.xdrv1_n.msky130_fd_pr__nfet_01v8_lvt": np.ones(3)}
    with pytest.raises(MeasurementError, match="no noise from xs.xdrv2_n"):
        group_density(sources, ["xs.xdrv1_n", "xs.xdrv2_n"])
    with pytest.raises(MeasurementError, match="xref_r"):
        resistor_noise(sources, ["xref_r"])


def test_poly_resistors_of_a_netlist():
    text = "xfb_r mid fb vss sky130_fd_pr__res_high_po_0p35 l=10\nxc a b sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n"
    assert poly_resistors(text) == ["xfb_r"]


# Edges and jitter


def test_edge_noise_of_a_white_density():
    print("10 nV/rtHz, 30 mV/ps on 1.8 V: a 60 ps window passes 8.33 GHz of noise")
    density = np.full_like(GRID, 1e-16)
    noise = edge_noise(GRID, density, 3e10, 1.8)
    assert noise == near(math.sqrt(1e-16 / (2 * 60e-12)), rel=0.01)
    assert noise / 3e10 == near(30.43e-15, rel=0.01)


def test_edges_of_a_known_pulse_train():
    print("40 ps rise, 30 ps fall, 45% duty at 4.8 GHz")
    period = 1 / F_LO
    time, values = trapezoid_edges(40e-12, 30e-12, 0.45 * period, period, 1.8)
    found = edges(time, values, 1.8, start=0)
    assert found.rise == near(1.8 / 40e-12, rel=1e-3)
    assert found.fall == near(1.8 / 30e-12, rel=1e-3)
    assert found.duty == near(0.45, abs=1e-3)
    assert found.period == near(period, rel=1e-6)


def test_too_few_edges_fail():
    time = np.linspace(0, 1e-9, 1000)
    with pytest.raises(MeasurementError, match="edges"):
        edges(time, np.full_like(time, 0.2), 1.8, start=0)


def test_slow_noise_moves_the_duty_cycle_not_the_centre():
    print("equal slews: slow noise gives no centre error, unequal slews give their difference")
    equal = Edges(4e10, 4e10, 0.5, 1 / F_LO)
    unequal = Edges(3e10, 5e10, 0.5, 1 / F_LO)
    slow = np.array([1e3])
    assert centre_weight(slow, equal, 1e-6)[0] == near(0, abs=1e-30)
    assert centre_weight(slow, unequal, 1e-6)[0] == near((1 / 5e10 - 1 / 3e10) ** 2 / 4, rel=1e-6)

    # Noise at the LO frequency moves both edges the same way
    assert centre_weight(np.array([F_LO]), equal, 1e-6)[0] == near((1 / 4e10) ** 2, rel=1e-6)


def test_noise_beside_the_lo_folds_from_both_sides():
    print("white noise within 50 MHz of 4.8 GHz reaches a 10 MHz offset from both sides")
    found = Edges(4e10, 4e10, 0.5, 1 / F_LO)
    density = np.where(np.abs(GRID - F_LO) < 50e6, 1e-16, 0.0)
    timing = timing_density(np.array([3.2e6, 10e6]), GRID, density, found, 1e-6)
    assert timing[1] == near(2 * 1e-16 / 4e10**2, rel=0.01)


def test_folded_timing_keeps_the_variance():
    print("the folded density integrates to the unfolded one")
    found = Edges(3e10, 4.5e10, 0.45, 1 / F_LO)
    density = 1e-16 / (1 + (GRID / 2e9) ** 2) + 1e-12 / GRID
    offsets = np.linspace(1e6, F_LO / 2, 20001)
    folded = np.trapezoid(timing_density(offsets, GRID, density, found, 1.8), offsets)
    unfolded = np.trapezoid(centre_weight(GRID, found, 1.8) * density, GRID)
    assert folded == near(unfolded, rel=0.02)


# Lock and phase


def test_lock_bandwidth():
    print("L = 5%, d = 3%: 2 f_out L cos(asin 0.6)")
    assert lock_bandwidth(0.05, 0.03) == near(2 * 2.4e9 * 0.05 * 0.8)
    for detuning in (0.0, 0.05, 0.07):
        with pytest.raises(MeasurementError):
            lock_bandwidth(0.05, detuning)


def test_lock_bandwidth_matches_adler_settling():
    print("a small step of Adler's equation decays with 1 / (2 pi f_p)")
    span, detuning, f_out = 0.06, 0.02, 2.4e9
    locked = math.asin(detuning / span) / 2

    def rate(_, theta):
        return 2 * math.pi * f_out * (detuning - span * np.sin(2 * theta))

    solution = solve_ivp(rate, (0, 3e-9), [locked + 1e-3], rtol=1e-10, atol=1e-14, dense_output=True)
    tau = 1 / (2 * math.pi * lock_bandwidth(span, detuning, f_out))
    assert solution.sol(tau)[0] - locked == near(1e-3 / math.e, rel=0.01)


def test_output_phase_of_injection_timing():
    print("1 fs/rtHz of injection timing is 15.1 urad/rtHz at the output, inside the lock")
    density = lo_phase_density(np.array([1e3]), np.array([1e-30]), 270e6)
    assert math.sqrt(density[0]) == near(2 * math.pi * 2.4e9 * 1e-15, rel=1e-6)
    assert lo_phase_density(np.array([270e6]), np.array([1.0]), 270e6)[0] == near((2 * math.pi * 2.4e9) ** 2 / 2)


def test_locked_core_phase_variance():
    print("S_f / (f^2 + f_p^2) integrates to S_f / f_p (atan(b / f_p) - atan(a / f_p))")
    offsets = np.geomspace(3e6, 2.4e9, 600)
    density = core_phase_density(offsets, 100.0, 50e6)
    expected = 100.0 / 50e6 * (math.atan(2.4e9 / 50e6) - math.atan(3e6 / 50e6))
    assert phase_variance(offsets, density, window_s=1e-15) == near(expected, rel=0.005)

    # The two-period envelope passes less
    assert phase_variance(offsets, density) < 0.99 * expected


def test_leeson_level():
    print("F = 2, 1 mW, Q = 4: -118.3 dBc/Hz at 1 MHz from 2.4 GHz")
    frequency_noise = leeson_frequency_noise(2.0, 27.0, 1e-3, loaded_q=4.0, f_out=2.4e9)
    assert 10 * math.log10(frequency_noise / 1e12 / 2) == near(-118.27, abs=0.01)
    with pytest.raises(MeasurementError):
        leeson_frequency_noise(0.5, 27.0, 1e-3)


def test_evm_of_a_phase_error():
    print("0.1 rad rms of phase alone is 9.99% EVM")
    assert evm_pct(0.01) == near(9.9875, abs=1e-3)
    assert evm_pct(0.0) == 0.0


# Run folders


def test_figures_are_read_once_each():
    log = "f_dir0_ghz = 2.4390000000e+00\nfirst               =  2.0e-08\npload_dir0_mw = 1.7678e+00\n"
    assert read_figures(log, ["f_dir0_ghz", "pload_dir0_mw"]) == {"f_dir0_ghz": 2.439, "pload_dir0_mw": 1.7678}


@pytest.mark.parametrize(
    "log, problem",
    [
        ("pload_dir0_mw = 1.7\n", "printed 0 times"),
        ("f_dir0_ghz = 2.4\nf_dir0_ghz = 2.5\n", "printed 2 times"),
        ("f_dir0_ghz = 2.4e+0x\n", "not a number"),
        ("f_dir0_ghz = nan\n", "is nan"),
    ],
)
def test_missing_or_garbled_figures_fail(log, problem):
    with pytest.raises(MeasurementError, match=problem):
        read_figures(log, ["f_dir0_ghz"])


def test_run_settings():
    deck = ".temp 27\n.param vdd=1.8\n.param code=13.0\n.param vdd=1.8\n"
    assert run_settings(deck) == (27.0, 1.8)
    with pytest.raises(MeasurementError):
        run_settings(".temp 27\n.param vdd=1.8\n.param vdd=1.62\n")
    with pytest.raises(MeasurementError):
        run_settings(".param vdd=1.8\n")


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="found 0"):
        run_folder(tmp_path, "lonoise")
