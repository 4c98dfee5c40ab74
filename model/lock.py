from typing import NamedTuple

import numpy as np

from .parameters import ParameterError
from .tank import admittance, injection_current, oscillator_current

SEARCH = (40e9, 80e9)         # frequencies where bands and modes are looked for
GRID_STEP = 20e6
RESOLUTION = 1e6
ITERATIONS = 60
AMPLITUDE_STEPS = 400
SLOPE_STEP = 1e6


class LockSolution(NamedTuple):
    possible: np.ndarray      # Adler's condition holds
    psi: np.ndarray           # injection current's angle against the oscillator current, rad
    amplitude: np.ndarray     # primary differential amplitude, V
    output: np.ndarray        # OUTP - OUTN phasor on REF's time axis, V


class Mode(NamedTuple):
    frequency: float
    amplitude: float
    excess: float             # small-signal gain over the loss, Iosc / (A Re Y) at the lowest amplitude


def solve(parameters, frequency, coarse, fine):
    """Adler's condition Iosc + I3 exp(j psi) = V Y(f) at each REF output frequency.

    Whether lock is possible is judged at the amplitude of the oscillator running free with
    injection on, as in Adler's treatment, where the amplitude stays that of the free-running
    oscillator: |arg Y| <= arcsin(I3 / Iosc). The locked amplitude and psi then come from the
    condition itself, as the largest amplitude A at which |A Y(f, A) - Iosc(A)| equals I3.
    """
    f = np.atleast_1d(np.asarray(frequency, float))
    injection = injection_current(parameters, f)
    i3 = np.abs(injection)

    # CONDITION AT THE FREE-RUNNING AMPLITUDE
    running = modes(parameters, coarse, fine, inj_en=True) or modes(parameters, coarse, fine)
    if not running:
        raise ParameterError(f"no free-running mode at COARSE {coarse}, fine code {fine}")
    free = max(running, key=lambda mode: mode.excess).amplitude
    y, _ = admittance(parameters, f, coarse, fine, free)
    alpha = np.angle(y)
    # A lock is stable only where the tank's phase falls with frequency (arg Y rises), which
    # leaves out the crossing between two modes.
    above, _ = admittance(parameters, f + SLOPE_STEP, coarse, fine, free)
    below, _ = admittance(parameters, f - SLOPE_STEP, coarse, fine, free)
    rising = np.angle(above / below) > 0
    possible = ((np.abs(oscillator_current(parameters, free) * np.sin(alpha)) <= i3)
                & (np.cos(alpha) > 0) & rising)

    # LOCKED AMPLITUDE
    amplitudes = np.linspace(0, 4 * max(parameters["oscillator"]["amplitude"]), AMPLITUDE_STEPS)[1:]
    grid = amplitudes[:, None]
    y, _ = admittance(parameters, f[None, :], coarse, fine, grid)
    residue = np.abs(grid * y - oscillator_current(parameters, grid)) - i3[None, :]
    crossing = (residue[:-1] <= 0) & (residue[1:] > 0)
    top = amplitudes.size - 2 - np.argmax(crossing[::-1], axis=0)
    columns = np.arange(f.size)
    share = residue[top, columns] / (residue[top, columns] - residue[top + 1, columns])
    amplitude = amplitudes[top] + np.clip(share, 0, 1) * (amplitudes[top + 1] - amplitudes[top])
    y, transfer = admittance(parameters, f, coarse, fine, amplitude)
    psi = np.angle(amplitude * y - oscillator_current(parameters, amplitude))

    # Where the amplitude has no such root, the free-running amplitude stands, with psi from
    # Adler's condition there.
    missing = ~crossing.any(axis=0)
    if missing.any():
        iosc = oscillator_current(parameters, free)
        y_free, transfer_free = admittance(parameters, f[missing], coarse, fine, free)
        angle = np.angle(y_free)
        amplitude[missing] = free
        psi[missing] = angle + np.arcsin(np.clip(iosc * np.sin(angle) / i3[missing], -1, 1))
        transfer[missing] = transfer_free
    primary = amplitude * np.exp(1j * (np.angle(injection) - psi))
    return LockSolution(possible, psi, amplitude, transfer * primary)


def lockable(parameters, frequency, coarse, fine):
    return bool(solve(parameters, frequency, coarse, fine).possible[0])


def intervals(parameters, coarse, fine, search=SEARCH):
    """Every frequency interval (lower, upper) where lock is possible, edges to RESOLUTION."""
    grid = np.arange(search[0], search[1] + GRID_STEP / 2, GRID_STEP)
    possible = solve(parameters, grid, coarse, fine).possible
    found = []
    index = 0
    while index < grid.size:
        if not possible[index]:
            index += 1
            continue
        first = index
        while index + 1 < grid.size and possible[index + 1]:
            index += 1
        lower = grid[first] if first == 0 else edge(parameters, coarse, fine, grid[first], grid[first - 1])
        upper = grid[index] if index == grid.size - 1 else edge(parameters, coarse, fine, grid[index],
                                                                 grid[index + 1])
        found.append((lower, upper))
        index += 1
    return found


def edge(parameters, coarse, fine, inside, outside):
    while abs(outside - inside) > RESOLUTION:
        middle = (inside + outside) / 2
        if lockable(parameters, middle, coarse, fine):
            inside = middle
        else:
            outside = middle
    return (inside + outside) / 2


def modes(parameters, coarse, fine, inj_en=False, search=SEARCH):
    """Free-running modes: upward zero crossings of Im Y with the amplitude where Iosc / A
    equals Re Y, kept where the pair's gain at the lowest amplitude exceeds the loss."""
    grid = np.arange(search[0], search[1] + GRID_STEP / 2, GRID_STEP)
    table = parameters["oscillator"]
    amplitude = np.full(grid.shape, float(np.median(table["amplitude"])))
    for _ in range(ITERATIONS):
        y, _ = admittance(parameters, grid, coarse, fine, amplitude, inj_en)
        conductance = np.maximum(y.real, 1e-9)
        target = sustained_amplitude(parameters, conductance)
        amplitude = 0.5 * amplitude + 0.5 * target
    y, _ = admittance(parameters, grid, coarse, fine, amplitude, inj_en)
    lowest = table["amplitude"][0]
    excess = table["current"][0] / (lowest * np.maximum(y.real, 1e-9))
    found = []
    for index in np.flatnonzero((y.imag[:-1] < 0) & (y.imag[1:] >= 0)):
        share = -y.imag[index] / (y.imag[index + 1] - y.imag[index])
        frequency = grid[index] + share * GRID_STEP
        if excess[index] > 1 and y.real[index] > 0:
            found.append(Mode(float(frequency), float(amplitude[index]), float(excess[index])))
    return found


def sustained_amplitude(parameters, conductance):
    """Amplitude where Iosc(A) / A falls to the conductance, within the measured table."""
    table = parameters["oscillator"]
    amplitudes = np.asarray(table["amplitude"], float)
    ratio = np.asarray(table["current"], float) / amplitudes
    # Iosc / A falls with amplitude once the pair limits, so search it reversed.
    order = np.argsort(ratio)
    return np.interp(conductance, ratio[order], amplitudes[order])


def ramp_mode(parameters, coarse, fine, found=None):
    """The mode that the supply ramp starts, with injection off: the one with the most gain
    over its loss. found may hold modes() of the same code, already computed."""
    found = modes(parameters, coarse, fine) if found is None else found
    if not found:
        raise ParameterError(f"no free-running mode at COARSE {coarse}, fine code {fine}")
    return max(found, key=lambda mode: mode.excess)


def nearest_mode(parameters, coarse, fine, frequency, found=None):
    found = modes(parameters, coarse, fine) if found is None else found
    if not found:
        raise ParameterError(f"no free-running mode at COARSE {coarse}, fine code {fine}")
    return min(found, key=lambda mode: abs(mode.frequency - frequency))


def containing(bands, frequency):
    """The band that holds the frequency, or else the nearest one."""
    if not bands:
        return None
    return min(bands, key=lambda band: 0 if band[0] <= frequency <= band[1]
               else min(abs(band[0] - frequency), abs(band[1] - frequency)))


def held_output(parameters, frequency, output):
    """Lock detector output Re(g A) plus its offset, with the sampling phase at the frequency."""
    detector = parameters["detector"]
    phase = np.interp(frequency, detector["frequency"],
                      np.unwrap(np.radians(detector["phase_deg"])))
    return detector["offset"] + np.real(detector["gain"] * np.exp(1j * phase) * output)


def slip_mean(detuning):
    """Mean of sin(theta) over an Adler beat at a detuning a over half the lock range, |a| > 1."""
    a = np.asarray(detuning, float)
    if np.any(np.abs(a) < 1):
        raise ValueError("the beat needs a detuning of at least half the lock range")
    return np.sign(a) * (np.abs(a) - np.sqrt(a * a - 1))


def detector_output(parameters, frequency, coarse, fine, band):
    """Held output at a REF output frequency, locked inside band and slipping outside it."""
    lower, upper = band
    if lower <= frequency <= upper:
        solution = solve(parameters, frequency, coarse, fine)
        return float(held_output(parameters, frequency, solution.output)[0])
    # Beyond an edge the phase slips, and the held output is the locked output at the edge
    # scaled by the beat's mean of sin(theta), which is 1 at the edge.
    near = lower if frequency < lower else upper
    inside = near + (RESOLUTION if frequency < lower else -RESOLUTION)
    at_edge = float(held_output(parameters, inside, solve(parameters, inside, coarse, fine).output)[0])
    detuning = (frequency - (lower + upper) / 2) / ((upper - lower) / 2)
    offset = parameters["detector"]["offset"]
    return offset + (at_edge - offset) * float(abs(slip_mean(detuning)))
