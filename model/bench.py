# ----------------------------------------------------------------------------
# bench.py    model bench and the model's settling against transistors
# ----------------------------------------------------------------------------
import math
import pathlib
from concurrent.futures import ThreadPoolExecutor

from . import blocks, fit, measure, noise
from .blocks import ModelError
from .figures import figures
from .loop import settling

LEAST_SPAN = 4      # model run against the transistor record's length
JITTER     = ("rj_ps", "rj_line_ps", "rj_buffer_ps", "rj_vctrl_ps", "rj_decision_ps")


class SettlingUnmeasured(ModelError):
    """A side without a decay time, with a proven lower bound of the figure where there is one."""

    def __init__(self, message, least_pct=None):
        super().__init__(message)
        self.least_pct = least_pct


# ---------------------------------------------------------------- model bench
def run(folder, corner=None):
    """Block benches, fit and model figures at one corner.

    Returns the figures of model.figures and the random jitter estimate,
    with the fitted set under params.
    Garbled block figures or a broken case raise ModelError.
    """
    folder = pathlib.Path(folder)

    # the noise decks need only the line and monitor, so they start while the other block benches run
    with ThreadPoolExecutor(max_workers=fit.WORKERS) as pool, ThreadPoolExecutor(max_workers=1) as side:
        runs = fit.start_blocks(pool, folder / "blocks", corner)
        decks = side.submit(noise_runs, runs, folder / "noise")
        params = fit.fit_blocks(runs)
        found = figures(params, folder / "model")
        estimate, details = random_jitter(params, folder / "noise", decks)
    found["params"] = params
    found.update(estimate)
    found["noise"] = details
    found["notes"]["rj_ps"] = "rj_ps is an estimate from .noise and impulse sensitivity, not a noise transient"
    found["notes"]["rj_cpu"] = f"the noise runs took {details['cpu_s']:.0f} s of ngspice CPU"
    found["notes"].update(noise.notes(estimate, details))
    return found


def noise_runs(runs, folder):
    """The kick and .noise decks at the lock point that the line and monitor block benches give."""
    band, vctrl = noise.block_lock_point(runs["vctrl_v"], fit.line_delays(runs), runs["monitor"].result())
    return noise.transistor_runs(band, vctrl, folder)


def random_jitter(params, folder, decks=None):
    """The random jitter estimate, with a run that cannot finish raised as ModelError.

    decks is the future of noise_runs, or None to run the decks here.
    """
    try:
        return noise.estimate(params, folder, runs=None if decks is None else decks.result())
    except ModelError:
        raise
    except (RuntimeError, ValueError, OSError) as error:
        raise ModelError(f"the random jitter estimate did not finish: {error}") from error


def lines(found):
    """Printed lines of the model figures, each failure on its own line."""
    printed = []
    for name in ("lock_us_2g5", "lock_us_5g", "refresh_worst_spe_ps") + JITTER:
        if found.get(name) is not None:
            printed.append(f"{name} = {found[name]:.4f}")
    for name, note in found["notes"].items():
        printed.append(f"{name} note: {note}")
    for name, reason in found["failures"].items():
        printed.append(f"{name}: {reason}")
    return printed


# ---------------------------------------------------------------- settling against transistors
def difference_pct(model_ns, transistor_ns):
    """Model decay time against the transistor one, in % of the transistor figure."""
    if not (model_ns > 0 and transistor_ns > 0):
        raise ModelError(f"decay times must be positive, found {model_ns} and {transistor_ns} ns")
    return 100.0 * abs(model_ns - transistor_ns) / transistor_ns


def settle_error_pct(params, times_ns, errors_ps, period_ps, start_error_ps, band=None):
    """Model against transistors on the settling of a phase step, in %.

    Each side's figure is the time for tap 8's error to fall to 1/e of its
    first value, the same measure as the loop bench's tracking bandwidth, and
    the result is their difference in % of the transistor figure. The model
    runs fine tracking from start_error_ps, which should be the transistor
    record's first error, for LEAST_SPAN times the record's length or more,
    in the given band or the one that the model's own search picks.
    """
    fit.check(params, bands=None if band is not None else 4)
    transistor = measure.decay_time(times_ns, errors_ps)
    span_ns = float(times_ns[-1] - times_ns[0])
    detector_ns = blocks.DIVIDE * period_ps / 1000
    cycles = max(64, math.ceil(LEAST_SPAN * span_ns / detector_ns))
    modelled = settling(params, period_ps, start_error_ps, cycles=cycles, band=band)
    model_ns = measure.decay_time(modelled["times_ns"], modelled["errors_ps"])
    model_span = modelled["times_ns"][-1] - modelled["times_ns"][0]
    if model_ns is None and transistor is None:
        raise SettlingUnmeasured(f"neither the model in {model_span:.0f} ns nor the transistors in "
                                 f"{span_ns:.0f} ns settled to 1/e of the step")

    # an unsettled side's decay time exceeds its record, which bounds the difference
    if model_ns is None:
        raise SettlingUnmeasured(f"the model did not settle to 1/e of the step within {model_span:.0f} ns, "
                                 f"against {transistor:.1f} ns on transistors",
                                 100.0 * (model_span / transistor - 1))
    if transistor is None:
        least = 100.0 * (1 - model_ns / span_ns)
        raise SettlingUnmeasured(f"the transistor error did not fall to 1/e of {errors_ps[0]:.2f} ps within "
                                 f"{span_ns:.1f} ns, against {model_ns:.1f} ns in the model",
                                 least if least > 0 else None)
    return difference_pct(model_ns, transistor)
