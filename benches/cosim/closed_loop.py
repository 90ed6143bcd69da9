# ----------------------------------------------------------------------------
# closed_loop.py    cocotb test that runs a plan of cases
# ----------------------------------------------------------------------------
import json
import os
import pathlib
import time

import cocotb

import model
from cases import CASES
from harness import Harness


@cocotb.test()
async def run_plan(dut):
    plan = json.loads(pathlib.Path(os.environ["MACKEREL_PLAN"]).read_text())
    output = pathlib.Path(plan["results"])
    results = []
    await Harness.start_host_clock(dut)
    for entry in plan["cases"]:
        started = time.process_time()
        result = dict(name=entry["name"], corner=entry["corner"])

        # A case that raises is recorded as failed and the plan goes on, so one
        # broken case cannot hide the others.
        try:
            function, _ = CASES[entry["name"]]
            params = model.load(entry["params"])
            result.update(passed=True, details=await function(dut, params))
        except Exception as error:
            result.update(passed=False, reason=f"{type(error).__name__}: {error}")
        result["cpu_s"] = round(time.process_time() - started, 2)
        results.append(result)
        if plan.get("traces"):
            traces = [harness.record for harness in Harness.made]
            (output.parent / f"{entry['name']}.trace.json").write_text(json.dumps(traces))
        Harness.made.clear()
        output.write_text(json.dumps(results, indent=1))
