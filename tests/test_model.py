"""Phase model and its fit"""

import numpy as np
import pytest

from wadrota import PATTERN, MeasurementError, lock_evm, model, symbol_schedule

TRUE = model.Parameters(0.0163, 0.0222, 0.0680, 0.0604, 0.23e-9, 0.45e-9, 0.15)
# the single lock range that static phases would give, between the two
STATIC = 0.0640
FLIPS = (30e-9, 40e-9)
STOP = 50e-9


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    print("\ncompiling the model with known parameters")
    return model.compile_model(tmp_path_factory.mktemp("model"), TRUE)


@pytest.fixture(scope="module")
def records(compiled):
    """Flip records of both directions made by the Verilog model itself, in carrier form."""
    made = []
    for direction in (0, 1):
        print(f"running the model, dir {direction}")
        time, phase, amplitude = model.run(compiled, direction, FLIPS, STOP, f"flips_d{direction}")
        grid, values = model.carrier(time, phase + 0.9, 0.35 * amplitude)
        made.append((direction, grid, values, FLIPS))
    return made


def test_verilog_and_python_models_agree(compiled):
    print("Verilog against the Python integration over two flips")
    time, phase, amplitude = model.run(compiled, 1, FLIPS, STOP, "agree")
    grid, twin_phase, twin_amplitude = model.trajectory(TRUE, 1, FLIPS, 0.0, STOP, step=10e-12)
    assert np.max(np.abs(np.interp(grid, time, phase) - twin_phase)) < np.radians(0.5)
    assert np.max(np.abs(np.interp(grid, time, amplitude) - twin_amplitude)) < 0.005


def test_each_flip_turns_a_quadrant_in_the_selected_direction(compiled):
    for direction, sign in ((0, 1), (1, -1)):
        time, phase, _ = model.run(compiled, direction, FLIPS, STOP, f"turn_d{direction}")
        before = np.interp(FLIPS[0] - 1e-9, time, phase)
        after = np.interp(FLIPS[1] - 1e-9, time, phase)
        print(f"dir {direction}: {np.degrees(after - before):.2f} deg")
        assert np.degrees(after - before) == pytest.approx(sign * 90.0, abs=0.5)


def test_flip_never_steps_the_envelope(compiled):
    time, _, amplitude = model.run(compiled, 0, FLIPS, STOP, "envelope")
    assert np.max(np.abs(np.diff(amplitude))) < 0.02
    assert np.min(amplitude) > 0.5


def test_fit_reads_back_the_parameters(records):
    print("fitting delay, envelope, share and both lock ranges to the model's own flips")
    fit = model.fit_flips(records, TRUE.detuning0, TRUE.detuning1, STATIC)
    print(fit)
    assert fit.delay_s == pytest.approx(TRUE.delay_s, rel=0.05)
    assert fit.tau_s == pytest.approx(TRUE.tau_s, rel=0.05)
    assert fit.share == pytest.approx(TRUE.share, rel=0.05)
    assert fit.lock_range0 == pytest.approx(TRUE.lock_range0, rel=0.03)
    assert fit.lock_range1 == pytest.approx(TRUE.lock_range1, rel=0.03)
    assert fit.residual_deg < 1.0
    assert model.check_settling(fit, STATIC) == pytest.approx(TRUE.lock_range0 / STATIC, rel=0.03)


def test_twice_the_lock_range_fails_the_settling_check(records):
    print("fit from a static lock range twice the true one")
    fit = model.fit_flips(records, TRUE.detuning0, TRUE.detuning1, 2 * STATIC)
    with pytest.raises(MeasurementError, match="settling"):
        model.check_settling(fit, 2 * STATIC)


def test_swapped_directions_do_not_fit(records):
    print("fit with each record given the other direction")
    swapped = [(1 - direction, time, values, flips) for direction, time, values, flips in records]
    with pytest.raises(MeasurementError, match="does not follow"):
        model.fit_flips(swapped, TRUE.detuning0, TRUE.detuning1, STATIC)


def test_fit_cut_short_is_refused(records):
    with pytest.raises(MeasurementError, match="no fit within 1 evaluations"):
        model.fit_flips(records, TRUE.detuning0, TRUE.detuning1, STATIC, max_evaluations=1)


def test_record_without_the_lock_before_its_flips_is_refused(records):
    direction, time, values, _ = records[0]
    with pytest.raises(MeasurementError, match="does not cover"):
        model.fit_flips([(direction, time, values, (5e-9,))], TRUE.detuning0, TRUE.detuning1, STATIC)


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="not written"):
        model.read_record(tmp_path / "absent.txt", 1e-9)


@pytest.mark.parametrize(
    "text", ["0.000 0.1 1.0\n10.000 0.1\n", "0.000 0.1 1.0\n10.000 nan 1.0\n", "0.000 0.1 1.0\n10.000 abc 1.0\n"]
)
def test_garbled_record_is_refused(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        model.read_record(path, 10e-12)


def test_short_record_is_refused(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0.000 0.1 1.0\n10.000 0.1 1.0\n")
    with pytest.raises(MeasurementError, match="ends at"):
        model.read_record(path, 1e-9)


def test_model_sends_the_pattern(compiled):
    for direction in (0, 1):
        schedule = symbol_schedule(PATTERN, direction, 10e-9)
        stop = schedule.sample_times[-1] + 1e-9
        time, values = model.carrier(*model.run(compiled, direction, schedule.flip_times, stop, f"pattern_d{direction}"))
        result = lock_evm(time, values, schedule.sample_times, schedule.indices, direction)
        print(f"dir {direction}: evm {result.evm_pct:.4f}%")
        assert result.symbol_errors == 0
        assert result.evm_pct < 0.1


def test_prbs7_has_its_period_and_balance():
    indices = model.prbs7(127)
    bits = np.ravel(np.column_stack([indices // 2, indices % 2]))
    assert bits[:127].sum() == 64
    assert np.array_equal(bits[:127], bits[127:254])
    assert set(indices.tolist()) == {0, 1, 2, 3}


def test_parameters_outside_the_lock_are_refused():
    with pytest.raises(MeasurementError, match="outside the lock range"):
        model.Parameters(0.07, 0.02, 0.06, 0.06, 0.2e-9, 0.5e-9, 0.1).check()


def test_parameters_are_read_back(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text(TRUE.text())
    read = model.Parameters.read(path)
    for name in ("detuning0", "detuning1", "lock_range0", "lock_range1", "delay_s", "tau_s", "share"):
        assert getattr(read, name) == pytest.approx(getattr(TRUE, name), rel=1e-8)


@pytest.mark.parametrize("text", ["", "detuning0 = 0.01\n", TRUE.text().replace("share = ", "share = x")])
def test_garbled_parameters_are_refused(tmp_path, text):
    path = tmp_path / "parameters.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        model.Parameters.read(path)
