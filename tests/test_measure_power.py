import math

import numpy as np
import pytest

from measure import MeasurementError, average_power

from timebase import grid

F_CLOCK = 250e6


def clock(t):
    """Rising crossings of 0.6 V at 3.363, 7.363 and 11.363 ns."""
    return 0.6 + 0.6 * np.tanh(5 * np.sin(2 * math.pi * F_CLOCK * t + 1.0))


@pytest.fixture
def supplies():
    t = grid(14e-9, 2e-12, seed=3)
    vdd = np.full(t.size, 1.2)
    vddd = 1.2 + 0.01 * np.sin(2 * math.pi * 1e9 * t)
    i_vdd = -(5e-3 + 2e-3 * np.sin(2 * math.pi * F_CLOCK * t + 0.3))
    i_vddd = -(1e-3 + 0.5e-3 * np.sin(2 * math.pi * 0.5e9 * t))
    return t, [(vdd, i_vdd), (vddd, i_vddd)]


def test_power_over_whole_cycles(supplies):
    t, pairs = supplies
    watts = average_power(t, pairs, t, clock(t), 0.6)
    assert watts == pytest.approx(7.2e-3, rel=1e-5)

    # A plain mean over the record is biased by the partial cycles.
    mean = np.sum(0.5 * (pairs[0][1][1:] + pairs[0][1][:-1]) * np.diff(t)) / t[-1]
    assert abs(-1.2 * mean - 6e-3) > 1e-4


def test_power_of_one_supply(supplies):
    t, pairs = supplies
    assert average_power(t, pairs[:1], t, clock(t), 0.6) == pytest.approx(6e-3, rel=1e-5)
    assert average_power(t, pairs[1:], t, clock(t), 0.6) == pytest.approx(1.2e-3, rel=1e-5)


def test_power_with_delivered_current(supplies):
    t, pairs = supplies
    delivered = [(voltage, -current) for voltage, current in pairs]
    assert average_power(t, delivered, t, clock(t), 0.6, sign=1) == pytest.approx(7.2e-3, rel=1e-5)
    with pytest.raises(MeasurementError, match="negative, check the current sign"):
        average_power(t, delivered, t, clock(t), 0.6)
    with pytest.raises(MeasurementError, match="negative, check the current sign"):
        average_power(t, pairs, t, clock(t), 0.6, sign=1)


def test_power_with_own_clock_axis(supplies):
    t, pairs = supplies
    clock_t = grid(14e-9, 5e-12, seed=4)
    assert average_power(t, pairs, clock_t, clock(clock_t), 0.6) == pytest.approx(7.2e-3, rel=1e-5)


def test_power_in_a_window(supplies):
    t, pairs = supplies
    watts = average_power(t, pairs, t, clock(t), 0.6, t_from=3e-9, t_to=8e-9)
    assert watts == pytest.approx(7.2e-3, rel=1e-5)
    with pytest.raises(MeasurementError, match="1 rising clock edges"):
        average_power(t, pairs, t, clock(t), 0.6, t_from=4e-9, t_to=11e-9)


def test_power_needs_a_whole_cycle(supplies):
    t, pairs = supplies
    short = t < 6e-9
    cut = [(voltage[short], current[short]) for voltage, current in pairs]
    with pytest.raises(MeasurementError, match="at least one whole cycle"):
        average_power(t[short], cut, t, clock(t), 0.6)
    with pytest.raises(MeasurementError, match="0 rising clock edges"):
        average_power(t, pairs, t, np.zeros(t.size), 0.6)


def test_power_input_errors(supplies):
    t, pairs = supplies
    with pytest.raises(MeasurementError, match="sign"):
        average_power(t, pairs, t, clock(t), 0.6, sign=0.5)
    with pytest.raises(MeasurementError, match="no \\(voltage, current\\) pairs"):
        average_power(t, [], t, clock(t), 0.6)
    with pytest.raises(MeasurementError, match="pair 1"):
        average_power(t, [pairs[0], (pairs[1][0],)], t, clock(t), 0.6)
    with pytest.raises(MeasurementError, match="current of pair 0 has shape"):
        average_power(t, [(pairs[0][0], pairs[0][1][:-1])], t, clock(t), 0.6)
    with pytest.raises(MeasurementError, match="voltage of pair 1 contains NaN"):
        average_power(t, [pairs[0], (np.full(t.size, math.inf), pairs[1][1])], t, clock(t), 0.6)
