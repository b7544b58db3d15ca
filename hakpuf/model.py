# ---------------------------------------------------------------------------
# model.py    ones fraction, distances and repeated power-ups
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import os
import sys

import numpy as np
from scipy import integrate, stats

from . import cell
from .bench import exit_status, figure, read_text
from .bits import ReadError

REFERENCE = 25
TEMPERATURES = (REFERENCE, -40, 85)
CELLS = 64
POWER_UPS = 1000
VOTES = 5
SPAN = 10
CORE = 3
DECIDED = 0.1


# ---------------------------------------------------------------------------
# Single cells
# ---------------------------------------------------------------------------

# A cell with offset x (volts at the tie, positive towards 1) and Gaussian
# input-referred noise sigma_n powers up as 1 with chance Phi(x / sigma_n).

def cell_one(offset, noise):
    """Chance that a cell powers up as 1."""
    offset = np.asarray(offset, dtype=float)
    if noise == 0:
        return np.where(offset > 0, 1.0, np.where(offset < 0, 0.0, 0.5))
    return stats.norm.cdf(offset / noise)


def cell_wrong(offset, noise):
    """Chance that one power-up goes against the sign of the offset."""
    offset = np.asarray(offset, dtype=float)
    if noise == 0:
        return np.where(offset == 0, 0.5, 0.0)
    return stats.norm.sf(np.abs(offset) / noise)


def cell_disagreement(first, second, first_noise, second_noise):
    """Chance that two independent power-ups of a cell differ."""
    one = cell_one(first, first_noise)
    other = cell_one(second, second_noise)
    return one * (1 - other) + other * (1 - one)


def cell_ever_flipped(offset, noise, power_ups=POWER_UPS):
    """Chance that a cell does not give the same bit in every one of the power-ups."""
    wrong = cell_wrong(offset, noise)
    return -np.expm1(power_ups * np.log1p(-wrong)) - wrong ** power_ups


def cell_vote_error(offset, noise, votes=VOTES):
    """Chance that the majority of the votes goes against the sign of the offset."""
    return stats.binom.sf(votes // 2, votes, cell_wrong(offset, noise))


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def check_inputs(sigma, noise, drift_sigma=0.0, correlation=0.0, **others):
    values = dict(others, sigma=sigma, noise=noise, drift_sigma=drift_sigma, correlation=correlation)
    for name, value in values.items():
        if not math.isfinite(value):
            raise ReadError(f"model input {name} is not a number: {value}")
    if not sigma > 0:
        raise ReadError(f"offset sigma must be positive, got {sigma}")
    if noise < 0 or drift_sigma < 0:
        raise ReadError("noise and drift sigma must not be negative")
    if abs(correlation) > 1:
        raise ReadError(f"drift correlation {correlation} is outside -1 to 1")


def noise_sigma(regeneration, reset):
    """Regeneration and clamp reset noise in quadrature, both input-referred."""
    for name, value in (("regeneration noise", regeneration), ("reset noise", reset)):
        if not (math.isfinite(value) and value >= 0):
            raise ReadError(f"{name} {value} is not a non-negative number")
    return math.hypot(regeneration, reset)


def drift(reference, other):
    """Mean and sigma of the offset change to another temperature, and its
    correlation with the reference offset."""
    reference, other = np.asarray(reference, dtype=float), np.asarray(other, dtype=float)
    if reference.shape != other.shape or reference.ndim != 1 or len(reference) < 3:
        raise ReadError("drift needs two equal lists of at least three offsets")
    change = other - reference
    sigma = float(change.std(ddof=1))
    correlation = float(np.corrcoef(reference, change)[0, 1]) if sigma > 0 else 0.0
    return float(change.mean()), sigma, correlation


# ---------------------------------------------------------------------------
# Gaussian population
# ---------------------------------------------------------------------------

def expected(per_cell, mean, sigma, breaks=(0.0,)):
    """Mean of a per-cell chance over offsets drawn from N(mean, sigma).

    The chances change over a few noise sigmas around each break, far less
    than the offset sigma, so quad is told where they are.
    """
    points = sorted({(value - mean) / sigma for value in breaks
                     if abs(value - mean) < SPAN * sigma})

    def integrand(z):
        return float(per_cell(mean + sigma * z)) * stats.norm.pdf(z)

    value, _ = integrate.quad(integrand, -SPAN, SPAN, points=points or None, limit=500,
                              epsabs=1e-12, epsrel=1e-9)
    return value


def ones_fraction(mean, sigma, noise):
    check_inputs(sigma, noise, mean=mean)
    return float(stats.norm.cdf(mean / math.hypot(sigma, noise)))


def between_class(mean, sigma, noise):
    """Distance of two dies: each cell pair differs with chance 2 p (1 - p)."""
    ones = ones_fraction(mean, sigma, noise)
    return 2 * ones * (1 - ones)


def within_class(mean, sigma, noise, drift_mean=0.0, drift_sigma=0.0, correlation=0.0):
    """Distance of a power-up at another temperature from one at 25 C.

    The drift of a cell splits into its mean, a part proportional to the
    offset, and an independent part that adds to the noise of that power-up.
    """
    check_inputs(sigma, noise, drift_sigma, correlation, mean=mean, drift_mean=drift_mean)
    slope = correlation * drift_sigma / sigma
    if not slope > -1:
        raise ReadError(f"drift slope {slope:.3f} reverses the offsets")
    other_noise = math.hypot(noise, drift_sigma * math.sqrt(1 - correlation ** 2))

    def per_cell(offset):
        moved = offset + drift_mean + slope * (offset - mean)
        return cell_disagreement(offset, moved, noise, other_noise)

    crossing = (slope * mean - drift_mean) / (1 + slope)
    return expected(per_cell, mean, sigma, breaks=(0.0, crossing))


def noise_distance(mean, sigma, noise):
    """Distance of two power-ups of one die at one temperature."""
    return within_class(mean, sigma, noise)


def ever_flipped(mean, sigma, noise, power_ups=POWER_UPS):
    """Share of cells that do not give the same bit in every one of the power-ups."""
    check_inputs(sigma, noise, mean=mean)
    return expected(lambda offset: cell_ever_flipped(offset, noise, power_ups), mean, sigma)


def vote_error(mean, sigma, noise, votes=VOTES):
    """Bit error of a majority vote against each cell's preferred state."""
    check_inputs(sigma, noise, mean=mean)
    return expected(lambda offset: cell_vote_error(offset, noise, votes), mean, sigma)


# ---------------------------------------------------------------------------
# Per-cell lists
# ---------------------------------------------------------------------------

def offsets_array(offsets):
    values = np.asarray(offsets, dtype=float)
    if values.ndim != 1 or not len(values) or not np.all(np.isfinite(values)):
        raise ReadError("offsets must be a non-empty list of numbers")
    return values


def ones_fraction_of(offsets, noise):
    return float(np.mean(cell_one(offsets_array(offsets), noise)))


def within_class_of(reference, other, noise):
    """Expected distance of two power-ups of the same cells, at two temperatures."""
    reference, other = offsets_array(reference), offsets_array(other)
    if reference.shape != other.shape:
        raise ReadError(f"{len(reference)} and {len(other)} offsets")
    return float(np.mean(cell_disagreement(reference, other, noise, noise)))


def ever_flipped_of(offsets, noise, power_ups=POWER_UPS):
    return float(np.mean(cell_ever_flipped(offsets_array(offsets), noise, power_ups)))


def vote_error_of(offsets, noise, votes=VOTES):
    return float(np.mean(cell_vote_error(offsets_array(offsets), noise, votes)))


# ---------------------------------------------------------------------------
# Monte Carlo power-ups
# ---------------------------------------------------------------------------

def power_ups(offsets, noise, count, rng, chunk=POWER_UPS, votes=VOTES):
    """Shares seen over repeated noisy power-ups of the same cells.

    ever_flipped counts the cells whose bits are not all equal, first_flipped
    the same over the first chunk, vote_error the majority votes of successive
    power-ups that go against the sign of the offset, and noise_distance
    successive power-ups that differ.
    """
    offsets = offsets_array(offsets)
    if count < chunk or count % chunk or chunk % votes:
        raise ReadError(f"{count} power-ups do not split into chunks of {chunk} and votes of {votes}")
    preferred = offsets > 0
    ones = np.zeros(len(offsets), dtype=np.int64)
    first_flipped = None
    vote_errors = 0
    differences = 0
    last = None
    for _ in range(count // chunk):
        noisy = offsets[:, None] + noise * rng.standard_normal((len(offsets), chunk)) > 0
        ones += noisy.sum(axis=1)
        if first_flipped is None:
            first_flipped = float(np.mean((ones > 0) & (ones < chunk)))
        majority = noisy.reshape(len(offsets), -1, votes).sum(axis=2) > votes // 2
        vote_errors += int(np.sum(majority != preferred[:, None]))
        differences += int(np.sum(noisy[:, 1:] != noisy[:, :-1]))
        if last is not None:
            differences += int(np.sum(noisy[:, 0] != last))
        last = noisy[:, -1]
    return {
        "ever_flipped": float(np.mean((ones > 0) & (ones < count))),
        "first_flipped": first_flipped,
        "vote_error": vote_errors / (len(offsets) * count // votes),
        "noise_distance": differences / (len(offsets) * (count - 1)),
    }


# ---------------------------------------------------------------------------
# Command bench: tied ramps at three temperatures, noise at 25 C
# ---------------------------------------------------------------------------

def temperature_run(folder, celsius, vdd, cells=CELLS):
    free, tied = cell.read_ramps(folder, f"free_{celsius}.txt",
                                 (f"tied_{celsius}.txt", f"tied_1mv_{celsius}.txt"), cells,
                                 pulsed=True)
    return cell.weighted_decisions(free, tied, cells, vdd)


def rail_figures(runs):
    """Deciding and weighted rails, their largest gap, node capacitance and settled share."""
    values = []
    for celsius in TEMPERATURES:
        values += [("deciding_rail_v", runs[celsius]["rail"]),
                   ("weighted_rail_v", runs[celsius]["weighted_rail"])]
    gap = max(abs(runs[celsius]["weighted_rail"] - runs[celsius]["rail"]) for celsius in TEMPERATURES)
    capacitances = runs[REFERENCE]["capacitances"]
    values += [("rail_gap_mv", 1e3 * gap),
               ("node_cap_ff", 1e15 * sum(capacitances) / len(capacitances)),
               ("settled_share_min", min(runs[REFERENCE]["settled"]))]
    return values


def release_figures(runs):
    """|VPUF| and the largest |Q - QB| of the free cells as CLR lets go, at each temperature, in mV."""
    values = []
    for celsius in TEMPERATURES:
        run = runs.get(celsius, {})
        if "release_vpuf" not in run or not run.get("residues"):
            raise ReadError(f"no clamp release at {celsius} C")
        values += [("release_vpuf_mv", 1e3 * abs(run["release_vpuf"])),
                   ("release_split_mv", 1e3 * max(abs(value) for value in run["residues"]))]
    return values


def cell_offsets(run, key="offsets"):
    """Tied offset plus release residue of each cell, None where the tie found no conductance."""
    return [None if offset is None else offset + residue
            for offset, residue in zip(run[key], run["residues"])]


def decided_bits(imbalances, level=DECIDED):
    """Bit of each free cell from the sign of its last Q - QB, once past the level."""
    found = []
    for index, split in enumerate(imbalances):
        last = float(split[-1])
        if not (math.isfinite(last) and abs(last) >= level):
            raise ReadError(f"cell {index} has not decided: q - qb = {1e3 * last:.1f} mV")
        found.append(1 if last > 0 else 0)
    return found


def core_cells(offsets, limit=CORE):
    """Whether each offset lies within the limit of the median, in sigmas from the interquartile range."""
    offsets = offsets_array(offsets)
    spread = stats.iqr(offsets, scale="normal")
    return np.abs(offsets - np.median(offsets)) <= limit * spread


def model_figures(runs, regeneration, reset):
    """Inputs and predictions as (name, value) pairs, in mV, ns and %.

    A cell that a tie left without an offset at any temperature is left out
    of every input. So is a cell outside the core of the 25 C offsets. Its
    tie current is far from linear in the small-signal conductance, so its
    drift runs to tens of mV, and a single such cell would set the drift
    sigma of all 64 although it never flips. within_cells_pct keeps every
    cell with an offset and takes the per-cell form, as a check on the
    Gaussian one.
    """
    offsets = {celsius: cell_offsets(runs[celsius]) for celsius in TEMPERATURES}
    resolved = [index for index in range(len(offsets[REFERENCE]))
                if all(offsets[celsius][index] is not None for celsius in TEMPERATURES)]
    if len(resolved) < 3:
        raise ReadError(f"only {len(resolved)} cells have an offset at every temperature")
    core = core_cells([offsets[REFERENCE][index] for index in resolved])
    kept = [index for index, inside in zip(resolved, core) if inside]
    by_cell = {celsius: [offsets[celsius][index] for index in kept] for celsius in TEMPERATURES}
    mean, sigma = cell.mean_sigma(by_cell[REFERENCE])
    _, tied_sigma = cell.mean_sigma(cell.resolved(runs[REFERENCE]["offsets"]))
    _, residue_sigma = cell.mean_sigma(runs[REFERENCE]["residues"])
    noise = noise_sigma(regeneration, reset)

    reference = runs[REFERENCE]
    values = [("offset_mean_mv", 1e3 * mean), ("offset_sigma_mv", 1e3 * sigma),
              ("tied_sigma_mv", 1e3 * tied_sigma), ("residue_sigma_mv", 1e3 * residue_sigma),
              ("offset_to_noise", cell.offset_to_noise(tied_sigma, regeneration, reset)),
              ("sign_match_pct", 100 * cell.sign_match(reference["offsets"], reference["residues"],
                                                       decided_bits(reference["imbalances"]))),
              ("rail_sign_match_pct", 100 * cell.sign_match(reference["rail_offsets"],
                                                            reference["residues"],
                                                            decided_bits(reference["imbalances"])))]
    within = []
    for celsius in TEMPERATURES[1:]:
        drift_mean, drift_sigma, correlation = drift(by_cell[REFERENCE], by_cell[celsius])
        values += [("drift_mean_mv", 1e3 * drift_mean), ("drift_sigma_mv", 1e3 * drift_sigma),
                   ("drift_correlation", correlation)]
        within.append(within_class(mean, sigma, noise, drift_mean, drift_sigma, correlation))
    values += [("regen_noise_mv", 1e3 * regeneration), ("reset_noise_mv", 1e3 * reset),
               ("noise_mv", 1e3 * noise)]
    values += rail_figures(runs)
    values += release_figures(runs)
    values += [("decision_window_ns", 1e9 * runs[REFERENCE]["window"]),
               ("unresolved_cells", len(offsets[REFERENCE]) - len(resolved)),
               ("outlier_cells", len(resolved) - len(kept)),
               ("ones_pct", 100 * ones_fraction(mean, sigma, noise)),
               ("between_pct", 100 * between_class(mean, sigma, noise))]
    values += [("within_pct", 100 * distance) for distance in within]
    every = {celsius: [offsets[celsius][index] for index in resolved] for celsius in TEMPERATURES}
    values += [("within_cells_pct", 100 * within_class_of(every[REFERENCE], every[celsius], noise))
               for celsius in TEMPERATURES[1:]]
    values += [("noise_pct", 100 * noise_distance(mean, sigma, noise)),
               ("flipped_pct", 100 * ever_flipped(mean, sigma, noise)),
               ("vote_error_pct", 100 * vote_error(mean, sigma, noise))]
    return values


def bench_figures(folder, noise_log, cells=CELLS):
    """Figures of the model bench from its tables and the log of the noise deck."""
    vdd = cell.read_supply(os.path.join(folder, "supply.txt"))
    runs = {celsius: temperature_run(folder, celsius, vdd, cells) for celsius in TEMPERATURES}
    noise = cell.logged_figures(noise_log)
    regeneration = 1e-3 * cell.one_figure(noise, "regen_noise_mv")
    reset = 1e-3 * cell.one_figure(noise, "reset_noise_mv")
    held = ("held_imbalance_mv", cell.one_figure(noise, "held_imbalance_mv"))
    return [held] + model_figures(runs, regeneration, reset)


# Nets whose wiring the model deck takes from the extracted core
WIRED_NETS = ("clr", "dis", "vpuf")


def simulate(folder, root="."):
    """Tied ramps at three temperatures, then the noise cell held at the 25 C deciding rail.

    The deck's wiring loads on CLR, DIS and VPUF are those of
    the extracted core in the netlist that signoff gives.
    """
    _, netlist = cell.simulator_files()
    wires = cell.wiring_params(netlist, WIRED_NETS)
    cell.simulate(folder, "model", os.path.join(root, "benches", "model.sp"), wires)
    vdd = cell.read_supply(os.path.join(folder, "supply.txt"))
    reference = temperature_run(folder, REFERENCE, vdd)
    replace = {"decide": f"{reference['rail']:.6f}",
               "window": f"{1e9 * reference['window']:.3f}n"}
    log = cell.simulate(folder, "noise", os.path.join(root, "benches", "cell_noise.sp"), replace,
                        celsius=REFERENCE)
    return bench_figures(folder, log)


def bench(folder, root="."):
    for name, value in simulate(folder, root):
        figure(name, value)


# ---------------------------------------------------------------------------
# Repeated power-ups from recorded inputs
# ---------------------------------------------------------------------------

INPUT_COLUMNS = ("corner", "seed", "celsius", "offset_mean_mv", "offset_sigma_mv",
                 "regen_noise_mv", "reset_noise_mv", "run")
NUMBER_COLUMNS = INPUT_COLUMNS[2:-1]


def read_inputs(path):
    """Rows of recorded model inputs, numbers as floats."""
    lines = [line for line in read_text(path).splitlines()
             if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != INPUT_COLUMNS:
        raise ReadError(f"{path}: columns must be {', '.join(INPUT_COLUMNS)}")
    rows = []
    for number, row in enumerate(reader, start=2):
        if None in row or None in row.values():
            raise ReadError(f"{path} row {number}: {len(lines[number - 1].split(','))} fields")
        try:
            values = {name: float(row[name]) for name in NUMBER_COLUMNS}
        except ValueError:
            raise ReadError(f"{path} row {number}: not a number") from None
        rows.append(dict(row, **values))
    if not rows:
        raise ReadError(f"{path} holds no inputs")
    return rows


REPEAT_HEADER = ("corner", "seed", "temp", "sigma_mv", "noise_mv",
                 "flip_1e3", "mc", "flip_1e5", "mc", "vote5", "mc", "noise_pct", "mc")


def repeat(path, count=100_000, dies=8, seed=1):
    """Closed forms beside seeded power-ups of drawn dies, one line for each recorded row."""
    rng = np.random.default_rng(seed)
    print(" ".join(f"{name:>9s}" for name in REPEAT_HEADER))
    for row in read_inputs(path):
        mean, sigma = 1e-3 * row["offset_mean_mv"], 1e-3 * row["offset_sigma_mv"]
        noise = 1e-3 * noise_sigma(row["regen_noise_mv"], row["reset_noise_mv"])
        offsets = rng.normal(mean, sigma, dies * 256)
        seen = power_ups(offsets, noise, count, rng)
        shares = (ever_flipped(mean, sigma, noise), seen["first_flipped"],
                  ever_flipped(mean, sigma, noise, count), seen["ever_flipped"],
                  vote_error(mean, sigma, noise), seen["vote_error"],
                  noise_distance(mean, sigma, noise), seen["noise_distance"])
        line = [f"{row['corner']:>9s}", f"{row['seed']:>9s}", f"{row['celsius']:9.0f}",
                f"{1e3 * sigma:9.2f}", f"{1e3 * noise:9.3f}"]
        line += [f"{100 * share:8.4f}%" for share in shares]
        print(" ".join(line))


# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hakpuf.model",
                                     description="The hakpuf model: its bench and repeated power-ups.")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("bench", help="tied ramps and noise, then the model's figures")
    run.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                     help="run folder (default: $SIGNOFF_DIR)")
    again = commands.add_parser("repeat", help="repeated power-ups from recorded inputs")
    again.add_argument("inputs", help="CSV of recorded inputs")
    again.add_argument("--power-ups", type=int, default=100_000)
    again.add_argument("--dies", type=int, default=8)
    arguments = parser.parse_args(argv)
    label = f"hakpuf.model {arguments.command}"
    if arguments.command == "repeat":
        return exit_status(label, repeat, arguments.inputs, arguments.power_ups, arguments.dies)
    if not arguments.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    return exit_status(label, bench, arguments.folder)


if __name__ == "__main__":
    sys.exit(main())
