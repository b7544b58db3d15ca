# ---------------------------------------------------------------------------
# test_bench.py    bench figures from dumps
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from hakpuf import bench, bits
from hakpuf.bits import ReadError
from test_bits import dump

CASES = Path(__file__).parent / "cases"
RAIL = bench.RAIL


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, number = line.partition(" = ")
        values.setdefault(name, []).append(float(number))
    return values


def outputs(states, vdd=1.8, low=0.0, high=None):
    high = vdd if high is None else high
    lines = [f"vdd {vdd}"]
    for index, state in enumerate(states):
        word, bit = divmod(index, bits.COLUMNS)
        lines.append(f"{word} {bit} {high if state == '1' else low}")
    return "\n".join(lines) + "\n"


def resolved_dump(states, vdd=1.8, split=1.2, crossed=(), skip=()):
    """Cells at the resolved moment, Q - QB at +-split and staying on its side unless crossed."""
    lines = [f"vdd {vdd}"]
    for index, state in enumerate(states):
        row, column = divmod(index, bits.COLUMNS)
        if (row, column) in skip:
            continue
        sign = 1 if state == "1" else -1
        q, qb = (split, 0.0) if sign > 0 else (0.0, split)
        low, high = sorted((sign * split, sign * vdd))
        if (row, column) in crossed:
            low, high = (-vdd, high) if sign > 0 else (low, vdd)
        lines.append(f"{row} {column} {q} {qb} {low} {high}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def test_crossing_is_interpolated():
    times, values = [0.0, 1.0, 2.0], [0.0, 1.0, 0.0]
    assert bench.first_crossing(times, values, 0.25) == pytest.approx(0.25)
    assert bench.first_crossing(times, values, 0.25, rising=False) == pytest.approx(1.75)
    with pytest.raises(ReadError, match="does not rise"):
        bench.first_crossing(times, values, 1.5)


def test_running_dip_known_answer():
    times = [0, 1, 2, 3, 4, 5]
    values = [0.0, 0.5, 0.47, 0.9, 0.89, 0.2]
    assert bench.running_dip(times, values, 0, 4) == pytest.approx(0.03)
    assert bench.running_dip(times, values, 0, 5) == pytest.approx(0.7)


def test_rising_rail_has_no_dip():
    times = [0, 1, 2, 3]
    assert bench.running_dip(times, [0.0, 0.6, 1.2, 1.8], 0, 3) == 0.0


def test_ramp_dip_of_case_file():
    rail = bench.parse_wrdata((CASES / "rail_dip.txt").read_text(), RAIL)
    assert bench.ramp_dip(rail, 1.8) == pytest.approx(0.012, abs=1e-6)


def test_garbled_wrdata_fails():
    with pytest.raises(ReadError, match="line 2"):
        bench.parse_wrdata((CASES / "rail_garbled.txt").read_text(), RAIL)
    with pytest.raises(ReadError, match="fewer than two"):
        bench.parse_wrdata("", RAIL)


def test_dip_window_opens_when_dis_falls():
    text = (CASES / "rail_dip.txt").read_text()
    early = text.replace(" 2.0e-07 0.0 2.0e-07 -0.009", " 2.0e-07 1.8 2.0e-07 -0.009")
    early = early.replace(" 5.0e-07 0.0 5.0e-07  0.600", " 5.0e-07 1.8 5.0e-07  0.600")
    rail = bench.parse_wrdata(early, RAIL)
    assert bench.ramp_dip(rail, 1.8) == pytest.approx(0.005, abs=1e-6)
    rail = bench.parse_wrdata(text, RAIL)
    assert bench.running_dip(*rail["vpuf"], 0.0, 1.05e-6) == pytest.approx(0.022, abs=1e-6)


def test_ramp_without_wake_fails():
    text = (CASES / "rail_dip.txt").read_text()
    rows = [line.split() for line in text.splitlines()]
    for row in rows:
        row[7] = "0"
    rail = bench.parse_wrdata("\n".join(" ".join(row) for row in rows), RAIL)
    with pytest.raises(ReadError, match="does not rise"):
        bench.ramp_dip(rail, 1.8)


# ---------------------------------------------------------------------------
# Readout comparison
# ---------------------------------------------------------------------------

def test_matching_outputs_have_no_errors():
    states = "0110" * 64
    vdd, samples = bench.parse_outputs(outputs(states))
    errors, margin = bench.bit_errors(states, vdd, samples)
    assert errors == 0
    assert margin == pytest.approx(0.9)


def test_each_flipped_output_counts_once():
    states = "0110" * 64
    read = "1" + states[1:17] + ("0" if states[17] == "1" else "1") + states[18:]
    vdd, samples = bench.parse_outputs(outputs(read))
    errors, margin = bench.bit_errors(states, vdd, samples)
    assert errors == 2
    assert margin == pytest.approx(-0.9)


def test_half_level_output_is_an_error():
    states = "1" * 256
    vdd, samples = bench.parse_outputs(outputs(states, high=1.0))
    errors, margin = bench.bit_errors(states, vdd, samples)
    assert errors == 256
    assert margin == pytest.approx(0.1)


def test_output_dump_faults_fail():
    text = outputs("1" * 256)
    with pytest.raises(ReadError, match="lacks 1"):
        bench.parse_outputs(text.replace("15 15 1.8\n", ""))
    with pytest.raises(ReadError, match="twice"):
        bench.parse_outputs(text + "0 0 1.8\n")
    with pytest.raises(ReadError, match="line 2"):
        bench.parse_outputs(text.replace("0 0 1.8", "0 0 high"))
    with pytest.raises(ReadError, match="cell bits"):
        bench.bit_errors("1" * 255, 1.8, bench.parse_outputs(text)[1])


# ---------------------------------------------------------------------------
# Changes after the array has resolved
# ---------------------------------------------------------------------------

def changes_between(resolved_text, settled_states):
    vdd, resolved = bench.parse_resolved(resolved_text)
    settled = bits.parse_cells(dump(settled_states))[1]
    return bench.resolved_changes(vdd, resolved, settled)


def test_steady_array_has_no_changes():
    states = "1001" * 64
    changes, smallest = changes_between(resolved_dump(states), states)
    assert changes == 0
    assert smallest == pytest.approx(1.2)


def test_changed_bits_count_in_both_directions():
    states = "1100" * 64
    later = "0" + states[1:2] + "1" + states[3:]
    assert changes_between(resolved_dump(states), later)[0] == 2
    assert changes_between(resolved_dump(later), states)[0] == 2


def test_crossing_and_return_counts_as_a_change():
    states = "10" * 128
    crossed = {(0, 0), (0, 1), (5, 3)}
    changes, _ = changes_between(resolved_dump(states, crossed=crossed), states)
    assert changes == 3


def test_smallest_split_is_taken_over_the_array():
    states = "1" * 256
    text = resolved_dump(states).replace("3 4 1.2 0.0 1.2 1.8", "3 4 1.5 0.5 1.0 1.8")
    assert changes_between(text, states) == (0, pytest.approx(1.0))


def test_printed_rounding_of_the_bound_is_accepted():
    states = "1" * 256
    text = resolved_dump(states).replace("3 4 1.2 0.0 1.2 1.8", "3 4 1.20001 0.0 1.200015 1.8")
    assert changes_between(text, states) == (0, pytest.approx(1.2))
    with pytest.raises(ReadError, match="outside its own range"):
        bench.parse_resolved(text.replace("1.200015 1.8", "1.201 1.8"))


def test_unresolved_cell_at_the_moment_fails():
    states = "1" * 256
    text = resolved_dump(states).replace("2 2 1.2 0.0 1.2 1.8", "2 2 0.8 0.0 0.8 1.8")
    with pytest.raises(ReadError, match="cell 2,2 has not resolved"):
        changes_between(text, states)


def test_resolved_dump_faults_fail():
    states = "01" * 128
    text = resolved_dump(states)
    with pytest.raises(ReadError, match="lacks 1"):
        bench.parse_resolved(resolved_dump(states, skip={(15, 15)}))
    with pytest.raises(ReadError, match="line 2"):
        bench.parse_resolved(text.replace("0 0 0.0 1.2", "0 0 zero 1.2"))
    with pytest.raises(ReadError, match="expected"):
        bench.parse_resolved(text.replace("0 0 0.0 1.2 -1.8 -1.2", "0 0 0.0 1.2"))
    with pytest.raises(ReadError, match="outside its own range"):
        bench.parse_resolved(text.replace("0 0 0.0 1.2 -1.8 -1.2", "0 0 0.0 1.2 -1.8 -1.5"))
    with pytest.raises(ReadError, match="not finite"):
        bench.parse_resolved(text.replace("0 0 0.0 1.2 -1.8 -1.2", "0 0 0.0 1.2 nan -1.2"))
    vdd, resolved = bench.parse_resolved(text)
    settled = bits.parse_cells(dump(states))[1]
    del settled[4, 4]
    with pytest.raises(ReadError, match="different cells"):
        bench.resolved_changes(vdd, resolved, settled)


# ---------------------------------------------------------------------------
# Bench figures
# ---------------------------------------------------------------------------

def test_powerup_figures(tmp_path, capsys):
    reference = "1100" * 64
    low = "0" * 16 + reference[16:]
    high = reference[:-8] + "1" * 8
    for name, states in (("1.62", low), ("1.80", reference), ("1.98", high)):
        (tmp_path / f"cells_{name}.txt").write_text(dump(states))
    for name, vpuf, split in (("1.62", 0.012, 0.00002), ("1.80", -0.01, 0.00004), ("1.98", 0.3, 0.08)):
        (tmp_path / f"release_{name}.txt").write_text(f"release {vpuf} {split}\n")
    assert bench.main(["powerup", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["ones_pct"] == pytest.approx([100 * 120 / 256, 50.0, 100 * 132 / 256])
    assert values["supply_distance_pct"] == pytest.approx([100 * 8 / 256, 100 * 4 / 256])
    assert values["split_mv"] == pytest.approx([1800.0])
    assert values["release_vpuf_mv"] == pytest.approx([12.0, 10.0, 300.0])
    assert values["release_split_mv"] == pytest.approx([0.02, 0.04, 80.0])


def test_temperature_figures(tmp_path, capsys):
    reference = "10" * 128
    (tmp_path / "cells_25.txt").write_text(dump(reference))
    (tmp_path / "cells_-40.txt").write_text(dump("01" + reference[2:]))
    (tmp_path / "cells_85.txt").write_text(dump(reference[:-1] + "1"))
    for name, vpuf, split in (("-40", 0.002, 0.0001), ("25", 0.004, 0.0003), ("85", 0.45, 0.07)):
        (tmp_path / f"release_{name}.txt").write_text(f"release {vpuf} {split}\n")
    assert bench.main(["temperature", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["distance_pct"] == pytest.approx([100 * 2 / 256, 100 * 1 / 256])
    assert values["release_vpuf_mv"] == pytest.approx([2.0, 4.0, 450.0])
    assert values["release_split_mv"] == pytest.approx([0.1, 0.3, 70.0])


@pytest.mark.parametrize("text, message", [
    ("release 0.1\n", "one line"),
    ("rail 0.1 0.002\n", "one line"),
    ("release 0.1 fast\n", "not a number"),
    ("release nan 0.002\n", "magnitude"),
    ("release 0.1 -0.002\n", "magnitude"),
])
def test_garbled_release_fails(tmp_path, text, message):
    path = tmp_path / "release_25.txt"
    path.write_text(text)
    with pytest.raises(ReadError, match=message):
        bench.read_release(path)


def test_missing_release_fails(tmp_path, capsys):
    reference = "10" * 128
    for name in ("25", "-40", "85"):
        (tmp_path / f"cells_{name}.txt").write_text(dump(reference))
    (tmp_path / "release_25.txt").write_text("release 0.01 0.001\n")
    assert bench.main(["temperature", str(tmp_path)]) == 1
    assert "release_-40.txt" in capsys.readouterr().err


def test_uniqueness_figures(tmp_path, capsys):
    (tmp_path / "cells_die1.txt").write_text(dump("1" * 64 + "0" * 192))
    (tmp_path / "cells_die2.txt").write_text(dump("1" * 128 + "0" * 128))
    assert bench.main(["uniqueness", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["between_pct"] == pytest.approx([25.0])
    assert values["ones_pct"] == pytest.approx([25.0, 50.0])


def test_discharge_residual_takes_largest_magnitude(tmp_path, capsys):
    text = dump("0" * 256).replace("7 7 0.0 1.8", "7 7 -0.004 0.003").replace(" 1.8\n", " 0.001\n")
    text = text.replace("vdd 0.001", "vdd 1.8")
    (tmp_path / "cells_off.txt").write_text(text)
    (tmp_path / "rail_off.txt").write_text("vpuf 0.002\n")
    assert bench.main(["discharge", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["residual_mv"] == pytest.approx([4.0])


def test_readout_figures(tmp_path, capsys):
    states = "1000" * 64
    (tmp_path / "cells.txt").write_text(dump(states))
    (tmp_path / "dout.txt").write_text(outputs("0" + states[1:]))
    (tmp_path / "rail.txt").write_text((CASES / "rail_dip.txt").read_text())
    (tmp_path / "cells_resolved.txt").write_text(resolved_dump(states, crossed={(1, 2)}))
    assert bench.main(["readout", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["bit_errors"] == [1.0]
    assert values["ramp_dip_mv"] == pytest.approx([12.0])
    assert values["ones_pct"] == pytest.approx([25.0])
    assert values["resolved_changes"] == [1.0]
    assert values["resolved_split_mv"] == pytest.approx([1200.0])


def test_readout_without_resolved_dump_fails(tmp_path, capsys):
    states = "1000" * 64
    (tmp_path / "cells.txt").write_text(dump(states))
    (tmp_path / "dout.txt").write_text(outputs(states))
    (tmp_path / "rail.txt").write_text((CASES / "rail_dip.txt").read_text())
    assert bench.main(["readout", str(tmp_path)]) == 1
    assert "cells_resolved.txt" in capsys.readouterr().err
    (tmp_path / "cells_resolved.txt").write_text(resolved_dump(states, vdd=1.62))
    assert bench.main(["readout", str(tmp_path)]) == 1
    assert "supplies" in capsys.readouterr().err


def test_same_supply_within_one_percent_in_both_orders():
    bench.same_supply(1.8, 1.81)
    bench.same_supply(1.81, 1.8)
    for first, second in ((1.8, 1.62), (1.62, 1.8), (1.8, -1.8)):
        with pytest.raises(ReadError, match="supplies"):
            bench.same_supply(first, second)


def test_readout_with_other_supply_at_dout_fails(tmp_path, capsys):
    states = "1000" * 64
    (tmp_path / "cells.txt").write_text(dump(states))
    (tmp_path / "dout.txt").write_text(outputs(states, vdd=1.98, high=1.98))
    (tmp_path / "rail.txt").write_text((CASES / "rail_dip.txt").read_text())
    (tmp_path / "cells_resolved.txt").write_text(resolved_dump(states))
    assert bench.main(["readout", str(tmp_path)]) == 1
    assert "supplies" in capsys.readouterr().err


def test_missing_dump_fails(tmp_path, capsys):
    (tmp_path / "cells_1.80.txt").write_text(dump("1" * 256))
    assert bench.main(["powerup", str(tmp_path)]) == 1
    assert "can't read" in capsys.readouterr().err


def test_unsettled_array_fails_the_bench(tmp_path, capsys):
    for name in ("-40", "25", "85"):
        (tmp_path / f"cells_{name}.txt").write_text(dump("1" * 256))
    text = dump("1" * 256).replace("9 9 1.8 0.0", "9 9 0.9 0.8")
    (tmp_path / "cells_85.txt").write_text(text)
    assert bench.main(["temperature", str(tmp_path)]) == 1
    assert "cell 9,9" in capsys.readouterr().err


def test_identity_is_printed_from_outputs(tmp_path, capsys):
    (tmp_path / "dout.txt").write_text(outputs("0" * 255 + "1"))
    (tmp_path / "run.log").write_text("ramp_us = 1.05\nenergy_pj = 151.25\n")
    assert bench.main(["identity", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "0" * 63 + "1" in out
    assert "0.4 %" in out
    assert "151.2 pJ" in out


def test_identity_fails_on_half_level_output(tmp_path, capsys):
    (tmp_path / "dout.txt").write_text(outputs("1" * 256).replace("3 4 1.8", "3 4 0.9"))
    (tmp_path / "run.log").write_text("energy_pj = 150\n")
    assert bench.main(["identity", str(tmp_path)]) == 1
    assert "DOUT4 of word 3" in capsys.readouterr().err


def test_logged_figure_needs_exactly_one_number():
    assert bench.logged_figure("a = 1\nenergy_pj = 2.5e2\n", "energy_pj") == 250.0
    with pytest.raises(ReadError, match="0 values"):
        bench.logged_figure("energy = 1\n", "energy_pj")
    with pytest.raises(ReadError, match="2 values"):
        bench.logged_figure("energy_pj = 1\nenergy_pj = 2\n", "energy_pj")
    with pytest.raises(ReadError, match="not a number"):
        bench.logged_figure("energy_pj = \n", "energy_pj")
