import tempfile
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError, read_wrdata

CASES = Path(__file__).parent / "cases"

HEADER = " time            v(outp)         v(outn)         i(vdd)         \n"
ROWS = [
    " 0.00000000e+00  6.00000000e-01  6.00000000e-01 -1.20000000e-02 \n",
    " 1.00000000e-12  7.25000000e-01  4.75000000e-01 -1.21000000e-02 \n",
    " 2.50000000e-12  8.10000000e-01  3.90000000e-01 -1.19000000e-02 \n",
]


@pytest.fixture
def folder():
    with tempfile.TemporaryDirectory(prefix="measure-") as name:
        yield Path(name)


def write(folder, text):
    path = folder / "wave.txt"
    path.write_text(text)
    return path


# GOOD FILES
def test_columns_and_values(folder):
    data = read_wrdata(write(folder, HEADER + "".join(ROWS)), required=("v(outp)", "I(VDD)"))
    assert list(data) == ["time", "v(outp)", "v(outn)", "i(vdd)"]
    np.testing.assert_array_equal(data["time"], [0.0, 1e-12, 2.5e-12])
    np.testing.assert_array_equal(data["v(outn)"], [0.6, 0.475, 0.39])
    np.testing.assert_array_equal(data["I(Vdd)"], [-0.012, -0.0121, -0.0119])
    assert "V(OUTP)" in data
    assert data.get("v(missing)") is None
    with pytest.raises(KeyError, match="v\\(missing\\)"):
        data["v(missing)"]


def test_blank_lines_are_ignored(folder):
    data = read_wrdata(write(folder, "\n" + HEADER + ROWS[0] + "\n" + ROWS[1] + "\n\n"))
    assert data["time"].size == 2


def test_ngspice_file():
    data = read_wrdata(CASES / "ngspice_wrdata.txt", required=("v(outp)", "v(outn)", "i(vd)"))
    assert data["time"].size == 59
    assert data["time"][-1] == pytest.approx(50e-12)
    np.testing.assert_allclose(data["v(outn)"], 0.5 * data["v(outp)"], atol=1e-9)
    np.testing.assert_allclose(data["i(vd)"], -0.012)


# BAD FILES
def test_missing_file(folder):
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(folder / "absent.txt")


def test_empty_file(folder):
    with pytest.raises(MeasurementError, match="empty"):
        read_wrdata(write(folder, " \n\n"))


def test_header_only(folder):
    with pytest.raises(MeasurementError, match="no data rows"):
        read_wrdata(write(folder, HEADER))


def test_single_row(folder):
    with pytest.raises(MeasurementError, match="one data row"):
        read_wrdata(write(folder, HEADER + ROWS[0]))


def test_missing_required_column(folder):
    with pytest.raises(MeasurementError, match="v\\(lock\\)"):
        read_wrdata(write(folder, HEADER + "".join(ROWS)), required=("v(outp)", "v(lock)"))


def test_first_column_not_time(folder):
    text = HEADER.replace("time", "freq") + "".join(ROWS)
    with pytest.raises(MeasurementError, match="expected 'time'"):
        read_wrdata(write(folder, text))


def test_repeated_time_columns(folder):
    text = " time v(outp) time v(outn)\n 0 1 0 2\n 1e-12 1 1e-12 2\n"
    with pytest.raises(MeasurementError, match="wr_singlescale"):
        read_wrdata(write(folder, text))


def test_repeated_names(folder):
    text = " time v(outp) V(OUTP)\n 0 1 2\n 1e-12 1 2\n"
    with pytest.raises(MeasurementError, match="repeated column"):
        read_wrdata(write(folder, text))


@pytest.mark.parametrize("token", ["abc", "1.0e-3x", "--1", "1e5e5", "1_000", "0x10", "1,5", "\u0661\u0662"])
def test_non_numeric_token(folder, token):
    text = HEADER + ROWS[0] + ROWS[1].replace("4.75000000e-01", token) + ROWS[2]
    with pytest.raises(MeasurementError, match=":3: non-numeric"):
        read_wrdata(write(folder, text))


@pytest.mark.parametrize("token", ["nan", "NaN", "inf", "-inf", "Infinity"])
def test_non_finite_token(folder, token):
    text = HEADER + ROWS[0] + ROWS[1].replace("7.25000000e-01", token) + ROWS[2]
    with pytest.raises(MeasurementError, match=":3: non-finite"):
        read_wrdata(write(folder, text))


def test_overflow(folder):
    text = HEADER + ROWS[0] + ROWS[1].replace("7.25000000e-01", "1e999") + ROWS[2]
    with pytest.raises(MeasurementError, match="inf"):
        read_wrdata(write(folder, text))


@pytest.mark.parametrize("row", [" 1e-12 0.7 0.4\n", " 1e-12 0.7 0.4 -0.01 0.2\n"])
def test_ragged_row(folder, row):
    with pytest.raises(MeasurementError, match=":3: .* values for 4 columns"):
        read_wrdata(write(folder, HEADER + ROWS[0] + row + ROWS[2]))


@pytest.mark.parametrize("time", ["0.00000000e+00", "3.00000000e-12"])
def test_time_not_increasing(folder, time):
    text = HEADER + ROWS[0] + ROWS[1].replace("1.00000000e-12", time) + ROWS[2]
    expected = ":3:" if time.startswith("0") else ":4:"
    with pytest.raises(MeasurementError, match=f"{expected} time .* does not increase"):
        read_wrdata(write(folder, text))
