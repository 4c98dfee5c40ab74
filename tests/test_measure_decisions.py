import numpy as np
import pytest

from measure import MeasurementError, decisions

import timebase

HIGH = 1.2
RAMP = 30e-12
EDGES = [1e-9, 5e-9, 9e-9, 13e-9, 17e-9, 21e-9]


def grid(stop, step=5e-12, seed=5):
    return timebase.grid(stop, step, seed)


def logic(t, initial, changes):
    """Digital waveform starting at initial (0 or 1) with (time, level) changes ramped over RAMP."""
    values = np.full(t.size, HIGH * initial)
    previous = initial
    for time, level in changes:
        values += HIGH * (level - previous) * np.clip((t - time) / RAMP, 0.0, 1.0)
        previous = level
    return values


def code_bits(t, initial, changes):
    """Four bit waveforms, MSB first, for a start code and (time, code) changes."""
    return [
        logic(t, initial >> bit & 1, [(time, code >> bit & 1) for time, code in changes])
        for bit in (3, 2, 1, 0)
    ]


@pytest.fixture
def bench():
    t = grid(24e-9)
    clock = logic(t, 0, [(time + offset, level) for time in EDGES for offset, level in ((0.0, 1), (2e-9, 0))])
    bits = code_bits(t, 8, [(1.1e-9, 12), (5.1e-9, 10), (13.1e-9, 11), (17.1e-9, 1)])
    decision = logic(t, 1, [(3e-9, 0), (7e-9, 1), (15e-9, 0)])
    return t, clock, bits, decision


def test_decisions_at_code_changes(bench):
    t, clock, bits, decision = bench
    found = decisions(t, clock, bits, decision, HIGH, 300e-12)
    assert [(record.code, record.decision) for record in found] == [(8, 1), (12, 0), (10, 1), (11, 0)]
    expected = np.array([1e-9, 5e-9, 13e-9, 17e-9]) + RAMP / 2
    np.testing.assert_allclose([record.time for record in found], expected, atol=1e-12)


def test_decisions_in_a_window(bench):
    t, clock, bits, decision = bench
    found = decisions(t, clock, bits, decision, HIGH, 300e-12, t_from=4e-9, t_to=14e-9)
    assert [(record.code, record.decision) for record in found] == [(12, 0), (10, 1)]


def test_edge_without_room_to_settle_is_skipped(bench):
    t, clock, bits, decision = bench
    short = t <= 17.2e-9
    cut = [bit[short] for bit in bits]
    found = decisions(t[short], clock[short], cut, decision[short], HIGH, 300e-12)
    assert [record.code for record in found] == [8, 12, 10]


def test_change_too_late_for_settle_is_missed(bench):
    t, clock, bits, decision = bench
    found = decisions(t, clock, bits, decision, HIGH, 50e-12)
    assert found == []


def test_undecided_bit(bench):
    t, clock, bits, decision = bench
    bits[2] = np.full(t.size, 0.5)
    with pytest.raises(MeasurementError, match="bit 2 \\(MSB first\\) is undecided"):
        decisions(t, clock, bits, decision, HIGH, 300e-12)


def test_undecided_decision(bench):
    t, clock, bits, decision = bench
    with pytest.raises(MeasurementError, match="decision is undecided"):
        decisions(t, clock, bits, np.full(t.size, 0.3 * HIGH), HIGH, 300e-12)


def test_decision_input_errors(bench):
    t, clock, bits, decision = bench
    with pytest.raises(MeasurementError, match="no code bits"):
        decisions(t, clock, [], decision, HIGH, 300e-12)
    with pytest.raises(MeasurementError, match="bit 3 .* shape"):
        decisions(t, clock, bits[:3] + [bits[3][:-1]], decision, HIGH, 300e-12)
    with pytest.raises(MeasurementError, match="settle"):
        decisions(t, clock, bits, decision, HIGH, 0.0)
    with pytest.raises(MeasurementError, match="logic_high"):
        decisions(t, clock, bits, decision, -HIGH, 300e-12)
