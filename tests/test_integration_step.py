import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import harness  # noqa: E402
import measure  # noqa: E402
from timebase import grid  # noqa: E402

F_TANK = 60e9
Q_TANK = 12.0


def ringing(q, f, stop=0.5e-9, step=0.4e-12, seed=3):
    t = grid(stop, step, seed)
    rate = math.pi * f / q
    return t, np.exp(-rate * t) * np.sin(2 * math.pi * f * t)


# RING-DOWN Q
def test_ring_q_reads_a_known_q():
    t, v = ringing(12.0, 60e9)
    assert measure.ring_q(t, v, 0.02e-9, 0.45e-9) == pytest.approx(12.0, rel=0.01)


def test_ring_q_tells_half_and_double():
    t, v = ringing(6.0, 60e9)
    assert measure.ring_q(t, v, 0.02e-9, 0.3e-9) == pytest.approx(6.0, rel=0.01)
    t, v = ringing(24.0, 60e9, stop=1e-9)
    assert measure.ring_q(t, v, 0.02e-9, 0.9e-9) == pytest.approx(24.0, rel=0.01)


def test_ring_q_refuses_a_growing_ring():
    t, v = ringing(12.0, 60e9)
    with pytest.raises(measure.MeasurementError):
        measure.ring_q(t, v[::-1], 0.02e-9, 0.45e-9)


def test_ring_q_refuses_an_empty_window():
    t, v = ringing(12.0, 60e9)
    with pytest.raises(measure.MeasurementError):
        measure.ring_q(t, v, 0.6e-9, 0.7e-9)


# THE BENCHES' INTEGRATION
def test_bench_integration_keeps_a_q12_tank(tmp_path):
    """A lone parallel tank of Q 12 at 60 GHz, kicked by a 1 ps current pulse, under the benches'
    options and step: Q within 2% and frequency within 0.5%."""
    inductance = 100e-12
    capacitance = 1 / ((2 * math.pi * F_TANK) ** 2 * inductance)
    resistance = Q_TANK * 2 * math.pi * F_TANK * inductance
    stop = 0.6e-9
    deck = (f"* lone tank\nL1 a 0 {inductance!r}\nC1 a 0 {capacitance!r}\nR1 a 0 {resistance!r}\n"
            "I1 0 a pulse(0 1m 10p 0.2p 0.2p 1p 1)\n" + harness.options()
            + ".control\nset num_threads=1\n"
            + harness.transient("ring", ["v(a)"], stop, harness.TRIAL_STEP) + "quit\n.endc\n.end\n")
    (tmp_path / "ring.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "ring.sp"], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    w = measure.read_wrdata(tmp_path / "ring.txt", required=["v(a)"])
    f = measure.frequency(w["time"], w["v(a)"], 0.05e-9, stop)
    q = measure.ring_q(w["time"], w["v(a)"], 0.05e-9, stop)
    assert f == pytest.approx(F_TANK, rel=0.005)
    assert q == pytest.approx(Q_TANK, rel=0.02)
