# ---------------------------------------------------------------------------
# agreement.py    model against the array on temperature distance
# ---------------------------------------------------------------------------

import argparse
import os
import sys

from . import bits, cell, model
from .bench import exit_status, figure
from .bits import ReadError

REFERENCE = model.REFERENCE
OTHERS = tuple(celsius for celsius in model.TEMPERATURES if celsius != REFERENCE)
NAMES = {-40: "cold", 85: "hot"}


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def array_bits(run, vdd):
    """Bit string of the free power-up, in read order; an unsettled cell fails."""
    return "".join(str(bit) for bit in cell.settled_bits(run["imbalances"], vdd))


def flipped(first, second):
    """Indices of the cells whose bits differ between two strings."""
    bits.hamming_distance(first, second)
    return {index for index, (one, other) in enumerate(zip(first, second)) if one != other}


def model_flipped(reference, other):
    """Indices of the cells whose offset changes sign; an unresolved cell flips in neither."""
    if len(reference) != len(other):
        raise ReadError(f"{len(reference)} and {len(other)} offsets")
    return {index for index, (first, second) in enumerate(zip(reference, other))
            if first is not None and second is not None and (first > 0) != (second > 0)
            and first != 0 and second != 0}


def model_distance(reference, other):
    """Temperature distance that the offsets predict with no noise.

    A cell that a tie left without an offset at either temperature enters
    with offset zero, which the model powers up either way with equal chance,
    so it adds half a cell to the distance.
    """
    if len(reference) != len(other):
        raise ReadError(f"{len(reference)} and {len(other)} offsets")
    known = [[0.0 if offset is None else offset for offset in offsets]
             for offsets in (reference, other)]
    return model.within_class_of(*known, 0.0)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def agreement_figures(runs, vdd):
    """Figures as (name, value) pairs, in pp, %, mV, V and counts.

    error_pp is the larger of the two temperatures' differences between the
    model's distance and the array's, in percentage points. The flip counts
    add up both temperatures.
    """
    offsets = {celsius: model.cell_offsets(runs[celsius]) for celsius in model.TEMPERATURES}
    rail_offsets = {celsius: model.cell_offsets(runs[celsius], "rail_offsets")
                    for celsius in model.TEMPERATURES}
    strings = {celsius: array_bits(runs[celsius], vdd) for celsius in model.TEMPERATURES}
    count = len(strings[REFERENCE])
    if any(len(offsets[celsius]) != count or len(strings[celsius]) != count
           for celsius in model.TEMPERATURES):
        raise ReadError("offsets and bits differ in number")

    # Distances and flipped cells
    distances = []
    errors = []
    array_flips = model_flips = found = rail_found = 0
    for celsius in OTHERS:
        array_distance = bits.fractional_distance(strings[celsius], strings[REFERENCE])
        predicted = model_distance(offsets[REFERENCE], offsets[celsius])
        errors.append(100 * abs(predicted - array_distance))
        distances += [(f"{NAMES[celsius]}_array_pct", 100 * array_distance),
                      (f"{NAMES[celsius]}_model_pct", 100 * predicted)]
        by_array = flipped(strings[REFERENCE], strings[celsius])
        by_model = model_flipped(offsets[REFERENCE], offsets[celsius])
        by_rail = model_flipped(rail_offsets[REFERENCE], rail_offsets[celsius])
        array_flips += len(by_array)
        model_flips += len(by_model)
        found += len(by_array & by_model)
        rail_found += len(by_array & by_rail)

    # Sign match of each temperature, weighted and at the deciding rail
    matches = {}
    rail_matches = {}
    for celsius in model.TEMPERATURES:
        run = runs[celsius]
        cell_bits = [int(bit) for bit in strings[celsius]]
        matches[celsius] = 100 * cell.sign_match(run["offsets"], run["residues"], cell_bits)
        rail_matches[celsius] = 100 * cell.sign_match(run["rail_offsets"], run["residues"], cell_bits)

    unresolved = sum(1 for index in range(count)
                     if any(offsets[celsius][index] is None for celsius in model.TEMPERATURES))
    _, sigma = cell.mean_sigma(cell.resolved(offsets[REFERENCE]))
    values = [("error_pp", max(errors)),
              ("sign_match_pct", matches[REFERENCE]),
              ("array_flips", array_flips),
              ("model_flips", model_flips),
              ("flips_found", found),
              ("flips_missed", array_flips - found)]
    values += distances
    values += [(f"{NAMES[celsius]}_sign_match_pct", matches[celsius]) for celsius in OTHERS]
    values += [("rail_sign_match_pct", rail_matches[REFERENCE])]
    values += [(f"{NAMES[celsius]}_rail_sign_match_pct", rail_matches[celsius]) for celsius in OTHERS]
    values += [("rail_flips_missed", array_flips - rail_found),
               ("offset_sigma_mv", 1e3 * sigma),
               ("ones_pct", 100 * bits.ones_fraction(strings[REFERENCE])),
               ("unresolved_cells", unresolved)]
    values += model.rail_figures(runs)
    return values


def bench_figures(folder, cells=bits.CELLS):
    vdd = cell.read_supply(os.path.join(folder, "supply.txt"))
    runs = {celsius: model.temperature_run(folder, celsius, vdd, cells)
            for celsius in model.TEMPERATURES}
    return agreement_figures(runs, vdd)


def show(folder):
    for name, value in bench_figures(folder):
        figure(name, value)


def bench(folder, root="."):
    """Free and tied power-ups of the macro at three temperatures, then the figures."""
    cell.simulate(folder, "agreement", os.path.join(root, "benches", "agreement.sp"))
    show(folder)


# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hakpuf.agreement",
                                     description="The model against the array on temperature distance.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--figures", action="store_true",
                        help="figures from the tables of a finished run, without simulating")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    action = show if arguments.figures else bench
    return exit_status("hakpuf.agreement", action, arguments.folder)


if __name__ == "__main__":
    sys.exit(main())
