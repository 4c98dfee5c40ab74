import math

import numpy as np
import pytest

from measure import MeasurementError, bisect_edge, detector_margin, lock_state

import timebase

F_REF = 20e9
HARMONIC = 3
F_LOCK = HARMONIC * F_REF


def grid(stop, step=1e-12, seed=11):
    return timebase.grid(stop, step, seed)


def adler_phase(t, detune, lock):
    """Closed-form solution of d(phase)/dt = detune - lock * sin(phase) for |detune| > lock, in rad/s."""
    rate = abs(detune)
    beat = math.sqrt(rate**2 - lock**2)
    half = 0.5 * beat * t
    turns = np.floor(half / math.pi + 0.5)
    phase = 2 * np.arctan((lock + beat * np.tan(half)) / rate) + 2 * math.pi * turns
    return phase if detune > 0 else -phase


# LOCKED
@pytest.mark.parametrize("phase", [0.0, 1.0, math.pi, 2 * math.pi - 1e-9, -2.5])
def test_exact_harmonic_is_locked(phase):
    t = grid(5e-9)
    v = 0.3 * np.sin(2 * math.pi * F_LOCK * t + phase)
    state = lock_state(t, v, F_REF, HARMONIC, 1e-9, 5e-9)
    assert state.locked
    assert state.excursion < 0.01
    assert abs(state.drift) < 0.1e6
    assert state.frequency == pytest.approx(F_LOCK, rel=1e-5)
    assert state.times.size == state.phases.size == 240
    assert np.all(np.abs(state.phases - state.phases[0]) < 0.01)


def test_phase_is_the_oscillator_lead():
    t = grid(2e-9)
    early = lock_state(t, np.sin(2 * math.pi * F_LOCK * t + 0.5), F_REF, HARMONIC, 0.5e-9, 2e-9)
    late = lock_state(t, np.sin(2 * math.pi * F_LOCK * t - 0.5), F_REF, HARMONIC, 0.5e-9, 2e-9)
    lead = (early.phases[0] - late.phases[0]) % (2 * math.pi)
    assert lead == pytest.approx(1.0, abs=0.01)


def test_level_for_a_single_ended_output():
    t = grid(3e-9)
    v = 0.9 + 0.2 * np.sin(2 * math.pi * F_LOCK * t)
    assert lock_state(t, v, F_REF, HARMONIC, 1e-9, 3e-9, level=0.9).locked
    with pytest.raises(MeasurementError, match="0 rising crossings"):
        lock_state(t, v, F_REF, HARMONIC, 1e-9, 3e-9)


# UNLOCKED
@pytest.mark.parametrize("offset", [50e6, -50e6])
def test_offset_sine_is_not_locked(offset):
    t = grid(5e-9)
    v = 0.3 * np.sin(2 * math.pi * (F_LOCK + offset) * t + 0.7)
    state = lock_state(t, v, F_REF, HARMONIC, 1e-9, 5e-9)
    assert not state.locked
    assert state.drift == pytest.approx(offset, rel=1e-3)
    span = state.times[-1] - state.times[0]
    assert state.excursion == pytest.approx(2 * math.pi * abs(offset) * span, abs=0.01)
    assert state.frequency == pytest.approx(F_LOCK + offset, rel=1e-5)


@pytest.mark.parametrize("sign", [1, -1])
def test_adler_slip_is_not_locked(sign):
    t = grid(5e-9)
    lock = 2 * math.pi * 500e6
    detune = sign * 2 * math.pi * 600e6
    theta = adler_phase(t, detune, lock)

    # The test signal must follow the Adler equation.
    middle = 0.5 * (t[1:] + t[:-1])
    slope = np.diff(theta) / np.diff(t)
    expected = detune - lock * np.sin(adler_phase(middle, detune, lock))
    assert np.max(np.abs(slope - expected)) < 0.01 * abs(detune)

    v = 0.3 * np.sin(2 * math.pi * F_LOCK * t + theta)
    state = lock_state(t, v, F_REF, HARMONIC, 1e-9, 5e-9)
    beat = math.sqrt(detune**2 - lock**2) / (2 * math.pi)
    assert not state.locked
    assert state.excursion > 2 * math.pi
    assert sign * state.drift > 0.5 * beat
    assert abs(state.drift) < 2 * beat


def test_subharmonic_is_not_locked():
    t = grid(5e-9)
    v = np.sin(2 * math.pi * 0.5 * F_LOCK * t + 0.2)
    state = lock_state(t, v, F_REF, HARMONIC, 1e-9, 5e-9)
    assert state.excursion < 0.01
    assert abs(state.drift) < 0.1e6
    assert not state.locked


# LIMITS
@pytest.mark.parametrize("offset, locked", [(15e6, True), (-15e6, True), (25e6, False), (-25e6, False)])
def test_drift_limit(offset, locked):
    t = grid(2e-9)
    v = np.sin(2 * math.pi * (F_LOCK + offset) * t)
    state = lock_state(t, v, F_REF, HARMONIC, 1e-9, 2e-9)
    assert state.excursion < 0.2
    assert state.locked is locked


@pytest.mark.parametrize("depth, locked", [(0.2, True), (0.3, False)])
def test_excursion_limit(depth, locked):
    t = grid(5e-9)
    wobble = depth * np.sin(2 * math.pi * 1e9 * t)
    v = np.sin(2 * math.pi * F_LOCK * t + wobble)
    state = lock_state(t, v, F_REF, HARMONIC, 1e-9, 5e-9)
    assert state.excursion == pytest.approx(2 * depth, rel=0.02)
    assert abs(state.drift) < 10e6
    assert state.locked is locked


def test_custom_limits():
    t = grid(2e-9)
    v = np.sin(2 * math.pi * (F_LOCK + 25e6) * t)
    assert lock_state(t, v, F_REF, HARMONIC, 1e-9, 2e-9, max_drift=30e6).locked
    assert not lock_state(t, v, F_REF, HARMONIC, 1e-9, 2e-9, max_drift=30e6, max_excursion=0.1).locked


# ERRORS
def test_lock_state_errors():
    t = grid(1e-9)
    v = np.sin(2 * math.pi * F_LOCK * t)
    with pytest.raises(MeasurementError, match="at least 3"):
        lock_state(t, v, F_REF, HARMONIC, 0.5e-9, 0.52e-9)
    with pytest.raises(MeasurementError, match="outside the record"):
        lock_state(t, v, F_REF, HARMONIC, 0.5e-9, 2e-9)
    with pytest.raises(MeasurementError, match="f_ref"):
        lock_state(t, v, 0.0, HARMONIC, 0.5e-9, 1e-9)
    with pytest.raises(MeasurementError, match="NaN"):
        lock_state(t, np.where(t > 0.7e-9, math.nan, v), F_REF, HARMONIC, 0.5e-9, 1e-9)


# EDGE SEARCH
def test_bisect_upper_edge():
    edge = 61.234e9
    state = bisect_edge(lambda f: f <= edge, 60e9, 63e9, 10e6)
    assert state.locked <= edge < state.unlocked
    assert state.unlocked - state.locked <= 10e6
    assert state.trials[:2] == [(60e9, True), (63e9, False)]
    assert len(state.trials) == 2 + 9
    assert all(result is (frequency <= edge) for frequency, result in state.trials)


def test_bisect_lower_edge():
    edge = 58.7e9
    state = bisect_edge(lambda f: f >= edge, 60e9, 57e9, 10e6)
    assert state.unlocked < edge <= state.locked
    assert state.locked - state.unlocked <= 10e6
    assert state.trials[:2] == [(60e9, True), (57e9, False)]


def test_bisect_without_verify():
    calls = []

    def trial(frequency):
        calls.append(frequency)
        return frequency <= 61e9

    state = bisect_edge(trial, 60e9, 62e9, 0.5e9, verify=False)
    assert calls == [61e9, 61.5e9]
    assert (state.locked, state.unlocked) == (61e9, 61.5e9)


def test_bisect_within_resolution_runs_no_bisection():
    state = bisect_edge(lambda f: f < 60.005e9, 60e9, 60.01e9, 10e6)
    assert (state.locked, state.unlocked) == (60e9, 60.01e9)
    assert len(state.trials) == 2


def test_bisect_verify_failures():
    with pytest.raises(MeasurementError, match="inside frequency .* does not lock"):
        bisect_edge(lambda f: False, 60e9, 63e9, 10e6)
    with pytest.raises(MeasurementError, match="outside frequency .* locks"):
        bisect_edge(lambda f: True, 60e9, 63e9, 10e6)


def test_bisect_argument_errors():
    with pytest.raises(MeasurementError, match="not a bool"):
        bisect_edge(lambda f: None, 60e9, 63e9, 10e6)
    with pytest.raises(MeasurementError, match="resolution"):
        bisect_edge(lambda f: f < 61e9, 60e9, 63e9, 0.0)
    with pytest.raises(MeasurementError, match="both"):
        bisect_edge(lambda f: f < 61e9, 60e9, 60e9, 10e6)
    with pytest.raises(MeasurementError, match="max_trials"):
        bisect_edge(lambda f: f < 61e9, 60e9, 63e9, 1.0, max_trials=20)


# DETECTOR
@pytest.mark.parametrize(
    "below, above, margin, edge",
    [(200.0, 150.0, 100.0, "lower"), (150.0, 200.0, 100.0, "upper"), (160.0, 160.0, 140.0, "lower")],
)
def test_detector_margin(below, above, margin, edge):
    assert detector_margin(300.0, below, above) == (pytest.approx(margin), edge)


def test_detector_margin_can_be_negative():
    assert detector_margin(100.0, 120.0, 150.0) == (pytest.approx(-50.0), "upper")


def test_detector_margin_errors():
    with pytest.raises(MeasurementError, match="above_mv"):
        detector_margin(300.0, 150.0, math.nan)
    with pytest.raises(MeasurementError, match="locked_mv"):
        detector_margin("high", 150.0, 100.0)
