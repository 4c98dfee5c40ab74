import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

from calibration_env import (CalibrationResult, TableOscillator, check_expected,  # noqa: E402
                             check_run, chosen_code, expected_outputs)
import logic  # noqa: E402


def ideal_result(start, amp_first, lock_edges, edges=64):
    """A run as the logic should make it, from comparator levels given by edge."""
    amp = [edge >= amp_first for edge in range(1, edges + 1)]
    lock = [edge in lock_edges for edge in range(1, edges + 1)]
    outputs = expected_outputs(start, amp, lock)
    result = CalibrationResult(start=start, amp_ok=amp, lock_ok=lock)
    for edge, (inj, fine, done, locked) in enumerate(outputs, 1):
        result.inj_en.append(inj)
        result.codes.append(fine)
        result.done.append(done)
        result.locked.append(locked)
        if done and result.cycles is None:
            result.cycles, result.fine, result.cal_locked = edge, fine, locked
    result.cal_done = result.done[-1]
    return result


def failed(checks):
    return {name for name, passed, _ in checks if not passed}


# DECISION
def test_chosen_code_known_answers():
    assert chosen_code({9, 10, 11, 12, 1}) == 10
    assert chosen_code({5}) == 5
    assert chosen_code(set()) is None
    assert chosen_code(set(range(16))) == 7


def test_chosen_code_longer_run_wins_in_both_orders():
    assert chosen_code({1, 2, 5, 6, 7}) == 6
    assert chosen_code({1, 2, 3, 6, 7}) == 2


def test_chosen_code_ties_and_no_wrap():
    assert chosen_code({2, 3, 4, 9, 10, 11}) == 3
    assert chosen_code({14, 15, 0, 1}) == 0
    assert chosen_code({13, 14, 15, 0}) == 14


# SEQUENCE
def test_schedule_of_an_early_amp():
    # AMP_OK sampled high from edge 3: INJ_EN at edge 4, CAL_DONE at 57
    outputs = expected_outputs(6, [edge >= 3 for edge in range(1, 65)], [False] * 64)
    assert [out[0] for out in outputs].index(True) + 1 == 4
    assert [out[2] for out in outputs].index(True) + 1 == 57
    assert [out[1] for out in outputs[3:8]] == [6, 6, 6, 6, 7]
    assert outputs[52][1] == 5 and outputs[53][1] == 8


def test_schedule_times_out_without_amp():
    outputs = expected_outputs(0, [False] * 64, [False] * 64)
    assert [out[0] for out in outputs].index(True) + 1 == 8
    assert [out[2] for out in outputs].index(True) + 1 == 61


def test_confirm_decision_is_taken_at_its_third_cycle():
    # INJ_EN at edge 4, so code 1 (START 0) is decided at edge 11 and CONFIRM at edge 57
    swept = ideal_result(0, 3, {11, 57})
    assert (swept.fine, swept.cal_locked) == (1, True)
    early = ideal_result(0, 3, {11, 56})
    assert (early.fine, early.cal_locked) == (1, False)
    late_sweep = ideal_result(0, 3, {12, 57})
    assert (late_sweep.fine, late_sweep.cal_locked) == (8, False)


# CHECKS
def test_ideal_run_passes_every_check():
    # INJ_EN at edge 6: codes 15, 0 and 1 decided at edges 19, 22 and 25, CONFIRM at 59
    result = ideal_result(12, 5, {19, 22, 25, 59})
    assert failed(check_run(result)) == set()
    expect = {"fine": 0, "cal_locked": True, "cycles": 59}
    assert failed(check_expected(result, expect)) == set()


def test_four_cycle_dwell_fails():
    result = ideal_result(3, 2, set())
    rise = result.inj_en.index(True)
    result.codes[rise + 4] = result.codes[rise + 3]
    assert {"dwell", "sequence"} <= failed(check_run(result))


def test_two_cycle_dwell_fails():
    result = ideal_result(3, 2, set())
    rise = result.inj_en.index(True)
    result.codes[rise + 3] = result.codes[rise + 4]
    assert {"dwell", "sequence"} <= failed(check_run(result))


def test_late_or_missing_cal_done_fails():
    result = ideal_result(0, 100, set())
    assert result.cycles == 61
    result.cycles = 62
    assert "worst_case_cycles" in failed(check_run(result))
    assert "cycle_limit" not in failed(check_run(result))
    result.cycles = 65
    assert "cycle_limit" in failed(check_run(result))

    result = ideal_result(0, 100, set(), edges=40)
    assert {"cal_done", "worst_case_cycles", "cycle_limit"} <= failed(check_run(result))


def test_wrong_cal_locked_fails():
    result = ideal_result(0, 3, {11, 57})
    result.locked[-1] = False
    assert {"sequence", "done_holds"} <= failed(check_run(result))
    assert "expected_cal_locked" in failed(check_expected(result, {"cal_locked": False}))


def test_empty_run_fails():
    result = CalibrationResult(start=0, unknown_edge=1)
    assert {"cal_done", "dwell", "sequence", "done_holds"} <= failed(check_run(result))


# STAND-IN OSCILLATOR
def test_table_oscillator():
    oscillator = TableOscillator(accepted=[1], amp_after=2, confirm={1: False}, settle=1)
    assert oscillator.step(False, 0) == (False, False)
    assert oscillator.step(False, 0) == (False, False)
    assert oscillator.step(True, 0) == (True, True)
    assert oscillator.step(True, 0) == (True, False)
    assert oscillator.step(True, 1) == (True, False)
    assert oscillator.step(True, 1) == (True, True)
    for code in range(2, 16):
        oscillator.step(True, code)
    assert oscillator.step(True, 1) == (True, True)
    assert oscillator.step(True, 1) == (True, False)


def test_table_oscillator_rejects_unknown_keys():
    with pytest.raises(ValueError):
        TableOscillator.from_dict({"accepted": [1], "amp_afer": 0})


# RESULTS
def test_results_must_list_every_case():
    with pytest.raises(logic.BenchError):
        logic.count_failures([])
    report = [{"name": case["name"], "checks": [], "result": {}} for case in logic.CASES]
    with pytest.raises(logic.BenchError):
        logic.count_failures(report)


def test_results_count_failed_checks(capsys):
    result = {"start": 0, "fine": 8, "cal_locked": False, "cycles": 57}
    report = [{"name": case["name"], "result": result,
               "checks": [{"name": "a", "passed": True, "detail": ""},
                          {"name": "b", "passed": False, "detail": "x = 1"}]}
              for case in logic.CASES]
    assert logic.count_failures(report) == len(logic.CASES)
    assert " = " not in capsys.readouterr().out
