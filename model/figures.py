# ----------------------------------------------------------------------------
# figures.py    model figures with dll_control under cocotb
# ----------------------------------------------------------------------------
import json
import pathlib
import sys

from . import fit
from .blocks import ModelError

COSIM = fit.ROOT / "benches" / "cosim"
LOCKS = {"lock_figure_2g5": "lock_us_2g5", "lock_figure_5g": "lock_us_5g"}
FREQUENCY = {"lock_us_2g5": "2.5 GHz", "lock_us_5g": "5 GHz"}


def figures(params, folder):
    """Lock time from reset at 2.5 and 5 GHz and the worst static error over 17 refreshes.

    A lock figure is always a number. Without a true lock it is the run length,
    which lies beyond the bar, and its reason is kept under failures so the
    caller prints it. A refresh figure whose case failed holds None, with its
    reason under failures. A lock inside a vctrl guard is kept under notes,
    because the line curve may be extended past its fitted points there. A case
    that breaks rather than fails raises ModelError.
    """
    if str(COSIM) not in sys.path:
        sys.path.insert(0, str(COSIM))
    import run

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "params.json"
    fit.save(params, path)
    names = list(LOCKS) + ["refresh"]
    results = run.run_plan([(name, params["corner"], path) for name in names], folder / "cosim")

    broken = [f"{result['name']}: {result['reason']}" for result in results if result.get("broken")]
    if broken:
        raise ModelError(f"the model bench broke: {'; '.join(broken)}")

    found = dict(failures={}, notes={}, details={})
    for result in results:
        name = result["name"]
        if not result["passed"]:
            found["refresh_worst_spe_ps"] = None
            found["failures"]["refresh_worst_spe_ps"] = result["reason"]
            continue
        details = result["details"]
        found["details"][name] = details
        if name == "refresh":
            found["refresh_worst_spe_ps"] = details["refresh_worst_spe_ps"]
            continue
        figure = LOCKS[name]
        if not details["locked"]:
            found[figure] = details["run_us"]
            found["failures"][figure] = (f"no lock within {details['run_us']:g} us at {FREQUENCY[figure]}: "
                                         f"{details['reason']}")
            continue
        found[figure] = details["lock_us"]
        if details["guard"] != "none":
            fitted = params["line"]["vctrl_v"]
            where = ("on the line curve extended past its fitted points"
                     if not min(fitted) <= details["vctrl"] <= max(fitted) else "within its fitted points")
            found["notes"][figure] = (f"locked in band {details['band']} inside the vctrl_{details['guard']} "
                                      f"guard at {details['vctrl']:.3f} V, {where}")
    (folder / "figures.json").write_text(json.dumps(found, indent=1))
    return found
