from .checks import MeasurementError
from .lock import (DetectorMargin, Edge, LockState, bisect_edge, bracket_edge, detector_margin,
                   lock_state)
from .logic import Decision, decision_mismatches, decisions, latch_split, read_level
from .power import average_power
from .threshold import Threshold, midway
from .waveform import (
    Envelope,
    Swing,
    crossing_times,
    differential_swing,
    envelope,
    frequency,
    mean_level,
    ring_q,
    ripple_percent,
    startup_time,
)
from .wrdata import Waveforms, read_wrdata

__all__ = [
    "Decision",
    "DetectorMargin",
    "Edge",
    "Envelope",
    "LockState",
    "MeasurementError",
    "Swing",
    "Threshold",
    "Waveforms",
    "average_power",
    "bisect_edge",
    "bracket_edge",
    "crossing_times",
    "decision_mismatches",
    "decisions",
    "detector_margin",
    "differential_swing",
    "envelope",
    "frequency",
    "latch_split",
    "lock_state",
    "mean_level",
    "midway",
    "read_level",
    "read_wrdata",
    "ring_q",
    "ripple_percent",
    "startup_time",
]
