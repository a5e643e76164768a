import dataclasses
import math

import numpy as np
import pytest

from nunquant import injection, loop, modulator

NTF, _ = loop.read_table()
FAST = loop.solve(NTF, 1.5).written()
# eight short runs, enough for a loss within a few tenths of a dB
SHORT = injection.Runs(count=16384, signal_bins=(67, 83, 101, 127, 157, 191, 229, 271))
STEP = 0.05


def test_the_error_free_quantizer_is_the_ideal_one():
    ideal, flash = modulator.Quantizer(), injection.FlashQuantizer()
    assert flash.step == ideal.step and flash.full_scale == ideal.full_scale
    thresholds = [(k - 8) * STEP for k in range(1, 16)]
    inputs = list(np.linspace(-0.6, 0.6, 24001)) + [-5.0, 5.0, -1e9, 1e9, 0.0, -0.0, 0.4, -0.4, 0.375, -0.375]
    for threshold in thresholds + [8 * STEP, -8 * STEP]:
        inputs += [threshold, math.nextafter(threshold, -1.0), math.nextafter(threshold, 1.0), threshold + 1e-17]
    inputs += [k * ideal.step for k in range(-9, 10)]
    for y in inputs:
        assert flash.level(float(y)) == ideal.level(float(y)), y


def test_a_threshold_error_moves_that_threshold_alone():
    for k, error in ((3, 0.01), (8, -0.02), (15, 0.004)):
        errors = [0.0] * 15
        errors[k - 1] = error
        flash, ideal = injection.FlashQuantizer(errors), injection.FlashQuantizer()
        boundary = (k - 8) * STEP + error
        for y in np.linspace(-0.5, 0.5, 20001):
            moved, reference = flash.decisions(y), ideal.decisions(y)
            assert moved[:k - 1] == reference[:k - 1] and moved[k:] == reference[k:]
            if abs(y - boundary) > 1e-12:
                assert moved[k - 1] == (y > boundary)
        assert not flash.decisions(boundary - 1e-9)[k - 1] and flash.decisions(boundary + 1e-9)[k - 1]
        assert flash.thresholds[k - 1] == pytest.approx(boundary)


def test_a_bubble_is_counted():
    errors = [0.0] * 15
    # threshold 9 below threshold 8, so that both decide high between them and neither below
    errors[8] = -0.07
    flash = injection.FlashQuantizer(errors)
    assert flash.decisions(-0.01)[7:9] == [False, True]
    assert flash.level(-0.01) == modulator.Quantizer().level(-0.01) + STEP


def test_the_noise_draws_repeat_with_the_same_seed():
    first, again, other = (injection.FlashQuantizer(noise=0.01, seed=seed) for seed in (5, 5, 6))
    inputs = np.linspace(-0.3, 0.3, 3001)
    levels = [first.level(y) for y in inputs]
    assert levels == [again.level(y) for y in inputs]
    assert levels != [other.level(y) for y in inputs]
    draws = np.array(injection.normal_draws(np.random.default_rng(1), 200000))
    assert abs(draws.mean()) < 0.01 and draws.var() == pytest.approx(1.0, abs=0.01)
    assert np.max(np.abs(draws)) <= 6.0


def test_each_decision_draws_its_own_noise():
    # at 2 mV from threshold 8 a noise of 10 mV flips about 42 % of the decisions of that comparator
    flash = injection.FlashQuantizer(noise=0.01, seed=3)
    highs = [flash.decisions(0.002)[7] for _ in range(4000)]
    assert 0.54 < sum(highs) / len(highs) < 0.62


def test_the_sample_and_hold_models():
    assert injection.SampleHold()(0.123, -0.3) == 0.123
    assert injection.SampleHold(settling=1 / 32)(0.1, -0.3) == pytest.approx(0.1 + (-0.4) / 32)
    assert injection.SampleHold(gain=0.8)(0.1, 0.0) == pytest.approx(0.08)
    hold = injection.SampleHold(noise=0.005, seed=2)
    errors = np.array([hold(0.1, 0.0) - 0.1 for _ in range(20000)])
    assert errors.std() == pytest.approx(0.005, rel=0.03)


def test_an_identity_hold_leaves_the_record_exactly_as_it_was():
    arguments = (FAST, NTF, 0.2, 109 / 16384, 4096)
    plain = modulator.simulate(*arguments, warmup=256)
    held = modulator.simulate(*arguments, warmup=256, hold=injection.SampleHold())
    errored = modulator.simulate(*arguments, warmup=256, hold=injection.SampleHold(noise=1e-9, seed=1))
    assert np.array_equal(plain.codes, held.codes) and np.array_equal(plain.inputs, held.inputs)
    assert plain.diverged_at is None and held.diverged_at is None
    # the fast loop grows a difference of 1 nV until it flips a code
    assert not np.array_equal(plain.codes, errored.codes)
    point = injection.run_point(FAST, NTF, 0.5, hold=injection.HoldErrors())
    assert point == modulator.run_point(FAST, NTF, 0.5)


def test_hand_figures_of_the_plan():
    sigma_q2 = injection.quantization_power()
    assert sigma_q2 == pytest.approx(208.33e-6, rel=1e-4)
    assert injection.hand_loss_db(0.008 ** 2) == pytest.approx(1.16, abs=0.005)
    assert injection.hand_loss_db(0.0125 ** 2) == pytest.approx(2.43, abs=0.005)
    # eight at +12.5 mV and seven at -12.5 mV, about a mean of 0.83 mV
    assert injection.threshold_power(injection.alternating(0.0125)) == pytest.approx(0.0125 ** 2 - (0.0125 / 15) ** 2)
    assert injection.threshold_power([0.004] * 15) == pytest.approx(0.0, abs=1e-20)
    assert 10 * math.log10(injection.fast_loop_gain(NTF, FAST.a)) == pytest.approx(7.42, abs=0.005)


def test_the_gain_of_the_sample_and_hold_moves_the_noise_with_1_plus_g_a():
    a = FAST.a
    assert injection.hold_noise_ratio(NTF, a) == pytest.approx(1.0, abs=1e-12)
    for gain in (0.7, 1.3):
        expected = ((1 + gain * a) / (1 + a)) ** 2
        assert injection.hold_noise_ratio(NTF, a, gain) == pytest.approx(expected, rel=0.02)
        # without the numerator the gain error hardly shows
        assert abs(10 * math.log10(injection.hold_noise_ratio(NTF, a, gain, numerator=False))) < 0.01
    assert injection.largest_pole(NTF, a) == pytest.approx(max(abs(np.roots(NTF.b))), abs=1e-9)
    # a settling residue of one half makes the linear loop unstable
    assert injection.largest_pole(NTF, a, settling=0.5) > 1.0 > injection.largest_pole(NTF, a, settling=1 / 32)


def test_the_residue_of_the_quantizer_input_against_the_simulation():
    record = modulator.simulate(FAST, NTF, 0.2, 437 / 65536, 16384, warmup=512)
    count = len(record.inputs)
    phases = 2 * math.pi * 437 / 65536 * (np.arange(count) + 512)
    basis = np.column_stack([np.cos(phases), np.sin(phases), np.ones(count)])
    fit, *_ = np.linalg.lstsq(basis, record.inputs, rcond=None)
    residue = record.inputs - basis @ fit
    assert residue.std() == pytest.approx(injection.residue_sigma(NTF, FAST.a), rel=0.03)


def test_without_threshold_errors_there_is_no_distortion():
    assert injection.distortion_power([0.0] * 15, NTF, FAST.a) == 0.0
    assert injection.distortion_power(injection.offsets(0.008, 1), NTF, FAST.a) > 0.0


def test_the_alternating_pattern_against_its_hand_figure():
    case = injection.Case("alternating", injection.ComparatorErrors(injection.alternating(0.0125)))
    ideal = injection.measure(FAST, NTF, SHORT)
    measured = injection.loss(FAST, NTF, case.comparator, runs=SHORT, ideal=ideal)
    hand, _ = injection.hand_ratio(case, NTF, FAST.a, ideal, SHORT)
    assert measured.loss_db == pytest.approx(10 * math.log10(hand), abs=0.5)


def test_the_sample_and_hold_noise_is_shaped_by_a_ntf_ideal():
    a, noise = FAST.a, 0.010
    measured = injection.loss(FAST, NTF, hold=injection.HoldErrors(noise=noise, seed=1), runs=SHORT)
    with_g = injection.hand_loss_db(injection.hold_power(noise ** 2, NTF, a))
    without_g = injection.hand_loss_db(a ** 2 * noise ** 2)
    assert measured.loss_db == pytest.approx(with_g, abs=0.5)
    assert abs(measured.loss_db - without_g) > 0.5


class OneCode:
    """A quantizer that gives a code of 1 mV once and 0 V after it, which the open loop keeps below its limit."""

    full_scale = 0.8

    def __init__(self):
        self.calls = 0

    def level(self, y):
        self.calls += 1
        return 0.001 if self.calls == 1 else 0.0


@pytest.mark.parametrize("tau_d", [0.5, 0.9, 1.0, 1.3, 1.5])
def test_the_loop_without_fast_loop_gives_its_pulse_response_at_every_delay(tau_d):
    # simulate takes the DAC from v[n - floor(tau_d) - 1] and v[n - floor(tau_d)] around its edge
    classical = dataclasses.replace(loop.solve(NTF, 0.5), eld=tau_d)
    record = modulator.simulate(classical, NTF, 0.0, 0.01, 40, OneCode())
    expected = 0.001 * loop.loop_response(classical, NTF, 40)
    assert record.diverged_at is None
    assert np.max(np.abs(record.inputs - expected)) < 1e-12 * np.max(np.abs(expected))


def test_the_classical_loop_fails_at_the_delay_of_the_fast_loop():
    own, late = injection.classical_delays(NTF, (0.5, 1.5))
    assert own.outcome == "bounded" and own.sqnr_db > 95
    assert late.outcome == "runs away" or late.sqnr_db < own.sqnr_db - 20


def test_the_loop_re_solved_for_the_dac_delay_keeps_its_ntf():
    exact = loop.solve(NTF, 1.55)
    denominator, rest = loop.ntf_denominator(exact, NTF)
    assert max(abs(b - table) for b, table in zip(denominator, NTF.b)) < loop.ROUND_TRIP_BOUND
    assert rest < loop.ROUND_TRIP_BOUND
    assert exact.a == pytest.approx(loop.solve(NTF, 1.5).a, abs=1e-12)
    assert loop.check_ntf(exact, NTF).pole_error < loop.POLE_BOUND
    # the written gains leave terms of about 1e-8 that the check's 1e-9 trim keeps, so it sees extra poles
    with pytest.raises(loop.LoopError, match="6 poles, NTF_ideal 4"):
        loop.check_ntf(exact.written(), NTF)


def test_a_comparison_agrees_within_three_scatters():
    row = injection.Comparison("row", 1.0, 1.0, 1.4, 1.4, 0.15, 0.0, 0.0, False)
    assert row.agrees and row.as_expected
    wrong = injection.Comparison("row", 1.0, 1.0, 1.5, 1.5, 0.15, 0.0, 0.0, False, expect_agreement=False)
    assert not wrong.agrees and wrong.as_expected
    assert injection.Comparison("row", 1.5, 1.5, 1.0, 1.0, 0.15, 0.0, 0.0, False).difference_db == pytest.approx(0.5)


def test_the_scatter_of_equal_records_is_zero_and_grows_with_their_spread():
    same = injection.Measure((1.0, 2.0), (0.0, 0.0), 0.0, 0.3)
    _, spread = injection._scatter([same, same, same])
    assert spread.scatter_db == 0.0
    low, high = injection.Measure((1.0,), (0.0,), 0.0, 0.3), injection.Measure((1.1,), (0.0,), 0.0, 0.5)
    for records in ([low, high], [high, low]):
        reference, spread = injection._scatter(records)
        assert reference.noise == pytest.approx(1.05) and reference.largest_input == 0.5
        assert spread.scatter_db == pytest.approx(math.sqrt(1.5) * 10 * math.log10(1.1) / math.sqrt(2), rel=1e-6)


def test_harmonics_in_the_band():
    runs = injection.Runs()
    assert runs.harmonics(263, 25) == (526, 789, 1052)
    assert runs.harmonics(437, 25) == (874,)
    assert runs.harmonics(877, 25) == ()


@pytest.mark.parametrize("build, message", [
    (lambda: injection.FlashQuantizer([0.0] * 14), "15 threshold errors expected, got 14"),
    (lambda: injection.ComparatorErrors((0.0,) * 16), "15 threshold errors expected, got 16"),
    (lambda: injection.FlashQuantizer(noise=-0.001), "cannot be negative"),
    (lambda: injection.FlashQuantizer([0.0] * 14 + [math.nan]), "threshold error 15 must be a finite number"),
    (lambda: injection.SampleHold(settling=1.0), r"must lie in \[0, 1\)"),
    (lambda: injection.HoldErrors(settling=-0.1), r"must lie in \[0, 1\)"),
    (lambda: injection.SampleHold(noise=-1e-3), "cannot be negative"),
    (lambda: injection.SampleHold(gain=0.0), "must be positive"),
    (lambda: injection.offsets(-0.008, 1), "cannot be negative"),
    (lambda: injection.hand_loss_db(-1.0), "takes away more"),
])
def test_garbled_input_is_refused(build, message):
    with pytest.raises(injection.InjectionError, match=message) as error:
        build()
    assert isinstance(error.value, ValueError)
