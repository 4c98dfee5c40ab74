import json
import pathlib

import cocotb

from calibration_env import (CalibrationEnv, TableOscillator, check_expected, check_run,
                             load_setup)


@cocotb.test()
async def logic_cases(dut):
    setup = load_setup()
    report = []
    for case in setup["cases"]:
        oscillator = TableOscillator.from_dict(case["oscillator"])
        env = CalibrationEnv(dut, oscillator, case["start"], max_cycles=setup["max_cycles"])
        result = await env.run()
        checks = check_run(result) + check_expected(result, case.get("expect", {}))
        report.append({
            "name": case["name"],
            "checks": [{"name": name, "passed": bool(passed), "detail": detail}
                       for name, passed, detail in checks],
            "result": result.as_dict(),
        })

    # Written last, so a run that stops part way leaves no results file.
    pathlib.Path(setup["results"]).write_text(json.dumps(report, indent=1))
