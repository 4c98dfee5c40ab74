import tempfile
from pathlib import Path

import pytest

from measure import MeasurementError
from measure.flow import antenna_violations, drc_violations, main, worst_slack

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def folder():
    with tempfile.TemporaryDirectory(prefix="flow-") as name:
        yield Path(name)


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# DRC REPORTS
def test_drc_violations_counted():
    assert drc_violations(CASES / "flow_drc.rpt") == 3


def test_empty_drc_report_is_clean(folder):
    assert drc_violations(write(folder, "drc.rpt", "")) == 0


def test_drc_report_missing(folder):
    with pytest.raises(MeasurementError, match="no DRC report"):
        drc_violations(folder / "drc.rpt")


def test_drc_report_garbled(folder):
    text = (CASES / "flow_drc.rpt").read_text()
    with pytest.raises(MeasurementError, match="not a DRC report line"):
        drc_violations(write(folder, "drc.rpt", "Number of violations = 0\n" + text))
    with pytest.raises(MeasurementError, match="not a DRC report line"):
        drc_violations(write(folder, "drc.rpt", "\tbbox = (1, 1) - (2, 2) on Layer Metal1\n"))


def test_drc_violation_without_its_box(folder):
    lines = (CASES / "flow_drc.rpt").read_text().splitlines(keepends=True)
    with pytest.raises(MeasurementError, match="has no bbox"):
        drc_violations(write(folder, "drc.rpt", "".join(lines[:2] + lines[3:])))
    with pytest.raises(MeasurementError, match="last violation has no bbox"):
        drc_violations(write(folder, "drc.rpt", "".join(lines[:-1])))


# ANTENNA COUNTS
def test_antenna_nets_counted():
    assert antenna_violations(CASES / "flow_antennas.log") == 2


def test_antenna_clean(folder):
    log = write(folder, "checks.log", "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n")
    assert antenna_violations(log) == 0


def test_antenna_log_without_counts(folder):
    with pytest.raises(MeasurementError, match="one net and one pin count"):
        antenna_violations(write(folder, "checks.log", "[INFO DRT-0150] Reading design.\n"))
    with pytest.raises(MeasurementError, match="one net and one pin count"):
        antenna_violations(write(folder, "checks.log", "[INFO ANT-0002] Found 0 net violations.\n"))


def test_antenna_counts_disagree(folder):
    log = write(folder, "checks.log", "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n")
    with pytest.raises(MeasurementError, match="0 violating nets against 4"):
        antenna_violations(log)


def test_antenna_log_missing(folder):
    with pytest.raises(MeasurementError, match="no antenna log"):
        antenna_violations(folder / "checks.log")


# WORST SLACK
def test_setup_worse():
    assert worst_slack(CASES / "flow_slack_setup_worse.rpt") == pytest.approx(-0.087, abs=1e-9)


def test_hold_worse():
    assert worst_slack(CASES / "flow_slack_hold_worse.rpt") == pytest.approx(-0.041, abs=1e-9)


@pytest.mark.parametrize(
    "setup, hold, worst",
    [("0.4500", "0.1200", 0.12), ("0.1200", "0.4500", 0.12), ("-0.3000", "-0.1000", -0.3)],
)
def test_worst_of_both_in_either_order(folder, setup, hold, worst):
    assert worst_slack(write(folder, "a.rpt", f"worst slack max {setup}\nworst slack min {hold}\n")) == pytest.approx(worst)
    assert worst_slack(write(folder, "b.rpt", f"worst slack min {hold}\nworst slack max {setup}\n")) == pytest.approx(worst)


@pytest.mark.parametrize(
    "text, message",
    [
        ("worst slack max 0.2000\n", "no min slack"),
        ("worst slack min 0.2000\n", "no max slack"),
        ("", "no max or min slack"),
        ("worst slack max INF\nworst slack min 0.1000\n", "must be a number|must be finite"),
        ("worst slack max 0.2\nworst slack max 0.1\nworst slack min 0.1\n", "second max"),
        ("worst slack max 0.2\nwns max -0.1\nworst slack min 0.1\n", "not a slack line"),
    ],
)
def test_slack_report_garbled(folder, text, message):
    with pytest.raises(MeasurementError, match=message):
        worst_slack(write(folder, "slack.rpt", text))


def test_slack_report_missing(folder):
    with pytest.raises(MeasurementError, match="no slack report"):
        worst_slack(folder / "slack.rpt")


# FIGURES
def test_figures_printed(capsys):
    status = main([
        "--drc", str(CASES / "flow_drc.rpt"), "--antenna", str(CASES / "flow_antennas.log"),
        "--slow", str(CASES / "flow_slack_setup_worse.rpt"), "--fast", str(CASES / "flow_slack_hold_worse.rpt"),
    ])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 5",
        "slack_slow_ns = -0.0870",
        "slack_fast_ns = -0.0410",
    ]


def test_no_figure_when_a_report_fails(folder, capsys):
    status = main([
        "--drc", str(CASES / "flow_drc.rpt"), "--antenna", str(folder / "missing.log"),
        "--slow", str(CASES / "flow_slack_setup_worse.rpt"), "--fast", str(CASES / "flow_slack_hold_worse.rpt"),
    ])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert "no antenna log" in captured.err
