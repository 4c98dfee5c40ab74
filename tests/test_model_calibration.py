import json
import pathlib

import numpy as np
import pytest

import model
from model import lock

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    return json.loads((CASES / f"{name}.json").read_text())


def aligned():
    """The two-mode case with REF at the centre of the lower band, where the ramp mode captures,
    and the sampling phase set so that the detector holds the output's peak there."""
    parameters = case("model_two_modes")
    band = lock.intervals(parameters, 0, 0)[0]
    f_out = (band[0] + band[1]) / 2
    output = lock.solve(parameters, f_out, 0, 0).output[0]
    phase = -float(np.degrees(np.angle(output)))
    parameters["detector"]["phase_deg"] = [phase, phase]
    return parameters, band, f_out


# CHOSEN CODE
@pytest.mark.parametrize("accepted, expected", [
    ({3: 1, 4: 1, 5: 1, 6: 1}, (4, True)),
    ({1: 1, 2: 1, 9: 1, 10: 1, 11: 1}, (10, True)),
    ({9: 1, 10: 1, 11: 1, 1: 1, 2: 1, 3: 1}, (2, True)),
    ({0: 1, 1: 1, 14: 1, 15: 1, 7: 1}, (0, True)),
    ({}, (8, False)),
])
def test_centre_of_the_lowest_longest_run(accepted, expected):
    assert model.centre(accepted) == expected


# SWEEP
def test_injection_waits_for_the_amplitude():
    parameters = case("model_single_tank")
    oscillator = model.Oscillator(parameters, 60e9)
    seen = [oscillator.step(False, 0)[0] for _ in range(3)]
    # AMP_OK rises at the first edge after 6 ns: edges at 4, 8 and 12 ns
    assert seen == [False, True, True]


def test_sweep_accepts_the_codes_that_lock():
    parameters, _, f_out = aligned()
    decisions, (code, found) = model.calibrate(parameters, f_out, start=0)
    assert [c for c, _ in decisions] == list(range(16))
    # The case's secondary does not change with the fine code, so every code locks.
    assert all(accepted for _, accepted in decisions)
    assert (code, found) == (7, True)


def test_sweep_rejects_a_reference_outside_the_band():
    parameters, band, _ = aligned()
    decisions, (code, found) = model.calibrate(parameters, band[1] + 2e9, start=5)
    assert not any(accepted for _, accepted in decisions)
    assert (code, found) == (8, False)
    assert decisions[0][0] == 5 and decisions[-1][0] == 4


def test_short_run_decisions():
    parameters, _, f_out = aligned()
    decisions = model.expected_decisions(parameters, f_out, start=14, cycles=16)
    assert decisions == [(14, True), (15, True), (0, True)]


def test_held_outputs_follow_the_decisions():
    parameters, band, _ = aligned()
    outputs = []
    decisions, _ = model.calibrate(parameters, band[1] + 2e9, start=5, outputs=outputs)
    assert len(outputs) == len(decisions) == 16
    threshold = parameters["detector"]["threshold"]
    assert all(held < threshold for held in outputs)
    outputs = []
    decisions = model.calibrate(parameters, (band[0] + band[1]) / 2, start=0, cycles=None,
                                outputs=outputs)[0]
    assert [held > threshold for held in outputs] == [accepted for _, accepted in decisions]
    assert min(outputs) > threshold


def test_held_output_flips_with_the_sampling_phase():
    parameters, band, f_out = aligned()
    first = lock.detector_output(parameters, f_out, 0, 0, band)
    assert first > parameters["detector"]["threshold"]
    parameters["detector"]["phase_deg"] = [p + 180 for p in parameters["detector"]["phase_deg"]]
    assert lock.detector_output(parameters, f_out, 0, 0, band) == pytest.approx(-first)
