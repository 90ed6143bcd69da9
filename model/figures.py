# ----------------------------------------------------------------------------
# figures.py    model figures with dll_control under cocotb
# ----------------------------------------------------------------------------
import json
import pathlib
import sys

from . import fit

COSIM = fit.ROOT / "benches" / "cosim"
FIGURES = {"lock_2g5": "lock_us_2g5", "lock_5g": "lock_us_5g", "refresh": "refresh_worst_spe_ps"}
DETAIL  = {"lock_2g5": "lock_us", "lock_5g": "lock_us", "refresh": "refresh_worst_spe_ps"}


def figures(params, folder):
    """Lock time from reset at 2.5 and 5 GHz and the worst static error over 17 refreshes.

    A figure whose case failed holds None, and its reason is kept under
    failures, so the caller prints it and fails. A lock inside a vctrl guard
    is kept under notes, because the line curve is extended past its fitted
    points there.
    """
    if str(COSIM) not in sys.path:
        sys.path.insert(0, str(COSIM))
    import run

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "params.json"
    fit.save(params, path)
    results = run.run_plan([(name, params["corner"], path) for name in FIGURES], folder / "cosim")

    found = dict(failures={}, notes={}, details={})
    for result in results:
        figure = FIGURES[result["name"]]
        if result["passed"]:
            details = result["details"]
            found[figure] = details[DETAIL[result["name"]]]
            found["details"][result["name"]] = details
            if details["guard"] != "none":
                found["notes"][figure] = (f"locked in band {details['band']} inside the vctrl_{details['guard']} "
                                          f"guard at {details['vctrl']:.3f} V, on the line curve extended past "
                                          f"its fitted points")
        else:
            found[figure] = None
            found["failures"][figure] = result["reason"]
    (folder / "figures.json").write_text(json.dumps(found, indent=1))
    return found
