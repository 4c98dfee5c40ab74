import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import harness  # noqa: E402
import tank  # noqa: E402


# REF AT THE PIN
@pytest.mark.parametrize("turn_deg", [0.0, -24.5, 60.0])
def test_pin_phase_reads_the_turn_of_a_sine_against_the_emf(turn_deg):
    f_ref = tank.CENTRE / harness.HARMONIC
    t = np.linspace(0, 2e-9, 20001)
    carrier = tank.carrier(f_ref)
    # The pin's own second harmonic must not enter the reading.
    pin = (0.17 * np.sin(carrier(t) + np.radians(turn_deg))
           + 0.004 * np.sin(2 * carrier(t) + 1.0))
    measured = tank.pin_phase(t, pin, carrier, 0.5e-9, 2e-9)
    assert np.degrees(measured) == pytest.approx(turn_deg, abs=0.05)

