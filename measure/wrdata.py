import math
import re
from pathlib import Path

import numpy as np

from .checks import MeasurementError

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?", re.ASCII)
NUMBER_CHARACTERS = set("0123456789+-.eE ")


class Waveforms(dict):
    """Columns of a wrdata file by name, looked up without regard to case."""

    def __init__(self, columns):
        super().__init__(columns)
        self._folded = {name.lower(): name for name in columns}

    def _name(self, key):
        if isinstance(key, str):
            return self._folded.get(key.lower(), key)
        return key

    def __getitem__(self, key):
        name = self._name(key)
        if not dict.__contains__(self, name):
            raise KeyError(f"no column {key!r}, the file has {', '.join(self)}")
        return dict.__getitem__(self, name)

    def __contains__(self, key):
        return dict.__contains__(self, self._name(key))

    def get(self, key, default=None):
        return dict.get(self, self._name(key), default)


def read_wrdata(path, required=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a Waveforms mapping from each column name (as ngspice wrote it, such
    as "v(outp)") to a float array, looked up without regard to case. The first
    column must be "time" and strictly increasing. Raises MeasurementError on a missing or empty file, a missing
    required column, a repeated name, a non-numeric, NaN or inf value, or a row
    with the wrong number of values.
    """
    source = Path(path)
    if not source.is_file():
        raise MeasurementError(f"{source}: no such file")
    lines = source.read_text(errors="replace").splitlines()

    # HEADER
    numbered = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise MeasurementError(f"{source}: file is empty")
    header_line, header = numbered[0]
    names = header.split()
    if names[0].lower() != "time":
        raise MeasurementError(
            f"{source}:{header_line}: first column is {names[0]!r}, expected 'time' "
            "(write the file with wr_vecnames set, from a transient analysis)"
        )
    folded = [name.lower() for name in names]
    if "time" in folded[1:]:
        raise MeasurementError(
            f"{source}:{header_line}: repeated time columns, set wr_singlescale before wrdata"
        )
    repeated = sorted({name for name in folded if folded.count(name) > 1})
    if repeated:
        raise MeasurementError(f"{source}:{header_line}: repeated column names {repeated}")
    missing = [name for name in required if name.lower() not in folded]
    if missing:
        raise MeasurementError(f"{source}: missing columns {missing}, the file has {names}")

    # ROWS
    rows = numbered[1:]
    if not rows:
        raise MeasurementError(f"{source}: header but no data rows")
    fields = [line.split() for _, line in rows]
    if set(map(len, fields)) != {len(names)}:
        for (number, _), values in zip(rows, fields):
            if len(values) != len(names):
                raise MeasurementError(
                    f"{source}:{number}: {len(values)} values for {len(names)} columns"
                )
    tokens = [token for values in fields for token in values]

    # Check characters before converting, because numpy also accepts "nan", "inf",
    # "1_000" and non-ASCII digits.
    table = None
    if set(" ".join(tokens)) <= NUMBER_CHARACTERS:
        try:
            table = np.array(tokens, dtype=float).reshape(len(rows), len(names))
        except ValueError:
            pass
    if table is None:
        number, bad = next(
            (
                (number, token)
                for (number, _), values in zip(rows, fields)
                for token in values
                if not NUMBER.fullmatch(token)
            ),
            (rows[0][0], " ".join(tokens[:8])),
        )
        try:
            special = not math.isfinite(float(bad))
        except ValueError:
            special = False
        kind = "non-finite value" if special else "non-numeric value"
        raise MeasurementError(f"{source}:{number}: {kind} {bad!r}")
    if not np.all(np.isfinite(table)):
        row = int(np.argmax(~np.all(np.isfinite(table), axis=1)))
        raise MeasurementError(f"{source}:{rows[row][0]}: value overflows to inf")

    if len(rows) < 2:
        raise MeasurementError(f"{source}: one data row, a transient needs at least 2")
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0.0):
        row = int(np.argmax(steps <= 0.0)) + 1
        raise MeasurementError(
            f"{source}:{rows[row][0]}: time {table[row, 0]:.9e} does not increase "
            f"from {table[row - 1, 0]:.9e}"
        )
    return Waveforms({name: table[:, column].copy() for column, name in enumerate(names)})
