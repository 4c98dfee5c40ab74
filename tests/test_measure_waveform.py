import math

import numpy as np
import pytest

from measure import (
    MeasurementError,
    crossing_times,
    differential_swing,
    envelope,
    frequency,
    mean_level,
    ripple_percent,
    startup_time,
)

import timebase

F_OSC = 60e9


def grid(stop, step=1e-12, seed=7):
    return timebase.grid(stop, step, seed)


# CROSSINGS
def test_crossing_times_of_a_sine():
    t = grid(0.2e-9)
    v = 0.3 * np.sin(2 * math.pi * F_OSC * t + 0.4)
    period = 1 / F_OSC
    first_rising = (2 * math.pi - 0.4) / (2 * math.pi) * period
    rising = crossing_times(t, v)
    falling = crossing_times(t, v, rising=False)
    np.testing.assert_allclose(rising[:3], first_rising + period * np.arange(3), atol=0.1e-12)
    np.testing.assert_allclose(
        falling[:3], first_rising - period / 2 + period * np.arange(3), atol=0.1e-12
    )


def test_crossing_times_with_level():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 2.0, 0.0])
    np.testing.assert_allclose(crossing_times(t, v, level=0.5), [0.5, 2.25])
    np.testing.assert_allclose(crossing_times(t, v, level=0.5, rising=False), [1.5, 3.75])


def test_sample_on_the_level_counts_once():
    t = np.arange(6.0)
    v = np.array([-1.0, 0.0, 1.0, 0.0, -1.0, 1.0])
    np.testing.assert_allclose(crossing_times(t, v), [1.0, 4.5])
    np.testing.assert_allclose(crossing_times(t, v, rising=False), [3.0])


def test_crossing_input_errors():
    with pytest.raises(MeasurementError, match="shape"):
        crossing_times(np.arange(4.0), np.zeros(3))
    with pytest.raises(MeasurementError, match="NaN"):
        crossing_times(np.arange(3.0), [0.0, math.nan, 1.0])
    with pytest.raises(MeasurementError, match="strictly increasing"):
        crossing_times([0.0, 1.0, 1.0], [0.0, 1.0, 2.0])


# FREQUENCY
@pytest.mark.parametrize("hertz", [60e9, 59.95e9, 31e9])
def test_frequency(hertz):
    t = grid(4e-9)
    v = 0.25 * np.sin(2 * math.pi * hertz * t + 1.0) + 0.01
    assert frequency(t, v - 0.01, 0.5e-9, 4e-9) == pytest.approx(hertz, rel=1e-5)
    assert frequency(t, v, 0.5e-9, 4e-9, level=0.01) == pytest.approx(hertz, rel=1e-5)


def test_frequency_needs_three_crossings():
    t = grid(0.1e-9)
    v = np.sin(2 * math.pi * 15e9 * t - 0.1)
    with pytest.raises(MeasurementError, match="2 rising crossings"):
        frequency(t, v, 0.0, 0.1e-9)


def test_frequency_window_errors():
    t = grid(1e-9)
    v = np.sin(2 * math.pi * F_OSC * t)
    with pytest.raises(MeasurementError, match="outside the record"):
        frequency(t, v, 0.5e-9, 2e-9)
    with pytest.raises(MeasurementError, match="empty window"):
        frequency(t, v, 0.6e-9, 0.5e-9)


# SWING
@pytest.mark.parametrize("amplitude_p, amplitude_n", [(0.2, 0.15), (0.15, 0.2)])
def test_differential_swing(amplitude_p, amplitude_n):
    t = grid(1e-9)
    phase = 2 * math.pi * F_OSC * t + 0.3
    vp = 0.6 + amplitude_p * np.sin(phase)
    vn = 0.55 - amplitude_n * np.sin(phase)
    swing = differential_swing(t, vp, vn, 0.1e-9, 1e-9)
    assert swing.differential_pp == pytest.approx(2 * (amplitude_p + amplitude_n), rel=1e-3)
    assert swing.peak_p == pytest.approx(amplitude_p, rel=1e-3)
    assert swing.peak_n == pytest.approx(amplitude_n, rel=1e-3)
    assert swing.peak_max == pytest.approx(0.2, rel=1e-3)
    assert swing.cycles in (52, 53)


def test_differential_swing_without_a_cycle():
    t = grid(0.1e-9)
    with pytest.raises(MeasurementError, match="no whole cycle"):
        differential_swing(t, np.full(t.size, 0.6), np.full(t.size, 0.6), 0.0, 0.1e-9)


# ENVELOPE
def test_envelope_follows_a_ramp():
    t = grid(2e-9)
    amplitude = 0.1 + 0.1 * t / 2e-9
    v = 0.9 + amplitude * np.sin(2 * math.pi * F_OSC * t)
    middles, amplitudes = envelope(t, v, 0.0, 2e-9)
    assert middles.size == amplitudes.size >= 110
    assert np.all(np.diff(middles) == pytest.approx(1 / F_OSC, rel=1e-3))
    np.testing.assert_allclose(amplitudes, 0.1 + 0.1 * middles / 2e-9, rtol=2e-3)


def test_envelope_of_a_flat_line():
    t = grid(0.5e-9)
    with pytest.raises(MeasurementError, match="no whole cycle"):
        envelope(t, np.full(t.size, 0.3), 0.0, 0.5e-9)


# MEAN LEVEL
def test_mean_level_of_a_biased_sine():
    t = grid(1e-9)
    v = 0.118 + 0.3 * np.sin(2 * math.pi * F_OSC * t)
    # 30 whole periods, so the sine averages out and the bias is left
    assert mean_level(t, v, 0.25e-9, 0.75e-9) == pytest.approx(0.118, abs=1e-4)


def test_mean_level_of_a_ramp_sees_its_window():
    t = grid(2e-9)
    v = 0.05 + 0.1 * t / 1e-9
    assert mean_level(t, v, 0.0, 1e-9) == pytest.approx(0.10, rel=1e-4)
    assert mean_level(t, v, 1e-9, 2e-9) == pytest.approx(0.20, rel=1e-4)


@pytest.mark.parametrize("t_from, t_to, message", [(0.6e-9, 0.4e-9, "empty window"),
                                                   (0.0, 2e-9, "outside the record")])
def test_mean_level_window_errors(t_from, t_to, message):
    t = grid(1e-9)
    with pytest.raises(MeasurementError, match=message):
        mean_level(t, np.zeros(t.size), t_from, t_to)


def test_mean_level_of_a_garbled_trace():
    t = grid(1e-9)
    v = np.zeros(t.size)
    v[10] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        mean_level(t, v, 0.0, 1e-9)
    with pytest.raises(MeasurementError, match="shape"):
        mean_level(t, v[:-1], 0.0, 1e-9)


# START-UP
def growing(t, t_ramp, tau, final=0.2, hertz=F_OSC):
    amplitude = np.where(t > t_ramp, final * (1 - np.exp(-(t - t_ramp) / tau)), 0.0)
    return amplitude * np.sin(2 * math.pi * hertz * t)


@pytest.mark.parametrize("tau, fraction", [(1e-9, 0.9), (2e-9, 0.9), (1e-9, 0.5)])
def test_startup_time(tau, fraction):
    t = grid(16e-9)
    v = growing(t, 1e-9, tau)
    final = 1 - tau / 3e-9 * (math.exp(-12e-9 / tau) - math.exp(-15e-9 / tau))
    expected = -tau * math.log(1 - fraction * final)
    measured = startup_time(t, v, 1e-9, 13e-9, 16e-9, fraction=fraction)
    assert measured == pytest.approx(expected, abs=5e-12)


def test_startup_not_settled_before_final_window():
    t = grid(16e-9)
    v = 0.2 * np.clip((t - 1e-9) / 15e-9, 0.0, None) * np.sin(2 * math.pi * F_OSC * t)
    with pytest.raises(MeasurementError, match="inside the final window"):
        startup_time(t, v, 1e-9, 13e-9, 16e-9)


def test_startup_of_a_dead_oscillator():
    t = grid(6e-9)
    v = 1e-4 * np.sin(2 * math.pi * F_OSC * t)
    with pytest.raises(MeasurementError, match="did not start"):
        startup_time(t, v, 1e-9, 4e-9, 6e-9)


def test_startup_argument_errors():
    t = grid(6e-9)
    v = growing(t, 1e-9, 0.5e-9)
    with pytest.raises(MeasurementError, match="not after t_ramp"):
        startup_time(t, v, 4e-9, 3e-9, 6e-9)
    with pytest.raises(MeasurementError, match="fraction"):
        startup_time(t, v, 1e-9, 4e-9, 6e-9, fraction=1.5)
    with pytest.raises(MeasurementError, match="fraction"):
        startup_time(t, v, 1e-9, 4e-9, 6e-9, fraction=0.0)


# RIPPLE
def test_ripple_percent():
    assert ripple_percent([1.0, 1.1, 0.9]) == pytest.approx(20.0)
    assert ripple_percent(np.array([0.3, 0.2])) == pytest.approx(40.0)
    assert ripple_percent([0.25, 0.25, 0.25]) == 0.0


@pytest.mark.parametrize(
    "values, message",
    [([], "at least 2"), ([0.3], "at least 2"), ([0.2, math.nan], "NaN"), ([-0.1, 0.05], "not positive")],
)
def test_ripple_errors(values, message):
    with pytest.raises(MeasurementError, match=message):
        ripple_percent(values)
