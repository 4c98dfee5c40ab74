import json
import math
import pathlib


class ParameterError(ValueError):
    pass


# SCHEMA
# Each entry is (section, key, shape), where shape is "number", "positive", "code" or the
# length of a list ("list" for any length of two or more). Frequencies in Hz, currents in A
# (differential drive, half the difference of the two collector currents), voltages in V
# (differential), capacitances in F and conductances in S, both differential.
SCHEMA = (
    ("coils", "l1", "positive"),
    ("coils", "l2", "positive"),
    ("coils", "k", "number"),
    ("coils", "q", "positive"),
    ("coils", "q_frequency", "positive"),
    ("coils", "feed", "number"),
    ("primary", "coarse", "code"),
    ("primary", "capacitance", 8),
    ("primary", "conductance", 8),
    ("primary", "running_conductance", "number"),
    ("secondary", "capacitance", 16),
    ("secondary", "conductance", 16),
    ("secondary", "running_conductance", "number"),
    ("oscillator", "amplitude", "list"),
    ("oscillator", "current", "list"),
    ("oscillator", "capacitance", "list"),
    ("injection", "frequency", "list"),
    ("injection", "current", "list"),
    ("injection", "phase_deg", "list"),
    ("injection", "conductance", "number"),
    ("injection", "capacitance", "number"),
    ("detector", "gain", "positive"),
    ("detector", "frequency", "list"),
    ("detector", "phase_deg", "list"),
    ("detector", "offset", "number"),
    ("detector", "settle_pct", "positive"),
    ("detector", "threshold", "positive"),
    ("timing", "amp_ok", "positive"),
    ("timing", "first_edge", "positive"),
    ("timing", "period", "positive"),
)
SAME_LENGTH = (("oscillator", ("amplitude", "current", "capacitance")),
               ("injection", ("frequency", "current", "phase_deg")),
               ("detector", ("frequency", "phase_deg")))
INCREASING = (("oscillator", "amplitude"), ("injection", "frequency"), ("detector", "frequency"))
POSITIVE_LISTS = (("primary", "capacitance"), ("secondary", "capacitance"),
                  ("oscillator", "amplitude"), ("oscillator", "current"), ("injection", "current"))


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where} is {value!r}, not a finite number")
    return float(value)


def check(parameters, without=()):
    """Raise ParameterError unless every entry of the schema is present and well formed. A set
    for the lock bands alone may leave out the sections named in without (the detector)."""
    if not isinstance(parameters, dict):
        raise ParameterError("the parameter set is not a mapping")
    unknown = set(without) - {"detector"}
    if unknown:
        raise ParameterError(f"only the detector section may be left out, not {sorted(unknown)}")
    for section, key, shape in SCHEMA:
        if section in without:
            continue
        where = f"{section}.{key}"
        if not isinstance(parameters.get(section), dict) or key not in parameters[section]:
            raise ParameterError(f"the parameter set has no {where}")
        value = parameters[section][key]
        if shape == "code":
            if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 7:
                raise ParameterError(f"{where} is {value!r}, not a COARSE code 0 to 7")
        elif shape in ("number", "positive"):
            if number(value, where) <= 0 and shape == "positive":
                raise ParameterError(f"{where} is {value!r}, not positive")
        else:
            if not isinstance(value, list):
                raise ParameterError(f"{where} is not a list of numbers")
            for item in value:
                number(item, where)
            if shape == "list" and len(value) < 1:
                raise ParameterError(f"{where} is empty")
            if shape != "list" and len(value) != shape:
                raise ParameterError(f"{where} holds {len(value)} values, not {shape}")
    for section, keys in SAME_LENGTH:
        if section in without:
            continue
        lengths = {len(parameters[section][key]) for key in keys}
        if len(lengths) != 1:
            raise ParameterError(f"the lists {', '.join(keys)} of {section} differ in length")
    for section, key in INCREASING:
        if section in without:
            continue
        values = parameters[section][key]
        if any(b <= a for a, b in zip(values, values[1:])):
            raise ParameterError(f"{section}.{key} does not increase")
    for section, key in POSITIVE_LISTS:
        if min(parameters[section][key]) <= 0:
            raise ParameterError(f"{section}.{key} holds a value that is not positive")
    if not 0 <= parameters["coils"]["k"] < 1:
        raise ParameterError(f"coils.k is {parameters['coils']['k']!r}, not within 0 to 1")
    if len(parameters["oscillator"]["amplitude"]) < 2:
        raise ParameterError("oscillator.amplitude needs two amplitudes or more")
    return parameters


def load(source, without=()):
    """A checked parameter set from a mapping or a JSON file."""
    if isinstance(source, dict):
        return check(source, without)
    path = pathlib.Path(source)
    if not path.is_file():
        raise ParameterError(f"no parameter file {path}")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    return check(parameters, without)
