# ---------------------------------------------------------------------------
# plots.py    datasheet plots from one sign-off run
# ---------------------------------------------------------------------------

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from hakpuf.bench import parse_wrdata, read_text, temperature_distances
from hakpuf.bits import ReadError
from hakpuf.cell import logged_figures

CORNERS = ("tt", "ss", "ff", "sf", "fs")
SEQUENCE = ("pwr", "dis", "vpuf", "wake")
SIZE = (6.4, 3.6)


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def row_values(spec, row):
    """Values of one row in a sign-off run's values.csv, by corner."""
    path = os.path.join(spec, "values.csv")
    found = {}
    with open(path) as handle:
        for line in csv.DictReader(handle):
            if line["row"] == row:
                found.setdefault(line["where"].split()[0], []).append(float(line["value"]))
    if not found:
        raise ReadError(f"{path} holds no values of {row}")
    return found


def run_folders(spec, bench, prefix):
    folder = os.path.join(spec, bench)
    names = sorted(name for name in os.listdir(folder) if name.startswith(prefix))
    if not names:
        raise ReadError(f"{folder} holds no run starting {prefix}")
    return [os.path.join(folder, name) for name in names]


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def power_sequence(readout, path):
    rail = parse_wrdata(read_text(os.path.join(readout, "rail.txt")), SEQUENCE)
    hg = parse_wrdata(read_text(os.path.join(readout, "hg.txt")), ("hg",))
    figure, axes = plt.subplots(figsize=SIZE)
    for name in SEQUENCE[:3]:
        times, values = rail[name]
        axes.plot([1e6 * time for time in times], values, label=name.upper())
    times, values = hg["hg"]
    axes.plot([1e6 * time for time in times], values, label="HG")
    times, values = rail["wake"]
    axes.plot([1e6 * time for time in times], values, label="WAKE", linestyle="--")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("Power-up, readout and turn-off, tt, seed 1 (extracted core)")
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def corners(spec, path):
    ones = row_values(spec, "ones_fraction")
    supply = row_values(spec, "supply_distance")
    within = row_values(spec, "within_class_model")
    noise = row_values(spec, "noise_distance_stretch")
    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    for index, corner in enumerate(CORNERS):
        left.plot([index] * len(ones[corner]), ones[corner], "o", color="C0")
    left.axhspan(40, 60, color="C2", alpha=0.12)
    left.set_xticks(range(len(CORNERS)), CORNERS)
    left.set_ylabel("ones fraction (%)")
    left.set_title("Ones fraction, 1.62 to 1.98 V (extracted core)")
    for offset, (values, label) in enumerate(((supply, "supply, array"), (within, "within, model"),
                                              (noise, "noise only, model"))):
        for index, corner in enumerate(CORNERS):
            right.plot([index + 0.15 * (offset - 1)] * len(values[corner]), values[corner], "o",
                       color=f"C{offset + 1}", label=label if index == 0 else None)
    right.axhline(10, color="C2", linewidth=0.8)
    right.set_xticks(range(len(CORNERS)), CORNERS)
    right.set_ylabel("distance (%)")
    right.set_title("Distances over the corners")
    right.legend(fontsize=8)
    for axes in (left, right):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def temperature(spec, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for seed, folder in enumerate(run_folders(spec, "temperature", "tt_"), start=1):
        _, found = temperature_distances(folder)
        axes.plot([-40, 25, 85], [found["-40"], 0.0, found["85"]], "o-", label=f"array, seed {seed}")
    for seed, folder in enumerate(run_folders(spec, "model", "tt_"), start=1):
        values = logged_figures(read_text(os.path.join(folder, "command.log")))
        within, noise = values.get("within_pct", []), values.get("noise_pct", [])
        if len(within) != 2 or len(noise) != 1:
            raise ReadError(f"{folder}: model run without two within_pct and one noise_pct")
        axes.plot([-40, 25, 85], [within[0], noise[0], within[1]], "s--",
                  label=f"model with noise, seed {seed}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("distance from 25 C (%)")
    axes.set_title("Distance against temperature, tt")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from one sign-off run.")
    parser.add_argument("spec", help="spec folder of a signoff run of signoff/hakpuf.toml")
    parser.add_argument("readout", help="readout run folder holding rail.txt and hg.txt")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    try:
        power_sequence(arguments.readout, os.path.join(arguments.out, "power_sequence.png"))
        corners(arguments.spec, os.path.join(arguments.out, "corners.png"))
        temperature(arguments.spec, os.path.join(arguments.out, "temperature.png"))
    except (OSError, ReadError, KeyError, ValueError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
