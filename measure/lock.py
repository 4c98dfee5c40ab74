import math
from typing import NamedTuple

import numpy as np

from .checks import MeasurementError, finite_number, positive_number, trace, window
from .waveform import rising_crossings


class LockState(NamedTuple):
    locked: bool
    drift: float        # f_osc minus harmonic * f_ref from the slope of the segments' mean phases, Hz
    wander: float       # max minus min of the segments' mean phases, rad
    coherence: float    # least length of a segment's mean unit phasor, 0 to 1
    spread: float       # max minus min of the single crossings' phases about their mean, rad
    tone: float         # largest other tone within f_ref / 2 of the carrier, over the carrier
    tone_frequency: float  # where that tone lies, Hz
    frequency: float    # mean frequency from the crossing count, Hz
    times: np.ndarray   # rising crossings, s
    phases: np.ndarray  # phase at each crossing within half a turn of the whole window's mean, rad
    means: np.ndarray   # unwrapped mean phase of each segment, rad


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
    max_drift=10e6,
    max_wander=0.5,
    min_coherence=0.5,
    max_tone=0.25,
    frequency_tolerance=0.01,
    segments=4,
    level=0.0,
):
    """Lock test of v against harmonic * f_ref on the mean phase over [t_from, t_to].

    At each rising crossing t_k the output's phase against the reference harmonic is
    -2*pi*harmonic*f_ref*t_k modulo 2*pi. The window is cut from t_from into `segments` equal
    spans of whole REF periods, so that a pattern that repeats with REF weighs the same in every
    span. A span's mean phase is the angle of the mean unit phasor of its crossings, and that
    phasor's length is its coherence: near 1 when the crossings scatter by jitter about a steady
    phase, near 0 when the phase turns through a whole cycle within the span. The means are
    unwrapped from span to span; their least-squares slope against the spans' mean crossing
    times, over 2*pi, is the drift, f_osc - harmonic*f_ref, and their range is the wander. The
    output counts as locked when the drift is under max_drift (Hz, default 10 MHz), the wander
    under max_wander (rad, default 0.5),
    every span's coherence at least min_coherence (default 0.5), no other tone within f_ref / 2
    of the carrier larger than max_tone of it (default a quarter), and the mean frequency from
    the crossing count within frequency_tolerance (relative, default 1%) of harmonic*f_ref, which
    rejects a subharmonic whose crossings sample the reference at a constant phase. The tones are
    read from a Hann-windowed spectrum of the window, leaving out 3 / (t_to - t_from) either side
    of the carrier, where its own window spreads it; a second tone at a quarter of the carrier
    moves single crossings by up to 0.25 rad either way. The single crossings' spread is
    returned but not judged. Raises MeasurementError when a span holds fewer than 3 crossings,
    spans fall shorter than one REF period, or the window is too short to hold any frequency
    beside the carrier's own spread.
    """
    times, values = trace(t, v)
    start, stop = window(times, t_from, t_to)
    reference = positive_number(f_ref, "f_ref")
    multiple = positive_number(harmonic, "harmonic")
    drift_limit = positive_number(max_drift, "max_drift")
    wander_limit = positive_number(max_wander, "max_wander")
    coherence_limit = finite_number(min_coherence, "min_coherence")
    tolerance = positive_number(frequency_tolerance, "frequency_tolerance")
    count = int(finite_number(segments, "segments"))
    if count != segments or count < 2:
        raise MeasurementError(f"segments must be a whole number of at least 2, got {segments!r}")
    periods = math.floor((stop - start) * reference / count + 1e-9)
    if periods < 1:
        raise MeasurementError(f"{count} segments of {start:.6e} to {stop:.6e} s are shorter "
                               "than one REF period")
    crossings = rising_crossings(times, values, start, stop, finite_number(level, "level"))
    if crossings.size < 3:
        raise MeasurementError(
            f"{crossings.size} rising crossings between {start:.6e} and {stop:.6e} s, "
            "at least 3 are needed for a lock test"
        )

    # PHASE AGAINST THE REFERENCE
    target = multiple * reference
    cycles = target * crossings
    turned = np.exp(-2j * math.pi * (cycles - np.floor(cycles)))
    centre = np.angle(np.mean(turned))
    phases = centre + np.angle(turned * np.exp(-1j * centre))
    spread = float(np.max(phases) - np.min(phases))

    drift, wander, coherence, means = mean_phase(crossings, turned, start, periods / reference,
                                                 count, "rising crossings")
    mean_frequency = float((crossings.size - 1) / (crossings[-1] - crossings[0]))
    tone, tone_frequency = other_tone(times, values, start, stop, target, reference / 2)

    locked = (
        abs(drift) < drift_limit
        and wander < wander_limit
        and coherence >= coherence_limit
        and tone <= positive_number(max_tone, "max_tone")
        and abs(mean_frequency - target) < tolerance * target
    )
    return LockState(bool(locked), drift, wander, coherence, spread, tone, tone_frequency,
                     mean_frequency, crossings, phases, means)


def other_tone(times, values, start, stop, carrier, reach, per_cycle=16, resolution=400):
    """Largest tone within reach of the carrier frequency, leaving out 3 / (stop - start) either
    side of it, over the carrier's amplitude, and its frequency. The window's values are
    resampled at per_cycle points a carrier cycle, weighted by a Hann window and transformed on a
    grid of the carrier frequency over resolution."""
    span = stop - start
    count = int(math.ceil(span * carrier * per_cycle)) + 1
    grid = np.linspace(start, stop, count)
    weights = np.hanning(count)
    resampled = np.interp(grid, times, values)
    sampled = (resampled - np.mean(resampled)) * weights
    step = grid[1] - grid[0]
    size = max(count, int(math.ceil(resolution / (carrier * step))))
    spectrum = np.abs(np.fft.rfft(sampled, size)) * 2 / np.sum(weights)
    frequencies = np.fft.rfftfreq(size, step)
    level = abs(np.sum(sampled * np.exp(-2j * math.pi * carrier * (grid - start)))) * 2 / np.sum(weights)
    if level <= 0:
        raise MeasurementError(f"no carrier at {carrier:.6e} Hz between {start:.6e} and {stop:.6e} s")
    others = (np.abs(frequencies - carrier) <= reach) & (np.abs(frequencies - carrier) > 3 / span)
    if not others.any():
        raise MeasurementError(f"a window of {span:.6e} s spreads the carrier over the whole "
                               f"{reach:.6e} Hz either side of it, so no other tone can be read")
    index = int(np.argmax(np.where(others, spectrum, -1.0)))
    return float(spectrum[index] / level), float(frequencies[index])


def mean_phase(times, turned, start, length, segments, what="samples"):
    """Mean phase of unit phasors sampled at times, over `segments` spans of length s from start.

    A span's mean phase is the angle of the mean of its phasors, and that mean's length is its
    coherence. Returns (drift, wander, coherence, means): the least-squares slope of the
    unwrapped means against the spans' mean sample times over 2*pi (Hz), the means' range (rad),
    the least coherence and the unwrapped means. Raises MeasurementError when a span holds fewer
    than 3 samples.
    """
    index = np.floor((times - start) / length).astype(int)
    means, coherences, middles = [], [], []
    for segment in range(segments):
        inside = index == segment
        members = turned[inside]
        if members.size < 3:
            raise MeasurementError(
                f"segment {segment} from {start + segment * length:.6e} s holds {members.size} "
                f"{what}, at least 3 are needed for its mean phase"
            )
        mean = np.mean(members)
        means.append(np.angle(mean))
        coherences.append(abs(mean))
        middles.append(np.mean(times[inside]))
    means = np.unwrap(np.array(means))
    middles = np.array(middles) - np.mean(middles)
    slope = np.sum(middles * (means - np.mean(means))) / np.sum(middles * middles)
    return (float(slope / (2.0 * math.pi)), float(np.max(means) - np.min(means)),
            float(min(coherences)), means)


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


def bracket_edge(trial, inside, outside, max_moves, growth=1):
    """Move a window across a lock edge until its inside end locks and its outside end does not.

    trial(frequency) returns True when the circuit locks. The window moves by its width, outward
    while the outside end locks and inward while the inside end does not, at most max_moves
    times, and its width is multiplied by growth (at least 1) at each move, so that a window
    that doubles reaches an edge far from the guess in few trials. Returns an Edge with the two ends and every (frequency, result) pair in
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
    factor = finite_number(growth, "growth")
    if factor < 1:
        raise MeasurementError(f"growth {growth} is under 1, so the window would shrink")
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
            width *= factor
            near, far = near - width, near
        elif run(far):
            width *= factor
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
