import numpy as np
import pytest

from measure import MeasurementError, latch_split, read_level

import timebase

HIGH = 1.2
EDGE = 2e-9


def nodes(t, delay, low_first=True):
    """Latch nodes precharged high, one of them falling linearly from EDGE + delay over 100 ps."""
    falling = HIGH * (1 - np.clip((t - EDGE - delay) / 100e-12, 0.0, 1.0))
    held = np.full(t.size, HIGH)
    return (falling, held) if low_first else (held, falling)


@pytest.fixture
def t():
    return timebase.grid(6e-9, 5e-12, 11)


def test_split_time_is_the_crossing(t):
    a, b = nodes(t, 400e-12)
    # |a - b| reaches 0.8 HIGH 80 ps into the 100 ps fall
    assert latch_split(t, a, b, EDGE, EDGE + 2e-9, 0.8 * HIGH) == pytest.approx(480e-12, abs=2e-12)


def test_split_is_the_same_for_either_node_falling(t):
    slow = latch_split(t, *nodes(t, 900e-12, low_first=False), EDGE, EDGE + 2e-9, 0.8 * HIGH)
    fast = latch_split(t, *nodes(t, 300e-12), EDGE, EDGE + 2e-9, 0.8 * HIGH)
    assert slow == pytest.approx(980e-12, abs=2e-12)
    assert fast == pytest.approx(380e-12, abs=2e-12)


def test_split_after_stop_is_none(t):
    a, b = nodes(t, 1.6e-9)
    assert latch_split(t, a, b, EDGE, EDGE + 1.5e-9, 0.8 * HIGH) is None


def test_earlier_split_before_start_is_ignored(t):
    a, b = nodes(t, 1.0e-9)
    a = a - HIGH * ((t > 0.5e-9) & (t < 1.0e-9))
    assert latch_split(t, a, b, EDGE, EDGE + 2e-9, 0.8 * HIGH) == pytest.approx(1.08e-9, abs=2e-12)


def test_split_present_at_start_counts_from_start(t):
    a, b = nodes(t, -0.5e-9)
    assert latch_split(t, a, b, EDGE, EDGE + 1e-9, 0.8 * HIGH) == 0.0


def test_garbled_inputs_fail(t):
    a, b = nodes(t, 400e-12)
    with pytest.raises(MeasurementError):
        latch_split(t, a[:-1], b, EDGE, EDGE + 1e-9, 0.8 * HIGH)
    bad = a.copy()
    bad[100] = np.nan
    with pytest.raises(MeasurementError):
        latch_split(t, bad, b, EDGE, EDGE + 1e-9, 0.8 * HIGH)
    with pytest.raises(MeasurementError):
        latch_split(t, a, b, EDGE, EDGE + 10e-9, 0.8 * HIGH)
    with pytest.raises(MeasurementError):
        latch_split(t, a, b, EDGE, EDGE + 1e-9, 0.0)
    with pytest.raises(MeasurementError):
        latch_split(t, a, b, EDGE + 1e-9, EDGE, 0.8 * HIGH)


def test_read_level(t):
    a, _ = nodes(t, 400e-12)
    assert read_level(t, a, EDGE, HIGH) == 1
    assert read_level(t, a, EDGE + 1e-9, HIGH) == 0
    with pytest.raises(MeasurementError):
        read_level(t, a, EDGE + 450e-12, HIGH)
    with pytest.raises(MeasurementError):
        read_level(t, a, 7e-9, HIGH)
    with pytest.raises(MeasurementError):
        read_level(t, a[:-2], EDGE, HIGH)
