import json

import harness as h
import tank
from calibration_env import BENCHES, run_cocotb

# REF
# Output frequencies at which calibration must end locked: 60 GHz at every corner, and 58 and
# 62 GHz at typical. Calibration starts from the bench-set START.
FREQUENCIES = {"typical": (58e9, 60e9, 62e9)}
CORNER_FREQUENCIES = (60e9,)
START = 0
MAX_CYCLES = 80


def main():
    corner = h.Corner()
    tank.parameters(corner)
    frequencies = FREQUENCIES.get(corner.name, CORNER_FREQUENCIES)

    # LOGIC AROUND THE MODEL
    results = corner.folder / "calibration_results.json"
    results.unlink(missing_ok=True)
    setup = {"max_cycles": MAX_CYCLES, "results": str(results),
             "parameters": str(corner.folder / tank.PARAMETER_FILE),
             "runs": [{"f_out": f_out, "start": START} for f_out in frequencies]}
    try:
        run_cocotb("calibration_runs", corner.folder / "cocotb", setup,
                   module_dirs=(BENCHES, h.ROOT))
    except RuntimeError as failure:
        raise h.BenchError(str(failure)) from None
    if not results.is_file():
        raise h.BenchError(f"the cocotb run left no {results.name}")
    report = json.loads(results.read_text())
    if [run["f_out"] for run in report] != list(frequencies):
        raise h.BenchError("the cocotb results do not hold every REF frequency")

    for run in report:
        result = run["result"]
        ghz = round(run["f_out"] / 1e9)
        if result["cycles"] is None:
            raise h.BenchError(f"calibration at {ghz} GHz did not end within {MAX_CYCLES} cycles")
        h.note(f"{ghz} GHz: chosen code {result['fine']}, CAL_LOCKED {int(result['cal_locked'])}, "
               f"model locked at the end {int(run['oscillator_locked'])}")
        for check in run["checks"]:
            if not check["passed"]:
                h.note(f"{ghz} GHz: sequence check {check['name']} failed: {check['detail']}")
        # Ended locked: the logic reports a lock and the model's oscillator holds one.
        h.figure(f"locked_{ghz}", int(result["cal_locked"] and run["oscillator_locked"]))
        h.figure(f"cycles_{ghz}", result["cycles"])


if __name__ == "__main__":
    h.entry(main, "calibration")
