# ----------------------------------------------------------------------------
# run.py    builds dll_control and runs a plan of cases
# ----------------------------------------------------------------------------
import json
import pathlib
import sys

from cocotb_tools.runner import get_runner

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
SOURCES = [ROOT / "rtl" / "dll_control.sv"]


class HarnessError(RuntimeError):
    pass


def run_plan(cases, folder, traces=False):
    """Runs (name, corner, params file) cases in one Icarus run and returns their results."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.json"
    results.unlink(missing_ok=True)
    plan = folder / "plan.json"
    plan.write_text(json.dumps(dict(results=str(results), traces=traces, cases=[
        dict(name=name, corner=corner, params=str(pathlib.Path(params).resolve())) for name, corner, params in cases]), indent=1))

    # cocotb hands the simulator this process's sys.path as PYTHONPATH
    for folder_on_path in (str(HERE), str(ROOT), str(HERE.parent)):
        if folder_on_path not in sys.path:
            sys.path.insert(0, folder_on_path)
    import slots

    runner = get_runner("icarus")
    with slots.held():
        runner.build(sources=SOURCES, hdl_toplevel="dll_control", build_dir=folder / "build", always=True,
                     log_file=folder / "build.log")
        runner.test(test_module="closed_loop", hdl_toplevel="dll_control", build_dir=folder / "build",
                    test_dir=folder, extra_env=dict(MACKEREL_PLAN=str(plan)),
                    results_xml=str(folder / "results.xml"), log_file=folder / "cocotb.log")

    if not results.is_file():
        raise HarnessError(f"the cocotb run wrote no results, see {folder / 'cocotb.log'}")
    found = json.loads(results.read_text())
    if [entry["name"] for entry in found] != [name for name, _, _ in cases]:
        raise HarnessError(f"the cocotb run ended after {len(found)} of {len(cases)} cases")
    return found
