import dataclasses
import shutil
from pathlib import Path

import pytest

from nunquant import budget, modulator

ROWS = budget.read_rows()
PATHS = budget.delay_paths(ROWS)


def with_line(path, index, ns):
    lines = list(path.lines)
    lines[index] = dataclasses.replace(lines[index], ns=ns)
    return dataclasses.replace(path, lines=tuple(lines))


# delay

def test_the_dac_path_adds_up_to_one_and_a_half_cycles():
    dac, sample_hold = PATHS
    assert dac.total_ns == pytest.approx(3.0, abs=1e-9)
    assert sample_hold.total_ns == pytest.approx(2.0, abs=1e-9)
    budget.check_paths(PATHS, ROWS)


def test_the_lines_up_to_the_capture_edge_are_the_clock_to_code_row():
    dac, _ = PATHS
    assert sum(line.ns for line in dac.lines[:3]) == pytest.approx(ROWS.clock_to_code_ns, abs=1e-9)
    assert dac.starts()[3] == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("index", range(4))
def test_a_path_one_picosecond_over_fails(index):
    dac, sample_hold = PATHS
    late = with_line(dac, index, dac.lines[index].ns + 0.001)
    with pytest.raises(budget.BudgetError, match=r"dac path: the lines add up to 3\.001 ns, not the 3\.000 ns"):
        budget.check_paths((late, sample_hold), ROWS)


def test_a_sample_hold_path_one_picosecond_short_fails():
    dac, sample_hold = PATHS
    short = with_line(sample_hold, 3, sample_hold.lines[3].ns - 0.001)
    with pytest.raises(budget.BudgetError, match=r"sample_hold path: the lines add up to 1\.999 ns"):
        budget.check_paths((dac, short), ROWS)


def test_the_a_path_must_end_on_the_falling_edge():
    dac, sample_hold = PATHS
    moved = with_line(with_line(sample_hold, 1, 0.45), 3, 0.85)
    with pytest.raises(budget.BudgetError, match="not on the falling edge"):
        budget.check_paths((dac, moved), ROWS)


def test_a_decision_longer_than_the_high_phase_fails():
    slow = dataclasses.replace(ROWS, decision_ns=1.1, clock_to_code_ns=2.0)
    with pytest.raises(budget.BudgetError, match="outlasts the high phase"):
        budget.check_paths(budget.delay_paths(slow), slow)


def test_a_line_held_by_an_unknown_row_fails():
    dac, sample_hold = PATHS
    lines = list(dac.lines)
    lines[1] = dataclasses.replace(lines[1], held_by="spec:nokit_decision")
    with pytest.raises(budget.BudgetError, match="neither a row nor outside"):
        budget.check_paths((dataclasses.replace(dac, lines=tuple(lines)), sample_hold), ROWS)


def test_the_dac_delay_goes_into_the_loop_delay():
    clock = budget.Clock()
    assert clock.tau_d == pytest.approx(1.5 + 0.1 / 2.0)
    _, sample_hold = PATHS
    assert sample_hold.lines[3].ns == pytest.approx(clock.half_ns - clock.dac_delay_ns)


# R2-1 and the recovery window

def test_the_longest_hold_time_is_picked_in_either_order():
    short = budget.HoldTime("tt", 8, 0.150, 0.5)
    long = budget.HoldTime("ss_cold", 8, 0.184, 0.6)
    assert budget.longest_hold([short, long]) is long
    assert budget.longest_hold([long, short]) is long
    with pytest.raises(budget.BudgetError, match="no comparator hold time"):
        budget.longest_hold([])


def test_the_least_sh_delay_adds_the_clock_buffer():
    hold = budget.HoldTime("ss_cold", 1, 0.184, 0.6)
    assert budget.least_sh_delay(hold) == pytest.approx(0.284)


def test_the_largest_step_is_picked_in_either_order():
    assert modulator.largest_change([0.0, 0.10, 0.02, 0.30]) == (pytest.approx(0.28), 2)
    assert modulator.largest_change([0.30, 0.02, 0.10, 0.0]) == (pytest.approx(0.28), 0)


def test_the_built_loop_keeps_the_ntf_and_its_zero_at_minus_a():
    built = budget.built_loop(budget.loop.read_table()[0])
    assert built.coefficients.eld == pytest.approx(1.55)
    assert built.coefficients.a == pytest.approx(budget.read_coefficients().a, abs=1e-8)
    assert built.ntf.zero.real == pytest.approx(-built.coefficients.a, abs=1e-6)
    assert built.ntf.pole_error < budget.loop.POLE_BOUND and built.ntf.clearance > 0.5
    assert built.sqnr_at_half_db > 90


def test_the_recovery_window_and_the_rows_steps():
    # the decision row steps from -0.4 V to 5 mV past threshold 15 at 0.35 V, or the mirror of it
    built = budget.BuiltLoop(budget.read_coefficients(), (), 0.0, None, 0.5, 0.86, 93.0)
    ntf, _ = budget.loop.read_table()
    recovery = budget.recovery(built, ntf)
    assert recovery.decision_row_step_v == pytest.approx(0.755)
    assert recovery.loop_step_row_v == pytest.approx(0.25)
    assert (recovery.a_path_to_sample_ns, recovery.dac_to_sample_ns) == (pytest.approx(1.0), pytest.approx(0.9))
    assert 0.05 < recovery.largest_step_v < recovery.loop_step_row_v


# inputs

def copy_inputs(tmp_path):
    for name in ("design/loop.toml", "signoff/backend.limits.toml", "signoff/backend.toml"):
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(name, target)
    return tmp_path


def refused_without_writing(root, capsys):
    code = budget.main(["--loop", str(root / "design/loop.toml"), "--limits", str(root / "signoff/backend.limits.toml"),
                        "--config", str(root / "signoff/backend.toml"), "--budget", str(root / "budget.toml"),
                        "--doc", str(root / "budget.md")])
    assert code == 2
    assert "nothing written" in capsys.readouterr().err
    assert not (root / "budget.toml").exists() and not (root / "budget.md").exists()


@pytest.mark.parametrize("text, message", [
    (None, "no coefficient file"),
    ("[[coefficients]\n", "not a readable TOML coefficient file"),
    ("[[coefficients]]\neld = 1.5\nk0 = 1.0\n", "ELD 1.5 has no k1, k2, k3, k4, a"),
    ("[[coefficients]]\neld = 0.5\nk0 = 1.0\n", "0 \\[\\[coefficients\\]\\] rows for ELD 1.5"),
])
def test_a_missing_or_garbled_coefficient_file_fails_and_writes_nothing(tmp_path, text, message, capsys):
    root = copy_inputs(tmp_path)
    if text is None:
        (root / "design/loop.toml").unlink()
    else:
        (root / "design/loop.toml").write_text(text)
    refused_without_writing(root, capsys)
    with pytest.raises(budget.BudgetError, match=message):
        budget.read_coefficients(root / "design/loop.toml")


@pytest.mark.parametrize("edit, message", [
    (lambda text: None, "no limits file"),
    (lambda text: text.replace("[[spec]]", "[[spec]"), "not a readable TOML limits file"),
    (lambda text: text.replace('name = "sh_settling"', 'name = "sh_settle"'), "no \\[\\[spec\\]\\] row sh_settling"),
    (lambda text: text.replace("max = 0.6", 'max = "0.6"'), "row sh_settling max is not a finite number"),
])
def test_a_missing_or_garbled_limits_file_fails_and_writes_nothing(tmp_path, edit, message, capsys):
    root = copy_inputs(tmp_path)
    limits = root / "signoff/backend.limits.toml"
    text = edit(limits.read_text())
    if text is None:
        limits.unlink()
    else:
        limits.write_text(text)
    refused_without_writing(root, capsys)
    with pytest.raises(budget.BudgetError, match=message):
        budget.read_rows(limits, root / "signoff/backend.toml")


# SQNR split

NTF, _ = budget.loop.read_table()
A = budget.read_coefficients().a
OFFSETS = budget.OffsetCost(0.008, 130e-6, 106e-6, 223e-6, 58e-6)


def test_the_shares_add_up_to_the_total():
    shares, total = budget.split(ROWS, OFFSETS)
    budget.check_split(shares, total, ROWS)
    assert total == pytest.approx(budget.injection.quantization_power() * (10 ** 0.3 - 1))
    assert sum(share.power for share in shares) == pytest.approx(total, abs=1e-15)
    threshold = shares[0]
    assert threshold.key == "threshold"
    assert threshold.power == pytest.approx(total - 130e-6 - 9e-6 - 2e-6 - 2e-6)


def test_a_split_that_does_not_add_up_fails():
    shares, total = budget.split(ROWS, OFFSETS)
    shares[1] = dataclasses.replace(shares[1], power=shares[1].power + 1e-9)
    with pytest.raises(budget.BudgetError, match="the shares add up to 207.347 mV\\^2, not the 207.346"):
        budget.check_split(shares, total, ROWS)


def test_shares_that_leave_nothing_for_the_threshold_error_fail():
    _, total = budget.split(ROWS, OFFSETS)
    fixed = 9e-6 + 2e-6 + 2e-6
    budget.split(ROWS, dataclasses.replace(OFFSETS, mean=total - fixed - 1e-9))
    with pytest.raises(budget.BudgetError, match="take 207.3 mV\\^2, all of the 207.3 mV\\^2"):
        budget.split(ROWS, dataclasses.replace(OFFSETS, mean=total - fixed + 1e-9))


def noise_at(corner, noise_mv):
    return budget.noise.Noise(corner, 8, noise_mv, 3.5, 7.0, 100.0, 2000.0, 250.0, 50.0)


def test_comparator_noise_just_past_its_share_fails():
    assert budget.check_noise([noise_at("tt", 2.0), noise_at("ss_cold", 2.999)]).corner == "ss_cold"
    with pytest.raises(budget.BudgetError, match="3.001 mV rms at ss_cold exceeds its share of 3 mV"):
        budget.check_noise([noise_at("tt", 2.0), noise_at("ss_cold", 3.001)])
    with pytest.raises(budget.BudgetError, match="3.001 mV rms at ss_cold"):
        budget.check_noise([noise_at("ss_cold", 3.001), noise_at("tt", 2.0)])


def test_the_noise_row_holds_the_noise_share():
    config = budget.tomllib.loads(Path("signoff/backend.toml").read_text())
    row = [spec for spec in config["spec"] if spec["name"] == "averaging_noise"]
    assert len(row) == 1 and row[0]["max"] == pytest.approx(budget.NOISE_SHARE_V * 1e3)
    assert budget.read_budget()["noise"]["share_mv"] == pytest.approx(row[0]["max"])


def test_the_offset_share_against_the_hand_figure_of_the_plan():
    # the white part of 8 mV sigma is the plan's 1.2 dB; the draws' own mean takes 1/15 of it off
    cost = budget.offset_cost(0.008, NTF, A, budget.injection.Runs(), draws=40)
    assert budget.injection.hand_loss_db(0.008 ** 2) == pytest.approx(1.16, abs=0.005)
    assert budget.injection.hand_loss_db(cost.white) == pytest.approx(1.16, abs=0.15)
    # the harmonics of a static pattern cost as much again
    assert 1.6 < cost.mean / cost.white < 3.0
    assert cost.median <= cost.ninetieth


def test_the_offset_cost_orders_its_figures():
    cost = budget.offset_cost(0.008, NTF, A, budget.injection.Runs(), draws=10)
    assert cost.white < cost.mean and cost.median <= cost.ninetieth


def test_the_highest_gain_costs_exactly_the_gain_share():
    gain = budget.highest_gain(NTF, A, 2e-6)
    ratio = budget.injection.hold_noise_ratio(NTF, A, gain)
    assert ratio == pytest.approx(1 + 2e-6 / budget.injection.quantization_power(), rel=1e-9)
    # by hand, in band |1 + g a|^2 / |1 + a|^2
    assert (1 + gain * A) ** 2 / (1 + A) ** 2 == pytest.approx(ratio, rel=2e-3)


def test_the_least_capacitance_by_hand():
    # 2 x 2kT/C at 125 C within half of 2 mV^2, taken back to the S/H by G / a^2
    gain = budget.injection.fast_loop_gain(NTF, A)
    allowed = 0.5 * 2e-6 * gain / A ** 2
    assert budget.least_capacitance(2e-6, NTF, A) == pytest.approx(4 * 1.380649e-23 * 398.15 / allowed)
    assert 5e-15 < budget.least_capacitance(2e-6, NTF, A) < 10e-15


# the committed budget

def test_the_committed_budget_holds_the_delay_lines_of_the_rows():
    written = budget.read_budget()
    assert written["clock"]["tau_d_cycles"] == pytest.approx(budget.Clock().tau_d)
    lines = [(line.name, round(line.ns, 3)) for path in PATHS for line in path.lines]
    assert [(entry["line"], entry["ns"]) for entry in written["delay"]] == lines
    shares = {entry["key"]: entry["mv2"] for entry in written["sqnr"]["share"]}
    assert sum(shares.values()) == pytest.approx(written["sqnr"]["total_mv2"], abs=0.3)


def test_the_simulated_offset_cost_follows_the_harmonics_not_the_white_figure():
    # draws 1 and 3 of 15 offsets of 8 mV sigma, injected into the behavioural loop
    runs = budget.injection.Runs(count=16384, signal_bins=(67, 89, 109, 131, 157, 179, 199, 223))
    coefficients = budget.read_coefficients()
    ideal = budget.injection.measure(coefficients, NTF, runs)
    for seed in (1, 3):
        case = budget.injection.Case("offsets", budget.injection.ComparatorErrors(budget.injection.offsets(0.008, seed)))
        simulated = budget.injection.loss(coefficients, NTF, case.comparator, runs=runs, ideal=ideal).loss_db
        hand, white = budget.injection.hand_ratio(case, NTF, A, ideal, runs)
        assert simulated == pytest.approx(10 * budget.math.log10(hand), abs=0.5)
        if seed == 1:
            assert simulated > 10 * budget.math.log10(white) + 2.0


# the hold time that sets the least S/H delay, against a second simulation

def test_the_hold_time_against_a_reversal_either_side_of_it(tmp_path):
    netlist = budget.COMPARATOR
    corner = budget.spice.corners()["tt"]
    hold = budget.hold_time(corner, 8, Path(netlist).resolve(), tmp_path / "bisection")
    assert 0.05 < hold.hold_ns < 0.4
    late, _ = budget.spice.run_deck("tests/cases/comparator_averaging_reversal.sp", [netlist], corner, tmp_path / "late",
                                    {"hold": f"{hold.hold_ns + 0.01:.4f}n"})
    early, _ = budget.spice.run_deck("tests/cases/comparator_averaging_reversal.sp", [netlist], corner,
                                     tmp_path / "early", {"hold": f"{hold.hold_ns - 0.01:.4f}n"})
    # q stays high when the input reverses after the hold time, and follows the reversal before it
    assert late["above"] > 0.9 and early["above"] < 0.1


def test_the_decision_decks_step_where_the_dac_steps():
    # the decks' clock falls at 1.5 ns, a cycle before the sampling edge they measure
    written = budget.read_budget()
    for deck in ("benches/comparator_decision.sp", "benches/comparator_loop_step.sp",
                 "benches/comparator_averaging_decision.sp", "benches/comparator_averaging_loop_step.sp"):
        text = Path(deck).read_text()
        assert "pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)" in text
        step = [line for line in text.splitlines() if line.startswith(".param step=")]
        assert step == [f".param step={1.5 + written['clock']['dac_delay_ns']:g}n"]
