import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import harness  # noqa: E402
import whole  # noqa: E402

VRL = 0.039


def test_score_of_a_known_run():
    # 56 mV is 17 mV over VRL (1.0), 0.275 GHz is half an edge error (0.5)
    held = [0.056, 0.056]
    assert whole.run_score(held, [2e9, 0.275e9], VRL) == pytest.approx(0.5)
    # 30.5 mV is 8.5 mV under VRL (0.5 either way), 1.1 GHz is two edge errors
    assert whole.run_score([0.0305], [1.1e9], VRL) == pytest.approx(0.5)
    assert whole.run_score([0.0475], [math.inf], VRL) == pytest.approx(0.5)


def test_score_takes_the_worst_code_in_either_order():
    held, clearance = [0.073, 0.0475], [1e9, 1e9]
    assert whole.run_score(held, clearance, VRL) == pytest.approx(0.5)
    assert whole.run_score(held[::-1], clearance, VRL) == pytest.approx(0.5)
    held, clearance = [0.1, 0.1], [0.11e9, 1e9]
    assert whole.run_score(held, clearance, VRL) == pytest.approx(0.2)
    assert whole.run_score(held, clearance[::-1], VRL) == pytest.approx(0.2)


def test_score_rejects_garbled_runs():
    with pytest.raises(harness.BenchError):
        whole.run_score([0.05], [1e9, 1e9], VRL)
    with pytest.raises(harness.BenchError):
        whole.run_score([], [], VRL)
    with pytest.raises(harness.BenchError):
        whole.run_score([float("nan")], [1e9], VRL)
    with pytest.raises(harness.BenchError):
        whole.run_score([0.05], [-1e9], VRL)
    with pytest.raises(harness.BenchError):
        whole.run_score([None], [1e9], VRL)
