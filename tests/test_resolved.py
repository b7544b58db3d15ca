# ---------------------------------------------------------------------------
# test_resolved.py    resolved-cell counters of the identity benches
# ---------------------------------------------------------------------------

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from hakpuf import bits

ROOT = Path(__file__).resolve().parent.parent
TERM = re.compile(r"u\(abs\(v\(([\w.]+)\) - v\(([\w.]+)\)\) - 0\.5 \* v\(vdd\)\)")


def terms(name):
    """(q, qb) net pairs of the counter in a committed include file."""
    lines = (ROOT / "benches" / name).read_text().splitlines()
    sources = [line for line in lines if line.startswith("BRESOLVED")]
    assert len(sources) == 1
    body = [line for line in lines if not line.startswith("*")]
    expression = " ".join(body).split(" V = ", 1)[1].replace("+ + ", "+ ")
    pairs = TERM.findall(expression)
    assert expression.count("u(") == len(pairs)
    return pairs


def count(pairs, volts, vdd):
    """The counter's value, evaluated as ngspice evaluates u(x): 1 for x > 0."""
    return sum(1 for q, qb in pairs if abs(volts[q] - volts[qb]) - 0.5 * vdd > 0)


def read(vdd, q, qb):
    try:
        bits.cell_bit(q, qb, vdd)
    except bits.UnsettledCell:
        return False
    return True


# ---------------------------------------------------------------------------
# Nets
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, cores", [
    ("resolved.inc", ["xmacro.xcore"]),
    ("resolved_dies.inc", ["xmacro1.xcore", "xmacro2.xcore"]),
])
def test_counter_names_every_cell_once(name, cores):
    pairs = terms(name)
    expected = [(f"{core}.xr{row}c{column}_q", f"{core}.xr{row}c{column}_qb")
                for core in cores for row in range(16) for column in range(16)]
    assert pairs == expected
    assert len(set(pairs)) == 256 * len(cores)


# ---------------------------------------------------------------------------
# Test against the bit reader
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
@pytest.mark.parametrize("split", [-1.2, -0.91, -0.5, -0.01, 0.0, 0.01, 0.5, 0.91, 1.2])
def test_counter_resolves_exactly_where_bits_reads(vdd, split):
    pairs = terms("resolved.inc")
    low = 0.3
    volts = {}
    for q, qb in pairs:
        volts[q], volts[qb] = low + max(split, 0) * vdd, low + max(-split, 0) * vdd
    resolved = count(pairs, volts, vdd)
    q, qb = volts[pairs[0][0]], volts[pairs[0][1]]
    assert resolved == (256 if read(vdd, q, qb) else 0)


def test_counter_at_the_threshold_is_unresolved():
    pairs = terms("resolved.inc")
    vdd = 1.8
    volts = {net: 0.0 for pair in pairs for net in pair}
    volts[pairs[0][0]] = 0.9
    volts[pairs[1][1]] = 0.9 + 1e-6
    volts[pairs[2][0]] = 0.45
    volts[pairs[3][1]] = 1.8
    assert count(pairs, volts, vdd) == 2
    assert not read(vdd, 0.9, 0.0)
    assert read(vdd, 0.0, 0.9 + 1e-6)


def test_counter_counts_each_die():
    pairs = terms("resolved_dies.inc")
    vdd = 1.8
    volts = {net: 0.0 for pair in pairs for net in pair}
    for q, _ in pairs[:300]:
        volts[q] = vdd
    assert count(pairs, volts, vdd) == 300
    for q, _ in pairs[:300]:
        volts[q] = 0.5 * vdd
    assert count(pairs, volts, vdd) == 0
    assert math.isclose(0.5 * vdd, 0.9)


# ---------------------------------------------------------------------------
# Generator input
# ---------------------------------------------------------------------------

def test_generator_refuses_an_unknown_target(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/resolved.py"),
                             str(tmp_path / "resolved_three.inc")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "resolved_three.inc").exists()


def test_checkerboard_refuses_an_unknown_target(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/checkerboard.py"),
                             str(tmp_path / "checkerboard_die.ic")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "checkerboard_die.ic").exists()
