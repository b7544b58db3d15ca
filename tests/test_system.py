# ---------------------------------------------------------------------------
# test_system.py    system run figures from the sequencer's dumps
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from hakpuf import system
from hakpuf.bits import ReadError
from test_bench import figures, outputs
from test_bits import dump

STATES = "0110" * 64
ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"


def flags(count=128, id_valid=1, health_fail=0, wake_timeout=0, vdd=1.8):
    levels = {"id_valid": id_valid, "health_fail": health_fail, "wake_timeout": wake_timeout}
    levels.update({f"ones{k}": (count >> k) & 1 for k in range(system.COUNT_BITS)})
    lines = [f"vdd {vdd}"] + [f"{name} {vdd * level}" for name, level in levels.items()]
    return "\n".join(lines) + "\n"


def run_folder(tmp_path, cells=STATES, ids=STATES, flag_text=None):
    (tmp_path / "cells.txt").write_text(dump(cells))
    (tmp_path / "ids.txt").write_text(outputs(ids))
    (tmp_path / "flags.txt").write_text(flags() if flag_text is None else flag_text)
    return str(tmp_path)


def flip(states, index):
    return states[:index] + ("1" if states[index] == "0" else "0") + states[index + 1:]


# ---------------------------------------------------------------------------
# Flags
# ---------------------------------------------------------------------------

def test_ones_count_known_answer():
    _, levels = system.parse_flags(flags(count=129))
    assert system.ones_count(levels) == 129


def test_ones_count_bit_order():
    # Reversed, 2 would read as 128 and 256 as 1.
    for count in (2, 256, 257):
        _, levels = system.parse_flags(flags(count=count))
        assert system.ones_count(levels) == count


@pytest.mark.parametrize("text, message", [
    ("", "no vdd"),
    ("vdd 1.8\nid_valid 1.8\n", "lacks"),
    ("vdd 1.8\nid_valid x\n", "not a number"),
    ("vdd 1.8\nbogus 1.8\n", "unknown output"),
    ("vdd 1.8\nid_valid 1.8 0\n", "expected"),
    ("vdd 1.8\nvdd 1.8\n", "second vdd"),
])
def test_garbled_flags_fail(text, message):
    with pytest.raises(ReadError, match=message):
        system.parse_flags(text)


def test_flag_at_half_supply_fails():
    text = flags().replace("health_fail 0.0", "health_fail 0.9")
    with pytest.raises(ReadError, match="health_fail is at 0.900 V"):
        system.parse_flags(text)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_matching_identity(tmp_path, capsys):
    system.figures(run_folder(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["bit_errors"] == [0]
    assert values["ones_count"] == [128]
    assert values["count_errors"] == [0]
    assert values["ones_pct"] == [50]


def test_errors_in_both_directions(tmp_path, capsys):
    # A cell at 1 read as 0, and a cell at 0 read as 1
    ids = flip(flip(STATES, 1), 0)
    system.figures(run_folder(tmp_path, ids=ids))
    assert figures(capsys.readouterr().out)["bit_errors"] == [2]


def test_errors_with_operands_swapped(tmp_path, capsys):
    cells = flip(STATES, 5)
    system.figures(run_folder(tmp_path, cells=cells))
    values = figures(capsys.readouterr().out)
    assert values["bit_errors"] == [1]
    assert values["ones_pct"] == [pytest.approx(100 * 127 / 256, abs=1e-3)]


def test_count_disagreeing_with_identity(tmp_path, capsys):
    system.figures(run_folder(tmp_path, flag_text=flags(count=126)))
    assert figures(capsys.readouterr().out)["count_errors"] == [2]


def test_health_flag_is_printed(tmp_path, capsys):
    system.figures(run_folder(tmp_path, flag_text=flags(health_fail=1)))
    assert figures(capsys.readouterr().out)["health_fail"] == [1]


@pytest.mark.parametrize("flag_text, message", [
    (flags(id_valid=0), "without a valid identity"),
    (flags(wake_timeout=1, id_valid=0), "timed out"),
    (flags(vdd=1.62), "supplies"),
])
def test_run_without_identity_fails(tmp_path, flag_text, message):
    with pytest.raises(ReadError, match=message):
        system.figures(run_folder(tmp_path, flag_text=flag_text))


def test_missing_dump_fails(tmp_path):
    folder = run_folder(tmp_path)
    (tmp_path / "ids.txt").unlink()
    with pytest.raises(ReadError, match="ids.txt"):
        system.figures(folder)


def test_undecided_id_bit_fails(tmp_path):
    folder = run_folder(tmp_path)
    text = (tmp_path / "ids.txt").read_text().replace("\n0 3 0.0\n", "\n0 3 0.9\n")
    (tmp_path / "ids.txt").write_text(text)
    with pytest.raises(ReadError, match="id bit 3 of word 0"):
        system.figures(folder)


def test_main_reports_failure(tmp_path, capsys):
    folder = run_folder(tmp_path, flag_text=flags(id_valid=0))
    assert system.main([folder, "--figures-only"]) == 1
    assert "valid identity" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Compilation
# ---------------------------------------------------------------------------

def test_sequencer_compiles(tmp_path):
    assert system.compile_sequencer(str(tmp_path)).endswith("hakpuf_seq_cosim.vvp")


def test_compile_with_missing_source_fails(tmp_path):
    with pytest.raises(ReadError, match="iverilog"):
        system.compile_sequencer(str(tmp_path), root=str(tmp_path))


# ---------------------------------------------------------------------------
# Deck plumbing on behavioural blocks
# ---------------------------------------------------------------------------

def test_deck_on_stub_blocks(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.temp 25\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "system_stub.spice"))
    run = tmp_path / "run"
    run.mkdir()
    system.run(str(run), root=str(ROOT))
    values = figures(capsys.readouterr().out)
    assert values["bit_errors"] == [1]
    assert values["ones_count"] == [128]
    assert values["count_errors"] == [0]
    assert values["health_fail"] == [0]
    assert values["wake_us"][0] == pytest.approx(1.19, abs=0.02)
    assert values["launch_ns"][0] == pytest.approx(4.154 + 0.1, abs=0.1)
