import numpy as np

from .checks import MeasurementError, finite_number, integral, time_axis, trace
from .waveform import crossing_times


def average_power(t, pairs, clock_t, clock_v, threshold, sign=-1.0, t_from=None, t_to=None):
    """Mean of sign * sum(v_k * i_k) in watts over whole clock cycles.

    pairs holds (voltage, current) arrays sampled on t. The average runs from the
    first to the last rising crossing of threshold by clock_v (sampled on clock_t)
    that lies inside the record and inside [t_from, t_to] when given, and is
    integrated with the trapezoidal rule. The default sign of -1 suits currents
    as ngspice reports them for a voltage source feeding the circuit, i(vdd) < 0
    while delivering. Pass sign=+1 for currents already taken as delivered.
    Raises MeasurementError with less than one whole cycle or a negative total.
    """
    times = time_axis(t)
    if sign not in (1, -1):
        raise MeasurementError(f"sign must be +1 or -1, got {sign!r}")
    if len(pairs) == 0:
        raise MeasurementError("no (voltage, current) pairs given")

    # INSTANTANEOUS POWER
    power = np.zeros_like(times)
    for number, pair in enumerate(pairs):
        if len(pair) != 2:
            raise MeasurementError(f"pair {number} is not a (voltage, current) pair")
        _, voltage = trace(times, pair[0], f"voltage of pair {number}")
        _, current = trace(times, pair[1], f"current of pair {number}")
        power += voltage * current
    power *= sign

    # WHOLE CLOCK CYCLES
    edges = crossing_times(clock_t, clock_v, finite_number(threshold, "threshold"), rising=True)
    start = times[0] if t_from is None else max(times[0], finite_number(t_from, "t_from"))
    stop = times[-1] if t_to is None else min(times[-1], finite_number(t_to, "t_to"))
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise MeasurementError(
            f"{edges.size} rising clock edges between {start:.6e} and {stop:.6e} s, "
            "at least one whole cycle is needed"
        )

    average = integral(times, power, edges[0], edges[-1]) / (edges[-1] - edges[0])
    if average < 0.0:
        raise MeasurementError(
            f"average power {average:.6e} W is negative, check the current sign"
        )
    return average
