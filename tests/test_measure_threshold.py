import pytest

from measure import MeasurementError, midway


def test_level_is_midway_between_the_worst_outputs():
    found = midway([120.0, 80.0], [-5.0, 10.0], [100.0, 60.0, 140.0], [0.0, -10.0, 4.0])
    assert found.worst_high == 60.0
    assert found.worst_low == 10.0
    assert found.level == pytest.approx(35.0)
    # samples 100 +- 40 and -2 +- 7.2111
    assert found.high_sigma == pytest.approx((100 - 35) / 40)
    assert found.low_sigma == pytest.approx((35 + 2) / 7.211102550927978)


def test_worst_is_found_in_either_order_and_either_set():
    forward = midway([90.0, 50.0], [20.0, 5.0], [70.0, 80.0], [0.0, 2.0])
    backward = midway([50.0, 90.0], [5.0, 20.0], [80.0, 70.0], [2.0, 0.0])
    assert forward == backward
    assert forward.level == pytest.approx(35.0)
    from_samples = midway([90.0], [5.0], [40.0, 80.0], [0.0, 30.0])
    assert (from_samples.worst_high, from_samples.worst_low) == (40.0, 30.0)


def test_overlapping_sides_fail():
    with pytest.raises(MeasurementError):
        midway([30.0], [5.0], [40.0, 80.0], [0.0, 35.0])


def test_missing_or_garbled_values_fail():
    with pytest.raises(MeasurementError):
        midway([], [5.0], [40.0, 80.0], [0.0, 1.0])
    with pytest.raises(MeasurementError):
        midway([90.0], [5.0], [40.0], [0.0, 1.0])
    with pytest.raises(MeasurementError):
        midway([90.0], [float("nan")], [40.0, 80.0], [0.0, 1.0])
    with pytest.raises(MeasurementError):
        midway([90.0], ["x"], [40.0, 80.0], [0.0, 1.0])
    with pytest.raises(MeasurementError):
        midway([90.0], [5.0], [40.0, 40.0], [0.0, 1.0])
