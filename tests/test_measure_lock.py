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


def jittered(t, offset, pattern, noise, seed=5, frequency=F_LOCK):
    """A carrier at frequency + offset whose phase at each cycle moves by pattern[cycle % 3] plus a
    uniform draw of noise peak to peak, all in cycles, joined linearly from cycle to cycle."""
    rng = np.random.default_rng(seed)
    edges = np.arange(int(t[-1] * frequency) + 2) / frequency
    shifts = np.array([pattern[k % 3] for k in range(edges.size)])
    shifts = shifts + rng.uniform(-noise / 2, noise / 2, edges.size)
    total = (frequency + offset) * t + np.interp(t, edges, shifts)
    return np.sin(2 * math.pi * total)


PATTERN = (0.0, 0.05, -0.05)


# LOCKED
@pytest.mark.parametrize("phase", [0.0, 1.0, math.pi, 2 * math.pi - 1e-9, -2.5])
def test_exact_harmonic_is_locked(phase):
    t = grid(5e-9)
    v = 0.3 * np.sin(2 * math.pi * F_LOCK * t + phase)
    state = lock_state(t, v, F_REF, HARMONIC, 1e-9, 5e-9)
    assert state.locked
    assert state.wander < 0.01
    assert state.spread < 0.01
    assert state.coherence > 0.999
    assert abs(state.drift) < 0.1e6
    assert state.frequency == pytest.approx(F_LOCK, rel=1e-5)
    assert state.times.size == state.phases.size == 240
    assert state.means.size == 4
    assert np.all(np.abs(state.phases - state.phases[0]) < 0.01)


def test_phase_is_the_oscillator_lead():
    t = grid(2e-9)
    early = lock_state(t, np.sin(2 * math.pi * F_LOCK * t + 0.5), F_REF, HARMONIC, 0.5e-9, 2e-9)
    late = lock_state(t, np.sin(2 * math.pi * F_LOCK * t - 0.5), F_REF, HARMONIC, 0.5e-9, 2e-9)
    lead = (early.phases[0] - late.phases[0]) % (2 * math.pi)
    assert lead == pytest.approx(1.0, abs=0.01)
    assert (early.means[0] - late.means[0]) % (2 * math.pi) == pytest.approx(1.0, abs=0.01)


def test_jitter_and_a_pattern_with_ref_are_locked():
    # Single crossings spread by 0.4 cycle of noise and a pattern that repeats every REF period,
    # about a phase that holds: the old rule's 0.5 rad bound on single crossings called this
    # unlocked.
    t = grid(6e-9)
    state = lock_state(t, jittered(t, 0.0, PATTERN, 0.4), F_REF, HARMONIC, 0.0, 6e-9)
    assert state.spread > 2.0
    assert state.locked
    assert abs(state.drift) < 5e6
    assert state.wander < 0.25
    assert 0.6 < state.coherence < 0.9
    assert state.tone < 0.15


def test_level_for_a_single_ended_output():
    t = grid(3e-9)
    v = 0.9 + 0.2 * np.sin(2 * math.pi * F_LOCK * t)
    assert lock_state(t, v, F_REF, HARMONIC, 1e-9, 3e-9, level=0.9).locked
    with pytest.raises(MeasurementError, match="0 rising crossings"):
        lock_state(t, v, F_REF, HARMONIC, 1e-9, 3e-9)


@pytest.mark.parametrize("offset", [3.2e9, -3.2e9])
def test_a_small_second_tone_is_locked(offset):
    t = grid(5e-9, 0.5e-12)
    v = np.sin(2 * math.pi * F_LOCK * t) + 0.15 * np.sin(2 * math.pi * (F_LOCK + offset) * t + 1.0)
    state = lock_state(t, v, F_REF, HARMONIC, 1e-9, 5e-9)
    assert state.tone == pytest.approx(0.15, rel=0.1)
    assert state.tone_frequency == pytest.approx(F_LOCK + offset, abs=0.1e9)
    assert state.locked


@pytest.mark.parametrize("above, below", [(0.3, 0.1), (0.1, 0.3)])
def test_the_larger_of_two_tones_is_read(above, below):
    t = grid(5e-9, 0.5e-12)
    v = (np.sin(2 * math.pi * F_LOCK * t) + above * np.sin(2 * math.pi * (F_LOCK + 2e9) * t)
         + below * np.sin(2 * math.pi * (F_LOCK - 3e9) * t))
    state = lock_state(t, v, F_REF, HARMONIC, 1e-9, 5e-9)
    assert state.tone == pytest.approx(max(above, below), rel=0.1)
    expected = F_LOCK + 2e9 if above > below else F_LOCK - 3e9
    assert state.tone_frequency == pytest.approx(expected, abs=0.1e9)


def test_harmonics_of_ref_are_not_a_second_tone():
    t = grid(5e-9, 0.5e-12)
    v = np.sin(2 * math.pi * F_LOCK * t) + 0.5 * np.sin(2 * math.pi * 2 * F_REF * t)
    state = lock_state(t, v, F_REF, HARMONIC, 1e-9, 5e-9)
    assert state.tone < 0.05
    assert state.locked


# UNLOCKED
@pytest.mark.parametrize("offset, ratio", [(3.2e9, 0.35), (-3.2e9, 0.35), (3.2e9, 0.9), (-1.0e9, 0.35)])
def test_a_second_tone_is_not_locked(offset, ratio):
    # The oscillator's own mode beside the forced carrier: the mean phase holds, the output is
    # not one tone.
    t = grid(5e-9, 0.5e-12)
    v = np.sin(2 * math.pi * F_LOCK * t) + ratio * np.sin(2 * math.pi * (F_LOCK + offset) * t + 1.0)
    state = lock_state(t, v, F_REF, HARMONIC, 1e-9, 5e-9)
    assert abs(state.drift) < 10e6
    assert state.tone == pytest.approx(ratio, rel=0.1)
    assert state.tone_frequency == pytest.approx(F_LOCK + offset, abs=0.1e9)
    assert not state.locked


@pytest.mark.parametrize("offset", [20e6, -20e6])
def test_slow_beat_under_jitter_is_not_locked(offset):
    t = grid(6e-9)
    state = lock_state(t, jittered(t, offset, PATTERN, 0.4), F_REF, HARMONIC, 0.0, 6e-9)
    assert not state.locked
    assert state.drift == pytest.approx(offset, rel=0.3)


@pytest.mark.parametrize("offset", [50e6, -50e6])
def test_offset_sine_is_not_locked(offset):
    t = grid(5e-9)
    v = 0.3 * np.sin(2 * math.pi * (F_LOCK + offset) * t + 0.7)
    state = lock_state(t, v, F_REF, HARMONIC, 1e-9, 5e-9)
    assert not state.locked
    assert state.drift == pytest.approx(offset, rel=1e-3)
    assert state.wander == pytest.approx(2 * math.pi * abs(offset) * 3e-9, rel=0.01)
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
    # Over 1.3 beats the segment means jump by the slips, so the drift says little; the
    # wander sees them.
    assert not state.locked
    assert state.wander > 1.0


def test_a_turn_within_each_segment_is_not_locked():
    # A 500 MHz beat turns the phase once in each 2 ns segment, so the segment means agree and
    # the frequency is within 1%; only the coherence sees it.
    t = grid(5e-9)
    v = np.sin(2 * math.pi * (F_LOCK + 500e6) * t)
    state = lock_state(t, v, F_REF, HARMONIC, 1e-9, 5e-9, segments=2)
    assert state.coherence < 0.05
    assert abs(state.frequency / F_LOCK - 1) < 0.01
    assert not state.locked


def test_subharmonic_is_not_locked():
    t = grid(5e-9)
    v = np.sin(2 * math.pi * 0.5 * F_LOCK * t + 0.2)
    state = lock_state(t, v, F_REF, HARMONIC, 1e-9, 5e-9)
    assert state.wander < 0.01
    assert abs(state.drift) < 0.1e6
    assert not state.locked


# LIMITS
@pytest.mark.parametrize("offset, locked", [(7e6, True), (-7e6, True), (13e6, False), (-13e6, False)])
def test_drift_limit(offset, locked):
    t = grid(4e-9)
    v = np.sin(2 * math.pi * (F_LOCK + offset) * t)
    state = lock_state(t, v, F_REF, HARMONIC, 0.0, 4e-9)
    assert state.wander < 0.4
    assert state.drift == pytest.approx(offset, rel=0.01)
    assert state.locked is locked


@pytest.mark.parametrize("depth, locked", [(0.4, True), (0.6, False), (-0.4, True), (-0.6, False)])
def test_wander_limit(depth, locked):
    # The phase steps by depth over the middle two of four 1 ns segments and back, so the means
    # read 0, depth, depth, 0 with no slope.
    t = grid(4e-9)
    step = np.where((t >= 1e-9) & (t < 3e-9), depth, 0.0)
    v = np.sin(2 * math.pi * F_LOCK * t + step)
    state = lock_state(t, v, F_REF, HARMONIC, 0.0, 4e-9)
    assert state.wander == pytest.approx(abs(depth), abs=0.01)
    assert abs(state.drift) < 0.5e6
    assert state.locked is locked


def test_custom_limits():
    # 25 MHz over 5 ns: the means' centres span 3.75 ns, a wander of 0.59 rad.
    t = grid(5e-9)
    v = np.sin(2 * math.pi * (F_LOCK + 25e6) * t)
    assert lock_state(t, v, F_REF, HARMONIC, 0.0, 5e-9, max_drift=30e6, max_wander=1.0).locked
    assert not lock_state(t, v, F_REF, HARMONIC, 0.0, 5e-9, max_drift=30e6).locked
    assert not lock_state(t, v, F_REF, HARMONIC, 0.0, 5e-9, max_wander=1.0).locked


# ERRORS
def test_lock_state_errors():
    t = grid(1e-9)
    v = np.sin(2 * math.pi * F_LOCK * t)
    with pytest.raises(MeasurementError, match="segment 0 .* holds [12] rising crossings, at least 3"):
        lock_state(t, np.sin(math.pi * F_LOCK * t), F_REF, HARMONIC, 0.5e-9, 0.6e-9, segments=2)
    with pytest.raises(MeasurementError, match="2 rising crossings .* at least 3"):
        lock_state(t, np.sin(2 * math.pi * F_REF * t), F_REF, HARMONIC, 0.5e-9, 0.6e-9, segments=2)
    with pytest.raises(MeasurementError, match="shorter than one REF period"):
        lock_state(t, v, F_REF, HARMONIC, 0.5e-9, 0.52e-9)
    with pytest.raises(MeasurementError, match="outside the record"):
        lock_state(t, v, F_REF, HARMONIC, 0.5e-9, 2e-9)
    with pytest.raises(MeasurementError, match="f_ref"):
        lock_state(t, v, 0.0, HARMONIC, 0.5e-9, 1e-9)
    with pytest.raises(MeasurementError, match="NaN"):
        lock_state(t, np.where(t > 0.7e-9, math.nan, v), F_REF, HARMONIC, 0.5e-9, 1e-9)
    with pytest.raises(MeasurementError, match="segments"):
        lock_state(t, v, F_REF, HARMONIC, 0.5e-9, 1e-9, segments=1)
    with pytest.raises(MeasurementError, match="not strictly increasing"):
        lock_state(t[::-1], v, F_REF, HARMONIC, 0.5e-9, 1e-9)


def test_a_window_too_short_for_a_second_tone_fails():
    # 0.25 ns spreads the carrier by 3 / 0.25 ns = 12 GHz, past the 10 GHz that is searched.
    t = grid(1e-9)
    v = np.sin(2 * math.pi * F_LOCK * t)
    with pytest.raises(MeasurementError, match="no other tone can be read"):
        lock_state(t, v, F_REF, HARMONIC, 0.5e-9, 0.75e-9, segments=2)


def test_a_segment_without_crossings_fails():
    # The output stops in the last of four segments.
    t = grid(4e-9)
    v = np.where(t < 3e-9, np.sin(2 * math.pi * F_LOCK * t), -0.1)
    with pytest.raises(MeasurementError, match="segment 3 .* holds 0"):
        lock_state(t, v, F_REF, HARMONIC, 0.0, 4e-9)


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
