# ---------------------------------------------------------------------------
# test_reset_noise.py    decks and figures of the reset noise estimate
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import reset_noise  # noqa: E402
from hakpuf import bits  # noqa: E402

# ---------------------------------------------------------------------------
# Draws
# ---------------------------------------------------------------------------

def test_draws_repeat_for_a_seed():
    assert reset_noise.draw_normals(1, 3) == reset_noise.draw_normals(1, 3)
    assert reset_noise.draw_normals(1, 3) != reset_noise.draw_normals(2, 3)


def test_gain_places_sqrt_ktc_of_charge():
    capacitances = {key: 2e-15 for key in reset_noise.nodes()}
    gains = reset_noise.kick_gains([1.0] * 2 * bits.CELLS, capacitances, 300.0)
    expected = math.sqrt(reset_noise.BOLTZMANN * 300.0 * 2e-15)
    assert gains[0] * reset_noise.PULSE == pytest.approx(expected)


def test_plans_hold_every_draw_once_after_a_quiet_power_up():
    schedule = reset_noise.plans(12, 2)
    assert all(plan[0] == "quiet" for plan in schedule)
    draws = sorted(draw for plan in schedule for index, draw in plan.items() if index)
    assert draws == list(range(12))


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

def test_frozen_configuration_drops_the_layout(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "hakpuf.toml").write_text((ROOT / "signoff" / "hakpuf.toml").read_text())
    monkeypatch.setattr(reset_noise, "ROOT", tmp_path)
    core = tmp_path / "hakpuf_core.spice"
    text = reset_noise.configuration(tmp_path, "frozen.toml", ["powerup0"], core).read_text()
    block = text.split('name       = "hakpuf_core"')[1].split("\n\n")[0]
    assert "layout" not in block
    assert 'schematic  = ["hakpuf_core.spice"]' in block
    assert 'figure  = "powerup0.release_ns"' in text


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_capacitance_from_step(tmp_path):
    lines = ["kelvin 298.15"]
    lines += [f"{row} {column} 0.025 0.02" for row in range(bits.ROWS) for column in range(bits.COLUMNS)]
    path = tmp_path / "capacitance.txt"
    path.write_text("\n".join(lines) + "\n")
    kelvin, capacitances = reset_noise.read_capacitances(path)
    assert kelvin == 298.15
    assert capacitances[0, 0, "q"] == pytest.approx(2e-15)
    assert capacitances[15, 15, "qb"] == pytest.approx(2.5e-15)


def test_negative_step_fails(tmp_path):
    path = tmp_path / "capacitance.txt"
    path.write_text("kelvin 298.15\n0 0 -0.01 0.02\n")
    with pytest.raises(SystemExit, match="plausible"):
        reset_noise.read_capacitances(path)


def test_summary_counts_differing_cells():
    reference = "0" * bits.CELLS
    noisy = ["1" + "0" * (bits.CELLS - 1), "01" + "0" * (bits.CELLS - 2)]
    figures = reset_noise.summary(reference, [reference, reference], noisy)
    assert figures["numerical_cells"] == 0
    assert figures["differ_cells"] == [1, 1]
    assert figures["differ_pct_max"] == pytest.approx(100 / bits.CELLS)
    assert figures["between_noisy_pct_mean"] == pytest.approx(200 / bits.CELLS)
