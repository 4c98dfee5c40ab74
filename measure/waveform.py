from typing import NamedTuple

import numpy as np

from .checks import MeasurementError, finite_number, integral, positive_number, trace, window


class Envelope(NamedTuple):
    times: np.ndarray       # cycle mid times, s
    amplitudes: np.ndarray  # half of max minus min in each cycle, V


class Swing(NamedTuple):
    differential_pp: float  # V
    peak_p: float           # V
    peak_n: float           # V
    peak_max: float         # V
    cycles: int


def crossing_times(t, v, level=0.0, rising=True):
    """Times where v crosses level, linearly interpolated between samples.

    A rising crossing goes from below level to at or above it, so a sample
    exactly on the level is counted once. Returns an array, possibly empty.
    """
    times, values = trace(t, v)
    level = finite_number(level, "level")
    before = values[:-1]
    after = values[1:]
    if rising:
        found = np.flatnonzero((before < level) & (after >= level))
    else:
        found = np.flatnonzero((before > level) & (after <= level))
    slope = (values[found + 1] - values[found]) / (times[found + 1] - times[found])
    return times[found] + (level - values[found]) / slope


def rising_crossings(times, values, start, stop, level=0.0):
    crossings = crossing_times(times, values, level, rising=True)
    return crossings[(crossings >= start) & (crossings <= stop)]


def frequency(t, v, t_from, t_to, level=0.0):
    """Mean frequency in Hz from the rising crossings of level within [t_from, t_to].

    Raises MeasurementError with fewer than 3 crossings in the window.
    """
    times, values = trace(t, v)
    start, stop = window(times, t_from, t_to)
    crossings = rising_crossings(times, values, start, stop, level)
    if crossings.size < 3:
        raise MeasurementError(
            f"{crossings.size} rising crossings of {level} V between {start:.6e} "
            f"and {stop:.6e} s, at least 3 are needed for a frequency"
        )
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def _refined(times, values, index):
    """Peak value at each local maximum sample, refined by a parabola through its neighbours."""
    peaks = values[index].copy()
    usable = (index > 0) & (index < times.size - 1)
    middle = index[usable]
    x0, x1, x2 = times[middle - 1], times[middle], times[middle + 1]
    y0, y1, y2 = values[middle - 1], values[middle], values[middle + 1]
    left = (y1 - y0) / (x1 - x0)
    right = (y2 - y1) / (x2 - x1)
    curvature = (right - left) / (x2 - x0)
    apex = (y1 >= y0) & (y1 >= y2) & (curvature < 0.0)
    safe = np.where(apex, curvature, -1.0)
    vertex = 0.5 * (x0 + x1) - left / (2.0 * safe)
    height = y0 + left * (vertex - x0) + safe * (vertex - x0) * (vertex - x1)
    peaks[np.flatnonzero(usable)[apex]] = height[apex]
    return peaks


def _cycle_extremes(times, values, crossings):
    """Highest and lowest value of each cycle between consecutive crossings."""
    first = np.searchsorted(times, crossings[:-1], side="left")
    last = np.searchsorted(times, crossings[1:], side="right")
    high_index = np.array(
        [begin + int(np.argmax(values[begin:end])) for begin, end in zip(first, last)], dtype=int
    )
    low_index = np.array(
        [begin + int(np.argmin(values[begin:end])) for begin, end in zip(first, last)], dtype=int
    )

    # Refine each extreme with a parabola, because with ngspice time steps of
    # about 1 ps a 60 GHz peak can fall a few percent above the nearest sample.
    highs = _refined(times, values, high_index)
    lows = -_refined(times, -values, low_index)
    return highs, lows


def _cycles(times, values, start, stop):
    """Rising crossings of values minus its time average over [start, stop]."""
    mean = integral(times, values, start, stop) / (stop - start)
    crossings = rising_crossings(times, values - mean, start, stop)
    if crossings.size < 2:
        raise MeasurementError(
            f"no whole cycle between {start:.6e} and {stop:.6e} s "
            f"({crossings.size} rising crossings of the mean)"
        )
    return crossings


def mean_level(t, v, t_from, t_to):
    """Time average of v over [t_from, t_to], by the trapezoidal rule."""
    times, values = trace(t, v)
    start, stop = window(times, t_from, t_to)
    return integral(times, values, start, stop) / (stop - start)


def envelope(t, v, t_from, t_to):
    """Peak amplitude of each whole cycle of v within [t_from, t_to].

    Cycles are bounded by the rising crossings of v minus its time average over
    the window. Each amplitude is half of max minus min within its cycle and is
    placed at the cycle mid time. Returns an Envelope of two arrays.
    """
    times, values = trace(t, v)
    start, stop = window(times, t_from, t_to)
    crossings = _cycles(times, values, start, stop)
    highs, lows = _cycle_extremes(times, values, crossings)
    middles = 0.5 * (crossings[:-1] + crossings[1:])
    return Envelope(middles, 0.5 * (highs - lows))


def differential_swing(t, vp, vn, t_from, t_to):
    """Differential peak-to-peak and the peak of each side, averaged over whole cycles.

    Cycles are bounded by the rising crossings of vp - vn minus its mean. The
    differential figure is the mean of max minus min of vp - vn. The side figures
    are the means of half of max minus min of vp and of vn, and peak_max is the
    larger of the two.
    """
    times, positive = trace(t, vp, "vp")
    _, negative = trace(times, vn, "vn")
    start, stop = window(times, t_from, t_to)
    difference = positive - negative
    crossings = _cycles(times, difference, start, stop)

    # SWING PER CYCLE
    high, low = _cycle_extremes(times, difference, crossings)
    high_p, low_p = _cycle_extremes(times, positive, crossings)
    high_n, low_n = _cycle_extremes(times, negative, crossings)

    peak_p = float(np.mean(0.5 * (high_p - low_p)))
    peak_n = float(np.mean(0.5 * (high_n - low_n)))
    return Swing(
        differential_pp=float(np.mean(high - low)),
        peak_p=peak_p,
        peak_n=peak_n,
        peak_max=max(peak_p, peak_n),
        cycles=crossings.size - 1,
    )


def startup_time(t, v, t_ramp, final_from, final_to, fraction=0.9, min_amplitude=0.01):
    """Start-up time in seconds from t_ramp until the envelope reaches fraction of its final value.

    The final amplitude is the mean envelope over cycles whose mid time lies in
    [final_from, final_to]. The envelope, sampled at cycle mid times from t_ramp
    on, is interpolated linearly to find the first instant it reaches fraction of
    that amplitude. Raises MeasurementError if the final amplitude is below
    min_amplitude (V), so a dead oscillator is not timed on its noise, or if the
    target is first reached inside the final window, which is then not settled.
    """
    times, values = trace(t, v)
    ramp = finite_number(t_ramp, "t_ramp")
    settled_from, settled_to = window(times, final_from, final_to)
    if settled_from <= ramp:
        raise MeasurementError(
            f"final window starts at {settled_from:.6e} s, not after t_ramp {ramp:.6e} s"
        )
    share = positive_number(fraction, "fraction")
    if share > 1.0:
        raise MeasurementError(f"fraction must not exceed 1, got {share}")
    floor = finite_number(min_amplitude, "min_amplitude")

    # FINAL AMPLITUDE
    middles, amplitudes = envelope(times, values, ramp, settled_to)
    final = (middles >= settled_from) & (middles <= settled_to)
    if not np.any(final):
        raise MeasurementError(
            f"no whole cycle in the final window {settled_from:.6e} to {settled_to:.6e} s"
        )
    settled = float(np.mean(amplitudes[final]))
    if settled < floor:
        raise MeasurementError(
            f"final amplitude {settled:.3e} V is below {floor:.3e} V, the oscillator did not start"
        )

    # FIRST CROSSING OF THE TARGET
    target = share * settled
    reaching = amplitudes >= target
    if not np.any(reaching):
        raise MeasurementError(f"envelope never reaches {share:.0%} of {settled:.3e} V")
    first = int(np.argmax(reaching))
    if middles[first] >= settled_from:
        raise MeasurementError(
            f"envelope first reaches {share:.0%} of {settled:.3e} V at {middles[first]:.6e} s, "
            f"inside the final window starting at {settled_from:.6e} s"
        )
    if first == 0:
        reached = middles[0]
    else:
        rise = amplitudes[first] - amplitudes[first - 1]
        reached = middles[first - 1] + (target - amplitudes[first - 1]) / rise * (
            middles[first] - middles[first - 1]
        )
    return float(reached - ramp)


def ripple_percent(values):
    """Peak-to-peak ripple of envelope values over their mean, in percent."""
    samples = np.asarray(values, dtype=float)
    if samples.ndim != 1 or samples.size < 2:
        raise MeasurementError(f"ripple needs at least 2 envelope values, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("envelope values contain NaN or inf")
    mean = float(np.mean(samples))
    if mean <= 0.0:
        raise MeasurementError(f"mean envelope {mean:.3e} V is not positive")
    return float((np.max(samples) - np.min(samples)) / mean * 100.0)


def ring_q(t, v, t_from, t_to):
    """Quality factor of a free ring-down within [t_from, t_to], from its frequency and the slope
    of the log of its cycle amplitudes: Q = pi * f / decay rate, with amplitude ~ exp(-rate * t).

    Raises MeasurementError when the amplitude does not fall over the window.
    """
    f = frequency(t, v, t_from, t_to)
    ring = envelope(t, v, t_from, t_to)
    if ring.amplitudes.size < 3 or np.any(ring.amplitudes <= 0.0):
        raise MeasurementError("too few cycles with a positive amplitude for a decay rate")
    rate = -np.polyfit(ring.times, np.log(ring.amplitudes), 1)[0]
    if not rate > 0.0:
        raise MeasurementError(f"the amplitude does not decay (rate {rate:.3g} 1/s)")
    return float(np.pi * f / rate)
