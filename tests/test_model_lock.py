import copy
import json
import math
import pathlib

import numpy as np
import pytest

import model
from model import ParameterError, check, lock

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    return json.loads((CASES / f"{name}.json").read_text())


def loaded_q(parameters):
    """Q of the single tank: the primary conductance and the coil's series R at 60 GHz."""
    coils, primary = parameters["coils"], parameters["primary"]
    omega = 2 * math.pi * 60e9
    coil_q = coils["q"] * omega / (2 * math.pi * coils["q_frequency"])
    return 1 / (primary["conductance"][0] / (omega * primary["capacitance"][0]) + 1 / coil_q)


def width(parameters):
    (lower, upper), = lock.intervals(parameters, 0, 0)
    return upper - lower


# SINGLE TANK
def test_single_tank_matches_adler():
    parameters = case("model_single_tank")
    ratio = parameters["injection"]["current"][0] / parameters["oscillator"]["current"][0]
    expected = 60e9 / loaded_q(parameters) * ratio
    assert width(parameters) == pytest.approx(expected, rel=0.02)


def test_single_tank_band_is_centred_on_resonance():
    (lower, upper), = lock.intervals(case("model_single_tank"), 0, 0)
    assert (lower + upper) / 2 == pytest.approx(60e9, abs=5e6)


def test_halving_injection_halves_the_lock_range():
    for name in ("model_single_tank", "model_two_modes"):
        parameters = case(name)
        full = lock.intervals(parameters, 0, 0)
        parameters["injection"]["current"] = [i / 2 for i in parameters["injection"]["current"]]
        half = lock.intervals(parameters, 0, 0)
        for (a, b), (c, d) in zip(full, half):
            assert (d - c) / (b - a) == pytest.approx(0.5, rel=0.05)


def test_coupling_widens_the_band():
    parameters = case("model_two_modes")
    bands = lock.intervals(parameters, 0, 0)
    assert len(bands) == 2


# SLIP
@pytest.mark.parametrize("detuning, expected", [(2.0, 2 - math.sqrt(3)), (1.25, 0.5), (1.0, 1.0)])
def test_slip_mean_closed_form(detuning, expected):
    assert lock.slip_mean(detuning) == pytest.approx(expected, rel=1e-9)
    assert lock.slip_mean(-detuning) == pytest.approx(-expected, rel=1e-9)


def test_slip_mean_needs_a_beat():
    with pytest.raises(ValueError):
        lock.slip_mean(0.5)


def test_output_beyond_an_edge_falls_towards_the_offset():
    parameters = case("model_two_modes")
    band = lock.intervals(parameters, 0, 0)[0]
    half = (band[1] - band[0]) / 2
    at_edge = lock.detector_output(parameters, band[1] - lock.RESOLUTION, 0, 0, band)
    beyond = lock.detector_output(parameters, band[1] + half, 0, 0, band)
    # a = 2 a half lock range from the centre, so the mean of sin is 2 - sqrt(3)
    assert beyond == pytest.approx(at_edge * (2 - math.sqrt(3)), rel=0.05)
    assert np.sign(beyond) == np.sign(at_edge) != 0


# TWO MODES
def test_capture_from_either_mode():
    parameters = case("model_two_modes")
    low, high = lock.modes(parameters, 0, 0)
    bands = lock.intervals(parameters, 0, 0)
    from_low = lock.containing(bands, low.frequency)
    from_high = lock.containing(bands, high.frequency)
    assert from_low[0] <= low.frequency <= from_low[1] < high.frequency
    assert low.frequency < from_high[0] <= high.frequency <= from_high[1]

    # The ramp starts the mode with more gain over its loss, here the lower one.
    assert lock.ramp_mode(parameters, 0, 0) == low
    inside_high = (from_high[0] + from_high[1]) / 2
    oscillator = model.Oscillator(parameters, inside_high)
    oscillator.step(True, 0)
    assert not oscillator.locked

    # Released near the upper mode, the oscillator captures there.
    oscillator = model.Oscillator(parameters, inside_high)
    oscillator.mode = high.frequency
    oscillator.step(True, 0)
    assert oscillator.locked
    assert model.lock_band(parameters, 0, "ramp") == from_low


# PARAMETERS
def test_missing_parameter_fails():
    parameters = case("model_single_tank")
    del parameters["injection"]["current"]
    with pytest.raises(model.ParameterError, match="injection.current"):
        model.load(parameters)
    with pytest.raises(model.ParameterError):
        model.Oscillator(parameters, 60e9)


@pytest.mark.parametrize("section, key, value", [
    ("coils", "k", "0.12"),
    ("coils", "l1", -1e-10),
    ("secondary", "capacitance", [47e-15] * 15),
    ("oscillator", "current", [2e-3, float("nan")]),
    ("primary", "coarse", 8),
    ("injection", "frequency", [70e9, 50e9]),
])
def test_garbled_parameter_fails(section, key, value):
    parameters = case("model_single_tank")
    parameters[section][key] = value
    with pytest.raises(model.ParameterError):
        model.load(parameters)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text("{\"coils\": ")
    with pytest.raises(model.ParameterError):
        model.load(path)
    with pytest.raises(model.ParameterError):
        model.load(tmp_path / "missing.json")


def test_case_files_load_unchanged():
    parameters = case("model_two_modes")
    assert model.load(copy.deepcopy(parameters)) == parameters


# BAND-ONLY PARAMETER SETS
def test_band_without_the_detector():
    full = case("model_two_modes")
    bare = copy.deepcopy(full)
    del bare["detector"]
    with pytest.raises(ParameterError, match="detector"):
        check(bare)
    assert check(bare, without=("detector",)) is bare
    assert model.lock_band(bare, 0, without=("detector",)) == model.lock_band(full, 0)
    with pytest.raises(ParameterError, match="only the detector"):
        check(full, without=("coils",))
    del bare["coils"]["k"]
    with pytest.raises(ParameterError, match="coils.k"):
        check(bare, without=("detector",))
