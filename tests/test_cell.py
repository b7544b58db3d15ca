# ---------------------------------------------------------------------------
# test_cell.py    tied-ramp offsets, noise and their ratio
# ---------------------------------------------------------------------------

import math

import pytest

from hakpuf import cell
from hakpuf.bits import ReadError, UnsettledCell


def table(names, rows):
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def test_table_columns_by_name():
    columns = cell.parse_table(table(["v(a)", "v(b)"], [(0, 1, 2), (1e-9, 3, 4)]), ["v(a)", "v(b)"])
    assert columns["time"] == [0, 1e-9]
    assert columns["v(b)"] == [2, 4]


def test_table_with_other_vectors_fails():
    with pytest.raises(ReadError, match="header"):
        cell.parse_table(table(["v(b)", "v(a)"], [(0, 1, 2), (1, 3, 4)]), ["v(a)", "v(b)"])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(a)\n0 1\n1 x\n", "not a number"),
    ("time v(a)\n0 1\n1\n", "columns"),
    ("time v(a)\n0 1\n0 2\n", "does not increase"),
    ("time v(a)\n0 1\n1 nan\n", "not finite"),
    ("time v(a)\n0 1\n", "fewer than two"),
])
def test_garbled_table_fails(text, message):
    with pytest.raises(ReadError, match=message):
        cell.parse_table(text, ["v(a)"])


def test_interpolation_and_range():
    assert cell.value_at([0, 1, 2], [0, 10, 30], 1.5) == pytest.approx(20)
    with pytest.raises(ReadError):
        cell.value_at([0, 1], [0, 1], 2)


# ---------------------------------------------------------------------------
# Tied ramp
# ---------------------------------------------------------------------------

def test_deciding_rail_is_mean_rail_at_50_mv_either_sign():
    times = [0.0, 1.0, 2.0]
    vpuf = [0.0, 1.0, 2.0]
    rising = [0.0, 0.1, 0.2]       # 50 mV at t = 0.5
    falling = [0.0, -0.025, -0.2]  # -50 mV at t = 1 + 0.025 / 0.175
    later = 1 + 0.025 / 0.175
    assert cell.deciding_rail(times, vpuf, [rising, falling]) == pytest.approx((0.5 + later) / 2)


def test_cell_that_never_decides_fails():
    with pytest.raises(ReadError, match="never reaches"):
        cell.deciding_rail([0, 1], [0, 1], [[0, 0.01]])


def test_offset_is_current_over_conductance_with_sign():
    conductance = 1e-8
    first = [2e-9, -1e-9]
    second = [current + conductance * 1e-3 for current in first]
    assert cell.tied_offsets(first, second) == pytest.approx([0.2, -0.1])


def test_swapped_tie_runs_leave_no_offset():
    first = [2e-9, -1e-9]
    second = [current + 1e-11 for current in first]
    assert cell.tied_offsets(second, first) == [None, None]
    with pytest.raises(ReadError, match="positive tie conductance"):
        cell.resolved(cell.tied_offsets(second, first))


def test_flat_conductance_leaves_one_cell_out_and_unequal_runs_fail():
    offsets = cell.tied_offsets([1e-9, 2e-9], [1e-9, 2e-9 + 1e-11])
    assert offsets[0] is None
    assert offsets[1] == pytest.approx(0.2)
    assert cell.resolved(offsets) == pytest.approx([0.2])
    with pytest.raises(ReadError, match="tie currents"):
        cell.tied_offsets([1e-9, 2e-9], [1e-9])


def test_unresolved_offset_is_a_miss():
    assert cell.sign_match([None, 0.01], [0.0, 0.0], [1, 1]) == 0.5


def test_sign_match_counts_residue():
    offsets, bits_ = [0.01, -0.02], [1, 1]
    assert cell.sign_match(offsets, [0.0, 0.03], bits_) == 1.0
    assert cell.sign_match(offsets, [0.0, 0.0], bits_) == 0.5
    assert cell.sign_match(offsets, [0.0, 0.03], [0, 0]) == 0.0


def test_sign_match_needs_equal_lists():
    with pytest.raises(ReadError):
        cell.sign_match([0.01], [0.0, 0.0], [1])


def test_settled_bits_and_unsettled_cell():
    assert cell.settled_bits([[0, 1.7], [0, -1.7]], 1.8) == [1, 0]
    with pytest.raises(UnsettledCell):
        cell.settled_bits([[0, 0.5]], 1.8)


def test_settle_lead_is_wake_less_the_last_cell_in_either_order():
    times = [0.0, 1.0, 2.0, 3.0]
    wake = [0.0, 0.0, 0.0, 1.8]      # 0.9 V at t = 2.5
    early = [0.0, 1.8, 1.8, 1.8]     # 0.9 V at t = 0.5
    late = [0.0, 0.0, -1.8, -1.8]    # -0.9 V at t = 1.5
    assert cell.settle_lead(times, wake, [early, late], 1.8) == pytest.approx(1.0)
    assert cell.settle_lead(times, wake, [late, early], 1.8) == pytest.approx(1.0)


def test_settle_lead_without_wake_fails():
    with pytest.raises(ReadError, match="does not rise"):
        cell.settle_lead([0.0, 1.0], [0.0, 0.5], [[0.0, 1.8]], 1.8)


def test_spread_is_sample_sigma():
    mean, sigma = cell.mean_sigma([1.0, 3.0])
    assert mean == 2.0
    assert sigma == pytest.approx(math.sqrt(2))


def ramp_folder(path, vdd=1.8, points=201):
    times = [index * 1e-8 for index in range(points)]
    vpuf = [min(vdd, max(0.0, (time - 1e-7) * 1.8e6)) for time in times]
    clamp = [vdd if time < 1e-7 else max(0.0, vdd - (time - 1e-7) * 1e8) for time in times]
    wake = [vdd if time >= 1.6e-6 else 0.0 for time in times]

    def regenerate(sign, start):
        return [sign * min(vdd, 1e-3 * math.exp(max(0.0, time - start) / 5e-8)) for time in times]

    free = [regenerate(1, 3e-7), regenerate(-1, 4e-7)]
    rows = [(t, v, d, w, a, b) for t, v, d, w, a, b in zip(times, vpuf, clamp, wake, *free)]
    (path / "free.txt").write_text(table(["v(vpuf)", "v(clr)", "v(wake)", "d0", "d1"], rows))
    rows = [(t, v, 3e-9, -1e-9) for t, v in zip(times, vpuf)]
    (path / "tied.txt").write_text(table(["v(vpuf)", "i(vt0)", "i(vt1)"], rows))
    # The stepped ramp: 1 mV on each tie with a 1 mV triangle at 500 ns, and
    # the tie current I0 + g u - Cd du/dt, g = 10 nS and Cd = 2 fF
    stepped, tie, _ = pulse_run(start=500e-9)
    stepped = [time for time in stepped if time <= times[-1]]
    rows = []
    for index, time in enumerate(stepped):
        slope = 0.0 if index == 0 else (tie[index] - tie[index - 1]) / (time - stepped[index - 1])
        currents = [current + 1e-8 * tie[index] - 2e-15 * slope for current in (3e-9, -1e-9)]
        rows.append((time, min(vdd, max(0.0, (time - 1e-7) * 1.8e6)), tie[index], *currents))
    (path / "tied_1mv.txt").write_text(table(["v(vpuf)", "tie", "i(vt0)", "i(vt1)"], rows))
    (path / "supply.txt").write_text(f"vdd = {vdd}\n")


def test_ramp_figures_from_dumps(tmp_path):
    ramp_folder(tmp_path)
    values = cell.ramp_figures(tmp_path, cells=2)
    assert values["sign_match_pct"] == 100
    assert values["rail_sign_match_pct"] == 100
    assert values["ones_pct"] == 50
    assert values["offset_mean_mv"] == pytest.approx(100)
    assert values["offset_sigma_mv"] == pytest.approx(400 / math.sqrt(2))
    assert values["tie_conductance_us"] == pytest.approx(0.01)
    # 1 mV growing with a 50 ns time constant from 300 and 400 ns reaches 50 mV
    # at 496 and 596 ns, on a rail of 1.8 V/us from 100 ns
    assert values["deciding_rail_v"] == pytest.approx(0.802, abs=0.01)
    assert values["settle_lead_ns"] > 0


def test_free_run_stopped_past_wake_gives_the_same_figures(tmp_path):
    ramp_folder(tmp_path)
    whole = cell.ramp_figures(tmp_path, cells=2)
    ramp_folder(tmp_path, points=162)
    assert cell.ramp_figures(tmp_path, cells=2) == whole


def test_free_run_stopped_before_wake_fails(tmp_path):
    ramp_folder(tmp_path, points=160)
    with pytest.raises(ReadError, match="does not rise"):
        cell.ramp_figures(tmp_path, cells=2)


def test_ramp_figures_with_missing_dump_fail(tmp_path):
    ramp_folder(tmp_path)
    (tmp_path / "tied_1mv.txt").unlink()
    with pytest.raises(ReadError, match="can't read"):
        cell.ramp_figures(tmp_path, cells=2)


def test_garbled_supply_fails(tmp_path):
    ramp_folder(tmp_path)
    (tmp_path / "supply.txt").write_text("vdd = high\n")
    with pytest.raises(ReadError, match="not a number"):
        cell.ramp_figures(tmp_path, cells=2)


# ---------------------------------------------------------------------------
# Offsets weighted over the regeneration
# ---------------------------------------------------------------------------

def pulse_run(capacitance=2e-15, conductance=2e-8, offset=5e-3, step=1e-3, start=500e-9):
    """Stepped tie voltage with a 1 mV triangle from the start, and the tie
    current I0 + g u - Cd du/dt that it draws, the derivative taken backwards."""
    times = sorted({index * 1e-8 for index in range(101)}
                   | {start + index * 1e-10 for index in range(1, 31)})
    tie = [step + step * max(0.0, 1 - abs(time - start - 1e-9) / 1e-9) for time in times]
    current = [conductance * (offset + tie[0])]
    for index in range(1, len(times)):
        slope = (tie[index] - tie[index - 1]) / (times[index] - times[index - 1])
        current.append(conductance * (offset + tie[index]) - capacitance * slope)
    return times, tie, current


def test_node_capacitance_known_answer_in_both_orders():
    for capacitance in (2e-15, 5e-15):
        times, tie, current = pulse_run(capacitance)
        other = pulse_run(7e-15 - capacitance)[2]
        found = cell.node_capacitances(times, tie, [current, other])
        assert found == pytest.approx([capacitance, 7e-15 - capacitance], rel=1e-3)


def test_node_capacitance_of_a_current_against_the_pulse_fails():
    times, tie, current = pulse_run()
    with pytest.raises(ReadError, match="cell 1: node capacitance .* not positive"):
        cell.node_capacitances(times, tie, [current, [-value for value in current]])


def test_node_capacitance_without_pulse_or_with_unequal_lists_fails():
    times, tie, current = pulse_run()
    with pytest.raises(ReadError, match="never moves"):
        cell.node_capacitances(times, [1e-3] * len(times), [current])
    with pytest.raises(ReadError, match="cell 0"):
        cell.node_capacitances(times, tie, [current[:-1]])


def test_tie_pulse_window_and_bad_tie_voltages():
    times, tie, _ = pulse_run()
    start, stop = cell.tie_pulse(times, tie)
    assert start == pytest.approx(500e-9)
    assert stop == pytest.approx(502e-9)
    with pytest.raises(ReadError, match="never pulsed"):
        cell.tie_pulse(times, [1e-3] * len(times))
    with pytest.raises(ReadError, match="not at the 1 mV step"):
        cell.tie_pulse(times, [0.0] + tie[1:])
    with pytest.raises(ReadError, match="past the end"):
        cell.tie_pulse(times[:52], tie[:52])
    with pytest.raises(ReadError, match="times and"):
        cell.tie_pulse(times, tie[1:])


def test_bridge_over_the_pulse_is_a_straight_line():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert list(cell.patched_conductance(times, [1.0, 9.0, -9.0, 9.0, 5.0], 0.5, 3.5)) == \
        pytest.approx([1.0, 2.0, 3.0, 4.0, 5.0])
    with pytest.raises(ReadError, match="whole tied ramp"):
        cell.patched_conductance(times, [1.0] * 5, -1.0, 3.5)


def test_stepped_ramp_is_matched_by_vpuf_in_both_orders():
    times = [index * 1e-9 for index in range(101)]
    early = [min(1.0, time / 80e-9) for time in times]
    late = [min(1.0, max(0.0, time - 2e-9) / 80e-9) for time in times]
    found = cell.matched_times(times, early, times, late)
    assert found[50] == pytest.approx(52e-9)
    assert found[0] == pytest.approx(2e-9)
    assert cell.matched_times(times, late, times, early)[50] == pytest.approx(48e-9)
    assert list(cell.matched_times(times, early, times, early)) == pytest.approx(times)


def test_ramps_without_a_common_rise_fail():
    times = [index * 1e-9 for index in range(101)]
    rising = [time / 100e-9 for time in times]
    with pytest.raises(ReadError, match="no rising part"):
        cell.matched_times(times, rising, times, [0.0] * len(times))
    with pytest.raises(ReadError, match="one VPUF value"):
        cell.matched_times(times, rising[1:], times, rising)


RAMP = [index * 1e-9 for index in range(3001)]


def test_constant_offset_is_kept_with_its_sign():
    for offset in (4e-3, -4e-3):
        current = [2e-8 * offset] * len(RAMP)
        found, _, share = cell.weighted_offset(RAMP, RAMP, current, [2e-8] * len(RAMP), 2e-15)
        assert found == pytest.approx(offset, rel=1e-9)
        assert share == pytest.approx(1.0)


def test_offset_step_is_weighted_by_its_share_of_the_regeneration():
    # a = 1e7 /s; the offset is +3 mV up to 100 ns and -5 mV after, so it
    # counts 1 - exp(-1) and exp(-1) - exp(-30) of 1 - exp(-30)
    rate, switch = 1e7, 100e-9
    current = [2e-8 * (3e-3 if time <= switch else -5e-3) for time in RAMP]
    found, rail, _ = cell.weighted_offset(RAMP, RAMP, current, [2e-8] * len(RAMP), 2e-15)
    early = 1 - math.exp(-rate * switch)
    assert found == pytest.approx(3e-3 * early - 5e-3 * (1 - early), abs=2e-5)
    # weighted mean of t under a exp(-a t) is 1 / a, which doubles with Cd
    assert rail == pytest.approx(1 / rate, rel=1e-2)
    _, slower, _ = cell.weighted_offset(RAMP, RAMP, current, [2e-8] * len(RAMP), 4e-15)
    assert slower == pytest.approx(2 / rate, rel=1e-2)


def test_rails_without_regeneration_count_for_nothing():
    conductance = [-1e-8 if time < 1e-6 else 2e-8 for time in RAMP]
    current = [1e-6 if time < 1e-6 else 2e-8 * 1e-3 for time in RAMP]
    found, rail, _ = cell.weighted_offset(RAMP, RAMP, current, conductance, 2e-15)
    assert found == pytest.approx(1e-3, rel=1e-2)
    assert rail == pytest.approx(1.1e-6, rel=1e-2)
    assert cell.weighted_offset(RAMP, RAMP, current, [-1e-8] * len(RAMP), 2e-15) == (None, None, 0.0)
    with pytest.raises(ReadError, match="not positive"):
        cell.weighted_offset(RAMP, RAMP, current, conductance, 0.0)


def test_weighting_starts_at_the_release():
    # a = 1e7 /s; a false -50 mV before 200 ns must not count, and the rail
    # is then weighted from 200 ns: 200 ns + 1 / a
    current = [2e-8 * (-50e-3 if time < 200e-9 else 3e-3) for time in RAMP]
    found, rail, share = cell.weighted_offset(RAMP, RAMP, current, [2e-8] * len(RAMP), 2e-15,
                                              begin=200e-9)
    assert found == pytest.approx(3e-3, rel=1e-6)
    assert rail == pytest.approx(200e-9 + 1e-7, rel=1e-2)
    assert share == pytest.approx(1.0)
    unweighted, _, _ = cell.weighted_offset(RAMP, RAMP, current, [2e-8] * len(RAMP), 2e-15)
    assert unweighted < -40e-3
    with pytest.raises(ReadError, match="outside the tied ramp"):
        cell.weighted_offset(RAMP, RAMP, current, [2e-8] * len(RAMP), 2e-15, begin=4e-6)


def shifted_ramps(offsets, delay, vdd=1.8, capacitance=2e-15, pulse=600e-9):
    """Free and tied tables whose stepped ramp runs a delay behind the others.

    The conductance rises with VPUF and the tie current with it, so that any
    time between the ramps reads as conductance.
    """
    times = [index * 1e-9 for index in range(1001)]

    def rail(time):
        return min(vdd, max(0.0, (time - 1e-7) * 1.8e6))

    def conductance(volts):
        return 1e-8 * volts / vdd

    def tie(time):
        return 1e-3 * (1 + max(0.0, 1 - abs(time - pulse - 1e-9) / 1e-9))

    free = {"time": times, "v(vpuf)": [rail(time) for time in times],
            "v(clr)": [vdd if time < 1e-7 else max(0.0, vdd - (time - 1e-7) * 1e8) for time in times]}
    base = {"time": times, "v(vpuf)": free["v(vpuf)"]}
    stepped = {"time": times, "v(vpuf)": [rail(time - delay) for time in times],
               "tie": [tie(time) for time in times]}
    for index, offset in enumerate(offsets):
        sign = 1 if offset > 0 else -1
        free[f"d{index}"] = [sign * (math.exp(max(0.0, time - 3e-7) / 5e-8) - 1) * 1e-3 for time in times]
        base[f"i(vt{index})"] = [conductance(volts) * offset for volts in base["v(vpuf)"]]
        stepped[f"i(vt{index})"] = [
            conductance(volts) * (offset + tie(time))
            - capacitance * (0.0 if number == 0 else (tie(time) - tie(times[number - 1])) / 1e-9)
            for number, (time, volts) in enumerate(zip(times, stepped["v(vpuf)"]))]
    return free, [base, stepped]


@pytest.mark.parametrize("delay", [3e-9, -3e-9])
def test_tied_ramps_a_few_ns_apart_give_the_same_offsets(delay):
    offsets = [20e-3, -20e-3]
    free, tied = shifted_ramps(offsets, delay)
    run = cell.weighted_decisions(free, tied, len(offsets), 1.8)
    assert run["offsets"] == pytest.approx(offsets, rel=1e-3)
    assert run["capacitances"] == pytest.approx([2e-15] * 2, rel=1e-2)


# ---------------------------------------------------------------------------
# Noise and ratio
# ---------------------------------------------------------------------------

def test_ratio_adds_noise_in_quadrature_in_both_orders():
    assert cell.offset_to_noise(30, 3, 4) == pytest.approx(6)
    assert cell.offset_to_noise(30, 4, 3) == pytest.approx(6)
    assert cell.offset_to_noise(60, 4, 3) == pytest.approx(12)


@pytest.mark.parametrize("arguments", [(30, 0, 0), (30, -3, 4), (-30, 3, 4), (30, math.nan, 4)])
def test_ratio_rejects_bad_input(arguments):
    with pytest.raises(ReadError):
        cell.offset_to_noise(*arguments)


# ---------------------------------------------------------------------------
# Command bench
# ---------------------------------------------------------------------------

def test_deck_params_are_replaced(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param decide = 0.6\n.param window = 1n\nR1 a 0 1\n")
    title, body = cell.deck_text(deck, {"decide": "0.55"})
    assert title == "title"
    assert ".param decide = 0.55\n" in body
    assert ".param window = 1n\n" in body


def test_missing_deck_param_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nR1 a 0 1\n")
    with pytest.raises(ReadError, match="no .param line for decide"):
        cell.deck_text(deck, {"decide": "0.55"})


def test_logged_figure_must_appear_once():
    values = cell.logged_figures("a = 1\nnote: b = x\nb = 2\nb = 3\n")
    assert cell.one_figure(values, "a") == 1
    with pytest.raises(ReadError, match="2 values"):
        cell.one_figure(values, "b")
    with pytest.raises(ReadError, match="0 values"):
        cell.one_figure(values, "c")


def test_simulation_without_signoff_environment_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nR1 a 0 1\n")
    with pytest.raises(ReadError, match="SIGNOFF_HEADER"):
        cell.simulate(str(tmp_path), "run", str(deck))


# ---------------------------------------------------------------------------
# Wiring loads of the drawn core
# ---------------------------------------------------------------------------

CORE = """* extracted
.subckt other DIS VPUF
C0 DIS VSS 9p
.ends
.subckt hakpuf_core VDD VSS VPUF DIS
+ WL0
X0 VSS DIS q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 DIS VSS 300f
Cw1 VSS DIS 4.5e-14
Cw2 DIS VPUF 7f
Cw3 VPUF VDD 0.1p
Cw4 q DIS 2f
Cw5 VPUF q 1e-15
.ends
"""


def test_wiring_loads_known_answer():
    loads = cell.wiring_loads(CORE, ("dis", "vpuf"))
    assert loads["dis"] == pytest.approx(347e-15, rel=1e-12)
    assert loads["vpuf"] == pytest.approx(101e-15, rel=1e-12)
    assert loads[("dis", "vpuf")] == pytest.approx(7e-15, rel=1e-12)


def test_wiring_loads_in_either_order():
    loads = cell.wiring_loads(CORE, ("vpuf", "dis"))
    assert loads["dis"] == pytest.approx(347e-15, rel=1e-12)
    assert loads["vpuf"] == pytest.approx(101e-15, rel=1e-12)
    assert loads[("vpuf", "dis")] == pytest.approx(7e-15, rel=1e-12)
    assert ("dis", "vpuf") not in loads


def test_wiring_params_for_the_deck(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CORE)
    assert cell.wiring_params(str(path), ("dis", "vpuf")) == {
        "wire_dis": "347.0000f", "wire_vpuf": "101.0000f", "wire_dis_vpuf": "7.0000f"}


@pytest.mark.parametrize("word, value", [("72.8f", 72.8e-15), ("1.2P", 1.2e-12), ("2meg", 2e6),
                                         ("3m", 3e-3), ("4.883e-17", 4.883e-17)])
def test_spice_values(word, value):
    assert cell.spice_value(word) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit"),
    (CORE.replace("hakpuf_core", "hakpuf_cell"), "no subcircuit"),
    (CORE.replace("Cw2 DIS VPUF 7f", "Cw2 DIS VPUF 7x"), "not a SPICE number"),
    (CORE.replace("Cw2 DIS VPUF 7f", "Cw2 DIS VPUF"), "no value"),
    (CORE.replace("Cw2 DIS VPUF 7f", "Cw2 DIS VPUF -7f"), "negative"),
    (CORE.replace("Cw3 VPUF VDD 0.1p", "").replace("Cw2 DIS VPUF 7f", "").replace("Cw5 VPUF q 1e-15", ""),
     "no wiring capacitance on vpuf"),
    (CORE.replace(".ends\n", "", 2), "no .ends"),
    (CORE + CORE[CORE.index(".subckt hakpuf_core"):], "twice"),
])
def test_wiring_loads_garbled_or_missing(text, message):
    with pytest.raises(ReadError, match=message):
        cell.wiring_loads(text, ("dis", "vpuf"))


def test_wiring_params_of_a_missing_netlist(tmp_path):
    with pytest.raises(ReadError, match="can't read"):
        cell.wiring_params(str(tmp_path / "none.spice"), ("dis",))


def test_ramp_figures_without_tie_pulse_fail(tmp_path):
    ramp_folder(tmp_path)
    path = tmp_path / "tied_1mv.txt"
    lines = path.read_text().splitlines()
    flat = [lines[0]] + [" ".join([row.split()[0], row.split()[1], f"{1e-3:.9e}", *row.split()[3:]])
                         for row in lines[1:]]
    path.write_text("\n".join(flat) + "\n")
    with pytest.raises(ReadError, match="never pulsed"):
        cell.ramp_figures(tmp_path, cells=2)
