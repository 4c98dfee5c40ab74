import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plan = load("plan", "layout/plan.py")
drawn = load("drawn_core", "benches/drawn_core.py")

UNIT, TAP = 3.6, 1.7


def swapped(rows, first, second):
    rows = list(rows)
    rows[first], rows[second] = rows[second], rows[first]
    return rows


# FLOORPLAN
def test_every_group_is_centred_on_the_bank():
    centres, middle = plan.places(plan.FINE_ROWS, UNIT, TAP)
    assert plan.check(plan.FINE_ROWS, UNIT, TAP) == pytest.approx(middle)
    for group in plan.GROUPS:
        found = [y for row, y in centres if row == group]
        assert sum(found) / len(found) == pytest.approx(middle, abs=1e-9)
    # F0 is the middle unit row
    assert dict((row, y) for row, y in centres)["F0"] == pytest.approx(middle)


@pytest.mark.parametrize("first, second", [(1, 2), (2, 4), (4, 6), (14, 15)])
def test_two_rows_swapped_fail(first, second):
    rows = swapped(plan.FINE_ROWS, first, second)
    assert rows != plan.FINE_ROWS
    with pytest.raises(plan.PlanError, match="centroid"):
        plan.check(rows, UNIT, TAP)


def test_tie_row_moved_fails():
    rows = swapped(plan.FINE_ROWS, 5, 6)
    with pytest.raises(plan.PlanError, match="centroid"):
        plan.check(rows, UNIT, TAP)


def test_missing_group_and_garbled_row_fail():
    with pytest.raises(plan.PlanError, match="no row for F0"):
        plan.check(["dummy" if row == "F0" else row for row in plan.FINE_ROWS], UNIT, TAP)
    with pytest.raises(plan.PlanError, match="unknown row"):
        plan.check(["F5" if row == "F0" else row for row in plan.FINE_ROWS], UNIT, TAP)
    with pytest.raises(plan.PlanError, match="fixed capacitor"):
        plan.check(swapped(plan.FINE_ROWS, 9, 19), UNIT, TAP)


def test_rows_alternate_and_the_halves_are_mirror_images():
    hands = plan.mirrored(plan.FINE_ROWS)
    count = len(hands)
    assert count == 17
    assert all(hands[index] != hands[count - 1 - index] for index in range(count // 2))
    assert all(hands[index] != hands[index + 1] for index in range(count // 2 - 1))
    units = [row for row in plan.FINE_ROWS if row in plan.UNITS]
    for group, size in (("F3", 8), ("F2", 4), ("F1", 2)):
        flags = [hand for row, hand in zip(units, hands) if row == group]
        assert len(flags) == size and sum(flags) == size // 2


# PATH RESISTANCE
def test_wire_known_answers():
    assert plan.wire(["Metal2"], 10, 1) == pytest.approx(1.03)
    assert plan.wire(["Metal1"], 10, 2) == pytest.approx(0.675)
    assert plan.wire(["Metal2", "Metal3"], 10, 1) == pytest.approx(0.515)
    assert plan.fed(["Metal2"], 30, 1) == pytest.approx(1.03)
    assert plan.cuts(10) == pytest.approx(2.0)
    assert plan.parallel(2.0, 2.0) == pytest.approx(1.0)
    assert plan.wire_current(["Metal1", "Metal3"], 2) == pytest.approx(6e-3)


def test_impossible_wire_fails():
    with pytest.raises(plan.PlanError):
        plan.wire(["Metal2"], 10, 0)
    with pytest.raises(plan.PlanError):
        plan.cuts(0)
    with pytest.raises(KeyError):
        plan.wire(["Metal9"], 1, 1)


# DESIGN RUN MEASUREMENTS
def test_capacitances_known_answer():
    frequency = 60e9
    omega = 2 * math.pi * frequency
    ground, coupling = 20e-15, 5e-15
    y11 = y22 = 1j * omega * (ground + coupling)
    y12 = y21 = -1j * omega * coupling
    secp, secn, differential = drawn.capacitances(y11, y12, y21, y22, frequency)
    assert secp == pytest.approx(25e-15) and secn == pytest.approx(25e-15)
    assert differential == pytest.approx(15e-15)
    # an inductive port reads negative
    assert drawn.capacitances(-y11, y12, y21, y22, frequency)[0] == pytest.approx(-25e-15)


def test_admittances_from_source_currents():
    table = {"frequency": [59.4e9, 60e9], "i(vx8pp)": [9.0, 0.0], "i(vx8pp)#imag": [9.0, -1e-3],
             "i(vx8pn)": [9.0, 0.0], "i(vx8pn)#imag": [9.0, 2e-4], "i(vx8np)": [9.0, 0.0],
             "i(vx8np)#imag": [9.0, 2e-4], "i(vx8nn)": [9.0, 0.0], "i(vx8nn)#imag": [9.0, -1e-3]}
    y11, y12, y21, y22 = drawn.admittances(table, "vx8")
    assert y11 == pytest.approx(1e-3j) and y22 == pytest.approx(1e-3j)
    assert y12 == pytest.approx(-2e-4j) and y21 == pytest.approx(-2e-4j)
    del table["i(vx8nn)#imag"]
    with pytest.raises(drawn.RunError, match="vx8nn"):
        drawn.admittances(table, "vx8")


def test_loss_known_answer_and_bad_currents():
    assert drawn.loss(5e-3, 4.9e-3) == pytest.approx(0.02)
    assert drawn.loss(5e-3, 5.1e-3) == pytest.approx(-0.02)
    with pytest.raises(drawn.RunError):
        drawn.loss(0.0, 5e-3)
    with pytest.raises(drawn.RunError):
        drawn.loss(5e-3, -5e-3)


def test_table_reads_complex_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" frequency i(v1) i(v1)\n 6e10 1e-3 -2e-3\n 6.1e10 3e-3 4e-3\n")
    table = drawn.read_table(path, ["i(v1)"])
    assert list(table["i(v1)#imag"]) == [-2e-3, 4e-3]
    assert list(table["frequency"]) == [6e10, 6.1e10]


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 1e-9 one\n", " time v(a)\n 1e-9\n",
                                  " time v(b)\n 1e-9 1\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(drawn.RunError):
        drawn.read_table(path, ["v(a)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(drawn.RunError, match="no output"):
        drawn.read_table(tmp_path / "none.txt", ["v(a)"])


def test_drop_core_puts_the_paths_in_the_tails():
    text = drawn.drop_core((ROOT / "ip/core.spice").read_text())
    assert ".subckt core_drop " in text and ".ends core_drop" in text
    assert "XRT ETR RTV VSS" in text and "ROT RTP VSS {oscillator_return}" in text
    assert "XMT EID VBINJ MTS VSS" in text and "RIT MTP VSS {injection_return}" in text
    assert ".subckt fine_unit" in text


def test_drop_core_refuses_a_changed_tail():
    text = (ROOT / "ip/core.spice").read_text().replace("XRT ET VSS VSS", "XRT ET VSS2 VSS")
    with pytest.raises(drawn.RunError, match="XRT"):
        drawn.drop_core(text)
