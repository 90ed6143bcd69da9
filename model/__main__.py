# ----------------------------------------------------------------------------
# __main__.py    fits the model or prints its figures
# ----------------------------------------------------------------------------
import argparse
import sys

from . import fit
from .figures import figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="loop model fit and figures")
    parser.add_argument("--folder", required=True)
    parser.add_argument("--params", help="parameter set to use instead of a fit")
    parser.add_argument("--corner", help="corner of the fit when run outside signoff")
    parser.add_argument("--save", help="file to keep the fitted parameter set in")
    args = parser.parse_args(argv)

    params = fit.load(args.params) if args.params else fit.from_blocks(args.folder, args.corner)
    if args.save:
        fit.save(params, args.save)
    found = figures(params, args.folder)
    for name in ("lock_us_2g5", "lock_us_5g", "refresh_worst_spe_ps"):
        if found[name] is not None:
            print(f"{name} = {found[name]:.4f}")
    for name, note in found["notes"].items():
        print(f"{name} note: {note}")
    for name, reason in found["failures"].items():
        print(f"{name} not measured: {reason}")
    return 1 if found["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
