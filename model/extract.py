import ast
import math
import operator
import re

import numpy as np

from .parameters import ParameterError
from .tank import oscillator_current

NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?([a-zA-Z]*)")
SUFFIXES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
            ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg,
             ast.UAdd: operator.pos}


def spice_number(mantissa, exponent, suffix):
    value = float(mantissa + (exponent or ""))
    for name, scale in SUFFIXES:
        if suffix.lower().startswith(name):
            return value * scale
    if suffix:
        raise ParameterError(f"unknown SPICE suffix {suffix!r}")
    return value


def evaluate(expression, known):
    """Value of a .param expression of numbers, known names and + - * / **."""
    text = NUMBER.sub(lambda m: repr(spice_number(*m.groups())), expression.strip("'{} "))
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise ParameterError(f"cannot read the expression {expression!r}") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in known:
                raise ParameterError(f"{expression!r} uses {node.id}, which is not defined before it")
            return known[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise ParameterError(f"cannot evaluate {expression!r}")

    return value(tree)


def spice_params(text):
    """Names and values of every .param line, each evaluated with the names before it."""
    joined = re.sub(r"\n\+", " ", text)
    known = {}
    for line in joined.splitlines():
        line = line.split(";")[0]
        if not re.match(r"(?i)^\s*\.param\s", line):
            continue
        body = re.sub(r"(?i)^\s*\.param\s+", "", line)
        pairs = re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)", body)
        if not pairs or re.sub(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)", "", body).strip():
            raise ParameterError(f"cannot read the line {line.strip()!r}")
        for name, expression in pairs:
            known[name.lower()] = evaluate(expression, known)
    return known


def coil_parameters(text):
    """The tank's differential coil values from the .param lines of the coil model.

    Each winding is two halves coupled by kpp (kss), and the halves of the two windings couple
    by kxs on the same side and kxo across, so the differential inductances are 2 lp (1 + kpp)
    and 2 ls (1 + kss) and the differential coupling is (kxs + kxo) / sqrt((1 + kpp)(1 + kss)).
    The secondary's feed (lfeed a side) is in series with it, lossless and uncoupled.
    """
    values = spice_params(text)
    missing = [name for name in ("lp", "ls", "kpp", "kss", "kxs", "kxo", "qc", "fq", "lfeed")
               if name not in values]
    if missing:
        raise ParameterError(f"the coil model has no .param {', '.join(missing)}")
    v = values
    coupling = (v["kxs"] + v["kxo"]) / math.sqrt((1 + v["kpp"]) * (1 + v["kss"]))
    return {"l1": 2 * v["lp"] * (1 + v["kpp"]), "l2": 2 * v["ls"] * (1 + v["kss"]),
            "k": coupling, "q": v["qc"], "q_frequency": v["fq"], "feed": 2 * v["lfeed"]}


def phasor(t, v, carrier_phase, start, stop, per_cycle=64):
    """Complex amplitude A such that v is near Re(A exp(j carrier_phase(t))) over [start, stop].

    carrier_phase is a function of time. The window is resampled to a uniform grid of whole
    carrier cycles, so that the step control does not weight the projection.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or start < t[0] or stop > t[-1] or stop <= start:
        raise ParameterError(f"window {start:.4g} to {stop:.4g} s is outside the run "
                             f"({t[0] if t.size else 0:.4g} to {t[-1] if t.size else 0:.4g} s)")
    if not np.all(np.isfinite(v)):
        raise ParameterError("the waveform holds a value that is not finite")
    turns = (carrier_phase(stop) - carrier_phase(start)) / (2 * np.pi)
    cycles = math.floor(turns + 1e-9)
    if cycles < 2:
        raise ParameterError(f"the window holds {turns:.2f} carrier cycles, at least 2 are needed")
    span = np.linspace(start, stop, 4096)
    phase = carrier_phase(span)
    # Whole cycles: cut the window where the carrier has turned by exactly that many cycles.
    end = np.interp(phase[0] + 2 * np.pi * cycles, phase, span)
    grid = np.linspace(start, end, cycles * per_cycle, endpoint=False)
    samples = np.interp(grid, t, v)
    return 2 * np.mean(samples * np.exp(-1j * carrier_phase(grid)))


def admittance_fit(frequency, admittance, band):
    """Conductance and capacitance (G, C) of Y = G + j w C fitted over band = (low, high)."""
    frequency = np.asarray(frequency, float)
    admittance = np.asarray(admittance, complex)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 3:
        raise ParameterError(f"fewer than 3 sweep points between {band[0]:.4g} and {band[1]:.4g} Hz")
    if not np.all(np.isfinite(admittance[inside])):
        raise ParameterError("the admittance holds a value that is not finite")
    omega = 2 * np.pi * frequency[inside]
    capacitance = float(np.sum(omega * admittance[inside].imag) / np.sum(omega ** 2))
    conductance = float(np.mean(admittance[inside].real))
    return conductance, capacitance


def running_conductance(parameters, fine, amplitude, primary, secondary):
    """Conductance that the running oscillator adds on each winding, (primary, secondary) in S.

    primary and secondary are the load admittances that the start-up run measures from the coils
    at the free-running frequency, the primary's with the pair in it. The model's own values are
    G1 - Iosc(A) / A at the COARSE code and G2 at the fine code.
    """
    table = parameters["oscillator"]["amplitude"]
    if not table[0] <= amplitude <= table[-1]:
        raise ParameterError(f"a running amplitude of {amplitude:.3g} V is outside the driven runs' "
                             f"{table[0]:g} to {table[-1]:g} V")
    coarse = parameters["primary"]["coarse"]
    own = parameters["primary"]["conductance"][coarse] - oscillator_current(parameters, amplitude) / amplitude
    return (float(np.real(primary) - own),
            float(np.real(secondary) - parameters["secondary"]["conductance"][fine]))
