import json
import os
import pathlib
import re
import subprocess
import sys

from calibration_env import ROOT, run_cocotb

RTL_TESTS = ROOT / "tests" / "rtl"

# CASES
# Each case runs a table oscillator: codes accepted in the sweep, cycles before AMP_OK (None for
# never), LOCK_OK of a code after the sweep where it differs, and cycles of wrong LOCK_OK after a
# code change. The expected figures are worked by hand from the sequence.
CASES = [
    {"name": "normal", "start": 4,
     "oscillator": {"accepted": [8, 9, 10, 11, 12], "amp_after": 3, "settle": 2},
     "expect": {"fine": 10, "cal_locked": True, "cycles": 59}},
    {"name": "amp_timeout", "start": 3,
     "oscillator": {"accepted": [5, 6, 7], "amp_after": None},
     "expect": {"fine": 6, "cal_locked": True, "cycles": 61}},
    {"name": "wrap_from_start", "start": 12,
     "oscillator": {"accepted": [14, 15, 0, 1, 2, 3, 4], "amp_after": 0},
     "expect": {"fine": 2, "cal_locked": True, "cycles": 57}},
    {"name": "no_code", "start": 0,
     "oscillator": {"accepted": [], "amp_after": 0},
     "expect": {"fine": 8, "cal_locked": False, "cycles": 57}},
    {"name": "one_code", "start": 5,
     "oscillator": {"accepted": [11], "amp_after": 2},
     "expect": {"fine": 11, "cal_locked": True, "cycles": 58}},
    {"name": "equal_runs", "start": 7,
     "oscillator": {"accepted": [2, 3, 4, 9, 10, 11], "amp_after": 1},
     "expect": {"fine": 3, "cal_locked": True, "cycles": 57}},
    {"name": "confirm_fails", "start": 0,
     "oscillator": {"accepted": [6, 7, 8, 9], "amp_after": 0, "confirm": {"7": False}},
     "expect": {"fine": 7, "cal_locked": False, "cycles": 57}},
]
MAX_CYCLES = 80


class BenchError(Exception):
    pass


def figure(name, value):
    print(f"{name} = {value}", flush=True)


def cocotb_failures(run_dir):
    results = run_dir / "logic_results.json"
    results.unlink(missing_ok=True)
    setup = {"max_cycles": MAX_CYCLES, "results": str(results), "cases": CASES}
    try:
        run_cocotb("logic_cases", run_dir / "cocotb", setup)
    except RuntimeError as error:
        raise BenchError(str(error)) from error
    if not results.is_file():
        raise BenchError(f"the cocotb run left no {results}")

    return count_failures(json.loads(results.read_text()))


def count_failures(report):
    if [case["name"] for case in report] != [case["name"] for case in CASES]:
        raise BenchError("the cocotb results do not list every case")
    failures = 0
    for case in report:
        if not case["checks"]:
            raise BenchError(f"case {case['name']} has no checks")
        failed = [check for check in case["checks"] if not check["passed"]]
        failures += len(failed)
        result = case["result"]
        print(f"# {case['name']}: start {result['start']}, fine {result['fine']}, "
              f"cal_locked {result['cal_locked']}, cycles {result['cycles']}, "
              f"{len(case['checks']) - len(failed)} of {len(case['checks'])} checks passed")
        for check in failed:
            print(f"#   {check['name']} failed: {check['detail']}".replace("=", ":"))
    return failures


# The reset test's failed checks are added to the cocotb count, so that a wrong cycle count there
# fails the row instead of ending the bench without figures.
def reset_test(run_dir):
    vvp = run_dir / "tb_reset.vvp"
    log = run_dir / "tb_reset.log"
    sources = [RTL_TESTS / "calibration_reference.sv", ROOT / "rtl" / "calibration.sv",
               RTL_TESTS / "tb_reset.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(RTL_TESTS), "-o", str(vvp),
                    *map(str, sources)], check=True)
    with open(log, "w") as stream:
        subprocess.run(["vvp", "-n", str(vvp)], stdout=stream, stderr=subprocess.STDOUT,
                       check=False)
    text = log.read_text()
    counts = re.search(r"^tb_reset: (\d+) passed, (\d+) failed$", text, re.M)
    unknowns = re.search(r"^reset_unknowns = (\d+)$", text, re.M)
    if not counts or not unknowns:
        raise BenchError(f"tb_reset did not finish (see {log})")
    print(f"# tb_reset: {counts.group(1)} passed, {counts.group(2)} failed")
    return int(counts.group(2)), int(unknowns.group(1))


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        failures = cocotb_failures(run_dir)
        reset_failures, unknowns = reset_test(run_dir)
        figure("failures", failures + reset_failures)
        figure("reset_unknowns", unknowns)
    except (BenchError, subprocess.CalledProcessError, OSError, ValueError, KeyError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
