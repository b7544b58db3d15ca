# ---------------------------------------------------------------------------
# within.py    model's within-class figure against the extracted array
# ---------------------------------------------------------------------------

import argparse
import os
import sys

from . import bench, cell, model
from .bench import exit_status, figure
from .bits import ReadError

OTHERS = ("-40", "85")


def model_within(values):
    """The model's within-class distances in %, keyed as the temperature bench keys its dumps."""
    found = [value for name, value in values if name == "within_pct"]
    if len(found) != len(OTHERS):
        raise ReadError(f"model gave {len(found)} within-class figures, expected {len(OTHERS)}")
    return dict(zip((str(celsius) for celsius in model.TEMPERATURES[1:]), found))


def margins(predicted, measured):
    """Model's within-class distance less the array's temperature distance, in pp, per temperature."""
    missing = [name for name in OTHERS if name not in predicted or name not in measured]
    if missing:
        raise ReadError(f"no figure at {', '.join(missing)} C")
    return {name: predicted[name] - measured[name] for name in OTHERS}


def figures(predicted, measured, release):
    values = []
    for name in OTHERS:
        values += [("array_pct", measured[name]), ("model_pct", predicted[name])]
    values += [("within_margin_pp", margin) for margin in margins(predicted, measured).values()]
    return values + bench.release_values(release.values())


def simulate(folder, root="."):
    """The model bench, then the macro powered up at three temperatures."""
    predicted = model_within(model.simulate(folder, root))
    cell.simulate(folder, "temperature", os.path.join(root, "benches", "temperature.sp"))
    _, measured = bench.temperature_distances(folder)
    return figures(predicted, measured, bench.temperature_releases(folder))


def show(folder):
    for name, value in simulate(folder):
        figure(name, value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hakpuf.within",
                                     description="The model's within-class figure against the array.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    return exit_status("hakpuf.within", show, arguments.folder)


if __name__ == "__main__":
    sys.exit(main())
