# ----------------------------------------------------------------------------
# __main__.py    fits the model or prints its figures
# ----------------------------------------------------------------------------
import argparse
import sys

from . import bench, fit
from .figures import figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="loop model fit and figures")
    parser.add_argument("--folder", required=True)
    parser.add_argument("--params", help="parameter set to use instead of a fit")
    parser.add_argument("--corner", help="corner of the fit when run outside signoff")
    parser.add_argument("--save", help="file to keep the fitted parameter set in")
    args = parser.parse_args(argv)

    if args.params:
        params = fit.load(args.params)
        found = figures(params, args.folder)
    else:
        found = bench.run(args.folder, args.corner)
        params = found["params"]
    if args.save:
        fit.save(params, args.save)
    for line in bench.lines(found):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
