import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import thresholds  # noqa: E402

TRIAL = ("# {label} 59.800 GHz: locked {locked}, detector {mv} mV, common mode 150 mV at the "
         "decision, latch split 0.540 ns, LOCK_OK 1, amplitude detector {amp} mV before injection\n")


def lockdet_log(folder, name, trials):
    run = folder / "lockdet" / name
    run.mkdir(parents=True)
    (run / "command.log").write_text("# fine code 7 from the model\n" + "".join(
        TRIAL.format(label=label, locked=locked, mv=mv, amp=amp) for label, locked, mv, amp in trials))


def amplitude_log(folder, name, value):
    run = folder / "amp_detector_block" / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(f"diff_0 = {value}\n")


@pytest.fixture
def runs(tmp_path):
    lockdet_log(tmp_path, "typical", [("centre", True, 120.0, 60.0), ("inside_lower", True, 2.0, 61.0),
                                      ("below", False, 4.0, 62.0), ("above", False, -3.0, 63.0)])
    lockdet_log(tmp_path, "typical_sample_1", [("centre", True, 70.0, 58.0), ("below", True, 30.0, 59.0),
                                               ("below_2", False, 10.0, 60.0), ("above", False, 0.0, 61.0)])
    lockdet_log(tmp_path, "typical_sample_2", [("centre", True, 90.0, 50.0), ("below", False, 6.0, 52.0),
                                               ("above", False, 2.0, 54.0)])
    for name, value in (("typical", "1e-6"), ("typical_sample_1", "-0.002"), ("typical_sample_2", "0.004")):
        amplitude_log(tmp_path, name, value)
    return tmp_path


def test_thresholds_from_notes(runs, capsys):
    thresholds.main([str(runs / "lockdet"), str(runs / "amp_detector_block")])
    lines = capsys.readouterr().out.splitlines()
    # VRL: worst centre 70, worst uncaptured beyond point 10; a captured beyond point is left out
    assert lines[0].startswith("VRL = 40.0 mV: worst high 70.0 mV, worst low 10.0 mV")
    # VRA: worst running 50, worst quiet 4
    assert lines[1].startswith("VRA = 27.0 mV: worst high 50.0 mV, worst low 4.0 mV")


def test_run_without_a_locked_centre_fails(runs):
    log = runs / "lockdet" / "typical_sample_2" / "command.log"
    log.write_text(log.read_text().replace("centre 59.800 GHz: locked True", "centre 59.800 GHz: locked False"))
    with pytest.raises(SystemExit, match="no locked centre"):
        thresholds.main([str(runs / "lockdet"), str(runs / "amp_detector_block")])


def test_missing_logs_fail(runs):
    (runs / "amp_detector_block" / "typical" / "run.log").unlink()
    with pytest.raises(SystemExit, match="missing"):
        thresholds.main([str(runs / "lockdet"), str(runs / "amp_detector_block")])


def test_garbled_figure_fails(runs):
    (runs / "amp_detector_block" / "typical" / "run.log").write_text("diff_0 = what\n")
    with pytest.raises(SystemExit):
        thresholds.main([str(runs / "lockdet"), str(runs / "amp_detector_block")])


def test_wrong_folder_fails(runs):
    with pytest.raises(SystemExit, match="usage"):
        thresholds.main([str(runs)])
