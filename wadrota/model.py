"""Phase model"""

import math
import shutil
import subprocess
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import least_squares

from . import sim
from .envelope import F_OUT, check_record, direction_sign, envelope
from .errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "wadrota_adler.sv", ROOT / "model" / "wadrota_adler_tb.sv")
TOP = "wadrota_adler_tb"
RECORD_STEP = 10e-12
CARRIER_STEP = 2e-12

# Flips of the model bench's block runs
BLOCK_FLIPS = (50e-9, 60e-9)

# Flip fit: the span around each flip, its sample spacing, and the reference window before the first
FIT_BEFORE = 0.5e-9
FIT_AFTER = 8e-9
FIT_SPACING = 50e-12
REFERENCE_SPAN = 10e-9

# Lock range from settling against the static one, and the worst fit kept
SETTLE_AGREEMENT = 1.5
MAX_RESIDUAL_DEG = 10.0
# The corners' fits converge within 6 to 19 evaluations. A driver too weak to lock
# cleanly wandered for 5 CPU-minutes before it failed, so the search is cut short.
MAX_FIT_EVALUATIONS = 60


@dataclass(frozen=True)
class Parameters:
    """Fitted parameters of the phase model, each direction's detuning and lock range as a positive fraction."""

    detuning0: float
    detuning1: float
    lock_range0: float
    lock_range1: float
    delay_s: float
    tau_s: float
    share: float

    def signed_detuning(self, direction):
        return direction_sign(direction) * (self.detuning0 if direction == 0 else self.detuning1)

    def lock_range(self, direction):
        return self.lock_range0 if direction == 0 else self.lock_range1

    def ratios(self):
        return self.detuning0 / self.lock_range0, self.detuning1 / self.lock_range1

    def overrides(self):
        """Values for the model's parameters, as Icarus takes them."""
        values = {
            "F_OUT": F_OUT,
            "DETUNING0": self.detuning0,
            "DETUNING1": self.detuning1,
            "LOCK_RANGE0": self.lock_range0,
            "LOCK_RANGE1": self.lock_range1,
            "DELAY_PS": self.delay_s * 1e12,
            "TAU_PS": self.tau_s * 1e12,
            "SHARE": self.share,
            "SAMPLE_PS": RECORD_STEP * 1e12,
        }
        return {name: f"{value:.9g}" for name, value in values.items()}

    def text(self):
        return "".join(f"{field.name} = {getattr(self, field.name):.9g}\n" for field in fields(self))

    @classmethod
    def read(cls, path):
        """Parameters as a model run wrote them."""
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"model parameters {path} not found")
        values = {}
        for line in path.read_text().splitlines():
            name, equals, value = line.partition("=")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise MeasurementError(f"{path}: cannot read {line!r}") from None
            if not equals:
                raise MeasurementError(f"{path}: cannot read {line!r}")
        names = [field.name for field in fields(cls)]
        if sorted(values) != sorted(names):
            raise MeasurementError(f"{path}: holds {sorted(values)}, not {names}")
        return cls(**values).check()

    def check(self):
        values = [getattr(self, field.name) for field in fields(self)]
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"model parameters are not all finite: {self}")
        if min(self.detuning0, self.detuning1, self.lock_range0, self.lock_range1, self.tau_s) <= 0:
            raise MeasurementError(f"detunings, lock range and envelope time constant must be positive: {self}")
        if max(self.ratios()) >= 1:
            raise MeasurementError(f"a detuning is outside the lock range, so the model has no lock: {self}")
        if not 0 <= self.share <= 1 or self.delay_s < 0:
            raise MeasurementError(f"injection share must be 0 to 1 and the delay positive: {self}")
        return self


@dataclass(frozen=True)
class FlipFit:
    delay_s: float
    tau_s: float
    share: float
    residual_deg: float
    lock_range0: float
    lock_range1: float


def lock_offset(detuning, lock_range):
    """Output phase of the lock from the injection's lock point, in radians."""
    return 0.5 * math.asin(detuning / lock_range)


def trajectory(parameters, direction, flip_times, start, stop, step=CARRIER_STEP):
    """Phase and amplitude of the model's equations, from its lock at start, on a grid of `step`.

    d(theta)/dt = 2 pi f0 (d - L sin(2 (theta - theta_lock))), with the direction's own d and L, each flip moving theta_lock
    by a quadrant after the injection path's delay, and the amplitude lagging its target
    1 - s + s cos(2 (theta - theta_lock)) with the envelope's time constant.
    """
    detuning = parameters.signed_detuning(direction)
    span = parameters.lock_range(direction)
    omega = 2 * np.pi * F_OUT

    def rates(_, state, lock_point):
        phase, amplitude = state
        adler = 2 * (phase - lock_point)
        target = 1 - parameters.share + parameters.share * np.cos(adler)
        return [omega * (detuning - span * np.sin(adler)), (target - amplitude) / parameters.tau_s]

    # Integrate between the delayed flips
    time = start + np.arange(int(round((stop - start) / step)) + 1) * step
    phase = np.empty_like(time)
    amplitude = np.empty_like(time)
    lock_point = 0.0
    offset = lock_offset(detuning, span)
    state = [offset, 1 - parameters.share + parameters.share * math.cos(2 * offset)]
    edges = [t + parameters.delay_s for t in sorted(flip_times) if start < t + parameters.delay_s < stop]
    bounds = [start] + edges + [stop]
    for number, (left, right) in enumerate(zip(bounds[:-1], bounds[1:])):
        inside = (time >= left) & ((time < right) if number < len(bounds) - 2 else (time <= right))
        solution = solve_ivp(
            rates, (left, right), state, args=(lock_point,), t_eval=time[inside],
            dense_output=True, rtol=1e-7, atol=1e-9, max_step=50e-12,
        )
        if not solution.success:
            raise MeasurementError(f"model integration failed: {solution.message}")
        phase[inside], amplitude[inside] = solution.y
        state = solution.sol(right)
        lock_point += np.pi / 2
    return time, phase, amplitude


def carrier(time, phase, amplitude, step=CARRIER_STEP, frequency=F_OUT):
    """The output a phase and amplitude record stands for, on a grid fine enough for the envelope."""
    time, phase = check_record(time, phase)
    _, amplitude = check_record(time, amplitude)
    grid = time[0] + np.arange(int(np.floor((time[-1] - time[0]) / step)) + 1) * step
    values = np.interp(grid, time, amplitude) * np.cos(2 * np.pi * frequency * grid + np.interp(grid, time, phase))
    return grid, values


def normalised(time, values, samples, reference):
    """Envelope at the samples over the mean envelope at the reference times, and that mean."""
    points = envelope(time, values, samples)
    base = np.mean(envelope(time, values, reference))
    if abs(base) == 0:
        raise MeasurementError("no output before the first flip")
    return points / base, base


def flip_envelope(parameters, direction, flip_times, samples, reference, base_phase):
    """The model's normalised envelope at the samples, measured as a record's would be."""
    start = reference[0] - 2 / F_OUT - 1e-9
    time, phase, amplitude = trajectory(parameters, direction, flip_times, start, samples[-1] + 1e-10)

    # Put the model's lock where the record's is, since the envelope's image term depends on it
    phase = phase + base_phase - lock_offset(parameters.signed_detuning(direction), parameters.lock_range(direction))
    grid, values = carrier(time, phase, amplitude)
    return normalised(grid, values, samples, reference)[0]


def flip_samples(flip_times):
    """Sample times around each flip, and the reference times of the lock before the first."""
    samples = np.concatenate([t + np.arange(-FIT_BEFORE, FIT_AFTER, FIT_SPACING) for t in flip_times])
    reference = flip_times[0] - np.linspace(REFERENCE_SPAN, FIT_BEFORE, 20)
    return samples, reference


def fit_flips(records, detuning0, detuning1, lock_range, max_evaluations=MAX_FIT_EVALUATIONS):
    """Injection delay, envelope time constant, injection share and each direction's lock range from flip records.

    records holds (direction, time, output, flip_times) of locked runs, each with at least
    REFERENCE_SPAN of lock before its first flip. Every record's envelope around its flips,
    normalised to the lock before them, is fitted by the model's own equations with the
    given detunings. lock_range, from the static phases, is the starting point.
    """
    if not records:
        raise MeasurementError("no flip records to fit")
    prepared = []
    for direction, time, output, flip_times in records:
        time, output = check_record(time, output)
        flip_times = np.sort(np.asarray(flip_times, dtype=float))
        if flip_times.size == 0:
            raise MeasurementError(f"dir {direction} record has no flip")
        if flip_times[0] - REFERENCE_SPAN - 2 / F_OUT < time[0] or flip_times[-1] + FIT_AFTER > time[-1]:
            raise MeasurementError(f"dir {direction} record does not cover its flips and the lock before them")
        samples, reference = flip_samples(flip_times)
        measured, base = normalised(time, output, samples, reference)
        prepared.append((direction, flip_times, samples, reference, measured, np.angle(base)))

    def residuals(delay, tau, share, span0, span1):
        parameters = Parameters(detuning0, detuning1, span0, span1, delay, tau, share)
        errors = []
        for direction, flip_times, samples, reference, measured, base_phase in prepared:
            error = flip_envelope(parameters, direction, flip_times, samples, reference, base_phase) - measured
            errors.extend([error.real, error.imag])
        return np.concatenate(errors)

    # Fit delay, time constant, share and both lock ranges together
    directions = {direction for direction, *_ in prepared}
    if directions != {0, 1}:
        raise MeasurementError(f"flip records of both directions are needed, not of {sorted(directions)}")
    widest = max(detuning0, detuning1)
    start = max(lock_range, 1.1 * widest)
    fit = least_squares(
        lambda x: residuals(x[0] * 1e-9, x[1] * 1e-9, x[2], x[3], x[4]),
        x0=[0.2, 0.5, 0.1, start, start],
        bounds=([0.0, 0.05, 0.0, 1.001 * detuning0, 1.001 * detuning1], [1.5, 3.0, 1.0, 1.0, 1.0]),
        x_scale=[0.1, 0.2, 0.05, 0.01, 0.01],
        max_nfev=max_evaluations,
    )
    delay, tau, share, span0, span1 = fit.x[0] * 1e-9, fit.x[1] * 1e-9, fit.x[2], fit.x[3], fit.x[4]
    residual_deg = math.degrees(math.sqrt(np.mean(fit.fun**2)))
    if fit.status == 0:
        raise MeasurementError(
            f"the model does not follow the flips: no fit within {max_evaluations} evaluations "
            f"({residual_deg:.1f} deg rms at the last)"
        )
    if residual_deg > MAX_RESIDUAL_DEG:
        raise MeasurementError(
            f"the model does not follow the flips: {residual_deg:.1f} deg rms after the fit "
            f"(delay {delay * 1e12:.0f} ps, envelope {tau * 1e12:.0f} ps, share {share:.3f}, "
            f"lock ranges {100 * span0:.2f}% and {100 * span1:.2f}%)"
        )
    return FlipFit(float(delay), float(tau), float(share), residual_deg, float(span0), float(span1))


def check_settling(fit, lock_range):
    """Refuse lock ranges from the settling of the flips that the static phases do not bear out.

    Returns the settling lock range over the static one that lies further from 1.
    """
    ratios = [span / lock_range for span in (fit.lock_range0, fit.lock_range1)]
    for direction, ratio in enumerate(ratios):
        if not 1 / SETTLE_AGREEMENT <= ratio <= SETTLE_AGREEMENT:
            raise MeasurementError(
                f"lock range {100 * lock_range:.2f}% from the static phases, {100 * ratio * lock_range:.2f}% "
                f"from the settling of dir {direction}'s flips: they differ by more than a factor of {SETTLE_AGREEMENT}"
            )
    return max(ratios, key=lambda ratio: abs(math.log(ratio)))


def prbs7(count, seed=0x7F):
    """Phase indices from successive bit pairs of the PRBS x^7 + x^6 + 1."""
    if not 0 < seed < 128:
        raise ValueError("a PRBS7 seed is a nonzero 7-bit value")
    state = seed
    bits = []
    for _ in range(2 * count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array([2 * high + low for high, low in zip(bits[0::2], bits[1::2])], dtype=int)


def compile_model(workdir, parameters):
    """Compile the model and its driver with these parameters; return the compiled file."""
    if shutil.which("vvp") is None:
        raise MeasurementError("vvp not found")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "model_parameters.txt").write_text(parameters.check().text())
    overrides = {f"{TOP}.{name}": value for name, value in parameters.overrides().items()}
    return sim.compile_verilog(SOURCES, workdir / "wadrota_adler.vvp", overrides)


def run(compiled, direction, flip_times, stop, stem):
    """Run the compiled model with pol toggling at the given times; return time, phase and amplitude."""
    workdir = Path(compiled).parent
    flips_path = workdir / f"{stem}_flips.txt"
    record_path = workdir / f"{stem}.txt"
    flips_path.write_text("".join(f"{t * 1e12:.3f}\n" for t in sorted(flip_times)))
    if record_path.exists():
        record_path.unlink()
    command = [
        "vvp", "-n", str(compiled), f"+dir={direction}", f"+stop_ps={stop * 1e12:.3f}",
        f"+flips={flips_path}", f"+record={record_path}",
    ]
    result = subprocess.run(command, capture_output=True, text=True, cwd=workdir)
    (workdir / f"{stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasurementError(f"model run {stem} failed (see {workdir / (stem + '.log')})")
    return read_record(record_path, stop)


def read_record(path, stop):
    """Time, phase and amplitude written by the model's driver."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"model record {path} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"model record {path} is garbled: {error}") from None
    if table.shape[1] != 3 or table.shape[0] < 2:
        raise MeasurementError(f"model record {path} has {table.shape} values, not rows of three")
    time = table[:, 0] * 1e-12
    if time[-1] < stop - 2 * RECORD_STEP:
        raise MeasurementError(f"model record {path} ends at {time[-1]:.6g} s, before {stop:.6g} s")
    check_record(time, table[:, 1])
    check_record(time, table[:, 2])
    return time, table[:, 1], table[:, 2]
