#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sweep_keeper.py    keeper size sweep on the cell_ratio bench
# ---------------------------------------------------------------------------

"""Sweeps the keeper width and length at tt, seeds 1 and 2.

Each point gets its own copy of the cell and of the configuration under
build/cell/sweep/, so cells/hakpuf_cell.spice is never touched. The table
of every point goes to build/cell/sweep/points.csv.
"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hakpuf.cell import logged_figures  # noqa: E402

WIDTHS = (0.42, 0.6, 0.8, 1.0)
LENGTHS = (0.15, 0.25, 0.35, 0.5)
KEEPERS = ("XMN1", "XMP1", "XMN2", "XMP2")
DIFFUSION = 0.29
SEEDS = (1, 2)
FIGURES = ("offset_sigma_mv", "regen_noise_mv", "reset_noise_mv", "offset_to_noise",
           "sign_match_pct", "deciding_rail_v", "settle_lead_ns", "node_cap_ff")


def keeper_line(line, width, length):
    """A keeper device line with new W, L and the junctions that follow from W."""
    area = f"{width * DIFFUSION:.4g}"
    perimeter = f"{2 * (width + DIFFUSION):.4g}"
    fields = {"W": f"{width:g}", "L": f"{length:g}", "ad": area, "as": area,
              "pd": perimeter, "ps": perimeter}
    for key, value in fields.items():
        line, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", line, count=1)
        if count != 1:
            raise ValueError(f"no {key}= in {line!r}")
    return line


def sized_cell(text, width, length):
    lines = text.splitlines()
    found = 0
    for index, line in enumerate(lines):
        if line.split()[:1] and line.split()[0] in KEEPERS:
            lines[index] = keeper_line(line, width, length)
            found += 1
    if found != len(KEEPERS):
        raise ValueError(f"found {found} keeper lines, expected {len(KEEPERS)}")
    return "\n".join(lines) + "\n"


def point_folder(base, width, length):
    return base / f"w{width:g}_l{length:g}"


def point_rows(run, width, length):
    rows = []
    for seed in SEEDS:
        path = run / "spec" / "cell_ratio" / f"tt_sample_{seed}" / "command.log"
        values = logged_figures(path.read_text()) if path.exists() else {}
        row = {"width": width, "length": length, "seed": seed}
        for name in FIGURES:
            found = values.get(name, [])
            row[name] = found[0] if len(found) == 1 else math.nan
        rows.append(row)
    return rows


def run_point(base, width, length):
    folder = point_folder(base, width, length)
    run = folder / "run"

    # A point whose two seeds both finished is kept from an earlier sweep
    rows = point_rows(run, width, length)
    if not any(math.isnan(row[name]) for row in rows for name in FIGURES):
        return rows

    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "hakpuf_cell.spice"
    cell.write_text(sized_cell((ROOT / "cells/hakpuf_cell.spice").read_text(), width, length))
    config = folder / "hakpuf.toml"
    config.write_text((ROOT / "signoff/hakpuf.toml").read_text()
                      + f'\n[[cell]]\nname      = "hakpuf_cell"\n'
                        f'schematic = ["{cell.relative_to(ROOT)}"]\n')
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "cell_ratio", "--corner", "tt",
               "--samples", str(len(SEEDS)), "-j", "1", "--out", str(run.relative_to(ROOT))]
    with open(folder / "sim.log", "w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return point_rows(run, width, length)


def pooled(rows):
    """Offset spread pooled over the seeds, over their mean total noise."""
    sigma = math.sqrt(sum(row["offset_sigma_mv"] ** 2 for row in rows) / len(rows))
    noise = sum(math.hypot(row["regen_noise_mv"], row["reset_noise_mv"]) for row in rows) / len(rows)
    return sigma / noise


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=3, help="points simulated at once")
    parser.add_argument("--out", default="build/cell/sweep")
    arguments = parser.parse_args(argv)
    base = ROOT / arguments.out
    points = [(width, length) for width in WIDTHS for length in LENGTHS]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda point: run_point(base, *point), points))

    rows = [row for result in results for row in result]
    with open(base / "points.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, ["width", "length", "seed", *FIGURES])
        writer.writeheader()
        writer.writerows(rows)

    failed = [row for row in rows if any(math.isnan(row[name]) for name in FIGURES)]
    print(f"{'W':>5} {'L':>5} {'seed':>4} {'sigma':>7} {'regen':>6} {'reset':>6} {'ratio':>6} {'match':>6} {'lead':>6}")
    for row in rows:
        print(f"{row['width']:5.2f} {row['length']:5.2f} {row['seed']:4d} {row['offset_sigma_mv']:7.2f} "
              f"{row['regen_noise_mv']:6.3f} {row['reset_noise_mv']:6.3f} {row['offset_to_noise']:6.2f} "
              f"{row['sign_match_pct']:6.1f} {row['settle_lead_ns']:6.0f}")
    for result in results:
        if not any(row in failed for row in result):
            print(f"pooled ratio W={result[0]['width']:g} L={result[0]['length']:g}: {pooled(result):.2f}")
    if failed:
        for row in failed:
            print(f"point W={row['width']:g} L={row['length']:g} seed {row['seed']} failed, "
                  f"see {point_folder(base, row['width'], row['length'])}/sim.log", file=sys.stderr)
        return 1
    best = max(results, key=pooled)
    print(f"best W={best[0]['width']:g} L={best[0]['length']:g} pooled ratio {pooled(best):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
