# ---------------------------------------------------------------------------
# test_bits.py    bit reading, distances and ones count
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from hakpuf import bits
from hakpuf.bits import ReadError, UnsettledCell

CASES = Path(__file__).parent / "cases"


def dump(states, vdd=1.8, skip=()):
    """A cell dump with Q and QB at the rails for the given bit states."""
    lines = [f"vdd {vdd}"]
    for index, state in enumerate(states):
        row, column = divmod(index, bits.COLUMNS)
        if (row, column) in skip:
            continue
        q, qb = (vdd, 0.0) if state == "1" else (0.0, vdd)
        lines.append(f"{row} {column} {q} {qb}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Cell states
# ---------------------------------------------------------------------------

def test_cell_bit_follows_q():
    assert bits.cell_bit(1.8, 0.0, 1.8) == 1
    assert bits.cell_bit(0.0, 1.8, 1.8) == 0


def test_cell_bit_threshold_is_half_supply():
    assert bits.cell_bit(0.95, 0.0, 1.8) == 1
    assert bits.cell_bit(0.0, 0.95, 1.8) == 0
    with pytest.raises(UnsettledCell):
        bits.cell_bit(0.85, 0.0, 1.8)
    with pytest.raises(UnsettledCell):
        bits.cell_bit(0.0, 0.85, 1.8)


def test_unsettled_cell_fails():
    with pytest.raises(UnsettledCell, match="not settled"):
        bits.cell_bit(0.91, 0.90, 1.8)


def test_cell_bit_rejects_nan_and_bad_supply():
    with pytest.raises(ReadError):
        bits.cell_bit(math.nan, 0.0, 1.8)
    with pytest.raises(ReadError):
        bits.cell_bit(1.8, 0.0, 0.0)


# ---------------------------------------------------------------------------
# Distances and ones count
# ---------------------------------------------------------------------------

def test_ones_fraction_known_answer():
    assert bits.ones_fraction("1101") == pytest.approx(0.75)
    assert bits.ones_fraction("0001") == pytest.approx(0.25)
    assert bits.ones_fraction("0000") == 0.0


def test_distance_known_answer_both_orders():
    first, second = "11110000", "10100000"
    assert bits.hamming_distance(first, second) == 2
    assert bits.hamming_distance(second, first) == 2
    assert bits.fractional_distance(first, second) == pytest.approx(0.25)
    assert bits.fractional_distance(second, first) == pytest.approx(0.25)


def test_distance_of_complements_is_one():
    assert bits.fractional_distance("0110", "1001") == 1.0
    assert bits.fractional_distance("0110", "0110") == 0.0


def test_unequal_lengths_fail_in_both_orders():
    with pytest.raises(ReadError, match="length"):
        bits.fractional_distance("0101", "010")
    with pytest.raises(ReadError, match="length"):
        bits.fractional_distance("010", "0101")


@pytest.mark.parametrize("garbled", ["", "01x1", "0 1", "0121", None])
def test_garbled_strings_fail(garbled):
    with pytest.raises(ReadError):
        bits.ones_fraction(garbled)
    with pytest.raises(ReadError):
        bits.fractional_distance("0101", garbled)


# ---------------------------------------------------------------------------
# Array dumps
# ---------------------------------------------------------------------------

def test_dump_reads_in_word_order():
    states = "10" * 8 + "0" * 240
    vdd, cells = bits.parse_cells(dump(states))
    assert vdd == 1.8
    assert bits.bit_string(vdd, cells) == states
    assert bits.mean_split(cells) == pytest.approx(1.8)


def test_dump_row_is_the_word():
    states = "0" * 16 + "1" + "0" * 239
    vdd, cells = bits.parse_cells(dump(states))
    assert cells[1, 0] == (1.8, 0.0)
    assert bits.bit_string(vdd, cells).index("1") == 16


def test_dump_with_unsettled_cell_fails():
    text = dump("0" * 256).replace("5 7 0.0 1.8", "5 7 0.95 0.9")
    vdd, cells = bits.parse_cells(text)
    with pytest.raises(UnsettledCell, match="cell 5,7"):
        bits.bit_string(vdd, cells)


def test_dump_missing_cell_fails():
    with pytest.raises(ReadError, match="lacks 1 of 256"):
        bits.parse_cells(dump("1" * 256, skip={(15, 15)}))


def test_dump_without_supply_fails():
    text = dump("1" * 256).replace("vdd 1.8\n", "")
    with pytest.raises(ReadError, match="no vdd"):
        bits.parse_cells(text)


def test_dump_duplicate_and_outside_cells_fail():
    text = dump("1" * 256)
    with pytest.raises(ReadError, match="twice"):
        bits.parse_cells(text + "3 3 1.8 0.0\n")
    with pytest.raises(ReadError, match="outside"):
        bits.parse_cells(text + "16 0 1.8 0.0\n")


def test_short_and_garbled_files_fail():
    with pytest.raises(ReadError, match="lacks 253"):
        bits.read_cells_file(CASES / "cells_short.txt")
    with pytest.raises(ReadError, match="line 3"):
        bits.read_cells_file(CASES / "cells_garbled.txt")
    with pytest.raises(ReadError, match="can't read"):
        bits.read_cells_file(CASES / "no_such_dump.txt")
