import json
import math
import pathlib

import numpy as np
import pytest

from model import ParameterError, admittance, check
from model.extract import admittance_fit, coil_parameters, phasor, running_conductance, spice_params

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"


# COIL MODEL
def test_coil_model_of_the_ip():
    coils = coil_parameters((ROOT / "ip/coils.spice").read_text())
    assert coils["l1"] == pytest.approx(100.8e-12)
    assert coils["l2"] == pytest.approx(151.2e-12)
    assert coils["k"] == pytest.approx(0.12)
    assert coils["q"] == 12
    assert coils["q_frequency"] == pytest.approx(60e9)
    assert coils["feed"] == pytest.approx(4.1e-12)


def test_expressions_and_suffixes():
    values = spice_params(".param a=2p b=3meg\n.param c='a*b*1k' d={-c/2}\n")
    assert values["c"] == pytest.approx(6e-3)
    assert values["d"] == pytest.approx(-3e-3)


def test_missing_coil_parameter_fails():
    text = (ROOT / "ip/coils.spice").read_text().replace("kpp=0.4 ", "")
    with pytest.raises(ParameterError, match="kpp"):
        coil_parameters(text)


def test_missing_feed_fails():
    text = (ROOT / "ip/coils.spice").read_text().replace(".param lfeed=2.05p", "")
    with pytest.raises(ParameterError, match="lfeed"):
        coil_parameters(text)


@pytest.mark.parametrize("line", [".param lp=36q\n", ".param lp=\n", ".param lp=3*x\n",
                                  ".param lp=__import__('os')\n"])
def test_garbled_param_line_fails(line):
    with pytest.raises(ParameterError):
        spice_params(line)


# PHASOR
def carrier(frequency):
    return lambda t: 2 * np.pi * frequency * np.asarray(t)


def test_phasor_of_a_known_tone():
    t = np.sort(np.random.default_rng(1).uniform(0, 1e-9, 20000))
    v = 0.3 * np.cos(2 * np.pi * 60e9 * t + math.radians(40)) + 0.05
    found = phasor(t, v, carrier(60e9), 0.2e-9, 0.9e-9)
    assert abs(found) == pytest.approx(0.3, rel=1e-3)
    assert math.degrees(np.angle(found)) == pytest.approx(40, abs=0.2)
    flipped = phasor(t, -v, carrier(60e9), 0.2e-9, 0.9e-9)
    assert math.degrees(np.angle(flipped)) == pytest.approx(-140, abs=0.2)


def test_phasor_window_outside_the_run_fails():
    t = np.linspace(0, 1e-9, 1000)
    with pytest.raises(ParameterError):
        phasor(t, np.sin(2 * np.pi * 60e9 * t), carrier(60e9), 0.5e-9, 1.5e-9)
    with pytest.raises(ParameterError):
        phasor(t, np.sin(2 * np.pi * 60e9 * t), carrier(60e9), 0.5e-9, 0.51e-9)


# ADMITTANCE FIT
def test_admittance_fit_reads_g_and_c():
    frequency = np.linspace(50e9, 70e9, 41)
    admittance = 4e-3 + 1j * 2 * np.pi * frequency * 60e-15
    conductance, capacitance = admittance_fit(frequency, admittance, (54e9, 66e9))
    assert conductance == pytest.approx(4e-3)
    assert capacitance == pytest.approx(60e-15)


def test_admittance_fit_needs_points_in_the_band():
    frequency = np.linspace(50e9, 70e9, 41)
    with pytest.raises(ParameterError):
        admittance_fit(frequency, np.ones(41), (80e9, 90e9))


# RUNNING CONDUCTANCE
def running_case():
    parameters = json.loads((CASES / "model_two_modes.json").read_text())
    parameters["primary"]["conductance"] = [1.0e-3 + 0.1e-3 * code for code in range(8)]
    parameters["primary"]["coarse"] = 3
    parameters["secondary"]["conductance"] = [2.0e-3 + 0.1e-3 * code for code in range(16)]
    return parameters


def test_running_conductance_known_answer():
    parameters = running_case()
    # Iosc is 2.7 mA at 0.45 V, halfway between the 0.3 and 0.6 V entries
    amplitude = 0.45
    pair = 1.3e-3 - 2.7e-3 / 0.45
    found = running_conductance(parameters, 5, amplitude, complex(pair + 0.5e-3, 3e-3),
                                complex(2.5e-3 + 0.2e-3, -4e-3))
    assert found == pytest.approx((0.5e-3, 0.2e-3), abs=1e-9)

    # less loss running than the model's own is a negative correction
    found = running_conductance(parameters, 5, amplitude, complex(pair - 0.3e-3, 0),
                                complex(2.5e-3 - 0.1e-3, 0))
    assert found == pytest.approx((-0.3e-3, -0.1e-3), abs=1e-9)


def test_running_conductance_adds_to_each_winding():
    parameters = running_case()
    base, base_transfer = admittance(parameters, 60e9, 3, 5, 0.4, inj_en=False)
    parameters["primary"]["running_conductance"] = 0.5e-3
    primary, transfer = admittance(parameters, 60e9, 3, 5, 0.4, inj_en=False)
    assert primary - base == pytest.approx(0.5e-3, abs=1e-12)
    assert transfer == pytest.approx(base_transfer, rel=1e-12)
    parameters["primary"]["running_conductance"] = 0.0
    parameters["secondary"]["running_conductance"] = 0.5e-3
    _, transfer = admittance(parameters, 60e9, 3, 5, 0.4, inj_en=False)
    assert abs(transfer) < abs(base_transfer)


def test_running_amplitude_outside_the_driven_runs_fails():
    parameters = running_case()
    top = parameters["oscillator"]["amplitude"][-1]
    with pytest.raises(ParameterError, match="outside"):
        running_conductance(parameters, 5, 1.5 * top, 1e-3, 1e-3)


def test_missing_running_conductance_fails():
    for section in ("primary", "secondary"):
        parameters = running_case()
        del parameters[section]["running_conductance"]
        with pytest.raises(ParameterError, match=f"{section}.running_conductance"):
            check(parameters)
        parameters[section]["running_conductance"] = "0.5m"
        with pytest.raises(ParameterError):
            check(parameters)
