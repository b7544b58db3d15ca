# ---------------------------------------------------------------------------
# test_model.py    model closed forms, Monte Carlo and bench figures
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy import stats

from hakpuf import model
from hakpuf.bits import ReadError
from test_cell import table

SIGMA = 40e-3
NOISE = 3e-3


def two_reads(mean, sigma, noise, drift_mean=0.0, drift_sigma=0.0, correlation=0.0):
    """Disagreement of two reads from the bivariate normal of x + n0 and x + d + n1."""
    slope = correlation * drift_sigma / sigma
    spread = drift_sigma * math.sqrt(1 - correlation ** 2)
    means = np.array([mean, mean + drift_mean])
    cov = np.array([[sigma ** 2 + noise ** 2, (1 + slope) * sigma ** 2],
                    [(1 + slope) * sigma ** 2,
                     (1 + slope) ** 2 * sigma ** 2 + spread ** 2 + noise ** 2]])
    scale = np.sqrt(np.diag(cov))
    normal = stats.multivariate_normal(cov=cov / np.outer(scale, scale), maxpts=2_000_000,
                                       abseps=1e-12, releps=1e-10)
    both_one = normal.cdf(means / scale)
    first_one, second_one = stats.norm.cdf(means / scale)
    return first_one + second_one - 2 * both_one


# ---------------------------------------------------------------------------
# Single cells
# ---------------------------------------------------------------------------

def test_one_chance_is_phi_of_offset_over_noise():
    assert model.cell_one(NOISE, NOISE) == pytest.approx(0.8413447461)
    assert model.cell_one(-2 * NOISE, NOISE) == pytest.approx(0.0227501319)
    assert list(model.cell_one([0.01, -0.01, 0.0], 0)) == [1.0, 0.0, 0.5]


def test_disagreement_without_noise_is_a_sign_change():
    assert list(model.cell_disagreement([0.01, -0.01], [0.02, 0.01], 0, 0)) == [0.0, 1.0]


def test_ever_flipped_and_vote_error_known_answers():
    wrong = stats.norm.sf(1.0)
    assert model.cell_ever_flipped(NOISE, NOISE, 5) == pytest.approx(
        1 - (1 - wrong) ** 5 - wrong ** 5, rel=1e-12)
    assert model.cell_ever_flipped(0.0, NOISE, 10) == pytest.approx(1 - 2 * 0.5 ** 10)
    assert model.cell_ever_flipped(0.1, NOISE, 1000) < 1e-200
    majority = sum(math.comb(5, k) * wrong ** k * (1 - wrong) ** (5 - k) for k in (3, 4, 5))
    assert model.cell_vote_error(-NOISE, NOISE) == pytest.approx(majority, rel=1e-12)


# ---------------------------------------------------------------------------
# Gaussian population
# ---------------------------------------------------------------------------

def test_zero_noise_gives_zero_noise_distance():
    assert model.noise_distance(2e-3, SIGMA, 0.0) == 0
    assert model.ever_flipped(2e-3, SIGMA, 0.0) == 0


def test_noise_distance_known_answer_catches_doubled_noise():
    answer = 0.5 - math.asin(SIGMA ** 2 / (SIGMA ** 2 + NOISE ** 2)) / math.pi
    doubled = 0.5 - math.asin(SIGMA ** 2 / (SIGMA ** 2 + 4 * NOISE ** 2)) / math.pi
    assert model.noise_distance(0.0, SIGMA, NOISE) == pytest.approx(answer, rel=1e-7)
    assert abs(doubled - answer) > 1e4 * 1e-7 * answer


def test_zero_drift_gives_the_noise_part_alone():
    noise_only = model.noise_distance(5e-3, SIGMA, NOISE)
    assert model.within_class(5e-3, SIGMA, NOISE, 0.0, 0.0, 0.7) == pytest.approx(noise_only, rel=1e-9)
    assert noise_only == pytest.approx(two_reads(5e-3, SIGMA, NOISE), rel=1e-6)


def test_within_class_matches_bivariate_normal_and_catches_swapped_drift():
    drift = dict(drift_mean=6e-3, drift_sigma=5e-3, correlation=0.6)
    answer = two_reads(8e-3, SIGMA, NOISE, **drift)
    swapped = two_reads(8e-3, SIGMA, NOISE, drift_mean=-6e-3, drift_sigma=5e-3, correlation=-0.6)
    assert model.within_class(8e-3, SIGMA, NOISE, **drift) == pytest.approx(answer, rel=1e-6)
    assert abs(swapped - answer) > 0.05 * answer


def test_ones_fraction_and_between_class():
    ones = model.ones_fraction(8e-3, SIGMA, 30e-3)
    assert ones == pytest.approx(stats.norm.cdf(0.16))
    assert model.between_class(8e-3, SIGMA, 30e-3) == pytest.approx(2 * ones * (1 - ones))
    assert model.expected(lambda x: model.cell_one(x, 30e-3), 8e-3, SIGMA) == pytest.approx(ones)


def test_within_class_agrees_with_monte_carlo():
    rng = np.random.default_rng(11)
    count = 400_000
    mean, drift_mean, drift_sigma, correlation = 4e-3, 2e-3, 6e-3, 0.5
    offsets = rng.normal(mean, SIGMA, count)
    slope = correlation * drift_sigma / SIGMA
    moved = (offsets + drift_mean + slope * (offsets - mean)
             + rng.normal(0, drift_sigma * math.sqrt(1 - correlation ** 2), count))
    first = offsets + rng.normal(0, NOISE, count) > 0
    second = moved + rng.normal(0, NOISE, count) > 0
    seen = np.mean(first != second)
    predicted = model.within_class(mean, SIGMA, NOISE, drift_mean, drift_sigma, correlation)
    error = math.sqrt(predicted * (1 - predicted) / count)
    assert abs(seen - predicted) < 4 * error


def test_power_ups_agree_with_per_cell_closed_forms():
    rng = np.random.default_rng(5)
    offsets = rng.normal(0.0, 10e-3, 512)
    seen = model.power_ups(offsets, NOISE, 5000, rng)
    checks = (("first_flipped", model.cell_ever_flipped(offsets, NOISE, 1000)),
              ("ever_flipped", model.cell_ever_flipped(offsets, NOISE, 5000)))
    for name, chances in checks:
        error = math.sqrt(np.sum(chances * (1 - chances))) / len(offsets)
        assert abs(seen[name] - np.mean(chances)) < 4 * error + 1e-12, name
    votes = model.vote_error_of(offsets, NOISE)
    assert seen["vote_error"] == pytest.approx(votes, rel=0.05)
    pairs = model.within_class_of(offsets, offsets, NOISE)
    assert seen["noise_distance"] == pytest.approx(pairs, rel=0.05)


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def test_drift_sign_and_correlation():
    reference = [-0.02, -0.01, 0.0, 0.01, 0.03]
    other = [1.1 * value + 0.002 for value in reference]
    mean, sigma, correlation = model.drift(reference, other)
    assert mean == pytest.approx(0.002 + 0.1 * np.mean(reference))
    assert sigma == pytest.approx(0.1 * np.std(reference, ddof=1))
    assert correlation == pytest.approx(1.0)
    assert model.drift(other, reference)[2] == pytest.approx(-1.0)


def test_noise_parts_add_in_quadrature():
    assert model.noise_sigma(3e-3, 4e-3) == pytest.approx(5e-3)


@pytest.mark.parametrize("arguments", [
    (0.0, SIGMA, -1e-3), (0.0, 0.0, NOISE), (math.nan, SIGMA, NOISE),
    (0.0, SIGMA, NOISE, 0.0, 1e-3, 1.5), (0.0, SIGMA, NOISE, 0.0, 80e-3, -1.0),
])
def test_bad_inputs_fail(arguments):
    with pytest.raises(ReadError):
        model.within_class(*arguments)


def test_unequal_operands_fail_in_both_orders():
    for first, second in (([0.01, 0.02, 0.03], [0.01, 0.02]), ([0.01, 0.02], [0.01, 0.02, 0.03])):
        with pytest.raises(ReadError):
            model.within_class_of(first, second, NOISE)
        with pytest.raises(ReadError):
            model.drift(first, second)


def test_per_cell_distance_counts_sign_changes():
    assert model.within_class_of([0.01, -0.02, 0.03, 0.04], [0.01, 0.02, -0.03, 0.04], 0) == 0.5
    assert model.within_class_of([0.02, 0.01], [0.01, 0.02], 0) == 0


# ---------------------------------------------------------------------------
# Bench figures
# ---------------------------------------------------------------------------

OFFSETS = {25: [0.02, -0.01, 0.03, -0.04],
           -40: [0.024, -0.013, 0.031, -0.046],
           85: [0.018, -0.008, 0.026, -0.038]}
CONDUCTANCE = 1e-8
NOISE_LOG = "held_imbalance_mv = 0.2\nregen_noise_mv = 2\nreset_noise_mv = 1.5\n"


CAPACITANCE = 2e-15
PULSE = 5e-7


def tie_voltage(time, step=1e-3):
    """1 mV step with a 1 mV triangle, 2 ns long, from PULSE."""
    return step * (1 + max(0.0, 1 - abs(time - PULSE - 1e-9) / 1e-9))


def model_folder(path, offsets=OFFSETS, vdd=1.8, flat=()):
    """Tables of three temperatures whose cells regenerate only after the clamps let go.

    Cells listed in flat draw the same tie current with the step as without,
    apart from the pulse.
    """
    times = [index * 1e-8 for index in range(101)]
    stepped = sorted(set(times) | {PULSE + index * 1e-10 for index in range(1, 31)})

    def rail(time):
        return min(vdd, max(0.0, (time - 1e-7) * 1.8e6))

    vpuf = [rail(time) for time in times]
    clamp = [vdd if time < 1e-7 else max(0.0, vdd - (time - 1e-7) * 1e8) for time in times]
    tie = [tie_voltage(time) for time in stepped]
    for celsius, cells in offsets.items():
        free = []
        for offset in cells:
            sign = 1 if offset > 0 else -1
            free.append([sign * (math.exp(max(0.0, time - 3e-7) / 5e-8) - 1) * 1e-3 for time in times])
        names = ["v(vpuf)", "v(clr)"] + [f"d{index}" for index in range(len(cells))]
        (path / f"free_{celsius}.txt").write_text(table(names, zip(times, vpuf, clamp, *free)))
        ties = [f"i(vt{index})" for index in range(len(cells))]
        rows = [(time, rail, *(CONDUCTANCE * offset for offset in cells))
                for time, rail in zip(times, vpuf)]
        (path / f"tied_{celsius}.txt").write_text(table(["v(vpuf)"] + ties, rows))
        rows = []
        for index, time in enumerate(stepped):
            slope = 0.0 if index == 0 else (tie[index] - tie[index - 1]) / (time - stepped[index - 1])
            currents = [CONDUCTANCE * (offset + (0.0 if (celsius, number) in flat else tie[index]))
                        - CAPACITANCE * slope for number, offset in enumerate(cells)]
            rows.append((time, rail(time), tie[index], *currents))
        (path / f"tied_1mv_{celsius}.txt").write_text(table(["v(vpuf)", "tie"] + ties, rows))
    (path / "supply.txt").write_text(f"vdd = {vdd}\n")


def figures_of(pairs):
    values = {}
    for name, value in pairs:
        values.setdefault(name, []).append(value)
    return values


def test_bench_figures_from_tables(tmp_path):
    model_folder(tmp_path)
    values = figures_of(model.bench_figures(tmp_path, NOISE_LOG, cells=4))
    reference = OFFSETS[25]
    mean, sigma = np.mean(reference), np.std(reference, ddof=1)
    assert values["offset_mean_mv"][0] == pytest.approx(1e3 * mean)
    assert values["offset_sigma_mv"][0] == pytest.approx(1e3 * sigma)
    assert values["noise_mv"] == [pytest.approx(2.5)]
    assert values["held_imbalance_mv"] == [0.2]
    assert values["unresolved_cells"] == [0]
    drifts = [model.drift(reference, OFFSETS[celsius]) for celsius in (-40, 85)]
    assert values["drift_mean_mv"] == pytest.approx([-1.0, -0.5])
    assert values["drift_correlation"] == pytest.approx([item[2] for item in drifts])
    assert values["within_pct"] == pytest.approx(
        [100 * model.within_class(mean, sigma, 2.5e-3, *item) for item in drifts])
    assert values["noise_pct"] == [pytest.approx(100 * model.noise_distance(mean, sigma, 2.5e-3))]
    assert values["ones_pct"] == [pytest.approx(100 * stats.norm.cdf(mean / math.hypot(sigma, 2.5e-3)))]


def test_node_capacitance_and_weighted_rail_from_tables(tmp_path):
    # a = g / Cd = 5e6 /s on a rail rising at 1.8 V/us from t0 = 100 ns. The
    # clamps release at tr = 118.875 ns, where the tabled CLR falls through
    # 5 % of 1.8 V, and the ramps end at T = 1 us. With s = T - tr the rail is
    # k (tr - t0 + (1 / a - exp(-a s) (s + 1 / a)) / (1 - exp(-a s))).
    model_folder(tmp_path)
    values = figures_of(model.bench_figures(tmp_path, NOISE_LOG, cells=4))
    rate, start, release, end = CONDUCTANCE / CAPACITANCE, 1e-7, 118.875e-9, 1e-6
    span = end - release
    rail = 1.8e6 * (release - start + (1 / rate - math.exp(-rate * span) * (span + 1 / rate))
                    / (1 - math.exp(-rate * span)))
    assert values["node_cap_ff"] == [pytest.approx(2.0, rel=1e-3)]
    assert values["weighted_rail_v"] == pytest.approx([rail] * 3, rel=2e-3)
    assert values["rail_gap_mv"] == [pytest.approx(1e3 * abs(rail - values["deciding_rail_v"][0]), rel=2e-2)]
    assert values["settled_share_min"] == [pytest.approx(1 - math.exp(-rate * span), rel=1e-3)]
    assert values["offset_mean_mv"][0] == pytest.approx(1e3 * np.mean(OFFSETS[25]))


def test_sign_match_and_offset_to_noise_from_tables(tmp_path):
    model_folder(tmp_path)
    values = figures_of(model.bench_figures(tmp_path, NOISE_LOG, cells=4))
    assert values["sign_match_pct"] == [100]
    tied = np.std(OFFSETS[25], ddof=1)
    assert values["offset_to_noise"] == [pytest.approx(tied / 2.5e-3)]
    expected = [100 * np.mean(model.cell_disagreement(OFFSETS[25], OFFSETS[celsius], 2.5e-3, 2.5e-3))
                for celsius in (-40, 85)]
    assert values["within_cells_pct"] == pytest.approx(expected)
    assert 0 < expected[0] < 0.01


def test_sign_match_catches_a_cell_against_its_offset(tmp_path):
    model_folder(tmp_path)
    table = (tmp_path / "free_25.txt").read_text().splitlines()
    flipped = [table[0]]
    for line in table[1:]:
        words = line.split()
        words[3] = repr(-float(words[3]))
        flipped.append(" ".join(words))
    (tmp_path / "free_25.txt").write_text("\n".join(flipped) + "\n")
    values = figures_of(model.bench_figures(tmp_path, NOISE_LOG, cells=4))
    assert values["sign_match_pct"] == [75]


def test_decided_bits_follow_the_sign():
    assert model.decided_bits([[0.0, 0.2], [0.0, -0.15]]) == [1, 0]


@pytest.mark.parametrize("last", [0.05, -0.09, float("nan")])
def test_undecided_cell_fails(last):
    with pytest.raises(ReadError, match="has not decided"):
        model.decided_bits([[0.0, 0.3], [0.0, last]])


def test_core_leaves_out_far_offsets():
    offsets = [-0.03, -0.02, -0.01, 0.0, 0.01, 0.02, 0.03, 0.5]
    assert list(model.core_cells(offsets)) == [True] * 7 + [False]
    assert list(model.core_cells([-value for value in offsets])) == [True] * 7 + [False]


def test_outlier_is_left_out_of_the_inputs(tmp_path):
    offsets = {celsius: values + [0.5 + 0.2 * (celsius != 25)] for celsius, values in OFFSETS.items()}
    model_folder(tmp_path, offsets)
    values = figures_of(model.bench_figures(tmp_path, NOISE_LOG, cells=5))
    assert values["outlier_cells"] == [1]
    assert values["drift_mean_mv"] == pytest.approx([-1.0, -0.5])
    assert values["tied_sigma_mv"][0] == pytest.approx(1e3 * np.std(offsets[25], ddof=1))


def test_cell_without_conductance_is_left_out(tmp_path):
    model_folder(tmp_path, flat={(85, 0)})
    values = figures_of(model.bench_figures(tmp_path, NOISE_LOG, cells=4))
    assert values["unresolved_cells"] == [1]
    assert values["offset_mean_mv"][0] == pytest.approx(1e3 * np.mean(OFFSETS[25][1:]))


def flatten_pulse(path):
    """The stepped table with its tie voltage held at the step throughout."""
    lines = path.read_text().splitlines()
    rows = [lines[0]] + [" ".join(line.split()[:2] + ["1e-3"] + line.split()[3:]) for line in lines[1:]]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("damage, message", [
    (lambda path: (path / "tied_-40.txt").unlink(), "can't read"),
    (lambda path: (path / "free_85.txt").write_text("time v(vpuf)\n0 x\n"), "header"),
    (lambda path: (path / "tied_25.txt").write_text(
        (path / "tied_25.txt").read_text().replace("e-", "x-", 1)), "not a number"),
    (lambda path: (path / "supply.txt").write_text("vdd 1.8\n"), "vdd = VOLTS"),
    (lambda path: (path / "tied_1mv_25.txt").write_text(
        (path / "tied_1mv_25.txt").read_text().replace(" tie ", " ", 1)), "header"),
    (lambda path: flatten_pulse(path / "tied_1mv_85.txt"), "never pulsed"),
])
def test_missing_or_garbled_tables_fail(tmp_path, damage, message):
    model_folder(tmp_path)
    damage(tmp_path)
    with pytest.raises(ReadError, match=message):
        model.bench_figures(tmp_path, NOISE_LOG, cells=4)


@pytest.mark.parametrize("log", ["", "regen_noise_mv = 2\nreset_noise_mv = 1.5\n",
                                 NOISE_LOG + "regen_noise_mv = 3\n",
                                 NOISE_LOG.replace("= 2", "= nan")])
def test_missing_or_garbled_noise_fails(tmp_path, log):
    model_folder(tmp_path)
    with pytest.raises(ReadError):
        model.bench_figures(tmp_path, log, cells=4)


# ---------------------------------------------------------------------------
# Recorded inputs
# ---------------------------------------------------------------------------

HEADER = "corner,seed,celsius,offset_mean_mv,offset_sigma_mv,regen_noise_mv,reset_noise_mv,run\n"


def test_recorded_inputs_read(tmp_path):
    path = tmp_path / "inputs.csv"
    path.write_text("# recorded\n" + HEADER + "tt,1,25,-1.5,39.9,2.0,2.1,model at tt\n")
    [row] = model.read_inputs(path)
    assert row["corner"] == "tt" and row["offset_sigma_mv"] == 39.9 and row["run"] == "model at tt"


@pytest.mark.parametrize("text, message", [
    ("", "columns"),
    (HEADER.replace("seed,", ""), "columns"),
    (HEADER, "no inputs"),
    (HEADER + "tt,1,25,-1.5,x,2.0,2.1,run\n", "not a number"),
    (HEADER + "tt,1,25,-1.5,39.9,2.0\n", "fields"),
    (HEADER + "tt,1,25,-1.5,39.9,2.0,2.1,run,extra\n", "fields"),
])
def test_garbled_recorded_inputs_fail(tmp_path, text, message):
    path = tmp_path / "inputs.csv"
    path.write_text(text)
    with pytest.raises(ReadError, match=message):
        model.read_inputs(path)


def test_missing_recorded_inputs_fail(tmp_path):
    with pytest.raises(ReadError, match="can't read"):
        model.read_inputs(tmp_path / "none.csv")


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def test_command_without_simulator_settings_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert model.main(["bench", str(tmp_path)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_command_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        model.main(["bench"])


def test_repeat_prints_a_line_for_each_row(tmp_path, capsys):
    path = tmp_path / "inputs.csv"
    path.write_text(HEADER + "tt,1,25,0,30,2,2,run\nss,2,-40,1,40,1,2,run\n")
    assert model.main(["repeat", str(path), "--power-ups", "2000", "--dies", "1"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3 and lines[1].split()[:2] == ["tt", "1"]
    assert model.main(["repeat", str(tmp_path / "none.csv")]) == 1


# ---------------------------------------------------------------------------
# Clamp release
# ---------------------------------------------------------------------------

def release_runs(vpuf_mv, residues_mv):
    return {celsius: {"release_vpuf": 1e-3 * vpuf, "residues": [1e-3 * value for value in residues]}
            for celsius, vpuf, residues in zip(model.TEMPERATURES, vpuf_mv, residues_mv)}


def test_release_figures_known_answer():
    runs = release_runs((12.0, -3.5, 40.0), ((1.0, -14.0, 2.0), (6.0, 5.0), (-0.5, 0.25)))
    values = model.release_figures(runs)
    assert [name for name, _ in values] == ["release_vpuf_mv", "release_split_mv"] * 3
    assert [value for _, value in values] == pytest.approx([12.0, 14.0, 3.5, 6.0, 40.0, 0.5])


@pytest.mark.parametrize("change", ["no release", "no residues", "no temperature"])
def test_release_figures_missing_input_fails(change):
    runs = release_runs((1.0, 2.0, 3.0), ((1.0,), (2.0,), (3.0,)))
    if change == "no release":
        del runs[85]["release_vpuf"]
    elif change == "no residues":
        runs[-40]["residues"] = []
    else:
        del runs[25]
    with pytest.raises(ReadError, match="no clamp release"):
        model.release_figures(runs)
