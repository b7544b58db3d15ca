# ---------------------------------------------------------------------------
# test_agreement.py    model against array figures of the agreement bench
# ---------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from hakpuf import agreement
from hakpuf.bits import ReadError, UnsettledCell
from test_model import OFFSETS, figures_of, model_folder

VDD = 1.8
ROOT = Path(__file__).resolve().parent.parent


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def test_flipped_cells_in_both_orders():
    assert agreement.flipped("0110", "0011") == {1, 3}
    assert agreement.flipped("0011", "0110") == {1, 3}
    with pytest.raises(ReadError, match="length"):
        agreement.flipped("011", "0110")


def test_model_flips_are_sign_changes_in_both_orders():
    reference = [0.01, -0.01, None, 0.02, -0.03]
    other = [-0.01, -0.02, 0.01, 0.02, 0.001]
    assert agreement.model_flipped(reference, other) == {0, 4}
    assert agreement.model_flipped(other, reference) == {0, 4}
    with pytest.raises(ReadError, match="4 and 5"):
        agreement.model_flipped(reference[:4], other)


def test_model_distance_counts_an_unresolved_cell_as_half():
    reference = [0.01, -0.01, 0.02, 0.03]
    assert agreement.model_distance(reference, [-0.01, -0.01, 0.02, 0.03]) == 0.25
    assert agreement.model_distance([-0.01, -0.01, 0.02, 0.03], reference) == 0.25
    assert agreement.model_distance(reference, [-0.01, -0.01, None, 0.03]) == 0.375
    with pytest.raises(ReadError, match="3 and 4"):
        agreement.model_distance(reference[:3], reference)


def test_unsettled_cell_fails():
    run = {"imbalances": [[0.0, 1.7], [0.0, 0.3]]}
    with pytest.raises(UnsettledCell):
        agreement.array_bits(run, VDD)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def run(offsets_mv, bits, residues_mv=None, rail=0.6, rail_offsets_mv=None, weighted=None):
    residues_mv = residues_mv or [0.0] * len(offsets_mv)
    rail_offsets_mv = rail_offsets_mv or offsets_mv
    return {"offsets": [None if value is None else 1e-3 * value for value in offsets_mv],
            "rail_offsets": [None if value is None else 1e-3 * value for value in rail_offsets_mv],
            "residues": [1e-3 * value for value in residues_mv],
            "imbalances": [[0.0, 1.7 if bit == "1" else -1.7] for bit in bits],
            "rail": rail,
            "weighted_rail": rail if weighted is None else weighted,
            "capacitances": [1e-15 * (index + 1) for index in range(len(offsets_mv))],
            "settled": [1.0 - 0.01 * index for index in range(len(offsets_mv))]}


# Cell 5's residue turns its tied offset of +3 mV negative, so it matches its
# 0 at 25 C; cell 7 powers up against its offset. At -40 C the model flips
# cells 1 and 6 and the array cells 1 to 4; at 85 C the model flips none and
# the array cell 4, and cell 6 has no offset. The offsets at the deciding rail
# differ at -40 C in cell 3, which they flip as the array does.
RESIDUES = [0, 0, 0, 0, 0, -4, 0, 0]
RUNS = {
    25: run([10, 8, 6, -4, -6, 3, -2, 5], "11100000", RESIDUES, 0.60, weighted=0.61),
    -40: run([10, -8, 6, -4, -6, 3, 2, 5], "10011000", RESIDUES, 0.55,
             [10, -8, 6, 4, -6, 3, 2, 5], 0.57),
    85: run([10, 8, 6, -4, -6, 3, None, 5], "11101000", RESIDUES, 0.65, weighted=0.64),
}


def test_figures_known_answer():
    values = figures_of(agreement.agreement_figures(RUNS, VDD))
    # cold: model 25 %, array 50 %; hot: model half a cell of 8, array 12.5 %
    assert values["error_pp"] == [pytest.approx(25.0)]
    assert values["cold_array_pct"] == [pytest.approx(50.0)]
    assert values["cold_model_pct"] == [pytest.approx(25.0)]
    assert values["hot_array_pct"] == [pytest.approx(12.5)]
    assert values["hot_model_pct"] == [pytest.approx(6.25)]
    assert values["sign_match_pct"] == [pytest.approx(87.5)]
    assert values["cold_sign_match_pct"] == [pytest.approx(37.5)]
    assert values["hot_sign_match_pct"] == [pytest.approx(62.5)]
    assert values["array_flips"] == [5]
    assert values["model_flips"] == [2]
    assert values["flips_found"] == [1]
    assert values["flips_missed"] == [4]
    assert values["unresolved_cells"] == [1]
    assert values["ones_pct"] == [pytest.approx(37.5)]
    assert values["deciding_rail_v"] == [0.60, 0.55, 0.65]
    assert values["weighted_rail_v"] == [0.61, 0.57, 0.64]
    assert values["rail_gap_mv"] == [pytest.approx(20.0)]
    assert values["node_cap_ff"] == [pytest.approx(4.5)]
    assert values["settled_share_min"] == [pytest.approx(0.93)]
    assert values["rail_sign_match_pct"] == [pytest.approx(87.5)]
    assert values["cold_rail_sign_match_pct"] == [pytest.approx(50.0)]
    assert values["rail_flips_missed"] == [3]
    combined = [10, 8, 6, -4, -6, -1, -2, 5]
    assert values["offset_sigma_mv"] == [pytest.approx(np.std(combined, ddof=1))]


def test_error_is_the_worse_temperature():
    runs = {**RUNS, -40: run([10, -8, 6, -4, -6, 3, 2, 5], "10110000", RESIDUES)}
    values = figures_of(agreement.agreement_figures(runs, VDD))
    assert values["cold_array_pct"] == [pytest.approx(25.0)]
    assert values["error_pp"] == [pytest.approx(6.25)]


def test_sign_match_counts_the_residue():
    runs = {**RUNS, 25: run([10, 8, 6, -4, -6, 3, -2, 5], "11100000")}
    values = figures_of(agreement.agreement_figures(runs, VDD))
    assert values["sign_match_pct"] == [pytest.approx(75.0)]


def test_offsets_and_bits_of_unequal_number_fail():
    runs = {**RUNS, 85: run([10, 8, 6, -4, -6, 3, 2], "1110100", RESIDUES[:7])}
    with pytest.raises(ReadError):
        agreement.agreement_figures(runs, VDD)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def test_bench_figures_from_tables(tmp_path):
    model_folder(tmp_path)
    values = figures_of(agreement.bench_figures(tmp_path, cells=4))
    assert values["error_pp"] == [0.0]
    assert values["sign_match_pct"] == [100.0]
    assert values["array_flips"] == [0]
    assert values["offset_sigma_mv"] == [pytest.approx(1e3 * np.std(OFFSETS[25], ddof=1))]
    assert math.isclose(values["ones_pct"][0], 50.0)


@pytest.mark.parametrize("damage, message", [
    (lambda path: (path / "tied_1mv_85.txt").unlink(), "can't read"),
    (lambda path: (path / "free_-40.txt").write_text("time v(vpuf)\n0 x\n"), "header"),
    (lambda path: (path / "supply.txt").write_text("vdd = high\n"), "not a number"),
])
def test_missing_or_garbled_tables_fail(tmp_path, damage, message):
    model_folder(tmp_path)
    damage(tmp_path)
    with pytest.raises(ReadError, match=message):
        agreement.bench_figures(tmp_path, cells=4)


def test_command_without_simulator_settings_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert agreement.main([str(tmp_path)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_command_reads_the_whole_array(tmp_path, capsys):
    model_folder(tmp_path)
    assert agreement.main([str(tmp_path), "--figures"]) == 1
    assert "header" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def test_ties_follow_the_temperature_bench_circuit():
    spec = importlib.util.spec_from_file_location("gen_agreement", ROOT / "benches" / "gen_agreement.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    lines = (ROOT / "benches" / "agreement.sp").read_text().splitlines()
    first_tie = lines.index("VT0 xmacro.xcore.xr0c0_q t0 0")
    circuit = generator.circuit()
    start = lines.index(circuit[0])
    assert lines[start:start + len(circuit)] == circuit
    assert start + len(circuit) < first_tie
    added = [line.split()[0] for line in lines[first_tie:lines.index(".control")]
             if line.strip() and line[0] not in "*+."]
    assert len(added) == 2 * 256 + 3
    assert {name[0] for name in added} == {"V", "R", "E", "B"}
