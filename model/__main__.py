# ----------------------------------------------------------------------------
# __main__.py    fits the model or prints its figures
# ----------------------------------------------------------------------------
import argparse
import pathlib
import sys

from . import bench, fit
from .figures import figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="loop model fit and figures")
    parser.add_argument("--folder", required=True)
    parser.add_argument("--params", help="parameter set to use instead of a fit")
    parser.add_argument("--corner", help="corner of the fit when run outside signoff")
    parser.add_argument("--save", help="file to keep the fitted parameter set in")
    parser.add_argument("--note", help="text put before the saved set's source")
    args = parser.parse_args(argv)

    folder = pathlib.Path(args.folder)
    if args.params:
        params = fit.load(args.params)
        model_folder = folder
    else:
        params = fit.from_blocks(folder / "blocks", args.corner)
        model_folder = folder / "model"

    # save before the figures, so that a broken model case keeps the fit
    if args.save:
        if args.note:
            params["source"] = f"{args.note}, {params['source']}"
        fit.save(params, args.save)

    found = figures(params, model_folder)
    for line in bench.lines(found):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
