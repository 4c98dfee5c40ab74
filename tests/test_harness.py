import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import harness  # noqa: E402
import measure  # noqa: E402


# CLOCK ALIGNMENT
def falling_edges(delay, stop, period=harness.CAL_PERIOD):
    """Falling CAL_CLK edges of harness.clock's pulse up to stop."""
    edges, t = [], delay + period / 2
    while t <= stop:
        edges.append(t)
        t += period
    return edges


@pytest.mark.parametrize("instant", [18e-9, 20e-9, 21e-9, 2e-9])
def test_a_falling_edge_lands_on_the_instant(instant):
    delay = harness.falling_edge_delay(instant)
    assert 0 <= delay < harness.CAL_PERIOD
    assert min(abs(edge - instant) for edge in falling_edges(delay, instant + 1e-9)) < 1e-15


def test_the_default_clock_falls_at_multiples_of_the_period():
    assert harness.falling_edge_delay(20e-9) == pytest.approx(harness.CLOCK_DELAY)
    assert harness.falling_edge_delay(18e-9) == pytest.approx(0.0, abs=1e-18)


# COMPARATOR READS
class Supply:
    vddd = 1.2


def ramp(t, start, level_from, level_to, width=50e-12):
    return level_from + (level_to - level_from) * np.clip((t - start) / width, 0.0, 1.0)


def comparator_waves(split_after, output_high=True, output_level=None):
    """CAL_CLK falling at 20 ns and rising at 22 ns, LA falling split_after the falling edge,
    LB held high, and LOCK_OK set 100 ps after the split."""
    t = np.linspace(0, 23e-9, 23001)
    clock = ramp(t, 20e-9, 1.2, 0.0) + ramp(t, 22e-9, 0.0, 1.2)
    falling = 20e-9 + 25e-12
    la = ramp(t, falling + split_after - 40e-12, 1.2, 0.0, 100e-12)
    lb = np.full(t.size, 1.2)
    final = 1.2 if output_high else 0.0
    lock_ok = ramp(t, falling + split_after + 100e-12, 1.2 - final, final)
    if output_level is not None:
        lock_ok = np.full(t.size, output_level)
    return {"time": t, "v(cal_clk)": clock, "v(xdut.xcmpl.la)": la, "v(xdut.xcmpl.lb)": lb,
            "v(lock_ok)": lock_ok}


def test_falling_edge_is_the_last_before_the_instant():
    w = comparator_waves(0.6e-9)
    assert harness.falling_edge(Supply, w, 21e-9) == pytest.approx(20.025e-9, abs=2e-12)
    with pytest.raises(harness.BenchError):
        harness.falling_edge(Supply, w, 19e-9)


@pytest.mark.parametrize("high", [True, False])
def test_resolved_decision_is_read_at_the_logic_edge(high):
    w = comparator_waves(0.6e-9, output_high=high)
    falling = harness.falling_edge(Supply, w, 21e-9)
    read = harness.comparator_read(Supply, w, falling, "v(lock_ok)", "xcmpl")
    assert read.value == int(high)
    # LA crosses 0.24 V, 80% of VDDD below LB, 80 ps into its 100 ps fall
    assert read.split == pytest.approx(0.6e-9 + 40e-12, abs=3e-12)


def test_swapped_latch_nodes_split_alike():
    w = comparator_waves(0.6e-9)
    w["v(xdut.xcmpl.la)"], w["v(xdut.xcmpl.lb)"] = w["v(xdut.xcmpl.lb)"], w["v(xdut.xcmpl.la)"]
    read = harness.comparator_read(Supply, w, harness.falling_edge(Supply, w, 21e-9),
                                   "v(lock_ok)", "xcmpl")
    assert read.split == pytest.approx(0.64e-9, abs=3e-12)


def test_late_split_or_undecided_output_is_unresolved():
    late = comparator_waves(1.6e-9)
    read = harness.comparator_read(Supply, late, harness.falling_edge(Supply, late, 21e-9),
                                   "v(lock_ok)", "xcmpl")
    assert read.value is None and read.split == pytest.approx(1.64e-9, abs=3e-12)
    middle = comparator_waves(0.6e-9, output_level=0.6)
    read = harness.comparator_read(Supply, middle, harness.falling_edge(Supply, middle, 21e-9),
                                   "v(lock_ok)", "xcmpl")
    assert read.value is None


# NOMINAL HEADER
def test_nominal_header_drops_the_mismatch_sections(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical sample 3\n"
                      ".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n"
                      ".lib /kit/cornerRES.lib res_typ_mismatch \n"
                      ".lib /kit/cornerDIO.lib dio_tt\n.option seed=3\n")
    corner = harness.Corner.__new__(harness.Corner)
    corner.folder, corner.header, corner.name, corner.mismatch = tmp_path, header, "typical", True
    same = harness.nominal(corner)
    text = same.header.read_text()
    assert ".lib /kit/cornerMOSlv.lib mos_tt\n" in text and ".lib /kit/cornerRES.lib res_typ\n" in text
    assert "_mismatch" not in text and not same.mismatch and same.folder == tmp_path / "nominal"
    assert corner.mismatch and corner.header == header


def test_a_linear_transient_writes_the_step_grid(tmp_path):
    # A pulse edge cuts the step; on the grid every instant is one step after the last.
    deck = tmp_path / "grid.sp"
    deck.write_text("* grid\nV1 a 0 pulse(0 1 1n 1f 1f 1n 2n)\nR1 a b 1k\nC1 b 0 1p\n.control\n"
                    "set num_threads=1\n" + harness.transient("grid", ["v(a)", "v(b)"], 4e-9,
                                                              harness.TRIAL_STEP, linear=True)
                    + "quit\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    w = measure.read_wrdata(tmp_path / "grid.txt", required=("v(a)", "v(b)"))
    steps = np.diff(w["time"])
    assert len(w["time"]) == round(4e-9 / harness.TRIAL_STEP) + 1
    assert np.allclose(steps, harness.TRIAL_STEP, rtol=1e-6)
    assert "linearize" not in harness.transient("plain", ["v(a)"], 4e-9, harness.TRIAL_STEP)
