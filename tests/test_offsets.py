import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import offsets  # noqa: E402

# Held outputs with a window over VRL (39 mV) at codes 8 to 13, highest at 11.
HELD = {code: 30.0 for code in range(16)}
HELD.update({8: 40.0, 9: 41.0, 10: 42.0, 11: 44.5, 12: 43.0, 13: 39.5})


def notes(held):
    return "".join(f"# calibration decision at {10 + 12 * code:.1f} ns: code {code}, LOCK_OK "
                   f"{int(value > 39)}, held output {value:.1f} mV\n" for code, value in held.items())


def test_no_offset_takes_the_midpoint_of_the_window():
    result = offsets.outcome(HELD, 0.0, 39.0)
    assert result.accepted == (8, 9, 10, 11, 12, 13)
    assert (result.chosen, result.found, result.cal_locked) == (10, True, True)


def test_a_positive_offset_narrows_the_window_and_a_negative_one_widens_it():
    narrow = offsets.outcome(HELD, 2.5, 39.0)      # threshold 41.5 mV
    assert narrow.accepted == (10, 11, 12) and narrow.chosen == 11
    wide = offsets.outcome(HELD, -9.5, 39.0)       # threshold 29.5 mV: every code
    assert len(wide.accepted) == 16 and wide.chosen == 7


def test_an_offset_over_the_window_parks_the_code_with_cal_locked_low():
    result = offsets.outcome(HELD, 6.0, 39.0)      # threshold 45 mV, over every code
    assert result.accepted == () and (result.chosen, result.found, result.cal_locked) == (8, False, False)


def test_the_notes_give_each_code_once():
    assert offsets.held_outputs(notes(HELD)) == HELD
    text = notes(HELD)
    with pytest.raises(offsets.OffsetError):
        offsets.held_outputs(text.replace("code 5,", "code 6,"))
    with pytest.raises(offsets.OffsetError):
        offsets.held_outputs(text.replace("code 15, LOCK_OK 0, held output 30.0 mV", "code 15, garbled"))
    with pytest.raises(offsets.OffsetError):
        offsets.outcome({code: 40.0 for code in range(15)}, 0.0)


def run(folder, sample, text):
    path = folder / f"typical_sample_{sample}"
    path.mkdir()
    (path / "run.log").write_text(text)


def test_offsets_come_in_sample_order_and_a_bad_log_fails(tmp_path):
    run(tmp_path, 10, "offset_mv = -1.25\nramp_ok = 1\n")
    run(tmp_path, 2, "offset_mv = 3.5\nramp_ok = 1\n")
    with pytest.raises(offsets.OffsetError):     # samples 1 and 3 to 9 are missing
        offsets.offsets(tmp_path)
    for sample in (1, 3, 4, 5, 6, 7, 8, 9):
        run(tmp_path, sample, "offset_mv = 0.25\nramp_ok = 1\n")
    found = offsets.offsets(tmp_path)
    assert found[1] == (2, 3.5) and found[-1] == (10, -1.25) and len(found) == 10
    (tmp_path / "typical_sample_3/run.log").write_text("offset_mv = 0.5\nramp_ok = 0\n")
    with pytest.raises(offsets.OffsetError):
        offsets.offsets(tmp_path)
    (tmp_path / "typical_sample_3/run.log").write_text("offset_mv = nan?\nramp_ok = 1\n")
    with pytest.raises(offsets.OffsetError):
        offsets.offsets(tmp_path)
    (tmp_path / "typical_sample_3/run.log").write_text("offset_mv = nan\nramp_ok = 1\n")
    with pytest.raises(offsets.OffsetError):
        offsets.offsets(tmp_path)
    (tmp_path / "typical_sample_3/run.log").unlink()
    with pytest.raises(offsets.OffsetError):
        offsets.offsets(tmp_path)
    with pytest.raises(offsets.OffsetError):
        offsets.offsets(tmp_path / "none")
