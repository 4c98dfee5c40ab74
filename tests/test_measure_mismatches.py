import pytest

from measure import Decision, MeasurementError, decision_mismatches


def run(*pairs):
    return [Decision(34e-9 + 12e-9 * index, code, value) for index, (code, value) in enumerate(pairs)]


def test_count_of_differing_codes():
    made = run((0, 0), (1, 1), (2, 1))
    assert decision_mismatches(made, {0: 0, 1: 1, 2: 1}) == 0
    assert decision_mismatches(made, {0: 0, 1: 0, 2: 0}) == 2
    assert decision_mismatches(made, {0: 1, 1: 0, 2: 0}) == 3


def test_compared_by_code_not_by_order():
    made = run((14, 1), (15, 0), (0, 0))
    assert decision_mismatches(made, {0: 0, 14: 1, 15: 0}) == 0
    assert decision_mismatches(made, {0: 1, 14: 0, 15: 0}) == 2


def test_booleans_from_the_model():
    assert decision_mismatches(run((3, 1), (4, 0)), {3: True, 4: True}) == 1


def test_missing_code_fails():
    with pytest.raises(MeasurementError):
        decision_mismatches(run((5, 1)), {4: 1})


def test_garbled_values_fail():
    with pytest.raises(MeasurementError):
        decision_mismatches(run((5, 2)), {5: 1})
    with pytest.raises(MeasurementError):
        decision_mismatches(run((5, 1)), {5: 0.5})
    with pytest.raises(MeasurementError):
        decision_mismatches([], {5: 1})
