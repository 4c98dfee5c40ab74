import json
import pathlib

import cocotb

import model
from calibration_env import CalibrationEnv, check_run, load_setup


@cocotb.test()
async def calibration_runs(dut):
    setup = load_setup()
    parameters = model.load(setup["parameters"])
    report = []
    for run in setup["runs"]:
        oscillator = model.Oscillator(parameters, run["f_out"])
        env = CalibrationEnv(dut, oscillator, run["start"], max_cycles=setup["max_cycles"])
        result = await env.run()
        report.append({
            "f_out": run["f_out"],
            "result": result.as_dict(),
            "oscillator_locked": bool(oscillator.locked),
            "checks": [{"name": name, "passed": bool(passed), "detail": detail}
                       for name, passed, detail in check_run(result)],
        })

    # Written last, so a run that stops part way leaves no results file.
    pathlib.Path(setup["results"]).write_text(json.dumps(report, indent=1))
