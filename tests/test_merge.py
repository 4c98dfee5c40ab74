import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("merge", ROOT / "layout/merge.py")
merge = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge)
CASE = (ROOT / "tests/cases/extracted_fingers.spice").read_text()


def near(expected):
    return pytest.approx(expected, rel=1e-6, abs=0)


def devices(text, model):
    return [line.split() for line in text.splitlines() if line.startswith("X") and model in line.split()]


def capacitors(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("Cm"):
            _, a, b, farads = line.split()
            found[tuple(sorted((a, b)))] = float(farads)
    return found


def param(words, name):
    return next(word.split("=", 1)[1] for word in words if word.startswith(name + "="))


def test_fingers_join_with_their_count_and_areas():
    merged = merge.merge(CASE)
    tail = devices(merged, "sg13_lv_nmos")
    assert len(tail) == 1
    assert merge.value(param(tail[0], "w")) == near(10e-6)
    assert param(tail[0], "ng") == "2"
    # X1 is turned, so its source area counts as drain area of the first finger
    assert merge.value(param(tail[0], "ad")) == near(1.9e-12)
    assert merge.value(param(tail[0], "as")) == near(2.65e-12)


def test_stripes_join_and_inner_capacitance_splits_between_ends():
    merged = merge.merge(CASE)
    resistors = devices(merged, "rppd")
    assert len(resistors) == 1
    assert sorted(resistors[0][1:3]) == ["A", "B"]
    assert merge.value(param(resistors[0], "l")) == near(57e-6)
    found = capacitors(merged)
    # n1 goes first: its 3 fF to VSS splits between A and n2, then n2's 1.5 fF to VSS splits
    # between A and B, and n2's 4 fF to A goes half to B (A's own half is a short)
    assert found[("A", "VSS")] == near(2.25e-15)
    assert found[("B", "VSS")] == near(0.75e-15)
    assert found[("A", "B")] == near(0.5e-15 + 2e-15)
    assert sum(found.values()) == near(5.5e-15)


def test_ports_are_never_merged_away():
    merged = merge.merge(CASE.replace(".subckt part A B G VSS", ".subckt part A B G VSS n1"))
    assert len(devices(merged, "rppd")) == 2


@pytest.mark.parametrize("garbled", [
    CASE.replace("C2 A B 0.5f", "C2 A B half"),
    CASE.replace(".ends", ""),
    CASE.replace("X5 A B cap_cmim", "Q5 A B cap_cmim"),
    "",
])
def test_garbled_netlist_fails(garbled):
    with pytest.raises(merge.NetlistError):
        merge.merge(garbled)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["merge.py", str(tmp_path / "none.spice"), str(tmp_path / "out")])
    with pytest.raises(SystemExit) as stop:
        merge.main()
    assert re.search("none.spice", str(stop.value))
