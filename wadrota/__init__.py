"""Wadrota measurements"""

from .envelope import F_OUT, direction_sign, envelope, period_grid, phase_deg, wrap_deg
from .errors import MeasurementError, NotLockedError, RawFileError
from .evm import (
    PATTERN,
    SYMBOL_PERIOD,
    Evm,
    Schedule,
    combine_locks,
    evm_by_lock,
    evm_of_points,
    flip_count,
    lock_evm,
    symbol_schedule,
)
from .figures import worst_of, worst_rule
from .phase import FLIP_SPACING, GUARD, Drift, Steps, drift_and_slips, lock_time, phase_steps
from .power import Power, dbm, mean_product, output_power, power_figures, supply_power, whole_periods
from .raw import Waveforms, read_raw
