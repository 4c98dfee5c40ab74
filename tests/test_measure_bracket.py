import pytest

from measure import MeasurementError, bracket_edge


def band(lower, upper, calls):
    def trial(frequency):
        calls.append(frequency)
        return lower <= frequency <= upper
    return trial


def test_window_that_holds_the_edge_stays():
    calls = []
    edge = bracket_edge(band(55.2, 62.5, calls), 56.0, 55.0, 2)
    assert (edge.locked, edge.unlocked) == (56.0, 55.0)
    assert calls == [56.0, 55.0]


def test_moves_outward_for_a_wider_band():
    calls = []
    edge = bracket_edge(band(55.2, 62.5, calls), 61.0, 61.75, 3)
    assert (edge.locked, edge.unlocked) == (62.5, 63.25)
    assert calls == [61.0, 61.75, 62.5, 63.25]


def test_moves_inward_for_a_narrower_band_below():
    edge = bracket_edge(band(57.1, 63.7, []), 56.5, 55.5, 3)
    assert edge.locked >= 57.1 > edge.unlocked
    assert edge.locked - edge.unlocked == pytest.approx(1.0)


def test_upper_and_lower_edges_do_not_swap():
    upper = bracket_edge(band(55.0, 62.0, []), 61.5, 62.5, 1)
    lower = bracket_edge(band(55.0, 62.0, []), 55.5, 54.5, 1)
    assert upper.locked < upper.unlocked
    assert lower.locked > lower.unlocked


def test_each_frequency_runs_once():
    calls = []
    bracket_edge(band(55.0, 64.0, calls), 61.0, 62.0, 3)
    assert len(calls) == len(set(calls))


def test_edge_out_of_reach_fails():
    with pytest.raises(MeasurementError):
        bracket_edge(band(50.0, 70.0, []), 61.0, 62.0, 2)


def test_garbled_input_fails():
    with pytest.raises(MeasurementError):
        bracket_edge(band(55.0, 62.0, []), 60.0, 60.0, 2)
    with pytest.raises(MeasurementError):
        bracket_edge(lambda f: 1, 61.0, 62.0, 2)
    with pytest.raises(MeasurementError):
        bracket_edge(band(55.0, 62.0, []), float("nan"), 62.0, 2)


def test_a_doubling_window_reaches_a_far_edge_in_few_trials():
    calls = []
    edge = bracket_edge(band(55.0, 62.0, calls), 59.1, 58.7, 4, growth=2)
    assert (edge.locked, edge.unlocked) == pytest.approx((56.3, 53.1))
    assert calls == pytest.approx([59.1, 58.7, 57.9, 56.3, 53.1])
    # the same window without growth runs out of moves
    with pytest.raises(MeasurementError):
        bracket_edge(band(55.0, 62.0, []), 59.1, 58.7, 4)


def test_a_doubling_window_also_moves_inward():
    edge = bracket_edge(band(57.1, 63.7, []), 56.5, 55.5, 2, growth=2)
    assert (edge.locked, edge.unlocked) == pytest.approx((58.5, 56.5))


def test_a_shrinking_window_fails():
    with pytest.raises(MeasurementError):
        bracket_edge(band(55.0, 62.0, []), 59.1, 58.7, 4, growth=0.5)
    with pytest.raises(MeasurementError):
        bracket_edge(band(55.0, 62.0, []), 59.1, 58.7, 4, growth=float("nan"))
