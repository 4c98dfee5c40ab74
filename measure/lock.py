import math
from typing import NamedTuple

import numpy as np

from .checks import MeasurementError, finite_number, positive_number, trace, window
from .waveform import rising_crossings


class LockState(NamedTuple):
    locked: bool
    excursion: float    # max minus min of the phase, rad
    drift: float        # f_osc minus harmonic * f_ref from the phase slope, Hz
    frequency: float    # mean frequency from the crossing count, Hz
    times: np.ndarray   # rising crossings, s
    phases: np.ndarray  # unwrapped phase at each crossing, rad


class Edge(NamedTuple):
    locked: float    # last frequency that locked, Hz
    unlocked: float  # first frequency that did not lock, Hz
    trials: list     # (frequency, locked) in the order they were run


class DetectorMargin(NamedTuple):
    margin: float  # mV
    edge: str      # "lower" or "upper"


def lock_state(
    t,
    v,
    f_ref,
    harmonic,
    t_from,
    t_to,
    max_excursion=0.5,
    max_drift=20e6,
    frequency_tolerance=0.01,
    level=0.0,
):
    """Lock test of v against harmonic * f_ref over the rising crossings in [t_from, t_to].

    The phase of the oscillator against the reference harmonic at each rising
    crossing t_k is -2*pi*harmonic*f_ref*t_k modulo 2*pi, unwrapped, so its slope
    over 2*pi (drift) is f_osc - harmonic*f_ref. The output counts as locked when
    the phase excursion is below max_excursion (rad, default 0.5), the magnitude
    of the drift is below max_drift (Hz, default 20 MHz) and the mean frequency
    lies within frequency_tolerance (relative, default 1%) of harmonic*f_ref.
    Raises MeasurementError with fewer than 3 crossings.
    """
    times, values = trace(t, v)
    start, stop = window(times, t_from, t_to)
    reference = positive_number(f_ref, "f_ref")
    multiple = positive_number(harmonic, "harmonic")
    excursion_limit = positive_number(max_excursion, "max_excursion")
    drift_limit = positive_number(max_drift, "max_drift")
    tolerance = positive_number(frequency_tolerance, "frequency_tolerance")
    crossings = rising_crossings(times, values, start, stop, finite_number(level, "level"))
    if crossings.size < 3:
        raise MeasurementError(
            f"{crossings.size} rising crossings between {start:.6e} and {stop:.6e} s, "
            "at least 3 are needed for a lock test"
        )

    # PHASE AGAINST THE REFERENCE
    target = multiple * reference
    cycles = target * crossings
    phases = np.unwrap(-2.0 * math.pi * (cycles - np.floor(cycles)))
    centred = crossings - np.mean(crossings)
    slope = np.sum(centred * (phases - np.mean(phases))) / np.sum(centred * centred)
    drift = float(slope / (2.0 * math.pi))
    excursion = float(np.max(phases) - np.min(phases))
    mean_frequency = float((crossings.size - 1) / (crossings[-1] - crossings[0]))

    # The frequency check rejects a subharmonic such as target / 2, whose
    # crossings sample the reference at a constant phase.
    locked = (
        excursion < excursion_limit
        and abs(drift) < drift_limit
        and abs(mean_frequency - target) < tolerance * target
    )
    return LockState(bool(locked), excursion, drift, mean_frequency, crossings, phases)


def bisect_edge(trial, inside, outside, resolution, verify=True, max_trials=64):
    """Bisect the lock edge between a locking and a non-locking frequency.

    trial(frequency) returns True when the circuit locks. inside must lock and
    outside must not, and either may be the larger. With verify, both ends are
    run first and a wrong answer raises MeasurementError. Bisection stops once
    the two ends are within resolution. Returns an Edge with the last locking and
    first non-locking frequency and every (frequency, result) pair in order.
    """
    locked = finite_number(inside, "inside")
    unlocked = finite_number(outside, "outside")
    step = positive_number(resolution, "resolution")
    if locked == unlocked:
        raise MeasurementError(f"inside and outside are both {locked}")
    needed = max(0, math.ceil(math.log2(abs(unlocked - locked) / step)))
    budget = needed + (2 if verify else 0)
    if budget > max_trials:
        raise MeasurementError(f"{budget} trials are needed, more than max_trials {max_trials}")
    trials = []

    def run(frequency):
        result = trial(frequency)
        if not isinstance(result, (bool, np.bool_)):
            raise MeasurementError(f"trial({frequency}) returned {result!r}, not a bool")
        trials.append((frequency, bool(result)))
        return bool(result)

    # END CHECKS
    if verify:
        if not run(locked):
            raise MeasurementError(f"inside frequency {locked} does not lock")
        if run(unlocked):
            raise MeasurementError(f"outside frequency {unlocked} locks")

    # BISECTION
    for _ in range(needed):
        if abs(unlocked - locked) <= step:
            break
        middle = 0.5 * (locked + unlocked)
        if run(middle):
            locked = middle
        else:
            unlocked = middle
    return Edge(locked, unlocked, trials)


def bracket_edge(trial, inside, outside, max_moves):
    """Move a window across a lock edge until its inside end locks and its outside end does not.

    trial(frequency) returns True when the circuit locks. The window keeps its width and moves
    by it, outward while the outside end locks and inward while the inside end does not, at most
    max_moves times. Returns an Edge with the two ends and every (frequency, result) pair in
    order, which bisect_edge can take with verify=False. A window that still does not hold the
    edge raises MeasurementError.
    """
    near = finite_number(inside, "inside")
    far = finite_number(outside, "outside")
    if near == far:
        raise MeasurementError(f"inside and outside are both {near}")
    width = far - near
    moves = int(max_moves)
    if moves < 0:
        raise MeasurementError(f"max_moves {max_moves} is negative")
    trials = []
    known = {}

    def run(frequency):
        if frequency not in known:
            result = trial(frequency)
            if not isinstance(result, (bool, np.bool_)):
                raise MeasurementError(f"trial({frequency}) returned {result!r}, not a bool")
            known[frequency] = bool(result)
            trials.append((frequency, bool(result)))
        return known[frequency]

    for _ in range(moves + 1):
        if not run(near):
            near, far = near - width, near
        elif run(far):
            near, far = far, far + width
        else:
            return Edge(near, far, trials)
    raise MeasurementError(f"no edge found within {moves} moves of the window; last tried "
                           f"{near} and {far}")


def detector_margin(locked_mv, below_mv, above_mv):
    """Lock-detector margin: the locked output minus the larger of the two unlocked outputs.

    below_mv and above_mv are the outputs beyond the lower and upper lock edge.
    Returns a DetectorMargin with the margin in mV and the worse edge ("lower"
    or "upper"). A tie is reported as "lower".
    """
    locked = finite_number(locked_mv, "locked_mv")
    below = finite_number(below_mv, "below_mv")
    above = finite_number(above_mv, "above_mv")
    if below >= above:
        return DetectorMargin(locked - below, "lower")
    return DetectorMargin(locked - above, "upper")
