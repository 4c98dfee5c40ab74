from .lock import (
    LockSolution,
    Mode,
    detector_output,
    intervals,
    modes,
    ramp_mode,
    slip_mean,
    solve,
)
from .oscillator import Oscillator, calibrate, centre, chosen_code, expected_decisions, lock_band
from .parameters import ParameterError, check, load
from .tank import admittance, impedance

__all__ = [
    "LockSolution",
    "Mode",
    "Oscillator",
    "ParameterError",
    "admittance",
    "calibrate",
    "centre",
    "check",
    "chosen_code",
    "detector_output",
    "expected_decisions",
    "impedance",
    "intervals",
    "load",
    "lock_band",
    "modes",
    "ramp_mode",
    "slip_mean",
    "solve",
]
