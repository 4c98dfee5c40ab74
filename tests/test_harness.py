import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import harness  # noqa: E402


# CLOCK ALIGNMENT
def falling_edges(delay, stop, period=harness.CAL_PERIOD):
    """Falling CAL_CLK edges of harness.clock's pulse up to stop."""
    edges, t = [], delay + period / 2
    while t <= stop:
        edges.append(t)
        t += period
    return edges


@pytest.mark.parametrize("instant", [18e-9, 20e-9, 21e-9, 2e-9])
def test_a_falling_edge_lands_on_the_instant(instant):
    delay = harness.falling_edge_delay(instant)
    assert 0 <= delay < harness.CAL_PERIOD
    assert min(abs(edge - instant) for edge in falling_edges(delay, instant + 1e-9)) < 1e-15


def test_the_default_clock_falls_at_multiples_of_the_period():
    assert harness.falling_edge_delay(20e-9) == pytest.approx(harness.CLOCK_DELAY)
    assert harness.falling_edge_delay(18e-9) == pytest.approx(0.0, abs=1e-18)
