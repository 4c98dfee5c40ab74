from typing import NamedTuple

import numpy as np

from .checks import MeasurementError, finite_number, positive_number, trace, window
from .waveform import crossing_times

LOW_FRACTION = 0.2
HIGH_FRACTION = 0.8


class Decision(NamedTuple):
    time: float    # clock edge, s
    code: int      # code before the edge
    decision: int  # decision read before the edge, 0 or 1


def _level(times, values, instant, logic_high, name):
    fraction = float(np.interp(instant, times, values)) / logic_high
    if LOW_FRACTION < fraction < HIGH_FRACTION:
        raise MeasurementError(
            f"{name} is undecided at {instant:.6e} s "
            f"({fraction * logic_high:.3f} V, {fraction:.0%} of {logic_high} V)"
        )
    return int(fraction >= HIGH_FRACTION)


def read_level(t, v, instant, logic_high, name="level"):
    """The logic level (0 or 1) of v at instant. A value between 20% and 80% of logic_high, or
    an instant outside the record, raises MeasurementError."""
    times, values = trace(t, v, name)
    high = positive_number(logic_high, "logic_high")
    at = finite_number(instant, "instant")
    if not times[0] <= at <= times[-1]:
        raise MeasurementError(f"{name} is read at {at:.6e} s, outside the record "
                               f"{times[0]:.6e} to {times[-1]:.6e} s")
    return _level(times, values, at, high, name)


def latch_split(t, a, b, start, stop, level):
    """Delay from start to the first instant in [start, stop] at which |a - b| reaches level,
    interpolated between samples, or None when it does not. A split already present at start
    counts from start."""
    times, first = trace(t, a, "a")
    _, second = trace(times, b, "b")
    begin, end = window(times, start, stop)
    bound = positive_number(level, "level")
    inside = (times > begin) & (times < end)
    grid = np.concatenate(([begin], times[inside], [end]))
    gap = np.abs(np.interp(grid, times, first) - np.interp(grid, times, second))
    reached = np.flatnonzero(gap >= bound)
    if reached.size == 0:
        return None
    index = int(reached[0])
    if index == 0:
        return 0.0
    share = (bound - gap[index - 1]) / (gap[index] - gap[index - 1])
    return float(grid[index - 1] + share * (grid[index] - grid[index - 1]) - begin)


def decisions(
    t, clock, bits, decision, logic_high, settle, before=20e-12, t_from=None, t_to=None
):
    """Comparator decisions at the clock edges where the code changes.

    bits holds the code bits, MSB first, and every signal swings from 0 to
    logic_high volts. Rising clock edges are taken at half of logic_high. The code
    is read before seconds ahead of each edge and settle seconds after it, and
    each edge where the two differ gives a Decision with the edge time, the code
    before the edge and the decision read before the edge. Edges too close to the
    record ends for both reads, or outside [t_from, t_to] when given, are skipped.
    A bit or a recorded decision between 20% and 80% of logic_high at a read
    instant raises MeasurementError.
    """
    times, clock_values = trace(t, clock, "clock")
    if len(bits) == 0:
        raise MeasurementError("no code bits given")
    bit_values = [trace(times, bit, f"bit {index} (MSB first)")[1] for index, bit in enumerate(bits)]
    _, decision_values = trace(times, decision, "decision")
    high = positive_number(logic_high, "logic_high")
    delay = positive_number(settle, "settle")
    lead = positive_number(before, "before")

    # USABLE EDGES
    edges = crossing_times(times, clock_values, 0.5 * high, rising=True)
    first = times[0] + lead if t_from is None else max(times[0] + lead, finite_number(t_from, "t_from"))
    last = times[-1] - delay if t_to is None else min(times[-1] - delay, finite_number(t_to, "t_to"))
    edges = edges[(edges >= first) & (edges <= last)]

    def code(instant):
        value = 0
        for index, samples in enumerate(bit_values):
            value = 2 * value + _level(times, samples, instant, high, f"bit {index} (MSB first)")
        return value

    # CODE CHANGES
    found = []
    for edge in edges:
        old = code(edge - lead)
        if code(edge + delay) != old:
            found.append(
                Decision(float(edge), old, _level(times, decision_values, edge - lead, high, "decision"))
            )
    return found


def decision_mismatches(made, expected):
    """Count of decisions that differ from the expected decision of the same code.

    made is a list of Decision, expected maps a code to its expected decision (0 or 1,
    True or False). A code without an expected decision, or a decision or expected value
    that is neither 0 nor 1, raises MeasurementError, as does an empty list.
    """
    if not made:
        raise MeasurementError("no decisions to compare")
    count = 0
    for decision in made:
        if decision.code not in expected:
            raise MeasurementError(f"no expected decision for code {decision.code}")
        wanted = expected[decision.code]
        if wanted not in (0, 1) or decision.decision not in (0, 1):
            raise MeasurementError(
                f"code {decision.code}: decision {decision.decision!r} or expected {wanted!r} "
                "is not 0 or 1"
            )
        count += int(decision.decision != int(wanted))
    return count
