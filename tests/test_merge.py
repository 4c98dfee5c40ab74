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


def test_stripes_and_their_capacitance_stay_where_magic_put_them():
    merged = merge.merge(CASE)
    resistors = devices(merged, "rppd")
    assert sorted(tuple(words[1:3]) for words in resistors) == [("A", "n1"), ("n2", "B"), ("n2", "n1")]
    assert all(merge.value(param(words, "l")) == near(19e-6) for words in resistors)
    found = capacitors(merged)
    # C0 and C1 join as one 3 fF at n1, and nothing moves to the stripes' ends
    assert found == {("VSS", "n1"): near(3e-15), ("A", "B"): near(0.5e-15), ("A", "n2"): near(4e-15)}


def test_capacitor_on_one_node_is_dropped():
    merged = merge.merge(CASE.replace(".ends", "C9 A A 7f\n.ends"))
    assert sum(capacitors(merged).values()) == near(7.5e-15)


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
