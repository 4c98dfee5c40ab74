import numpy as np


def oscillator_current(parameters, amplitude):
    """Iosc, the fundamental current that the pair delivers in phase with the primary voltage
    at a differential primary amplitude, interpolated in the measured table."""
    table = parameters["oscillator"]
    # Under the lowest measured amplitude the pair is linear, so Iosc falls to zero with A.
    amplitudes = np.concatenate(([0.0], table["amplitude"]))
    return np.interp(amplitude, amplitudes, np.concatenate(([0.0], table["current"])))


def pair_capacitance(parameters, amplitude):
    """The pair's large-signal capacitance over its small-signal value with the pair off."""
    table = parameters["oscillator"]
    return np.interp(amplitude, table["amplitude"], table["capacitance"])


def injection_current(parameters, frequency):
    """I3 as a complex current into the tank at the output frequency, with its phase against
    REF at the IP's pin (0 is cos of three times that phase)."""
    table = parameters["injection"]
    magnitude = np.interp(frequency, table["frequency"], table["current"])
    phase = np.interp(frequency, table["frequency"], np.unwrap(np.radians(table["phase_deg"])))
    return magnitude * np.exp(1j * phase)


def coil_impedances(parameters, frequency):
    """Z11, Z22 and Z12 of the two windings; the series R sets the coil Q at q_frequency, and the
    secondary's feed adds its own reactance."""
    coils = parameters["coils"]
    omega = 2 * np.pi * np.asarray(frequency, float)
    omega_q = 2 * np.pi * coils["q_frequency"]
    l1, l2 = coils["l1"], coils["l2"]
    z11 = omega_q * l1 / coils["q"] + 1j * omega * l1
    z22 = omega_q * l2 / coils["q"] + 1j * omega * (l2 + coils["feed"])
    z12 = 1j * omega * coils["k"] * np.sqrt(l1 * l2)
    return z11, z22, z12


def admittance(parameters, frequency, coarse, fine, amplitude, inj_en=True):
    """Tank admittance Y = I / V1 seen by the pair on the primary, and H = V2 / V1.

    The primary holds C1 and G1 of the COARSE code, the pair's large-signal capacitance at the amplitude, the running oscillator's
    extra conductance and, with injection on, the load of the injection pair switched by REF.
    The secondary holds C2 and G2 of the fine code and its own running conductance. The pair's
    negative conductance is not in Y: it is the current Iosc.
    """
    omega = 2 * np.pi * np.asarray(frequency, float)
    primary, secondary = parameters["primary"], parameters["secondary"]
    capacitance = primary["capacitance"][coarse] + pair_capacitance(parameters, amplitude)
    y1 = primary["conductance"][coarse] + primary["running_conductance"] + 1j * omega * capacitance
    if inj_en:
        injection = parameters["injection"]
        y1 = y1 + injection["conductance"] + 1j * omega * injection["capacitance"]
    y2 = (secondary["conductance"][fine] + secondary["running_conductance"]
          + 1j * omega * secondary["capacitance"][fine])

    # COILS AS AN ADMITTANCE MATRIX
    z11, z22, z12 = coil_impedances(parameters, frequency)
    determinant = z11 * z22 - z12 ** 2
    g11, g22, g12 = z22 / determinant, z11 / determinant, -z12 / determinant

    transfer = -g12 / (y2 + g22)
    return y1 + g11 + g12 * transfer, transfer


def impedance(parameters, frequency, coarse, fine, amplitude, inj_en=True):
    y, transfer = admittance(parameters, frequency, coarse, fine, amplitude, inj_en)
    return 1 / y, transfer
