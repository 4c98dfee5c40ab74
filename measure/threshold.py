from typing import NamedTuple

import numpy as np

from .checks import MeasurementError


class Threshold(NamedTuple):
    level: float           # midway between the worst high and the worst low output
    worst_high: float
    worst_low: float
    high_sigma: float      # distance from the level to the high samples' mean, in their sigma
    low_sigma: float       # distance from the level to the low samples' mean, in their sigma


def _values(values, name, least=1):
    try:
        array = np.asarray([float(value) for value in values], dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} holds a value that is not a number") from None
    if array.size < least:
        raise MeasurementError(f"{name} needs at least {least} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} contains NaN or inf")
    return array


def midway(high, low, high_samples, low_samples):
    """A comparator threshold midway between the lowest of the outputs that must decide high and
    the highest of those that must decide low, over every value given (corners and samples), and
    its distance in sigma from the mean of each side's samples."""
    highs = _values(high, "high")
    lows = _values(low, "low")
    high_draws = _values(high_samples, "high_samples", 2)
    low_draws = _values(low_samples, "low_samples", 2)
    worst_high = float(min(highs.min(), high_draws.min()))
    worst_low = float(max(lows.max(), low_draws.max()))
    if worst_high <= worst_low:
        raise MeasurementError(f"the worst high output {worst_high:g} is not above the worst low "
                               f"output {worst_low:g}, so no threshold separates them")
    level = (worst_high + worst_low) / 2
    high_spread = float(np.std(high_draws, ddof=1))
    low_spread = float(np.std(low_draws, ddof=1))
    if high_spread <= 0 or low_spread <= 0:
        raise MeasurementError("a side's samples have no spread, so no sigma can be given")
    return Threshold(level, worst_high, worst_low, (float(high_draws.mean()) - level) / high_spread,
                     (level - float(low_draws.mean())) / low_spread)
