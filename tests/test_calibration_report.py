import pathlib
import sys
import types

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import harness  # noqa: E402
import measure  # noqa: E402
import startup  # noqa: E402

STEP = 0.5e-12
VDDD = 1.2
INJECT = 30e-9        # INJ_EN rises, and the sweep starts at code 0
DWELL = 12e-9         # three 4 ns cycles a code, changes on rising CAL_CLK edges (2 + 4k ns)


def synthetic(accepted=(9, 10, 11), chosen=10, done_at=230e-9, cal_locked=True, tone=0.0):
    """A calibration record as the bench saves it: the sweep from code 0 upward with LOCK_OK high
    before the changes that leave the accepted codes, then the chosen code held, CAL_DONE and
    CAL_LOCKED at done_at, and the output locked at 58 GHz with an optional second tone."""
    t = np.arange(0, startup.CALIBRATION_STOP + STEP / 2, STEP)
    clock = np.where(((t - harness.CLOCK_DELAY) % harness.CAL_PERIOD) < harness.CAL_PERIOD / 2,
                     VDDD, 0.0) * (t >= harness.CLOCK_DELAY)
    code = np.zeros_like(t, dtype=int)
    lock_ok = np.zeros_like(t)
    for k in range(16):
        start = INJECT + k * DWELL
        span = (t >= start) & (t < start + DWELL)
        code[span] = k
        if k in accepted:
            lock_ok[span] = VDDD
    code[t >= INJECT + 16 * DWELL] = chosen
    w = {"time": t, "v(cal_clk)": clock, "v(lock_ok)": lock_ok,
         "v(inj_en)": np.where(t >= INJECT, VDDD, 0.0),
         "v(cal_done)": np.where(t >= done_at, VDDD, 0.0) if done_at else np.zeros_like(t),
         "v(cal_locked)": np.where((t >= done_at) & cal_locked, VDDD, 0.0) if done_at
         else np.zeros_like(t),
         "v(xdut.ldp)": 0.3 + 0.02 * (lock_ok > 0), "v(xdut.ldn)": 0.3 - 0.02 * (lock_ok > 0)}
    for bit in range(4):
        w[f"v(fine{bit})"] = np.where(code >> bit & 1, VDDD, 0.0)
    carrier = 0.15 * np.sin(2 * np.pi * startup.CALIBRATION_F_OUT * t)
    other = tone * 0.15 * np.sin(2 * np.pi * 61.2e9 * t)
    w["v(outp)"] = 0.9 + (carrier + other) / 2
    w["v(outn)"] = 0.9 - (carrier + other) / 2
    return measure.wrdata.Waveforms(w)


def report(w, monkeypatch):
    figures = {}
    monkeypatch.setattr(harness, "figure", lambda name, value: figures.__setitem__(name, value))
    monkeypatch.setattr(harness, "note", lambda text: None)
    startup.calibration_report(types.SimpleNamespace(vddd=VDDD, name="typical"), w)
    return figures


def test_a_clean_calibration_reads_locked(monkeypatch):
    figures = report(synthetic(), monkeypatch)
    assert figures["calibrated_58_locked"] == 1
    assert figures["calibrated_58_code"] == 10
    assert figures["calibrated_58_accepted"] == 3
    assert figures["calibrated_58_done_ns"] == pytest.approx(230, abs=0.01)
    assert figures["calibrated_58_tone"] < 0.05


def test_the_accepted_codes_and_the_chosen_code_are_read_as_drawn(monkeypatch):
    figures = report(synthetic(accepted=(3, 4), chosen=3), monkeypatch)
    assert (figures["calibrated_58_code"], figures["calibrated_58_accepted"]) == (3, 2)


@pytest.mark.parametrize("change", [{"tone": 0.65}, {"cal_locked": False}, {"done_at": None},
                                    {"done_at": 266e-9}])
def test_a_second_tone_a_low_cal_locked_or_a_late_cal_done_reads_unlocked(monkeypatch, change):
    figures = report(synthetic(**change), monkeypatch)
    assert figures["calibrated_58_locked"] == 0
    if change.get("tone"):
        assert figures["calibrated_58_tone"] == pytest.approx(0.65, abs=0.1)
    if change.get("done_at", 1) is None:
        assert "calibrated_58_done_ns" not in figures


def test_a_missing_or_garbled_record_fails(monkeypatch):
    w = synthetic()
    del w["v(cal_locked)"]
    with pytest.raises(KeyError):
        report(measure.wrdata.Waveforms(dict(w)), monkeypatch)
    w = synthetic()
    w["v(cal_locked)"] = np.full_like(w["time"], VDDD / 2)
    with pytest.raises(measure.MeasurementError):
        report(w, monkeypatch)
