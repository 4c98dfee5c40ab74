import math

import numpy as np


class MeasurementError(ValueError):
    """Raised when a waveform or an argument cannot give a trustworthy measurement."""


def finite_number(value, name):
    """Return value as a float, or raise if it is not a finite real number."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name} must be finite, got {number}")
    return number


def positive_number(value, name):
    number = finite_number(value, name)
    if number <= 0.0:
        raise MeasurementError(f"{name} must be positive, got {number}")
    return number


def time_axis(t, name="t"):
    """Return t as a float array of at least two strictly increasing finite samples."""
    times = np.asarray(t, dtype=float)
    if times.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {times.shape}")
    if times.size < 2:
        raise MeasurementError(f"{name} needs at least 2 samples, got {times.size}")
    if not np.all(np.isfinite(times)):
        raise MeasurementError(f"{name} contains NaN or inf")
    steps = np.diff(times)
    if np.any(steps <= 0.0):
        index = int(np.argmax(steps <= 0.0))
        raise MeasurementError(
            f"{name} is not strictly increasing at sample {index + 1} "
            f"({times[index]:.6e} then {times[index + 1]:.6e})"
        )
    return times


def trace(t, v, name="v", time_name="t"):
    """Return (t, v) as float arrays after checking shape, length and finiteness."""
    times = time_axis(t, time_name)
    values = np.asarray(v, dtype=float)
    if values.shape != times.shape:
        raise MeasurementError(
            f"{name} has shape {values.shape} but {time_name} has shape {times.shape}"
        )
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} contains NaN or inf")
    return times, values


def window(times, t_from, t_to):
    """Check that [t_from, t_to] is ordered and lies inside the record."""
    start = finite_number(t_from, "t_from")
    stop = finite_number(t_to, "t_to")
    if stop <= start:
        raise MeasurementError(f"empty window: t_from {start:.6e} is not before t_to {stop:.6e}")

    # Allow a rounding error at the record ends, because ngspice prints time with
    # a limited number of digits and the last point may differ slightly from tstop.
    slack = 1e-9 * (times[-1] - times[0])
    if start < times[0] - slack or stop > times[-1] + slack:
        raise MeasurementError(
            f"window {start:.6e} to {stop:.6e} s is outside the record "
            f"{times[0]:.6e} to {times[-1]:.6e} s"
        )
    return start, stop


def integral(times, values, start, stop):
    """Trapezoidal integral of values over [start, stop], interpolating at both ends."""
    inside = (times > start) & (times < stop)
    points = np.concatenate(([start], times[inside], [stop]))
    samples = np.concatenate(
        ([np.interp(start, times, values)], values[inside], [np.interp(stop, times, values)])
    )
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)))
